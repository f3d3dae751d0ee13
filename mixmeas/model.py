"""Verilog-A model of the macro and its parameters from block simulations."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import operating
from .measure import MeasureError, db, highpass_corner, last_period, mean_window, read_table, tone, value_at

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "mulnullmixer.va"
PORTS = ("vdd", "vss", "rfp", "rfn", "lop", "lon", "ifp", "ifn", "vcm", "iref", "pd", "fast")
PARAMETERS = ("baseband", "gm1", "r_out", "c_out", "vos", "i_offset", "lo_held", "lo_soft", "lo_overlap", "g_overlap",
              "g_overlap_if", "tau_if", "lo_window", "tau_quad", "eta", "lo_share", "g_sense", "r_filter", "c_filter",
              "bypass_ratio", "c_kick", "r_clear", "tau_gate", "tau_bias", "idd", "r_iref", "v_gate", "r_gate",
              "c_gate", "v_soft")

# modes of the model
LO_RUNNING, BASEBAND = 0, 1

# the model's own LO function, kept when the quad deck is not run
MODEL_LO_SOFT = 0.0625

# bench conditions the extraction decks share with macro.sp
HELD_LO = 1.05 - 0.55
NEXT_STAGE_LOAD = 1e-12
LO_FREQUENCY = 2.44e9

# RF of the mixer bench, where the Gm pair is read
RF_FREQUENCY = 2.45e9

# quad deck: test current into the Gm drains and its Fourier window
QUAD_RF = 2.48e9
QUAD_WINDOW = (10e-9, 35e-9)
ETA_LIMIT = 1.05

# load deck: output test current at DC and at the IF, and its window
INTERMEDIATE = 10e6
LOAD_WINDOW = (20e-9, 120e-9)
LEAST_RESISTANCE = 10.0

# corner of the lag on the overlap's IF part
# Placed by make model-lag at typ on cd2f134: the transistors read 25.546, 25.602 and 25.358 dB at
# 300 kHz, 3 MHz and 10 MHz IF, and a 166 kHz corner meets the ratios within 0.034 dB, where the
# 1 MHz corner taken before left the model 0.33 dB low at 300 kHz.
IF_CORNER = 166e3

# IF runs on transistors that place the lag
IF_SETTLE = 30e-9

# modes compared at these IFs over the second of two IF periods; the baseband mode takes 400 steps a period
MODES_FREQUENCIES = (100e3, 1e6, 10e6)
MODES_PERIODS = 2
MODES_POINTS = 400

# Run the LO-running model with steps of at most 2 ps. Its quad switches within about 20 ps of each LO
# crossing, and at typ on cd2f134 its 10 MHz gain read 25.294, 25.404, 25.377, 25.423 and 25.423 dB
# with 20, 10, 5, 2 and 1 ps, against 25.406 dB from the baseband mode.
MODEL_LO_STEP = 2e-12

# LO span around each crossing over which the model's quad joins the outputs
LO_WINDOW = 0.1

# start-up deck: pd release, settled supply, falling fast edge
RELEASE = 20e-9
SETTLED = (200e-9, 250e-9)
BYPASS_EDGE = 300e-9

# frequencies at which the small-signal figures are read
GAIN_FREQUENCY = 100e3
LOOP_FREQUENCY = 1e3


def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    return header, netlist


def header_parameter(header, name):
    """A .param of the corner's header, such as vdd."""
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError(f"{header}: no .param {name}")
    try:
        return float(found.group(1))
    except ValueError:
        raise MeasureError(f"{header}: .param {name} is not a number") from None


def transistor_deck(template, header, netlist):
    """Deck text of a bench template with the corner's header and netlist in place of its own cells."""
    defined = set(operating.read_subcircuits(netlist))
    body = operating.inline(template, defined).splitlines()
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


