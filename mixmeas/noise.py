"""Output noise of the macro by device group."""
import math
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasureError
from .operating import logical_lines

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_LEAVES = MOS + ("rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim")
CORE = "mixer_core"
BLOCKS = {"lo_buffer": "lo", "bias": "bias", "offset_filter": "filter", "top_wires": "wires", "core_wires": "wires"}
GROUPS = {
    "gm": "Gm pair M1/M2 and gate bias",
    "quad": "quad M3-M6",
    "loads": "loads P1/P2",
    "inject": "injection mirrors P5/P6",
    "sense": "sense path M10/M11, tail, P7/P8, gate-line filter",
    "rl": "load resistors RL",
    "cmfb": "CMFB amplifier",
    "core": "core, other devices",
    "lo": "LO buffer",
    "bias": "bias",
    "filter": "offset filter",
    "wires": "wire estimates",
    "macro": "macro, other devices",
    "bench": "bench",
    "source": "RF source resistors",
    "crossing": "quad and LO buffer at the LO crossings",
}

# where each group sits against the quad in the running estimate
PRE_QUAD = ("gm",)
AT_CROSSING = ("quad", "lo")
FLICKER = ("_flicker", "_1overf")

# The groups must add up to ngspice's total output noise within this share.
TOLERANCE = 1e-3


@dataclass
class Element:
    path: str
    kind: str
    nets: tuple
    blocks: tuple


@dataclass
class Subcircuit:
    ports: list
    elements: list


# read the deck as ngspice expands it
def read_deck(path):
    """Subcircuits and top-level elements of a deck and its includes, without .control sections."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    subcircuits, top = {}, []
    body = path.read_text().split("\n", 1)
    read_lines(path, body[1] if len(body) > 1 else "", subcircuits, top)
    if not top:
        raise MeasureError(f"{path}: no element at the top level")
    return subcircuits, top


def read_lines(path, text, subcircuits, top):
    current, control = None, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".include":
            name = Path(words[1].strip("'\""))
            found = name if name.is_absolute() else path.parent / name
            if not found.is_file():
                raise MeasureError(f"{path}: included {name} not found")
            read_lines(found, found.read_text(), subcircuits, top)
        elif keyword == ".subckt":
            current = subcircuits[words[1]] = Subcircuit([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif not keyword.startswith("."):
            (top if current is None else current.elements).append(element(words))


def element(words):
    """Name, kind and nodes of one element line."""
    name = words[0]
    if name[0] == "x":
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise MeasureError(f"netlist: {name} names no subcircuit")
        return name, nodes[-1], nodes[:-1]
    return name, name[0], words[1:3]


def expand(subcircuits, top):
    """Every leaf element by its ngspice path; nets inside the core are named from the core's ports."""
    found = []

    def walk(elements, path, nets, local, prefix, blocks):
        for name, kind, nodes in elements:
            here = f"{path}.{name}" if path else name
            outer = [nets.get(node, node if node == "0" or not path else f"{path}.{node}") for node in nodes]
            inner = [local.get(node, f"{prefix}_{node}" if prefix else node) for node in nodes] if local is not None else outer
            if kind in subcircuits and kind not in KIT_LEAVES:
                sub = subcircuits[kind]
                if len(sub.ports) != len(nodes):
                    raise MeasureError(f"netlist: {here} gives {len(nodes)} nodes to {kind}, which has {len(sub.ports)} ports")
                if kind == CORE:
                    next_local, next_prefix = {port: port for port in sub.ports}, ""
                elif local is not None:
                    next_local, next_prefix = dict(zip(sub.ports, inner)), f"{prefix}_{name}" if prefix else name
                else:
                    next_local, next_prefix = None, ""
                walk(sub.elements, here, dict(zip(sub.ports, outer)), next_local, next_prefix, blocks + (kind,))
            elif name[0] == "x" and kind not in KIT_LEAVES:
                raise MeasureError(f"netlist: {here} uses {kind}, which no netlist defines")
            else:
                found.append(Element(here, kind, tuple(inner), blocks))

    walk(top, "", {}, None, "", ())
    return found


# group each element by what it connects to
def core_group(element):
    nets = element.nets
    part = {net.split("_")[0] for net in nets if "_" in net}
    leaf = [net.split("_")[-1] for net in nets]
    if element.kind in MOS:
        drain, gate, source = nets[:3]
        ends = {drain, source}
        if gate in ("rfp", "rfn") or (gate == drain == "ibgm"):
            return "gm"
        if gate in ("lobp", "lobn"):
            return "quad"
        if element.kind.endswith("pmos") and ends & {"ifp", "ifn"}:
            if leaf[1] == "gate":
                return "loads"
            if leaf[1] in ("gp", "gn"):
                return "inject"
        if gate in ("fp", "fn", "ibs"):
            return "sense"
        if gate in ("vcm", "cmsense", "ibcm"):
            return "cmfb"
    else:
        ends = set(nets[:2])
        if ends & {"rfp", "rfn"} and "ibgm" in ends:
            return "gm"
    if "xsense" in part or "ibs" in nets:
        return "sense"
    if "xload" in part or "ibcm" in nets:
        return "cmfb"
    if element.kind == "rppd" and ends & {"ifp", "ifn", "ctap"} and all(
            net in ("ifp", "ifn", "ctap") or net.startswith("net_") for net in ends):
        return "rl"
    return "core"


