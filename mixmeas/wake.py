"""Wake-up of the model macro with the sequencer in d_cosim."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import model, operating
from .measure import MeasureError, mean_window, read_table

MACRO_NODES = ("vdd", "0", "rfp", "rfn", "lop", "lon", "ifp", "ifn", "vcm", "iref", "pd", "fast")
COSIM_TOP = "wake_cosim"
POLARITIES = {"positive": 1.0, "negative": -1.0}
LO_PERIOD = 1 / model.LO_FREQUENCY

# offset just after fast falls: 20 LO periods from 100 ns after the edge, once the gate line has settled
FALL_DELAY = 100e-9
FALL_WINDOW = 20 * LO_PERIOD


def compile_sequencer(folder, sources):
    """Compile the sequencer and its d_cosim wrapper with Icarus into folder."""
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"{source}: no such Verilog source")
    target = Path(folder) / f"{COSIM_TOP}.vvp"
    command = ["iverilog", "-g2012", "-s", COSIM_TOP, "-o", str(target)] + [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return target


def model_deck(template, header, model_lines):
    """Template deck with its includes inlined and the corner's header and model instance added."""
    body = operating.inline(template, set()).splitlines()
    return "\n".join([body[0], f".include {header}", model_lines.rstrip()] + body[1:]) + "\n"


def printed_value(log, expression):
    """Value of an expression that ngspice printed once as 'expression = number'."""
    pattern = re.compile(r"^\s*" + re.escape(expression) + r"\s*=\s*(\S+)\s*$", re.IGNORECASE)
    found = [match.group(1) for match in map(pattern.match, log.splitlines()) if match]
    if len(found) != 1:
        raise MeasureError(f"ngspice: {expression} printed {len(found)} times where once was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"ngspice: {expression} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"ngspice: {expression} is not finite")
    return value


def crossing(t, v, level, direction, after=0.0):
    """First time after `after` that v crosses level going 'rise' or 'fall', interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"crossing: direction is 'rise' or 'fall', not {direction!r}")
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    edges = (~above[:-1] & above[1:]) if direction == "rise" else (above[:-1] & ~above[1:])
    for index in np.nonzero(edges)[0]:
        if t[index + 1] <= after:
            continue
        share = (level - v[index]) / (v[index + 1] - v[index])
        found = t[index] + share * (t[index + 1] - t[index])
        if found > after:
            return float(found)
    raise MeasureError(f"crossing: no {direction} through {level:.4g} after {after:.4g} s")


def wake_times(table, vdd):
    """pd release, fast rise and fall, and READY rise, from a wake.txt table."""
    t, pd, fast, ready = table[:, 0], table[:, 3], table[:, 5], table[:, 7]
    half = vdd / 2
    release = crossing(t, pd, half, "fall")
    rise = crossing(t, fast, half, "rise", release)
    fall = crossing(t, fast, half, "fall", rise)
    up = crossing(t, ready, half, "rise", release)
    if up < fall:
        raise MeasureError(f"READY rose at {up:.4g} s, before fast fell at {fall:.4g} s")
    return {"release": release, "fast_rise": rise, "fast_fall": fall, "ready": up}


def offset_at(table, time, periods=10):
    """Differential output voltage at a time, averaged over whole LO periods centred on it."""
    span = periods * LO_PERIOD / 2
    t = table[:, 0]
    if not t[0] <= time - span and time + span <= t[-1]:
        raise MeasureError(f"offset: {time:.4g} s is too close to the ends of the run")
    return mean_window(t, table[:, 1], time - span, time + span)


def offset_after_fall(table, fall, delay=FALL_DELAY, window=FALL_WINDOW):
    """Mean differential output over a window that starts delay after fast falls."""
    return mean_window(table[:, 0], table[:, 1], fall + delay, fall + delay + window)


def relative_difference(first, second):
    """Size of the difference of two values against the larger of them."""
    larger = max(abs(first), abs(second))
    if not math.isfinite(first) or not math.isfinite(second) or not larger > 0:
        raise MeasureError(f"difference: {first:.4g} and {second:.4g} cannot be compared")
    return abs(first - second) / larger


def run_wake(folder, parameters, current, deck, header):
    """Wake transient alone with an output offset current (A); returns its table."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = model.instance_line("xdut", MACRO_NODES, dict(parameters, i_offset=current))
    model.simulate(folder, "wake", model_deck(deck, header, lines))
    return read_table(folder / "wake.txt", 8)


def planted_current(open_offset, r_run):
    """Output-referred offset current (A) that gives the open-loop offset across the running R_out.

    The draws' open-loop offsets are read with the LO held, where R_out is larger, and a running
    LO moves the Gm pair's share of them to the LO frequency. What stays at DC is a current into
    the outputs of at most open_offset / R_out, so dividing by R_run gives the larger current.
    """
    if not open_offset > 0 or not r_run > 0:
        raise MeasureError(f"planted offset: needs a positive offset and R_run, not {open_offset:.4g} V "
                           f"and {r_run:.4g} Ohm")
    return open_offset / r_run


def worse_polarity(errors):
    """Name and value of the larger offset error in magnitude, from {polarity: error}."""
    if not errors:
        raise MeasureError("offset error: no polarity was run")
    for name, error in errors.items():
        if not math.isfinite(error):
            raise MeasureError(f"offset error: {name} is not finite")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, abs(errors[name])


def run_polarity(folder, parameters, current, decks, header):
    """Wake transient and settled offset with an output offset current (A); returns the table and the offset (V)."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = model.instance_line("xdut", MACRO_NODES, dict(parameters, i_offset=current))
    model.simulate(folder, "wake", model_deck(decks[0], header, lines))
    final_log = model.simulate(folder, "wake_final", model_deck(decks[1], header, lines))
    table = read_table(folder / "wake.txt", 8)
    return table, printed_value(final_log, "final_offset")
