"""Noise summaries in ngspice's ASCII raw format for the grouping tests."""
import math
import shutil
from pathlib import Path

from synth import FOLDER

CASES = Path(__file__).resolve().parent
DECKS = ("noise_schematic.sp", "noise_extracted.sp", "noise_extracted_core.spice", "noise_blocks.spice")

# output noise power (V^2/Hz) of each group at the IF, split over its elements
GROUP_POWERS = {"sense": 40e-16, "gm": 25e-16, "inject": 12e-16, "loads": 10e-16, "rl": 6e-16, "cmfb": 3e-16,
                "quad": 2e-16, "lo": 1.5e-16, "filter": 0.5e-16, "bench": 0.3e-16, "source": 0.8e-16, "core": 0.0}

SCHEMATIC = {
    "rrfp": ("r", "source"), "rrfn": ("r", "source"), "rpd": ("r", "bench"),
    "xdut.xcore.xgm.xmr": ("nmos", "gm"), "xdut.xcore.xgm.xrgp": ("rppd", "gm"),
    "xdut.xcore.xgm.xm1a": ("nmos", "gm"), "xdut.xcore.xgm.xm2a": ("nmos", "gm"),
    "xdut.xcore.xgm.xm3": ("nmos", "quad"),
    "xdut.xcore.xload.xp1a": ("pmos", "loads"), "xdut.xcore.xload.xp2a": ("pmos", "loads"),
    "xdut.xcore.xload.xrlp": ("rppd", "rl"), "xdut.xcore.xload.xmref": ("nmos", "cmfb"),
    "xdut.xcore.xload.xcc": ("cap", "cmfb"),
    "xdut.xcore.xsense.xmt1": ("nmos", "sense"), "xdut.xcore.xsense.xm10a": ("nmos", "sense"),
    "xdut.xcore.xsense.xp7": ("pmos", "sense"), "xdut.xcore.xsense.xrgp": ("rppd", "sense"),
    "xdut.xcore.xsense.xp5a": ("pmos", "inject"), "xdut.xcore.xsense.xp6a": ("pmos", "inject"),
    "xdut.xlo.xrload": ("rppd", "lo"), "xdut.xlo.xtail": ("nmos", "lo"), "xdut.xfilter.xrp": ("rppd", "filter"),
}

EXTRACTED = {
    "rrfp": ("r", "source"), "rrfn": ("r", "source"), "rpd": ("r", "bench"),
    "xdut.xcore.x0": ("nmos", "core"), "xdut.xcore.x1": ("nmos", "gm"), "xdut.xcore.x2": ("pmos", "inject"),
    "xdut.xcore.x3": ("nmos", "gm"), "xdut.xcore.x4": ("rppd", "sense"), "xdut.xcore.x5": ("nmos", "quad"),
    "xdut.xcore.x6": ("pmos", "loads"), "xdut.xcore.x7": ("rppd", "rl"), "xdut.xcore.x8": ("rppd", "rl"),
    "xdut.xcore.x9": ("nmos", "sense"), "xdut.xcore.x10": ("nmos", "cmfb"), "xdut.xcore.x11": ("rppd", "gm"),
    "xdut.xcore.x12": ("pmos", "sense"), "xdut.xcore.x13": ("cap", "cmfb"), "xdut.xcore.x14": ("nmos", "gm"),
    "xdut.xcore.x15": ("pmos", "inject"), "xdut.xcore.x16": ("pmos", "loads"), "xdut.xcore.x17": ("nmos", "sense"),
    "xdut.xcore.rfloat0": ("r", "core"),
    "xdut.xlo.xrload": ("rppd", "lo"), "xdut.xlo.xtail": ("nmos", "lo"), "xdut.xfilter.xrp": ("rppd", "filter"),
}


