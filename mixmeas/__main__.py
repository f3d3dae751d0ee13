"""Bench post-processing: python3 -m mixmeas BENCH [options], run in the bench's run folder."""
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import draws, model, noise, operating, wake, wake_transistors
from .measure import (BOLTZMANN, REFERENCE_KELVIN, MeasureError, available_power_dbm, compression_point, db,
                      dsb_noise_figure, highpass_corner, last_period, mean_window, phase_margin, read_table, settle_time,
                      tone, value_at, worst)


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def complex_column(table, index):
    return table[:, 1 + 3 * index] + 1j * table[:, 2 + 3 * index]


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


# conversion gain
def conversion_gain(args):
    table = read_table(folder() / args.file, 4)
    start, stop = last_period(table[:, 0], abs(args.rf - args.lo))
    print(f"gain: IF window {start * 1e9:.4g} to {stop * 1e9:.4g} ns", flush=True)
    gates = tone(table[:, 0], table[:, 1], args.rf, start, stop)
    output = tone(table[:, 2], table[:, 3], abs(args.rf - args.lo), start, stop)
    report("gate_mv", abs(gates) * 1e3)
    report("if_mv", abs(output) * 1e3)
    report(args.name, db(abs(output) / abs(gates)))


# high-pass corner
def corner(args):
    table = read_table(folder() / args.file, 3)
    found = highpass_corner(table[:, 0], complex_column(table, 0), args.reference)
    report("band_gain_db", db(np.interp(args.reference, table[:, 0], np.abs(complex_column(table, 0)))))
    report("corner_khz", found / 1e3)


# loop margins
def margin(args):
    margins = []
    for name in args.files:
        table = read_table(folder() / name, 3)
        found = phase_margin(table[:, 0], complex_column(table, 0))
        report(f"pm_{Path(name).stem}_deg", found, 4)
        report(f"dc_gain_{Path(name).stem}", abs(complex_column(table, 0)[0]), 4)
        margins.append(found)
    report("pm_deg", worst(margins, "min"), 4)


# mean supply current
def supply(args):
    table = read_table(folder() / args.file, 2)
    start = table[-1, 0] - args.last if args.last else args.window[0]
    stop = table[-1, 0] if args.last else args.window[1]
    current = -mean_window(table[:, 0], table[:, 1], start, stop)
    report(args.name, current * args.scale)


# common-mode settling
def settling(args):
    table = read_table(folder() / args.file, 2)
    found = settle_time(table[:, 0], table[:, 1], 0.0, args.band, args.start)
    report(args.name, found * 1e9)


# residual offset and load share, LO held in each phase
def offset(args):
    # Only the output PMOS currents are read here, and printing every device took a third of the run.
    devices, phases = operating.run_held(args.deck, printed=operating.on_output, parameters=("ids",))
    offsets = operating.held_offsets(phases)
    for index, found in enumerate(offsets):
        report(f"offset_phase{index + 1}_mv", found)
    report("offset_mv", worst(offsets, "max"))
    report("load_share_pct", operating.load_share(devices, phases), 4)


# saturation margins, LO held in each phase
HEADROOM_SCOPES = {"core": "xdut.xopen.xcore.", "lo": "xdut.xopen.xlo."}


def headroom(args):
    devices, phases = operating.run_held(args.deck)
    found = operating.headroom(devices, phases, HEADROOM_SCOPES)
    for scope, (margin, path) in found.items():
        print(f"headroom: {scope} limited by {path}", flush=True)
        report(f"margin_{scope}_mv", operating.millivolts(margin), 4)
    report("margin_mv", operating.millivolts(min(margin for margin, _ in found.values())), 4)


