"""Bench post-processing: python3 -m mixmeas BENCH [options], run in the bench's run folder."""
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import draws, model, noise, operating, wake, wake_transistors
from .measure import (MeasureError, available_power_dbm, compression_point, db, dsb_noise_figure, highpass_corner,
                      last_period, mean_window, phase_margin, read_table, settle_time, tone, value_at, worst)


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


# noise figure estimate and its largest contributors
def noise_figure(args):
    onoise = read_table(folder() / args.noise, 6)
    gain = read_table(folder() / args.gain, 3)
    source = read_table(folder() / args.source, 3)
    density = value_at(onoise[:, 0], onoise[:, 1], args.frequency, "noise")
    from_sources = [value_at(onoise[:, 0], onoise[:, column], args.frequency, "noise") for column in (3, 5)]
    to_output = value_at(gain[:, 0], np.abs(complex_column(gain, 0)), args.frequency, "gain")
    to_gates = value_at(source[:, 0], np.abs(complex_column(source, 0)), args.rf, "source")

    # group the generators by the devices that make them
    subcircuits, top = noise.read_deck(folder() / args.deck)
    names, values = noise.read_raw(folder() / args.parts)
    total, parts = noise.totals(names, noise.powers_at(names, values, args.frequency))
    groups, error = noise.contributions(noise.expand(subcircuits, top), parts, total, args.sources)
    print(f"noise: largest contributors at {args.frequency / 1e6:g} MHz, share of the circuit's own output noise power",
          flush=True)
    for rank, (key, power, share) in enumerate(noise.ranked(groups), 1):
        print(f"noise: {rank}. {noise.GROUPS[key]}: {100 * share:.1f} %, "
              f"{noise.gate_density(power, to_output) * 1e9:.3g} nV/rtHz at the gates", flush=True)
        report(f"share_{key}_pct", 100 * share, 4)
    print(f"noise: the groups add up to {100 * (1 + error):.4f} % of the total "
          f"(tolerance {100 * noise.TOLERANCE:g} %)", flush=True)

    report("vn_gate_nv", density / to_output * 1e9, 4)
    report("nf_dsb_db", dsb_noise_figure(density, from_sources, to_output, to_gates, args.resistance), 4)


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


# wake-up from power-down, model with the sequencer, LO running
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

    # run each polarity of the planted offset
    ready, errors = [], {}
    for polarity, sign in wake.POLARITIES.items():
        run = root / polarity
        run.mkdir(parents=True, exist_ok=True)
        (run / f"{wake.COSIM_TOP}.vvp").write_bytes((root / f"{wake.COSIM_TOP}.vvp").read_bytes())
        model.model_spiceinit(run, osdi)
        print(f"wake: {polarity} offset current of {current * 1e6:.4g} uA at the outputs", flush=True)
        table, final = wake.run_polarity(run, parameters, sign * current, (args.deck, args.final), header)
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
        report("open_offset_mv", found["open_offset"] * 1e3, 4)
    report("seed", found["seed"])
    report("final_mv", found["final"] * 1e3, 4)
    report("fast_start_us", (found["fast_rise"] - found["release"]) * 1e6, 4)
    report("fast_length_us", (found["fast_fall"] - found["fast_rise"]) * 1e6, 4)
    report("ready_us", (found["ready"] - found["release"]) * 1e6, 4)
    report("offset_ready_mv", found["offset"] * 1e3, 4)
    report("offset_error_mv", abs(found["error"]) * 1e3, 4)


# model against the transistors
MODEL_FIGURES = {"gm1": ("gm1_ms", 1e3), "eta": ("eta", 1.0), "r_out": ("r_out_kohm", 1e-3),
                 "r_run": ("r_run_kohm", 1e-3), "g_if": ("g_if_us", 1e6), "c_out": ("c_out_ff", 1e15),
                 "vos": ("vos_uv", 1e6), "lo_held": ("lo_held_mv", 1e3), "lo_soft": ("lo_soft_mv", 1e3),
                 "lo_overlap": ("lo_overlap_mv", 1e3), "g_overlap": ("g_overlap_ms", 1e3),
                 "lo_window": ("lo_window_mv", 1e3), "g_sense": ("g_sense_ms", 1e3), "t_loop": ("t_loop", 1.0),
                 "t_run": ("t_run", 1.0), "r_filter": ("r_filter_mohm", 1e-6), "c_filter": ("c_filter_pf", 1e12),
                 "f_pole": ("f_pole_hz", 1.0), "bypass_ratio": ("bypass_ratio", 1.0), "c_kick": ("c_kick_af", 1e18),
                 "tau_bias": ("tau_bias_ns", 1e9), "idd": ("idd_ma", 1e3), "v_gate": ("v_gate_mv", 1e3)}


def model_check(args):
    parameters, figures = model.compare(folder(), args.mixer, args.hpf)
    (folder() / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for key, (name, scale) in MODEL_FIGURES.items():
        report(name, parameters[key] * scale)
    for name in ("model_corner_khz", "corner_khz", "model_gain_db", "gain_db", "gain_error_db"):
        report(name, figures[name])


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
    command.add_argument("--noise", required=True)
    command.add_argument("--gain", required=True)
    command.add_argument("--source", required=True)
    command.add_argument("--parts", required=True)
    command.add_argument("--deck", required=True)
    command.add_argument("--sources", nargs="+", default=["rrfp", "rrfn"])
    command.add_argument("--frequency", type=float, default=10e6)
    command.add_argument("--rf", type=float, default=2.45e9)
    command.add_argument("--resistance", type=float, default=100.0)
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