def model_deck(template, header, parameters):
    """Deck text of a bench template with the model in place of the macro instance xdut."""
    defined = set()
    for path in re.findall(r"^\.include\s+(\S+)", Path(template).read_text(), re.MULTILINE | re.IGNORECASE):
        defined |= set(operating.read_subcircuits(operating.included(Path(template), path)))
    body = operating.inline(template, defined).splitlines()
    lines, replaced = [body[0], f".include {header}"], 0
    for line in body[1:]:
        words = line.lower().split()
        if words and words[0] == "xdut":
            lines.append(instance_line("xdut", words[1:-1], parameters))
            replaced += 1
        elif "xdut." not in line.lower():
            lines.append(line)
    if replaced != 1:
        raise MeasureError(f"{template}: {replaced} instances named xdut where the model replaces one")
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, timeout=1800):
    """Run one deck in folder with ngspice and return its log; any error fails."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {deck.name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice: {deck.name} gave no result within {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck}: {(errors or ['exit ' + str(done.returncode)])[0]}")
    return log


def printed(log, name):
    """A scalar that ngspice printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"ngspice: {name} printed {len(found)} times where once was expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"ngspice: {name} is not a number: {found[0]!r}") from None


def complex_at(f, h, freq, what):
    return value_at(f, np.real(h), freq, what) + 1j * value_at(f, np.imag(h), freq, what)


def complex_table(path, count):
    """Complex responses written by wrdata, as the frequency and one array each."""
    table = read_table(path, 3 * count)
    return table[:, 0], [table[:, 1 + 3 * index] + 1j * table[:, 2 + 3 * index] for index in range(count)]


def lowpass_corner(f, h):
    """Frequency where |h| falls 3 dB below its value at the first point, log-interpolated."""
    f, magnitude = np.asarray(f, dtype=float), np.abs(np.asarray(h))
    if len(f) < 2 or len(f) != len(magnitude) or not np.all(np.isfinite(magnitude)) or not magnitude[0] > 0:
        raise MeasureError("low-pass corner: no usable response")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("low-pass corner: the response never falls 3 dB in the sweep")
    index = below[0]
    if index == 0 or magnitude[index - 1] <= magnitude[index]:
        raise MeasureError("low-pass corner: the response is not falling at its corner")
    share = math.log(magnitude[index - 1] / level) / math.log(magnitude[index - 1] / magnitude[index])
    return math.exp(math.log(f[index - 1]) + share * math.log(f[index] / f[index - 1]))


def output_resistance(f, impedance):
    """R_out of one side from the output impedance below the output pole, LO held."""
    resistance = abs(complex_at(f, impedance, GAIN_FREQUENCY, "output impedance"))
    if not resistance > 0:
        raise MeasureError("output impedance: no output resistance")
    return resistance


def fundamental(function, amplitude, points=4096):
    """First Fourier sine coefficient of function(amplitude * sin(theta))."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    return float(2 * np.mean(function(amplitude * np.sin(theta)) * np.sin(theta)))


def commute(x, soft, overlap):
    """The model's commutation function: a soft dead zone of half-width overlap."""
    return 0.5 * (np.tanh((x - overlap) / soft) + np.tanh((x + overlap) / soft))


def model_efficiency(held, soft, overlap):
    """Commutation efficiency of the model for an LO of peak held, against a square wave's 4/pi."""
    norm = commute(held, soft, overlap)
    return fundamental(lambda x: commute(x, soft, overlap) / norm, held) / (4 / math.pi)


def commutation_shape(eta, held=HELD_LO):
    """Softness and overlap of the model's LO function for a commutation efficiency eta.

    The softness stays at an eighth of the held LO, and the dead zone widens for a low eta. An
    eta above what that softness gives with no dead zone (0.9935) gets no dead zone, because a
    sharper edge would be sampled too coarsely by the 10 ps step of the mixer bench.
    """
    if not 0 < eta < ETA_LIMIT:
        raise MeasureError(f"commutation efficiency {eta:.4g} is outside 0 to {ETA_LIMIT}")
    soft = held / 8
    if eta >= model_efficiency(held, soft, 0.0):
        return soft, 0.0
    low, high = 0.0, 0.999 * held
    if eta <= model_efficiency(held, soft, high):
        raise MeasureError(f"commutation efficiency {eta:.4g} is below what the model can give")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if model_efficiency(held, soft, middle) > eta else (low, middle)
    return soft, 0.5 * (low + high)


def transconductance(f, response, frequency=RF_FREQUENCY):
    """gm1 of the Gm pair: size of the drain current difference over the gate difference at the RF."""
    gm1 = abs(complex_at(f, response, frequency, "Gm pair"))
    if not gm1 > 0:
        raise MeasureError("Gm pair: no drain current at the RF")
    return gm1