def group_of(element, sources):
    if CORE in element.blocks:
        return core_group(element)
    for block in element.blocks:
        if block in BLOCKS:
            return BLOCKS[block]
    if not element.blocks:
        return "source" if element.path in sources else "bench"
    return "macro"


# ngspice's noise spectra
def read_raw(path):
    """Names and values of an ASCII raw file of one real plot, as (names, points x variables)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:", "Binary:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no variable list")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, expected a real plot")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if line != "Variables:" or len(lines) < number + count + 2:
        raise MeasureError(f"{path}: the variable list is missing or short")
    names = []
    for index, entry in enumerate(lines[number + 1:number + 1 + count]):
        fields = entry.split("\t")
        if len(fields) < 3 or fields[1].strip() != str(index):
            raise MeasureError(f"{path}: variable {index} is garbled: {entry.strip()[:60]!r}")
        names.append(fields[2])
    if lines[number + 1 + count] != "Values:":
        raise MeasureError(f"{path}: no ASCII values after the variable list")
    tokens = " ".join(lines[number + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values where {points} points of {count} variables were expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: the point numbers are out of order")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return names, table[:, 1:]


def powers_at(names, values, frequency):
    """Noise power density (V^2/Hz) of every variable at one frequency, interpolated on the sweep."""
    if not names or names[0] != "frequency":
        raise MeasureError("noise parts: the first variable is not the frequency")
    axis = values[:, 0]
    if len(axis) < 2 or np.any(np.diff(axis) <= 0) or not axis[0] <= frequency <= axis[-1]:
        raise MeasureError(f"noise parts: {frequency:.4g} Hz is not inside a rising sweep")
    return [float(np.interp(frequency, axis, values[:, k] ** 2)) for k in range(len(names))]


def totals(names, powers):
    """Total output noise power and the power of every noise generator, by name, with its parts dropped."""
    if "onoise_spectrum" not in names:
        raise MeasureError("noise parts: no onoise_spectrum")
    total = powers[names.index("onoise_spectrum")]
    parts = Counter()
    for name, power in zip(names, powers):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            parts[name[len("onoise_"):]] += power
    if not parts:
        raise MeasureError("noise parts: no generator was saved")
    return total, parts


def owner(name, paths):
    """Element path of a generator name such as n.xdut.xcore.x12.nsg13_lv_nmos_flicker, rrfp or rrfp_1overf.

    Elements below the top level carry their type letter in front of the path, and a generator's
    parts follow its name after an underscore, so the longest path that ends at a dot or an
    underscore is taken."""
    rest = name.split(".", 1)[1] if "." in name else name
    cuts = [len(rest)] + sorted((k for k, char in enumerate(rest) if char in "._"), reverse=True)
    for cut in cuts:
        if rest[:cut] in paths:
            return rest[:cut]
    return None


def contributions(elements, parts, total, sources):
    """Output noise power of each group, from the generators' own totals, checked against the total."""
    paths = {element.path: element for element in elements}
    by_element = {}
    for name, power in parts.items():
        path = owner(name, paths)
        if path is None:
            raise MeasureError(f"noise parts: {name} belongs to no element of the netlist")
        by_element.setdefault(path, {})[name] = power

    # keep each element's generators that are no part of another
    groups = Counter({key: 0.0 for key in GROUPS})
    for path, found in by_element.items():
        kept = [name for name in found if not any(name != other and name.startswith(other + "_") for other in found)]
        groups[group_of(paths[path], sources)] += sum(found[name] for name in kept)
    if not total > 0:
        raise MeasureError("noise parts: the total output noise is zero")
    error = sum(groups.values()) / total - 1
    if abs(error) > TOLERANCE:
        raise MeasureError(f"noise parts: the groups add up to {100 * (1 + error):.3f} % of the total, "
                           f"outside {100 * TOLERANCE:g} %")
    return dict(groups), error


def flicker_parts(elements, parts, sources):
    """Output noise power of the flicker generators of each group."""
    paths = {element.path: element for element in elements}
    groups = Counter({key: 0.0 for key in GROUPS})
    for name, power in parts.items():
        if not name.endswith(FLICKER):
            continue
        path = owner(name, paths)
        if path is None:
            raise MeasureError(f"noise parts: {name} belongs to no element of the netlist")
        groups[group_of(paths[path], sources)] += power
    return dict(groups)


def summary(elements, names, values, frequency, sources):
    """Whole and flicker output noise power of every group at one frequency of a noise summary."""
    total, parts = totals(names, powers_at(names, values, frequency))
    groups, _ = contributions(elements, parts, total, sources)
    return groups, flicker_parts(elements, parts, sources)


