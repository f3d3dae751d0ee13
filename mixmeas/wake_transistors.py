"""Wake-up of the whole macro on transistors with the routed sequencer."""
import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from . import draws, model, operating, wake
from .measure import MeasureError, db, last_period, mean_window, read_table, tone

LO_FREQUENCY = model.LO_FREQUENCY
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# 122 LO periods at the end of each filter run, 20 periods before READY
FINAL_WINDOW = 122 / LO_FREQUENCY
READY_WINDOW = 20 / LO_FREQUENCY

# Secant search for the filter voltage at which the loop is in equilibrium. The second run starts
# at the first run's drive over 1 + LOOP_GUESS, near the root for the loop gains of the design.
LOOP_GUESS = 25.0
DRIVE_TOLERANCE = 0.5e-3
MOST_RUNS = 5

TRANSIENT_FALLBACK = "transient op"

# RF tone from READY on, read over the last IF period of the run once the IF output has settled
RF_FREQUENCY = model.RF_FREQUENCY
IF_FREQUENCY = abs(RF_FREQUENCY - LO_FREQUENCY)
TONE_SETTLE = 10e-9

# fast-phase decay: skip the gate line and bias after fast rises, average blocks of 8 LO periods
FAST_SKIP = 100e-9
DECAY_BLOCK = 8 / LO_FREQUENCY
LEAST_BLOCKS = 20
DECAY_TO_RESIDUAL = 10.0