def quad_efficiency(t, test, held, window=QUAD_WINDOW, rf=QUAD_RF, lo=LO_FREQUENCY):
    """Commutation efficiency of the quad: the IF current into the held outputs over (2/pi) times the test current.

    test and held are the differences of the test currents into the Gm drains and of the currents
    into the held outputs. A square wave of +-1 would give (2/pi) of the test current at the IF.
    """
    test_rf = abs(tone(t, test, rf, *window))
    output = abs(tone(t, held, abs(rf - lo), *window))
    if not test_rf > 0:
        raise MeasureError(f"quad: no test current at {rf:.4g} Hz")
    if not output > 0:
        raise MeasureError(f"quad: no current at the IF of {abs(rf - lo):.4g} Hz in the held outputs")
    return output / (2 / math.pi * test_rf)


def running_load(t, test, vout, window=LOAD_WINDOW, intermediate=INTERMEDIATE):
    """R_run and the complex impedance at the IF of one side, LO running, from an output test current.

    test is the difference of the currents into the two outputs and vout the differential output,
    so the impedance of one side is vout over test, at DC and at the IF.
    """
    start, stop = window
    current = mean_window(t, test, start, stop)
    if not abs(current) > 0:
        raise MeasureError("running load: no DC test current")
    r_run = mean_window(t, vout, start, stop) / current
    if not r_run > LEAST_RESISTANCE:
        raise MeasureError(f"running load: the DC test current gives {r_run:.4g} Ohm")
    tone_current = tone(t, test, intermediate, start, stop)
    if not abs(tone_current) > 1e-3 * abs(current):
        raise MeasureError(f"running load: no test current at {intermediate:.4g} Hz")
    impedance = tone(t, vout, intermediate, start, stop) / tone_current
    if not impedance.real > 0:
        raise MeasureError(f"running load: the impedance at {intermediate:.4g} Hz has no positive real part")
    return r_run, impedance


def output_network(r_run, impedance, intermediate=INTERMEDIATE, corner=IF_CORNER):
    """IF conductance g_if and whole capacitance of one side that give the running impedance at the IF.

    The model's running admittance is 1/r_run + g_if * s tau / (1 + s tau) + s C with tau from the
    corner, so it keeps R_run at DC and meets the measured admittance at the IF exactly.
    """
    admittance = 1 / impedance
    x = intermediate / corner
    g_if = (admittance.real - 1 / r_run) * (1 + x * x) / (x * x)
    capacitance = (admittance.imag - g_if * x / (1 + x * x)) / (2 * math.pi * intermediate)
    if not capacitance > 0:
        raise MeasureError(f"output network: the IF admittance leaves a capacitance of {capacitance:.4g} F")
    if not 1 / r_run + g_if > 0:
        raise MeasureError("output network: the IF conductance is negative")
    return g_if, capacitance


def overlap_window(x, window=LO_WINDOW):
    """Share of the model's overlap shunt that is on at differential LO x."""
    return np.exp(-(x / window) ** 2)


def overlap_peak(conductance, held=HELD_LO, window=LO_WINDOW):
    """Peak shunt between the outputs that adds conductance to each side on average over the LO."""
    theta = (np.arange(4096) + 0.5) * 2 * math.pi / 4096
    share = float(np.mean(overlap_window(held * np.sin(theta), window)))
    return conductance / (2 * share)


def overlap_share(held=HELD_LO, window=LO_WINDOW):
    """Mean over the LO period of the share of the overlap shunt that is on."""
    theta = (np.arange(4096) + 0.5) * 2 * math.pi / 4096
    return float(np.mean(overlap_window(held * np.sin(theta), window)))


def mode_parameters(parameters, baseband):
    """Parameters of one mode of the model: the LO averages for the baseband mode, from the same set.

    eta is the model's own commutation efficiency with its LO function, which the quad deck sets to the
    measured one when it is run.
    """
    held = parameters.get("lo_held", HELD_LO)
    efficiency = model_efficiency(held, parameters.get("lo_soft", MODEL_LO_SOFT), parameters.get("lo_overlap", 0.0))
    return {**parameters, "baseband": BASEBAND if baseband else LO_RUNNING, "eta": efficiency,
            "lo_share": overlap_share(held, parameters.get("lo_window", LO_WINDOW))}