def sweep(names, values):
    """Frequencies of a noise summary."""
    if not names or names[0] != "frequency":
        raise MeasureError("noise parts: the first variable is not the frequency")
    return values[:, 0]


# running estimate of a current-commutating mixer
def crossing_share(eta, gm_id):
    """Share of the LO period that the switches spend at the crossing, from eta and their gm/ID there.

    A switch pair with gm/ID of each switch at balance steers its tail like tanh(x / soft) with
    soft = 2 / (gm/ID). The sine drive that gives the measured eta with that edge is found, and the
    share is the mean of the pair's transconductance over the period against its peak at the crossing.
    """
    if not 0 < eta < 1:
        raise MeasureError(f"crossing: commutation efficiency {eta:.4g} is outside 0 to 1")
    if not gm_id > 0:
        raise MeasureError(f"crossing: the switches' gm/ID at the crossing is {gm_id:.4g}")
    soft = 2 / gm_id

    def efficiency(amplitude):
        return model.fundamental(lambda x: model.commute(x, soft, 0.0), amplitude) / (4 / math.pi)

    low, high = 1e-6 * soft, 1e3 * soft
    if efficiency(high) <= eta:
        raise MeasureError(f"crossing: eta {eta:.4g} is above what an edge of {soft:.4g} V can give")
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if efficiency(middle) < eta else (low, middle)
    amplitude = math.sqrt(low * high)
    theta = (np.arange(4096) + 0.5) * 2 * math.pi / 4096
    edge = model.commute(amplitude * np.sin(theta), soft, 0.0)
    return float(np.mean(1 - edge ** 2)), amplitude


def white_level(held, held_flicker, gain):
    """Noise power of the groups ahead of the quad referred to the Gm gates (V^2/Hz), flicker left out.

    Read at the top of the sweep, where the gate bias network is held at the gates' RF impedance,
    because a running quad takes this noise from RF like the signal and moves its baseband part
    away from the IF.
    """
    if not gain > 0:
        raise MeasureError("white level: the held gain to the outputs is zero")
    return {key: (held[key] - held_flicker[key]) / gain ** 2 for key in PRE_QUAD}


def running_terms(held, gain, crossing, crossing_flicker, crossing_gain, eta, share, white):
    """Noise power of each group referred to the Gm gates (V^2/Hz) as a running quad would see it.

    held and crossing are the groups' output noise powers with the LO held in one phase and at its
    crossing with the outputs shorted, and gain and crossing_gain the held gains from the gates to
    those outputs. white is the pre-quad groups' white level at the gates. After the quad the noise
    stays at the IF while the signal is commuted with efficiency eta, so it is divided by eta
    squared. At the crossing the white noise is on for the share of the period and the flicker
    noise, which moves the crossing instants, is averaged by that share in amplitude.
    """
    if not 0 < eta < 1:
        raise MeasureError(f"running estimate: commutation efficiency {eta:.4g} is outside 0 to 1")
    if not 0 < share < 1:
        raise MeasureError(f"running estimate: crossing share {share:.4g} is outside 0 to 1")
    if not gain > 0 or not crossing_gain > 0:
        raise MeasureError("running estimate: a held gain to the outputs is zero")
    terms = dict(white)
    for key, power in held.items():
        if key not in PRE_QUAD and key not in ("source", "crossing"):
            terms[key] = power / gain ** 2 / eta ** 2
    white_crossing = sum(crossing[key] - crossing_flicker[key] for key in AT_CROSSING)
    flicker_crossing = sum(crossing_flicker[key] for key in AT_CROSSING)
    terms["crossing"] = (share * white_crossing + share ** 2 * flicker_crossing) / crossing_gain ** 2 / eta ** 2
    if any(power < 0 for power in terms.values()):
        raise MeasureError("running estimate: a group's flicker part exceeds its whole noise")
    return terms


def band_worst(frequencies, figures, low, high):
    """Largest figure over [low, high], from the sweep points inside and the figure interpolated at both ends."""
    frequencies, figures = np.asarray(frequencies, dtype=float), np.asarray(figures, dtype=float)
    if len(frequencies) != len(figures) or len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("noise band: the sweep is not rising or differs in length from its figures")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasureError(f"noise band: {low:.4g} to {high:.4g} Hz is not inside the sweep")
    axis = np.log10(frequencies)
    ends = np.interp(np.log10([low, high]), axis, figures)
    inside = figures[(frequencies >= low) & (frequencies <= high)]
    return float(max(np.max(ends), np.max(inside) if len(inside) else -np.inf))


def ranked(groups, count=5, skip=("source",)):
    """The largest groups of the circuit's own noise, as (key, power, share of that noise)."""
    own = sum(power for key, power in groups.items() if key not in skip)
    if not own > 0:
        raise MeasureError("noise parts: the circuit makes no noise of its own")
    order = sorted((key for key in groups if key not in skip), key=lambda key: groups[key], reverse=True)
    return [(key, groups[key], groups[key] / own) for key in order[:count]]