def generators(path, kind):
    """ngspice's names of one element's noise generators, its total first, then its parts."""
    if kind in ("nmos", "pmos"):
        total = f"n.{path}.nsg13_lv_{kind}"
        return total, [f"{total}_flicker", f"{total}_flicker", f"{total}_idid"]
    if kind == "rppd":
        total = f"n.{path}.nr1"
        return total, [f"{total}_body thermal noise", f"{total}_end 1 resistance thermal noise"]
    if kind == "cap":
        total = f"r.{path}.r1"
        return total, [f"{total}_thermal", f"{total}_1overf"]
    total = path if "." not in path else f"r.{path}"
    return total, [f"{total}_thermal", f"{total}_1overf"]


def element_powers(elements, powers=None):
    """Power of each element: its group's power shared equally among the group's elements."""
    powers = powers or GROUP_POWERS
    count = {}
    for _, group in elements.values():
        count[group] = count.get(group, 0) + 1
    return {path: powers[group] / count[group] for path, (_, group) in elements.items()}


def raw_case(name, elements, powers=None, extra=(), total_scale=1.0, frequencies=(9e6, 10e6, 11e6), scales=None):
    """ASCII raw file of a noise summary; extra adds (generator name, power) pairs with no element, and
    scales multiplies every power at each frequency."""
    columns = {"frequency": list(frequencies)}
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    values = {"inoise_spectrum": 1e-9}
    total = 0.0
    for path, power in element_powers(elements, powers).items():
        head, parts = generators(path, elements[path][0])
        names.append(f"onoise_{head}")
        values[names[-1]] = math.sqrt(power)
        for index, part in enumerate(parts):
            names.append(f"onoise_{part}")
            values[names[-1]] = math.sqrt(power / len(parts))
        total += power
    for generator, power in extra:
        names.append(f"onoise_{generator}")
        values[names[-1]] = math.sqrt(power)
        total += power
    values["onoise_spectrum"] = math.sqrt(total * total_scale)

    lines = ["Title: noise grouping case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns['frequency'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=1' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(columns["frequency"]):
        scale = math.sqrt(scales[point]) if scales else 1.0
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{values[name] * scale:.15e}" for name in names[1:]]
    FOLDER.mkdir(exist_ok=True)
    path = FOLDER / name
    path.write_text("\n".join(lines) + "\n")
    return path


def decks():
    """Copy the grouping decks beside the generated files, as a run folder holds them."""
    FOLDER.mkdir(exist_ok=True)
    for name in DECKS:
        shutil.copy(CASES / name, FOLDER / name)
    return FOLDER


# a run folder of the noise bench
SWEEP = tuple(100e3 * 10 ** (k / 5) for k in range(13))
NOTHING = {key: 0.0 for key in GROUP_POWERS}


def table(path, frequencies, gain):
    """An ngspice wrdata file of a complex response of constant size."""
    rows = [f"{f:.9e} {0.6 * gain:.9e} {-0.8 * gain:.9e}" for f in frequencies]
    path.write_text("\n".join(rows) + "\n")


def bench_case(stem, held, crossing, to_output=10.0, to_short=0.02, to_gates=0.5, frequencies=SWEEP):
    """Run folder of the noise bench with the schematic grouping deck and constant spectra.

    held and crossing give each group's output power (V^2/Hz) for the held and the crossing run, and
    the crossing run always holds some noise of the loads, which it does not read. Every MOS
    generator is two thirds flicker, so a MOS group's white part is a third of its power.
    """
    crossing = dict({"loads": 1e-16}, **crossing)
    folder = FOLDER / stem
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "noise_schematic.sp", folder / "noise.sp")
    shutil.copy(CASES / "noise_blocks.spice", folder / "noise_blocks.spice")
    for name, powers in (("parts.raw", held), ("parts_cross.raw", crossing)):
        made = raw_case(f"{stem}_{name}", SCHEMATIC, dict(NOTHING, **powers), frequencies=frequencies)
        shutil.move(made, folder / name)
    table(folder / "gain.txt", frequencies, to_output)
    table(folder / "gain_cross.txt", frequencies, to_short)
    rf = [1e9 + 2e7 * k for k in range(201)]
    table(folder / "source.txt", rf, to_gates)
    return folder