def gate_pole(f, sense, impedance):
    """Pole (Hz) of the injection gate line: where the sense transconductance falls 3 dB, outputs free."""
    return lowpass_corner(f, np.asarray(sense) / np.asarray(impedance))


def overlap_conductance(r_out, r_run, held=HELD_LO, window=LO_WINDOW):
    """Peak shunt of the model's quad overlap that turns R_out into R_run on average over the LO."""
    return overlap_peak(1 / r_run - 1 / r_out, held, window)


def rise_time_constant(t, x, edge, settled):
    """Time from edge until x last rises through 63.2 % of its step, read before edge and over settled."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if len(t) < 2 or t[0] > edge - 5e-9 or t[-1] < settled[1]:
        raise MeasureError("start-up: the run does not cover the edge and its settling")
    before = mean_window(t, x, t[0], edge)
    after = mean_window(t, x, *settled)
    if not after > before:
        raise MeasureError(f"start-up: the level falls from {before:.4g} to {after:.4g}")
    level = before + (1 - math.exp(-1)) * (after - before)
    below = np.nonzero((x < level) & (t >= edge) & (t < settled[0]))[0]
    if len(below) == 0:
        return 0.0
    index = below[-1]
    share = (level - x[index]) / (x[index + 1] - x[index])
    return float(t[index] + share * (t[index + 1] - t[index]) - edge)


def bypass_step(t, difference, edge=BYPASS_EDGE, span=5e-9, delay=20e-9):
    """Signed change of the filter nodes' difference across the falling fast edge."""
    before = mean_window(t, difference, edge - span, edge)
    after = mean_window(t, difference, edge + delay, edge + delay + span)
    return after - before


def extract(folder, commutation=True):
    """Model parameters at the corner of the environment, by name, in SI units.

    Runs block simulations in folder through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is
    the one that signoff simulates (extracted under the models configuration). None of them passes
    an RF signal through the Gm pair into the loads. Keys are the model's parameter names
    (PARAMETERS) less i_offset, r_clear, r_iref, r_gate, c_gate and v_soft, plus eta (the quad's
    commutation efficiency), r_run (Ohm, the output resistance of one side with the LO running),
    t_loop and t_run (the offset loop gain with the LO held and running) and f_pole (Hz, the
    filter's own pole with fast low). Without commutation the quad deck is not run, and eta,
    lo_soft and lo_overlap are left out, so the model keeps its own LO function. Raises
    MeasureError when a simulation fails or a figure cannot be read.
    """
    folder = Path(folder)
    header, netlist = environment()
    operating.spiceinit(folder)
    vdd = header_parameter(header, "vdd")

    # held LO: the Gm pair with its drains held, the output, the sense path and the filter alone
    log = simulate(folder, "model_open", transistor_deck(ROOT / "benches/model_open.sp", header, netlist))
    f, (response,) = complex_table(folder / "model_gm.txt", 1)
    gm1 = transconductance(f, response)
    f_output, (impedance,) = complex_table(folder / "model_impedance.txt", 1)
    r_out = output_resistance(f_output, impedance)
    f, (sense,) = complex_table(folder / "model_sense.txt", 1)
    t_loop = -complex_at(f, sense, LOOP_FREQUENCY, "loop gain").real
    if len(f) != len(f_output) or not np.allclose(f, f_output):
        raise MeasureError("gate line: the sense and impedance sweeps differ")
    f_gate = gate_pole(f, sense, impedance)
    g_sense = t_loop / r_out
    f, (slow, fast) = complex_table(folder / "model_filter.txt", 2)
    f_pole = lowpass_corner(f, slow)
    bypass_ratio = lowpass_corner(f, fast) / f_pole
    r_filter = 10e-3 / abs(printed(log, "filter_current"))
    c_filter = 1 / (2 * math.pi * 2 * r_filter * f_pole)

    # The input offset gives the model the held residual of the transistors, whatever their polarity.
    vos = printed(log, "output_offset") * (1 + t_loop) / (gm1 * r_out)
    v_gate = printed(log, "v(rfp)")

    # LO running: the quad with a test current into the Gm drains and its outputs held
    shape = {}
    if commutation:
        simulate(folder, "model_quad", transistor_deck(ROOT / "benches/model_quad.sp", header, netlist))
        table = read_table(folder / "model_quad.txt", 4)
        eta = quad_efficiency(table[:, 0], table[:, 1], table[:, 3])
        lo_soft, lo_overlap = commutation_shape(eta)
        shape = {"eta": eta, "lo_soft": lo_soft, "lo_overlap": lo_overlap}

    # LO running: the loads with a test current on the outputs
    simulate(folder, "model_load", transistor_deck(ROOT / "benches/model_load.sp", header, netlist))
    table = read_table(folder / "model_load.txt", 4)
    r_run, running_impedance = running_load(table[:, 0], table[:, 1], table[:, 3])
    g_overlap = overlap_conductance(r_out, r_run)
    g_if, c_total = output_network(r_run, running_impedance)
    g_overlap_if = overlap_peak(g_if)
    c_out = c_total - NEXT_STAGE_LOAD
    if not c_out >= 0:
        raise MeasureError(f"output network: {c_total:.4g} F in all is less than the next stage's load")

    # power-down release, then the falling fast edge once settled
    simulate(folder, "model_startup", transistor_deck(ROOT / "benches/model_startup.sp", header, netlist))
    table = read_table(folder / "model_startup.txt", 4)
    tau_bias = rise_time_constant(table[:, 0], table[:, 1], RELEASE, SETTLED)
    idd = mean_window(table[:, 0], table[:, 1], *SETTLED)
    c_kick = bypass_step(table[:, 0], table[:, 3]) * c_filter / vdd

    return {**shape, "gm1": gm1, "r_out": r_out, "c_out": c_out, "vos": vos, "r_run": r_run, "g_if": g_if,
            "lo_held": HELD_LO, "g_overlap": g_overlap, "g_overlap_if": g_overlap_if,
            "tau_if": 1 / (2 * math.pi * IF_CORNER), "lo_window": LO_WINDOW, "g_sense": g_sense, "t_loop": t_loop,
            "t_run": g_sense * r_run, "r_filter": r_filter, "c_filter": c_filter, "f_pole": f_pole,
            "f_gate": f_gate, "tau_gate": 1 / (2 * math.pi * f_gate),
            "bypass_ratio": bypass_ratio, "c_kick": c_kick, "tau_bias": tau_bias, "idd": idd, "v_gate": v_gate}


