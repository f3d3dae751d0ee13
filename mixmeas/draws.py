"""Open-loop output offsets of the fixed-seed mismatch draws at one corner."""
import re
from pathlib import Path

from . import model, operating
from .measure import MeasureError, mean_window, read_table

SEEDS = range(1, 31)
PHASES = ("open_phase1", "open_phase2")

# differential LO (los_p - los_n) that the deck prints at its sweep's first and last points: the
# held LO of the model's extraction, in phase 1 and then in phase 2
LO_PRINTED = (("lo_first", model.HELD_LO), ("lo_last", -model.HELD_LO))
LO_TOLERANCE = 1e-6

# running draws: mean output over the last 24 LO periods of the run
RUNNING_WINDOW = 24 / model.LO_FREQUENCY
RUNNING_RECORD = "draw.txt"

# kit library sections that have a mismatch twin
MISMATCH_FAMILIES = ("mos_", "res_", "cap_", "hbt_")


def mismatch_header(text, seed):
    """Header text of a nominal corner turned into the mismatch draw of one seed."""
    lines, switched, seeded = [], 0, False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].lower().startswith(MISMATCH_FAMILIES):
            section = words[2] if words[2].lower().endswith("_mismatch") else words[2] + "_mismatch"
            line = f"{words[0]} {words[1]} {section}"
            switched += 1
        elif re.match(r"^\.option\s+seed\s*=", line, re.IGNORECASE):
            line = f".option seed={seed}"
            seeded = True
        lines.append(line)
    if not switched:
        raise MeasureError("mismatch header: no MOS, resistor, capacitor or HBT library to switch")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def unseeded_header(text, seed):
    """The mismatch header of a seed without its seed line, for a deck that seeds itself."""
    lines = mismatch_header(text, seed).splitlines()
    return "\n".join(line for line in lines if not re.match(r"^\.option\s+seed\s*=", line, re.IGNORECASE)) + "\n"


def seed_loop(deck, seeds):
    """Deck text whose control block runs once for each seed, on a fresh draw each time.

    setseed followed by mc_source draws exactly what .option seed draws in a fresh ngspice, so
    one process gives the same draws as one start for each seed.
    """
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasureError("seed loop: the deck needs one .control block")
    start, end = starts[0], ends[0]
    body = lines[start + 1:end]
    loop = [".control", f"foreach seed {' '.join(str(seed) for seed in seeds)}", "  setseed $seed", "  mc_source",
            "  echo draw $seed"] + ["  " + line for line in body] + ["end"]
    return "\n".join(lines[:start] + loop + lines[end:]) + "\n"


def control_block(deck, lines):
    """Deck text with the body of its one .control block replaced by lines."""
    text = deck.splitlines()
    starts = [index for index, line in enumerate(text) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(text) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasureError("control block: the deck needs one .control block")
    return "\n".join(text[:starts[0] + 1] + list(lines) + text[ends[0]:]) + "\n"


def nodesets(log):
    """.nodeset lines for every node voltage that 'print all' wrote after an operating point."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0] or "(" in words[0]:
            continue
        try:
            value = float(words[2])
        except ValueError:
            continue
        found.append(f".nodeset v({words[0]})={value:.9g}")
    if not found:
        raise MeasureError("nodesets: the operating point printed no node voltages")
    return found


def with_nodesets(deck, lines):
    """Deck text with the .nodeset lines placed ahead of its .control block."""
    text = deck.splitlines()
    starts = [index for index, line in enumerate(text) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise MeasureError("nodesets: the deck needs one .control block")
    return "\n".join(text[:starts[0]] + list(lines) + text[starts[0]:]) + "\n"


def draw_sections(log, seeds):
    """Log text of each seed's pass through a seed loop, by seed; a missing or repeated seed fails."""
    sections, current = {}, None
    for line in log.splitlines():
        found = re.match(r"^draw (\d+)\s*$", line.strip())
        if found:
            current = int(found.group(1))
            if current in sections:
                raise MeasureError(f"open-loop offsets: draw {current} ran twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    missing = [seed for seed in seeds if seed not in sections]
    if missing or len(sections) != len(seeds):
        raise MeasureError(f"open-loop offsets: the log holds draws {sorted(sections)}, not {list(seeds)}")
    return {seed: "\n".join(sections[seed]) for seed in seeds}


def open_loop_offsets(folder, template, seeds=SEEDS):
    """Open-loop differential output offset (V) of each seed, LO held in each phase.

    Runs the template (benches/open_offset.sp) for every seed in one ngspice process at the corner of
    the environment, with the core netlist of $SIGNOFF_NETLIST. Returns {seed: (phase 1, phase 2)}.
    Any failed draw raises.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = model.environment()
    seeds = list(seeds)
    operating.spiceinit(folder)

    # start every draw from the nominal operating point
    # A draw's operating point from scratch took about 560 Newton steps at typ; from the nominal one
    # it took 25, and its offsets moved by under 1 uV.
    nominal = model.simulate(folder, "nominal", control_block(model.transistor_deck(template, header, netlist),
                                                              ["op", "print all"]))
    drawn = folder / "header.spice"
    drawn.write_text(unseeded_header(Path(header).read_text(), seeds[0]))
    deck = with_nodesets(model.transistor_deck(template, drawn.resolve(), netlist), nodesets(nominal))
    log = model.simulate(folder, "open_offset", seed_loop(deck, seeds))
    found = {}
    for seed, section in draw_sections(log, seeds).items():
        check_phases(section)
        found[seed] = tuple(model.printed(section, name) for name in PHASES)
    return found


def running_offset(table, window=RUNNING_WINDOW):
    """Mean differential output (V) over the last window of a running draw's record (time, output)."""
    t = table[:, 0]
    return mean_window(t, table[:, 1], t[-1] - window, t[-1])


def running_offsets(folder, template, seeds=SEEDS):
    """Open-loop differential output offset (V) of each seed with the LO running, filter discharged.

    Runs the template (benches/wake_transistors_draws.sp), which writes draw.txt, once per seed at the
    corner of the environment. Returns {seed: (offset,)}, so worst_draw takes it as it is. Any failed run raises.
    """
    folder = Path(folder)
    header, netlist = model.environment()
    nominal = Path(header).read_text()
    found = {}
    for seed in seeds:
        run = folder / f"seed_{seed}"
        run.mkdir(parents=True, exist_ok=True)
        operating.spiceinit(run)
        drawn = run / "header.spice"
        drawn.write_text(mismatch_header(nominal, seed))
        (run / RUNNING_RECORD).unlink(missing_ok=True)
        model.simulate(run, "draw", model.transistor_deck(template, drawn.resolve(), netlist), timeout=None)
        found[seed] = (running_offset(read_table(run / RUNNING_RECORD, 2)),)
        print(f"draw {seed}: {found[seed][0] * 1e3:.4g} mV with the LO running", flush=True)
    return found


def check_phases(log):
    """Fail unless the deck held the LO at +0.5 V for phase 1 and at -0.5 V for phase 2."""
    for name, held in LO_PRINTED:
        value = model.printed(log, name)
        if abs(value - held) > LO_TOLERANCE:
            raise MeasureError(f"open-loop offsets: {name} is {value:.6g} V where the LO is held at {held:+g} V")


def worst_draw(offsets):
    """Seed and size (V) of the largest open-loop output offset over both phases."""
    if not offsets:
        raise MeasureError("open-loop offsets: no draw was run")
    sizes = {seed: max(abs(value) for value in values) for seed, values in offsets.items()}
    seed = max(sizes, key=sizes.get)
    return seed, sizes[seed]
