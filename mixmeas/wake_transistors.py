"""Wake-up of the whole macro on transistors with the routed sequencer."""
import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from . import draws, model, operating, wake
from .measure import MeasureError, mean_window, read_table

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


def wake_figures(table, vdd, window=READY_WINDOW):
    """Sequence times and the mean output offset over the window before READY.

    table holds time and value pairs of the output, the filter, pd, fast and ready.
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
    return {"release": release, "fast_rise": rise, "fast_fall": fall, "ready": ready, "offset": offset}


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
    """Worst draw, settled offset and wake-up of the macro at the corner of the environment.

    Prints progress and returns the figures, times in s and voltages in V.
    """
    root = Path(root)
    header, netlist = model.environment()
    vdd = model.header_parameter(header, "vdd")
    figures = {}

    # pick the draw with the worst open-loop offset
    if seed is None:
        if draws_deck is None:
            raise MeasureError("wake-transistors: give the open-loop offset deck or a seed")
        offsets = draws.open_loop_offsets(root / "draws", draws_deck)
        for number, values in offsets.items():
            print(f"draw {number}: " + ", ".join(f"{value * 1e3:.4g} mV" for value in values), flush=True)
        seed, size = draws.worst_draw(offsets)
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
    table = read_table(folder / "wake_transistors.txt", 10)
    spent = cpu_seconds() - before
    times = wake_figures(table, vdd)
    print(f"wake-transistors: wake run {spent:.0f} s for {table[-1, 0] * 1e6:.4g} us, "
          f"{spent / (table[-1, 0] * 1e6):.0f} s per us", flush=True)

    figures.update(times)
    figures["error"] = times["offset"] - figures["final"]
    return figures