def if_deck(template, frequency, settle=IF_SETTLE):
    """Text of the IF deck with its IF at frequency and a run of settle plus one IF period."""
    text = Path(template).read_text()
    text, count = re.subn(r"^\.param\s+if_frequency\s*=\s*\S+\s*$", f".param if_frequency={frequency:.9g}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    text, runs = re.subn(r"^tran\s+(\S+)\s+\S+\s+(.*)$", lambda found: f"tran {found.group(1)} "
                         f"{(settle + 1 / frequency) * 1e9:.6g}n {found.group(2)}", text, flags=re.MULTILINE)
    if count != 1 or runs != 1:
        raise MeasureError(f"{template}: needs one '.param if_frequency=' and one tran line")
    return text


def if_gain_db(t, gates, output, frequency, lo=LO_FREQUENCY):
    """Gain over the last IF period of a record: the IF at the output against the RF at the gates.

    The RF is read over the whole RF periods that end with the record and fit in the IF period. With
    lo at zero the gates carry the IF itself, as in the baseband mode.
    """
    start, stop = last_period(t, frequency)
    rf = lo + frequency
    periods = math.floor((stop - start) * rf)
    gate = abs(tone(t, gates, rf, stop - periods / rf, stop))
    if not gate > 0:
        raise MeasureError(f"IF run: no RF at {rf:.6g} Hz at the gates")
    return db(abs(tone(t, output, frequency, start, stop)) / gate)