def cpu_seconds():
    """CPU time of the finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def filter_drive(table, window=FINAL_WINDOW):
    """Mean filter voltage and drive (mean output less filter) over the last window of a filter run.

    table holds time, output, time, filter (differential volts), as wrdata writes two vectors. The
    drive is the mean voltage across the filter resistors, so it is zero only where the loop is at rest.
    """
    t = table[:, 0]
    start, stop = t[-1] - window, t[-1]
    output = mean_window(t, table[:, 1], start, stop)
    filtered = mean_window(table[:, 2], table[:, 3], start, stop)
    return filtered, output - filtered


def secant_root(points):
    """Filter voltage of zero drive from the two points (filter, drive) with the smallest drive."""
    if len(points) < 2:
        raise MeasureError("equilibrium: needs at least two filter runs")
    for filtered, drive in points:
        if not (math.isfinite(filtered) and math.isfinite(drive)):
            raise MeasureError("equilibrium: a filter run gave a value that is not finite")
    (first, drive_first), (second, drive_second) = sorted(points, key=lambda point: abs(point[1]))[:2]
    if first == second:
        raise MeasureError(f"equilibrium: two runs started from the same filter voltage {first:.4g} V")
    slope = (drive_second - drive_first) / (second - first)
    if not slope < 0:
        raise MeasureError(f"equilibrium: the drive rises with the filter voltage (slope {slope:.4g}), "
                           "so the loop does not settle there")
    return first - drive_first / slope


def final_offset(run, tolerance=DRIVE_TOLERANCE, most=MOST_RUNS, guess=LOOP_GUESS):
    """Settled output offset (V) with the LO running, and the (filter, drive) points that found it.

    run(start) simulates the macro from a filter voltage start and returns the (filter, drive) it
    reads. The first run starts from a discharged filter, the later ones at the secant root of the
    runs so far, until a run's drive is within tolerance. At rest the output equals the filter voltage.
    """
    points = [run(0.0)]
    if abs(points[0][1]) <= tolerance:
        return points[0][0], points
    points.append(run(points[0][1] / (1 + guess)))
    while len(points) < most:
        root = secant_root(points)
        points.append(run(root))
        if abs(points[-1][1]) <= tolerance:
            return secant_root(points), points
    raise MeasureError(f"equilibrium: the drive is still {points[-1][1] * 1e3:.4g} mV after {most} filter runs")


def block_means(t, v, start, stop, width):
    """Centres and means of v over consecutive blocks of width from start, as many as fit before stop."""
    count = int((stop - start) / width)
    if count < LEAST_BLOCKS:
        raise MeasureError(f"decay: {count} blocks of {width:.4g} s between {start:.4g} and {stop:.4g} s, "
                           f"fewer than {LEAST_BLOCKS}")
    if start < t[0] or start + count * width > t[-1]:
        raise MeasureError(f"decay: {start:.4g} to {stop:.4g} s is not inside the run")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    edges = start + width * np.arange(count + 1)
    at_edges = np.interp(edges, t, integral)
    return edges[:-1] + width / 2, np.diff(at_edges) / width


def fit_decay(x, y):
    """Time constant, start amplitude, final value and rms residual of y = final + amplitude exp(-(x - x0) / tau).

    Scans tau over a log grid, with the other two from least squares, and then narrows in around the best.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < LEAST_BLOCKS or len(x) != len(y) or not np.all(np.isfinite(y)):
        raise MeasureError("decay: too few or unusable points to fit")
    span = x[-1] - x[0]
    shifted = x - x[0]

    def solve(tau):
        basis = np.column_stack((np.ones_like(x), np.exp(-shifted / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        residual = y - basis @ coefficients
        return float(np.sqrt(np.mean(residual ** 2))), coefficients

    # coarse grid, then narrow around the best point
    grid = np.geomspace(span / 1000, span * 10, 241)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"decay: the best time constant lies at the end of the search ({grid[best]:.4g} s)")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    tau = (low + high) / 2
    rms, (final, amplitude) = solve(tau)
    if not abs(amplitude) > DECAY_TO_RESIDUAL * rms:
        raise MeasureError(f"decay: amplitude {amplitude:.4g} V against a residual of {rms:.4g} V, "
                           "no exponential to fit")
    return {"tau": tau, "amplitude": float(amplitude), "final": float(final), "rms": rms}


def fast_decay(t, output, fast_rise, fast_fall, skip=FAST_SKIP, width=DECAY_BLOCK):
    """Exponential fitted to the mean output while fast is high, from skip after its rise to its fall."""
    centres, means = block_means(t, output, fast_rise + skip, fast_fall, width)
    return fit_decay(centres, means)


def gain_after_ready(t, gates, output, ready, settle=TONE_SETTLE):
    """Conversion gain (dB) over the last whole IF period of the run, which must start settle after READY."""
    start, stop = last_period(t, IF_FREQUENCY)
    if start < ready + settle:
        raise MeasureError(f"gain: the IF window starts at {start:.4g} s, within {settle:.4g} s of READY "
                           f"at {ready:.4g} s")
    rf = abs(tone(t, gates, RF_FREQUENCY, start, stop))
    intermediate = abs(tone(t, output, IF_FREQUENCY, start, stop))
    return {"gain_db": db(intermediate / rf), "gate_peak": rf, "if_peak": intermediate, "gain_start": start}


def wake_figures(table, vdd, window=READY_WINDOW):
    """Sequence times, the mean output offset over the window before READY, the fast decay and the gain.

    table holds time and value pairs of the output, the filter, pd, fast, ready and the gate voltage.
    """
    t = table[:, 0]
    half = vdd / 2
    release = wake.crossing(t, table[:, 5], half, "fall")
    rise = wake.crossing(t, table[:, 7], half, "rise", release)
    fall = wake.crossing(t, table[:, 7], half, "fall", rise)
    ready = wake.crossing(t, table[:, 9], half, "rise", release)
    if ready < fall:
        raise MeasureError(f"READY rose at {ready:.4g} s, before fast fell at {fall:.4g} s")
    if ready - window < release:
        raise MeasureError("READY rose within the offset window of the pd release")
    offset = mean_window(t, table[:, 1], ready - window, ready)
    figures = {"release": release, "fast_rise": rise, "fast_fall": fall, "ready": ready, "offset": offset}
    decay = fast_decay(t, table[:, 1], rise, fall)
    figures.update({"fast_tau": decay["tau"], "fast_amplitude": decay["amplitude"], "fast_rms": decay["rms"]})
    figures.update(gain_after_ready(t, table[:, 11], table[:, 1], ready))
    return figures


def sequencer_template(template, sequencer, folder):
    """The wake template with its sequencer netlist include pointed at sequencer, written into folder."""
    if not Path(sequencer).is_file():
        raise MeasureError(f"{sequencer}: no sequencer netlist")
    lines = Path(template).read_text().splitlines()
    found = [index for index, line in enumerate(lines)
             if line.lower().startswith(".include") and line.split()[-1].endswith("wake_sequencer.spice")]
    if len(found) != 1:
        raise MeasureError(f"{template}: {len(found)} includes of wake_sequencer.spice where one was expected")
    lines[found[0]] = f".include {Path(sequencer).resolve()}"
    target = Path(folder) / "wake_template.sp"
    target.write_text("\n".join(lines) + "\n")
    return target


def start_filter(template, start):
    """Text of the filter template with filter_start set to start (V)."""
    text = Path(template).read_text()
    text, count = re.subn(r"^\.param\s+filter_start\s*=\s*\S+\s*$", f".param filter_start={start:.9g}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise MeasureError(f"{template}: {count} lines '.param filter_start=' where one was expected")
    return text


def standard_cells():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not path.is_file():
        raise MeasureError(f"{path}: no standard-cell SPICE")
    return path


def run_deck(folder, name, template, header, netlist, extra=()):
    """Run a template at the drawn header with the corner's netlist; an OP from the fallback fails."""
    folder.mkdir(parents=True, exist_ok=True)
    operating.spiceinit(folder)
    lines = model.transistor_deck(template, header, netlist).splitlines()
    text = "\n".join(lines[:3] + [f".include {path}" for path in extra] + lines[3:]) + "\n"
    log = model.simulate(folder, name, text, timeout=None)
    if TRANSIENT_FALLBACK in log.lower():
        raise MeasureError(f"{folder / name}.sp: the operating point came from the transient fallback")
    return log


def measure(root, deck, final, sequencer, draws_deck=None, seed=None):
    """Worst running draw, settled offset, wake-up, fast decay and gain after READY at the corner of the environment.

    Prints progress and returns the figures, times in s and voltages in V.
    """
    root = Path(root)
    header, netlist = model.environment()
    vdd = model.header_parameter(header, "vdd")
    figures = {}

    # pick the draw with the worst open-loop offset with the LO running
    if seed is None:
        if draws_deck is None:
            raise MeasureError("wake-transistors: give the running open-loop deck or a seed")
        before = cpu_seconds()
        offsets = draws.running_offsets(root / "draws", draws_deck)
        seed, size = draws.worst_draw(offsets)
        print(f"wake-transistors: {len(offsets)} running draws in {cpu_seconds() - before:.0f} s", flush=True)
        figures["open_offset"] = size
    figures["seed"] = seed
    drawn = root / "header.spice"
    drawn.write_text(draws.mismatch_header(Path(header).read_text(), seed))
    print(f"wake-transistors: draw {seed} at {os.environ.get('SIGNOFF_CORNER', 'this corner')}", flush=True)

    # settled offset with the LO running, from filter runs
    def filter_run(start):
        index = len(runs)
        folder = root / f"final_{index}"
        folder.mkdir(parents=True, exist_ok=True)
        template = folder / "final_template.sp"
        template.write_text(start_filter(final, start))
        before = cpu_seconds()
        run_deck(folder, "final", template, drawn.resolve(), netlist)
        found = filter_drive(read_table(folder / "final.txt", 4))
        runs.append(found)
        print(f"wake-transistors: filter run {index} from {start * 1e3:.4g} mV reads {found[0] * 1e3:.4g} mV, "
              f"drive {found[1] * 1e3:.4g} mV, {cpu_seconds() - before:.0f} s", flush=True)
        return found

    runs = []
    figures["final"], points = final_offset(filter_run)

    # wake from pd release through READY
    folder = root / "wake"
    folder.mkdir(parents=True, exist_ok=True)
    template = sequencer_template(deck, sequencer, folder)
    before = cpu_seconds()
    run_deck(folder, "wake", template, drawn.resolve(), netlist, [standard_cells()])
    table = read_table(folder / "wake_transistors.txt", 12)
    spent = cpu_seconds() - before
    times = wake_figures(table, vdd)
    print(f"wake-transistors: wake run {spent:.0f} s for {table[-1, 0] * 1e6:.4g} us, "
          f"{spent / (table[-1, 0] * 1e6):.0f} s per us", flush=True)

    figures.update(times)
    figures["error"] = times["offset"] - figures["final"]
    return figures