# noise figure estimate across the IF band
NOISE_POINTS = {"100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6}
NOISE_BAND = (1e6, 10e6)
NOISE_SPAN = (100e3, 20e6)
CURVE = "noise_curve.txt"
CURVE_COLUMNS = 6
# held.sp mirrors vlon about 0.8 V, so a sweep of vlop from phase 1 ends with both sides at 0.8 V
CROSSING_SWEEP = ("vlop", 1.05, 0.8, 0.125)
CROSSING_LO = (operating.HELD_LO[0], 0.0)


def is_switch(device):
    return ".xcore." in device.path and operating.leaf(device.gate) in ("lobp", "lobn")


def noise_simulations(run, deck, quad, held):
    """Run the noise deck, the quad deck for eta and the crossing's operating point; return eta and gm/ID."""
    header, netlist = model.environment()
    operating.spiceinit(run)
    model.simulate(run, "noise", model.transistor_deck(deck, header, netlist))

    # take eta from the quad with the LO running
    model.simulate(run, "model_quad", model.transistor_deck(quad, header, netlist))
    table = read_table(run / "model_quad.txt", 4)
    eta = model.quad_efficiency(table[:, 0], table[:, 1], table[:, 3])

    # read the switches' gm/ID with the LO at its crossing
    devices, (_, phase) = operating.run_held(held, printed=is_switch, parameters=("ids", "gm"),
                                             sweep=CROSSING_SWEEP, held=CROSSING_LO)
    switches = [device for device in devices if is_switch(device)]
    if not switches:
        raise MeasureError("crossing: no quad switch found in the netlist")
    current = sum(abs(operating.value(phase, device.probe("ids").lower())) for device in switches)
    gm = sum(operating.value(phase, device.probe("gm").lower()) for device in switches)
    if not current > 0:
        raise MeasureError("crossing: the quad switches carry no current")
    return eta, gm / current


def noise_estimate(run, deck, eta, gm_id, sources=("rrfp", "rrfn"), rf=2.45e9, resistance=100.0):
    """Print the running noise figure estimate and its contributors, and write the curve."""
    elements = noise.expand(*noise.read_deck(run / deck))
    held_raw = noise.read_raw(run / "parts.raw")
    crossing_raw = noise.read_raw(run / "parts_cross.raw")
    frequencies = noise.sweep(*held_raw)
    if not frequencies[0] <= NOISE_SPAN[0] or not frequencies[-1] >= NOISE_SPAN[1]:
        raise MeasureError(f"noise: the sweep {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz does not span "
                           f"{NOISE_SPAN[0]:.4g} to {NOISE_SPAN[1]:.4g} Hz")
    gain = read_table(run / "gain.txt", 3)
    crossing_gain = read_table(run / "gain_cross.txt", 3)
    source = read_table(run / "source.txt", 3)
    to_gates = value_at(source[:, 0], np.abs(complex_column(source, 0)), rf, "source")
    share, amplitude = noise.crossing_share(eta, gm_id)
    report("eta", eta, 4)
    report("switch_gm_id", gm_id, 4)
    report("crossing_share", share, 4)
    print(f"noise: the quad spends {100 * share:.1f} % of the LO period at its crossing "
          f"(tanh edge of {2e3 / gm_id:.0f} mV, effective LO peak {amplitude * 1e3:.0f} mV)", flush=True)

    # take the pre-quad white level at the top of the sweep
    def held_gain(frequency):
        return value_at(gain[:, 0], np.abs(complex_column(gain, 0)), frequency, "gain")

    held, held_flicker = noise.summary(elements, *held_raw, frequencies[-1], sources)
    white = noise.white_level(held, held_flicker, held_gain(frequencies[-1]))

    # refer every group to the gates at each point of the sweep
    curve, terms_at = [], {}
    for frequency in frequencies:
        held, _ = noise.summary(elements, *held_raw, frequency, sources)
        crossing, crossing_flicker = noise.summary(elements, *crossing_raw, frequency, sources)
        to_short = value_at(crossing_gain[:, 0], np.abs(complex_column(crossing_gain, 0)), frequency, "crossing gain")
        terms = noise.running_terms(held, held_gain(frequency), crossing, crossing_flicker, to_short, eta, share, white)
        # F = pi^2/8 (1 + (N_pre + (N_post + N_crossing) / eta^2) / S), every term already at the gates
        figure = dsb_noise_figure(math.sqrt(sum(terms.values())), [], 1.0, to_gates, resistance)
        source_power = 4 * BOLTZMANN * REFERENCE_KELVIN * resistance * to_gates ** 2
        pre = sum(terms[key] for key in noise.PRE_QUAD)
        post = sum(power for key, power in terms.items() if key not in noise.PRE_QUAD and key != "crossing")
        curve.append([frequency, figure, source_power, pre, post, terms["crossing"]])
        terms_at[frequency] = terms
    curve = np.array(curve)
    np.savetxt(run / CURVE, curve, fmt="%.6e")
    print(f"noise: wrote {CURVE} (frequency, noise figure in dB, then source, pre-quad, post-quad and crossing "
          "noise at the gates in V^2/Hz)", flush=True)

    # largest contributors at three points
    for tag, frequency in NOISE_POINTS.items():
        nearest = min(terms_at, key=lambda point: abs(math.log(point / frequency)))
        if abs(math.log(nearest / frequency)) > 1e-6:
            raise MeasureError(f"noise: {frequency:.4g} Hz is no point of the sweep")
        print(f"noise: largest contributors at {frequency / 1e6:g} MHz, share of the circuit's own noise "
              "in the running estimate", flush=True)
        for rank, (key, power, share_of) in enumerate(noise.ranked(terms_at[nearest]), 1):
            print(f"noise: {rank}. {noise.GROUPS[key]}: {100 * share_of:.1f} %, "
                  f"{math.sqrt(power) * 1e9:.3g} nV/rtHz at the gates", flush=True)
            report(f"share_{tag}_{key}_pct", 100 * share_of, 4)

    axis, figures = curve[:, 0], curve[:, 1]
    report("nf_100khz_db", value_at(np.log10(axis), figures, math.log10(100e3), "noise curve"), 4)
    report("nf_1mhz_db", value_at(np.log10(axis), figures, math.log10(1e6), "noise curve"), 4)
    report("nf_band_db", noise.band_worst(axis, figures, *NOISE_BAND), 4)
    report("nf_dsb_db", value_at(np.log10(axis), figures, math.log10(10e6), "noise curve"), 4)


def noise_figure(args):
    run = folder()
    eta, gm_id = noise_simulations(run, Path(args.deck), Path(args.quad), Path(args.held))
    noise_estimate(run, "noise.sp", eta, gm_id)


# input compression
def compression(args):
    powers, gains = [], []
    for index, peak in enumerate(args.peaks):
        table = read_table(folder() / f"{args.stem}{index}.txt", 4)
        start, stop = last_period(table[:, 0], abs(args.rf - args.lo))
        source = tone(table[:, 0], table[:, 1], args.rf, start, stop)
        output = tone(table[:, 2], table[:, 3], abs(args.rf - args.lo), start, stop)
        powers.append(available_power_dbm(peak))
        gains.append(db(abs(output) / abs(source)))
        report(f"gain_step{index}_db", gains[-1], 4)
    report("ip1db_dbm", compression_point(powers, gains), 4)


# bypass step
def step(args):
    table = read_table(folder() / args.file, 2)
    before = mean_window(table[:, 0], table[:, 1], args.edge - args.span, args.edge)
    after = mean_window(table[:, 0], table[:, 1], args.edge + args.delay, args.edge + args.delay + args.span)
    report("step_uv", abs(after - before) * 1e6, 4)


# wake-up from power-down, baseband model with the sequencer
def wake_up(args):
    root = folder()
    header, vdd = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_VDD")
    if not header or not vdd:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_VDD must give the corner's header and supply")
    vdd = float(vdd)

    # take the model's parameters from the block simulations at this corner
    # The quad deck is left out, because with no RF the LO function only chops vos, whose mean is zero.
    (root / "model").mkdir(parents=True, exist_ok=True)
    parameters = model.extract(root / "model", commutation=False)
    (root / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for name in ("t_run", "r_run", "f_pole", "bypass_ratio", "tau_bias"):
        if name not in parameters:
            raise MeasureError(f"model extraction gave no {name}")
    tau_fast = 1 / (2 * np.pi * parameters["bypass_ratio"] * (1 + parameters["t_run"]) * parameters["f_pole"])
    print(f"wake: LO running, T {parameters['t_run']:.4g}, R_run {parameters['r_run']:.4g} Ohm, "
          f"f_pole {parameters['f_pole']:.4g} Hz, tau_fast {tau_fast * 1e6:.4g} us, "
          f"tau_bias {parameters['tau_bias'] * 1e9:.4g} ns", flush=True)
    report("t_run", parameters["t_run"], 4)
    report("tau_fast_us", tau_fast * 1e6, 4)

    # size the planted offset from the worst open-loop draw at this corner
    found = draws.open_loop_offsets(root / "draws", args.draws)
    seed, size = draws.worst_draw(found)
    current = wake.planted_current(size, parameters["r_run"])
    report("open_offset_seed", seed)
    report("open_offset_mv", size * 1e3, 4)
    report("planted_current_ua", current * 1e6, 4)

    # compile the model and the sequencer
    osdi = Path(model.compile_model(root)).resolve()
    wake.compile_sequencer(root, args.rtl + [args.wrapper])

    # run each polarity of the planted offset in the baseband mode
    baseband = model.mode_parameters(parameters, True)
    ready, errors = [], {}
    for polarity, sign in wake.POLARITIES.items():
        run = root / polarity
        run.mkdir(parents=True, exist_ok=True)
        (run / f"{wake.COSIM_TOP}.vvp").write_bytes((root / f"{wake.COSIM_TOP}.vvp").read_bytes())
        model.model_spiceinit(run, osdi)
        print(f"wake: {polarity} offset current of {current * 1e6:.4g} uA at the outputs", flush=True)
        table, final = wake.run_polarity(run, baseband, sign * current, (args.deck, args.final), header)
        times = wake.wake_times(table, vdd)
        errors[polarity] = wake.offset_at(table, times["ready"]) - final
        ready.append(times["ready"] - times["release"])
        report(f"fast_start_{polarity}_us", (times["fast_rise"] - times["release"]) * 1e6, 4)
        report(f"fast_length_{polarity}_us", (times["fast_fall"] - times["fast_rise"]) * 1e6, 4)
        report(f"final_{polarity}_mv", final * 1e3, 4)
        report(f"offset_error_{polarity}_mv", errors[polarity] * 1e3, 4)

    # judge the later READY and the worse polarity
    polarity, error = wake.worse_polarity(errors)
    print(f"wake: worse polarity {polarity}", flush=True)
    report("ready_us", worst(ready, "max") * 1e6, 4)
    report("offset_error_mv", error * 1e3, 4)


# open-loop output offsets of the mismatch draws
def open_offsets(args):
    found = draws.open_loop_offsets(folder() / "draws", args.deck)
    for seed, values in found.items():
        print(f"draw {seed}: " + ", ".join(f"{value * 1e3:.4g} mV" for value in values), flush=True)
    seed, size = draws.worst_draw(found)
    report("open_offset_seed", seed)
    report("open_offset_mv", size * 1e3, 4)


# wake-up of the macro on transistors with the routed sequencer
def wake_on_transistors(args):
    found = wake_transistors.measure(folder(), args.deck, args.final, args.sequencer, args.draws, args.seed)
    if "open_offset" in found:
        report("running_offset_mv", found["open_offset"] * 1e3, 4)
    report("seed", found["seed"])
    report("final_mv", found["final"] * 1e3, 4)
    report("fast_start_us", (found["fast_rise"] - found["release"]) * 1e6, 4)
    report("fast_length_us", (found["fast_fall"] - found["fast_rise"]) * 1e6, 4)
    report("ready_us", (found["ready"] - found["release"]) * 1e6, 4)
    report("offset_ready_mv", found["offset"] * 1e3, 4)
    report("offset_error_mv", abs(found["error"]) * 1e3, 4)
    report("fast_tau_us", found["fast_tau"] * 1e6, 4)
    report("fast_decay_mv", found["fast_amplitude"] * 1e3, 4)
    report("fast_fit_rms_uv", found["fast_rms"] * 1e6, 4)
    report("gate_mv", found["gate_peak"] * 1e3, 4)
    report("if_mv", found["if_peak"] * 1e3, 4)
    report("gain_db", found["gain_db"], 4)


# model against the transistors
MODEL_FIGURES = {"gm1": ("gm1_ms", 1e3), "eta": ("eta", 1.0), "r_out": ("r_out_kohm", 1e-3),
                 "r_run": ("r_run_kohm", 1e-3), "g_if": ("g_if_us", 1e6), "c_out": ("c_out_ff", 1e15),
                 "vos": ("vos_uv", 1e6), "lo_held": ("lo_held_mv", 1e3), "lo_soft": ("lo_soft_mv", 1e3),
                 "lo_overlap": ("lo_overlap_mv", 1e3), "g_overlap": ("g_overlap_ms", 1e3),
                 "lo_window": ("lo_window_mv", 1e3), "g_sense": ("g_sense_ms", 1e3), "t_loop": ("t_loop", 1.0),
                 "t_run": ("t_run", 1.0), "r_filter": ("r_filter_mohm", 1e-6), "c_filter": ("c_filter_pf", 1e12),
                 "f_pole": ("f_pole_hz", 1.0), "bypass_ratio": ("bypass_ratio", 1.0), "c_kick": ("c_kick_af", 1e18),
                 "tau_bias": ("tau_bias_ns", 1e9), "idd": ("idd_ma", 1e3), "v_gate": ("v_gate_mv", 1e3),
                 "f_gate": ("f_gate_mhz", 1e-6)}


def model_check(args):
    parameters, figures = model.compare(folder(), args.mixer, args.hpf, args.baseband)
    (folder() / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for key, (name, scale) in MODEL_FIGURES.items():
        report(name, parameters[key] * scale)
    names = ["model_corner_khz", "corner_khz", "model_gain_db", "gain_db", "gain_error_db"]
    if args.baseband:
        names += [name for name in figures if name.startswith("baseband_")] + ["running_corner_khz"]
    for name in names:
        report(name, figures[name])


# overlap lag from transistor gains at several IFs
def model_lag(args):
    frequencies = sorted(set(args.frequencies) | {model.INTERMEDIATE})
    r_run, impedance, gains = model.lag_runs(folder(), args.deck, frequencies)
    corner, errors = model.lag_corner(r_run, impedance, gains)
    report("r_run_kohm", r_run * 1e-3)
    for frequency, gain in gains.items():
        report(f"gain_{frequency / 1e3:.0f}khz_db", gain)
    for frequency, error in errors.items():
        report(f"fit_error_{frequency / 1e3:.0f}khz_db", error, 3)
    report("lag_corner_khz", corner / 1e3, 4)


# LO-running and baseband modes of the model against each other
GAIN_MATCH_DB = 0.1
OFFSET_MATCH = 0.05
READY_FLOOR = 0.01e-3
TAU_MATCH = 0.1
TRANSISTOR_RUN = "build/wake_transistors/product/typ/spec/wake_transistors/typ/command.log"


def model_modes(args):
    root = folder()
    header, vdd = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_VDD")
    if not header or not vdd:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_VDD must give the corner's header and supply")
    vdd = float(vdd)
    misses = []

    # parameters from the block runs, one set for both modes
    (root / "model").mkdir(parents=True, exist_ok=True)
    parameters = model.extract(root / "model")
    (root / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    modes = {"lo": model.mode_parameters(parameters, False), "baseband": model.mode_parameters(parameters, True)}
    tau_loop = 1 / (2 * np.pi * parameters["bypass_ratio"] * (1 + parameters["t_run"]) * parameters["f_pole"])
    report("t_run", parameters["t_run"], 4)
    report("tau_fast_us", tau_loop * 1e6, 4)
    report("f_gate_mhz", parameters["f_gate"] * 1e-6, 4)
    osdi = Path(model.compile_model(root)).resolve()

    # gain of each mode at each IF, the same gate envelope and window
    for frequency in model.MODES_FREQUENCIES:
        gains = {}
        for name, values in modes.items():
            run = root / f"gain_{name}_{frequency / 1e3:.0f}khz"
            run.mkdir(parents=True, exist_ok=True)
            model.model_spiceinit(run, osdi)
            template = model.modes_deck(args.gain_deck, frequency, name == "baseband", run)
            model.simulate(run, "model_modes", model.model_deck(template, header, values), timeout=None)
            table = read_table(run / "model_modes.txt", 4)
            lo = 0.0 if name == "baseband" else model.LO_FREQUENCY
            gains[name] = model.if_gain_db(table[:, 0], table[:, 1], table[:, 3], frequency, lo=lo)
            report(f"gain_{name}_{frequency / 1e3:.0f}khz_db", gains[name])
        difference = abs(gains["lo"] - gains["baseband"])
        report(f"gain_difference_{frequency / 1e3:.0f}khz_db", difference, 3)
        if not difference <= GAIN_MATCH_DB:
            misses.append(f"gain at {frequency / 1e3:.0f} kHz differs by {difference:.3g} dB")

    # wake-up of each mode with the worst held draw planted, both polarities
    found = draws.open_loop_offsets(root / "draws", args.draws)
    seed, size = draws.worst_draw(found)
    current = wake.planted_current(size, parameters["r_run"])
    report("open_offset_seed", seed)
    report("planted_current_ua", current * 1e6, 4)
    wake.compile_sequencer(root, args.rtl + [args.wrapper])
    decks = {"lo": args.wake_lo[0], "baseband": args.wake[0]}
    for polarity, sign in wake.POLARITIES.items():
        offsets = {}
        for name, values in modes.items():
            run = root / f"wake_{name}_{polarity}"
            run.mkdir(parents=True, exist_ok=True)
            (run / f"{wake.COSIM_TOP}.vvp").write_bytes((root / f"{wake.COSIM_TOP}.vvp").read_bytes())
            model.model_spiceinit(run, osdi)
            table = wake.run_wake(run, values, sign * current, decks[name], header)
            times = wake.wake_times(table, vdd)
            decay = wake_transistors.fast_decay(table[:, 0], table[:, 1], times["fast_rise"], times["fast_fall"])
            offsets[name] = (wake.offset_after_fall(table, times["fast_fall"]), wake.offset_at(table, times["ready"]))
            report(f"fall_{name}_{polarity}_mv", offsets[name][0] * 1e3, 5)
            report(f"ready_{name}_{polarity}_mv", offsets[name][1] * 1e3, 5)
            report(f"decay_tau_{name}_{polarity}_us", decay["tau"] * 1e6, 4)
        fall = wake.relative_difference(offsets["lo"][0], offsets["baseband"][0])
        ready = wake.relative_difference(offsets["lo"][1], offsets["baseband"][1])
        ready_mv = abs(offsets["lo"][1] - offsets["baseband"][1]) * 1e3
        report(f"fall_difference_{polarity}_pct", fall * 100, 3)
        report(f"ready_difference_{polarity}_pct", ready * 100, 3)
        report(f"ready_difference_{polarity}_mv", ready_mv, 3)
        if not fall <= OFFSET_MATCH:
            misses.append(f"offset after fast falls differs by {fall * 100:.3g} % ({polarity})")
        if not (ready <= OFFSET_MATCH or ready_mv * 1e-3 <= READY_FLOOR):
            misses.append(f"offset at READY differs by {ready * 100:.3g} % and {ready_mv:.3g} mV ({polarity})")

    # running loop against the fast-phase decay on transistors at typ
    if os.environ.get("SIGNOFF_CORNER") == "typ":
        log = Path(args.transistor_run)
        if not log.is_file():
            misses.append(f"{log}: no transistor wake-up run to check the fast time constant against")
        else:
            measured = re.findall(r"^fast_tau_us\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
            if len(measured) != 1:
                misses.append(f"{log}: fast_tau_us printed {len(measured)} times")
            else:
                ratio = tau_loop * 1e6 / float(measured[0])
                report("transistor_tau_fast_us", float(measured[0]), 4)
                report("tau_fast_ratio", ratio, 4)
                if not abs(ratio - 1) <= TAU_MATCH:
                    misses.append(f"running loop's time constant is {ratio:.3g} times the transistor decay")
    if misses:
        raise MeasureError("model modes: " + "; ".join(misses))


def parser():
    main = argparse.ArgumentParser(prog="mixmeas")
    benches = main.add_subparsers(dest="bench", required=True)
    command = benches.add_parser("gain")
    command.add_argument("--file", required=True)
    command.add_argument("--rf", type=float, default=2.45e9)
    command.add_argument("--lo", type=float, default=2.44e9)
    command.add_argument("--name", default="gain_db")
    command.set_defaults(run=conversion_gain)
    command = benches.add_parser("corner")
    command.add_argument("--file", required=True)
    command.add_argument("--reference", type=float, default=1e6)
    command.set_defaults(run=corner)
    command = benches.add_parser("margin")
    command.add_argument("files", nargs="+")
    command.set_defaults(run=margin)
    command = benches.add_parser("supply")
    command.add_argument("--file", required=True)
    span = command.add_mutually_exclusive_group(required=True)
    span.add_argument("--window", type=float, nargs=2)
    span.add_argument("--last", type=float)
    command.add_argument("--scale", type=float, default=1e3)
    command.add_argument("--name", required=True)
    command.set_defaults(run=supply)
    command = benches.add_parser("settle")
    command.add_argument("--file", required=True)
    command.add_argument("--band", type=float, required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--name", default="settle_ns")
    command.set_defaults(run=settling)
    command = benches.add_parser("offset")
    command.add_argument("--deck", required=True)
    command.set_defaults(run=offset)
    command = benches.add_parser("headroom")
    command.add_argument("--deck", required=True)
    command.set_defaults(run=headroom)
    command = benches.add_parser("noise")
    command.add_argument("--deck", required=True)
    command.add_argument("--quad", required=True)
    command.add_argument("--held", required=True)
    command.set_defaults(run=noise_figure)
    command = benches.add_parser("compression")
    command.add_argument("--stem", required=True)
    command.add_argument("--peaks", type=float, nargs="+", required=True)
    command.add_argument("--rf", type=float, default=2.45e9)
    command.add_argument("--lo", type=float, default=2.44e9)
    command.set_defaults(run=compression)
    command = benches.add_parser("model")
    command.add_argument("--mixer", default="benches/mixer.sp")
    command.add_argument("--hpf", default="benches/hpf.sp")
    command.add_argument("--baseband")
    command.set_defaults(run=model_check)
    command = benches.add_parser("step")
    command.add_argument("--file", required=True)
    command.add_argument("--edge", type=float, required=True)
    command.add_argument("--span", type=float, default=5e-9)
    command.add_argument("--delay", type=float, default=20e-9)
    command.set_defaults(run=step)
    command = benches.add_parser("draws")
    command.add_argument("--deck", required=True)
    command.set_defaults(run=open_offsets)
    command = benches.add_parser("wake")
    command.add_argument("--deck", required=True)
    command.add_argument("--final", required=True)
    command.add_argument("--rtl", nargs="+", required=True)
    command.add_argument("--wrapper", required=True)
    command.add_argument("--draws", required=True)
    command.set_defaults(run=wake_up)
    command = benches.add_parser("model-modes")
    command.add_argument("--gain-deck", required=True)
    command.add_argument("--wake", nargs=2, required=True)
    command.add_argument("--wake-lo", nargs=2, required=True)
    command.add_argument("--rtl", nargs="+", required=True)
    command.add_argument("--wrapper", required=True)
    command.add_argument("--draws", required=True)
    command.add_argument("--transistor-run", default=TRANSISTOR_RUN)
    command.set_defaults(run=model_modes)
    command = benches.add_parser("model-lag")
    command.add_argument("--deck", required=True)
    command.add_argument("--frequencies", type=float, nargs="+", required=True)
    command.set_defaults(run=model_lag)
    command = benches.add_parser("wake-transistors")
    command.add_argument("--deck", required=True)
    command.add_argument("--final", required=True)
    command.add_argument("--sequencer", required=True)
    draw = command.add_mutually_exclusive_group(required=True)
    draw.add_argument("--draws")
    draw.add_argument("--seed", type=int)
    command.set_defaults(run=wake_on_transistors)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    print(f"mixmeas {args.bench}: reading {folder()}", flush=True)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"error: mixmeas {args.bench}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