def modes_deck(template, frequency, baseband, folder):
    """The modes gain deck for one mode at one IF, written into folder: two IF periods, gates at the RF or the IF."""
    text = Path(template).read_text()
    tone, phase = (frequency, 90) if baseband else (LO_FREQUENCY + frequency, 0)
    stop = MODES_PERIODS / frequency
    step = 1 / (frequency * MODES_POINTS) if baseband else MODEL_LO_STEP
    text, tones = re.subn(r"^\.param\s+tone_frequency\s*=.*$", f".param tone_frequency={tone:.12g}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    text, phases = re.subn(r"^\.param\s+tone_phase\s*=.*$", f".param tone_phase={phase}", text,
                           flags=re.MULTILINE | re.IGNORECASE)
    text, runs = re.subn(r"^tran\s+.*$", f"tran {step * 1e12:.6g}p {stop * 1e9:.6g}n 0 {step * 1e12:.6g}p", text,
                         flags=re.MULTILINE)
    if tones != 1 or phases != 1 or runs != 1:
        raise MeasureError(f"{template}: needs one tone_frequency, one tone_phase and one tran line")
    target = Path(folder) / "model_modes_template.sp"
    target.write_text(text)
    return target


def running_admittance(frequency, r_run, g_if, capacitance, corner):
    """Admittance of one side of the model's output with the LO running."""
    x = 1j * frequency / corner
    return 1 / r_run + g_if * x / (1 + x) + 2j * math.pi * frequency * capacitance


def lag_corner(r_run, impedance, gains, low=10e3, high=100e6, points=401):
    """Corner of the overlap's lag that best fits transistor gains at several IFs, by name in dB.

    gains maps the IF (Hz) to the transistor gain. The model meets the running impedance at INTERMEDIATE
    at any corner, so each candidate is judged on the gains against the one at INTERMEDIATE, and the
    error in dB at each IF is returned with the corner.
    """
    if INTERMEDIATE not in gains or len(gains) < 3:
        raise MeasureError(f"lag: needs the gain at {INTERMEDIATE:.4g} Hz and at two other IFs")
    best = None
    for corner in np.geomspace(low, high, points):
        try:
            g_if, capacitance = output_network(r_run, impedance, corner=corner)
        except MeasureError:
            continue
        reference = abs(running_admittance(INTERMEDIATE, r_run, g_if, capacitance, corner))
        errors = {frequency: db(reference / abs(running_admittance(frequency, r_run, g_if, capacitance, corner)))
                  - (gain - gains[INTERMEDIATE]) for frequency, gain in gains.items() if frequency != INTERMEDIATE}
        size = sum(error * error for error in errors.values())
        if best is None or size < best[0]:
            best = (size, corner, errors)
    if best is None:
        raise MeasureError("lag: no corner gives a model output network")
    if best[1] in (low, high):
        raise MeasureError(f"lag: the best corner lies at the end of the search ({best[1]:.4g} Hz)")
    return best[1], best[2]


def lag_runs(folder, template, frequencies):
    """R_run and the IF impedance from the load deck, and the transistor gain at each IF, at this corner."""
    folder = Path(folder)
    header, netlist = environment()
    operating.spiceinit(folder)
    simulate(folder, "model_load", transistor_deck(ROOT / "benches/model_load.sp", header, netlist))
    table = read_table(folder / "model_load.txt", 4)
    r_run, impedance = running_load(table[:, 0], table[:, 1], table[:, 3])
    gains = {}
    for frequency in frequencies:
        run = folder / f"if_{frequency:.6g}"
        run.mkdir(parents=True, exist_ok=True)
        operating.spiceinit(run)
        template_text = if_deck(template, frequency)
        (run / "model_if_template.sp").write_text(template_text)
        simulate(run, "model_if", transistor_deck(run / "model_if_template.sp", header, netlist), timeout=None)
        table = read_table(run / "model_if.txt", 4)
        gains[frequency] = if_gain_db(table[:, 0], table[:, 1], table[:, 3], frequency)
        print(f"model: transistor gain {gains[frequency]:.4f} dB at {frequency:.4g} Hz", flush=True)
    return r_run, impedance, gains


def instance_line(name, nodes, parameters):
    """A .model card and an OSDI instance line (N<name>) of the model with the given parameters.

    Keys that the model has no parameter for (r_run, g_if, t_loop, t_run, f_pole, f_gate) are left out.
    """
    if len(nodes) != len(PORTS):
        raise MeasureError(f"model instance {name}: {len(nodes)} nodes where the model has {len(PORTS)} ports")
    values = []
    for key in PARAMETERS:
        if key in parameters:
            value = float(parameters[key])
            if not math.isfinite(value):
                raise MeasureError(f"model instance {name}: {key} is not finite")
            values.append(f"{key}={value:.6g}")
    return (f".model {name}_model mulnullmixer " + " ".join(values) + "\n"
            + f"N{name} " + " ".join(nodes) + f" {name}_model")


def compile_model(folder):
    """Compile the Verilog-A model into folder with OpenVAF and return the .osdi path."""
    target = Path(folder).resolve() / "mulnullmixer.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE}: {(done.stderr or done.stdout).strip()[:200]}")
    return target


def model_spiceinit(folder, osdi):
    """The kit's device models and the compiled model, loaded in every deck of folder."""
    operating.spiceinit(folder)
    with open(Path(folder) / ".spiceinit", "a") as init:
        init.write(f"osdi {osdi}\n")


def conversion_gain_db(path, rf=2.45e9, lo=LO_FREQUENCY):
    """Conversion gain of a mixer bench record over its last IF period: IF at the output against the RF at the Gm gates."""
    table = read_table(path, 4)
    window = last_period(table[:, 0], abs(rf - lo))
    gates = abs(tone(table[:, 0], table[:, 1], rf, *window))
    output = abs(tone(table[:, 2], table[:, 3], abs(rf - lo), *window))
    if not gates > 0:
        raise MeasureError(f"{path}: no RF at the gates")
    return db(output / gates)


def fine_steps(text, step=MODEL_LO_STEP):
    """Deck text with its one tran line's print and largest steps set to step, for the LO-running model."""
    text, runs = re.subn(r"^(\s*tran)\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s*$",
                         lambda found: f"{found.group(1)} {step * 1e12:.6g}p {found.group(2)} {found.group(3)} "
                         f"{step * 1e12:.6g}p", text, flags=re.MULTILINE)
    if runs != 1:
        raise MeasureError(f"{runs} tran lines with a largest step where the model run needs one")
    return text


def corner_khz(path, reference=1e6):
    """High-pass corner of an hpf bench record, in kHz."""
    f, (response,) = complex_table(path, 1)
    return highpass_corner(f, response, reference) / 1e3


def baseband_figures(path):
    """Gain (dB) at the datasheet's IFs and the running high-pass corner (kHz) of a baseband .ac record."""
    f, (response,) = complex_table(path, 1)
    figures = {f"baseband_gain_{frequency / 1e3:.0f}khz_db": db(abs(complex_at(f, response, frequency, "baseband gain")))
               for frequency in MODES_FREQUENCIES}
    figures["running_corner_khz"] = highpass_corner(f, response, 1e6) / 1e3
    return figures


def compare(folder, mixer, hpf, baseband=None):
    """Extract the parameters, then run the model and the transistors in the mixer and hpf benches.

    The LO-running model takes the mixer and hpf benches; the baseband mode, when its deck is given,
    writes its gain against IF (gain_if.txt) for the datasheet. Returns the parameters and the figures,
    with gain_error_db the size of the gain difference.
    """
    folder = Path(folder)
    header, netlist = environment()
    parameters = extract(folder)
    model_spiceinit(folder, compile_model(folder))
    running = mode_parameters(parameters, False)
    figures = {}
    for name, template in (("mixer", mixer), ("hpf", hpf)):
        text = model_deck(template, header, running)
        simulate(folder, f"model_{name}", fine_steps(text) if name == "mixer" else text)
        if name == "mixer":
            figures["model_gain_db"] = conversion_gain_db(folder / "mixer.txt")
        else:
            figures["model_corner_khz"] = corner_khz(folder / "hpf.txt")
    if baseband:
        simulate(folder, "model_baseband", model_deck(baseband, header, mode_parameters(parameters, True)))
        figures.update(baseband_figures(folder / "gain_if.txt"))
    simulate(folder, "transistor_hpf", transistor_deck(hpf, header, netlist))
    figures["corner_khz"] = corner_khz(folder / "hpf.txt")
    simulate(folder, "transistor_mixer", transistor_deck(mixer, header, netlist))
    figures["gain_db"] = conversion_gain_db(folder / "mixer.txt")
    figures["gain_error_db"] = abs(figures["model_gain_db"] - figures["gain_db"])
    return parameters, figures
