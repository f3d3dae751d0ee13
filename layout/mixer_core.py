# Mixer core layout
import json
import math
import os
import subprocess
import sys
from collections import defaultdict

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELLS = os.path.join(ROOT, "build", "pcells")

# GDS layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = 1, 5, 6, 8, 19, 10, 29, 30
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, NWELL, MIM = 49, 50, 66, 67, 125, 126, 31, 36
LABEL = 25

# wiring pitch
TRACK = 0.44
PITCH = 0.88
COLUMN = 0.44
COLUMN_PITCH = 0.9
UNIT_GAP = 1.0
SEGMENT = 32.0


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    """One kit PCell, drawn once into build/pcells and read back."""

    def __init__(self, kind, **params):
        # The PCell draws a finger under 0.3 um without contacts unless it is a multiple of 10 nm.
        if "ng" in params:
            finger = params["w"] / params["ng"]
            if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
                sys.exit(f"mixer_core: {kind} finger of {finger:g} um is no multiple of 10 nm")
        self.kind, self.params = kind, params
        text = "_".join(f"{key}{value:g}" if isinstance(value, float) else f"{key}{value}" for key, value in params.items())
        self.name = f"{kind}_{text}".replace(".", "p")
        path = os.path.join(PCELLS, self.name + ".gds")
        if not os.path.exists(path):
            os.makedirs(PCELLS, exist_ok=True)
            values = {key: str(value) if key in ("ng", "b") else f"{value:g}u" for key, value in params.items()}
            subprocess.run([os.environ.get("PYTHON_EXE", "python3"), os.path.join(ROOT, "layout", "pcell.py"),
                            kind, json.dumps(values), self.name, path], check=True)
        self.cell = next(cell for cell in gdstk.read_gds(path).cells if cell.name == self.name)
        self.boxes = defaultdict(list)
        for polygon in self.cell.polygons:
            box = tuple(snap(v) for corner in polygon.bounding_box() for v in corner)
            if polygon.datatype == 0 and box not in self.boxes[polygon.layer]:
                self.boxes[polygon.layer].append(box)
        for layer in self.boxes:
            self.boxes[layer].sort()
        if kind in ("nmos", "pmos"):
            self.active = max(self.boxes[ACTIV], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            self.fingers = self.boxes[GATPOLY]
            self.strips = [b for b in self.boxes[METAL1] if b[1] <= self.active[1] + 0.01]
            self.height = self.active[3] - self.active[1]
        elif kind == "rppd":
            self.body = self.boxes[128][0]
            self.pads = sorted(self.boxes[METAL1], key=lambda b: b[1])


class Unit:
    """A device in a row with its source, drain and gate nets."""

    def __init__(self, device, source, drain, gate):
        self.device, self.source, self.drain, self.gate = device, source, drain, gate

    def strip_net(self, index):
        return self.source if index % 2 == 0 else self.drain


class Core:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []           # [net, y, width, set of x, fixed extent or None]
        self.columns = []          # (net, x, width)
        self.labels = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer))

    def via(self, layer, x, y, size=0.19):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y))))

    def track(self, net, y, width=TRACK, extent=None):
        entry = [net, snap(y), width, set(), extent]
        self.tracks.append(entry)
        return entry

    def drop(self, track, x, y_from):
        """Run Metal1 from y_from to the track and land on it with Via1."""
        y = track[1]
        low, high = min(y, y_from), max(y, y_from)
        self.rect(METAL1, x - 0.08, low, x + 0.08, high)
        self.rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.via(VIA1, x, y)
        track[3].add(snap(x))

    def stack(self, x, y, top):
        """Via stack from Metal2 up to Metal5 (top=5) or to TopMetal1 (top=6)."""
        for layer in (METAL3, METAL4):
            self.rect(layer, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        for layer in (VIA2, VIA3, VIA4):
            self.via(layer, x, y)
        self.rect(METAL5, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
        if top == 6:
            self.via(TOPVIA1, x, y, 0.42)

    def label(self, net, x, y, layer=METAL2):
        if net not in self.labels:
            self.labels[net] = True
            self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer, texttype=LABEL))

    def finish(self, ports):
        """Join tracks of a net by Metal3 columns, then draw every track."""
        for net, x, width in self.columns:
            crossed = [track for track in self.tracks if track[0] == net]
            if len(crossed) < 2:
                continue
            ys = [track[1] for track in crossed]
            self.rect(METAL3, x - width / 2, min(ys) - 0.4, x + width / 2, max(ys) + 0.4)
            count = max(1, int((width - 0.3) // 0.5))
            for track in crossed:
                for k in range(count):
                    self.via(VIA2, x + 0.5 * (k - (count - 1) / 2), track[1])
                track[3].update({snap(x - width / 2 + 0.2), snap(x + width / 2 - 0.2)})
        for net, y, width, xs, extent in self.tracks:
            if not xs:
                continue
            low, high = min(xs) - 0.3, max(xs) + 0.3
            if extent:
                low, high = min(low, extent[0]), max(high, extent[1])
            self.rect(METAL2, low, y - width / 2, high, y + width / 2)
            if net in ports:
                self.label(net, sorted(xs)[len(xs) // 2], y)
        missing = [net for net in ports if net not in self.labels]
        if missing:
            sys.exit(f"mixer_core: no track for ports {missing}")


def ordered(items):
    return list(dict.fromkeys(items))


def mos_row(core, y, units, tap, clear):
    """Place units about x = 0 above the tap bar at y; returns the row top and width."""
    source_drain = ordered(unit.strip_net(i) for unit in units for i in range(len(unit.device.strips)))
    source_drain = [net for net in source_drain if net != tap and any(
        unit.strip_net(i) == net and net != unit.gate for unit in units for i in range(len(unit.device.strips)))]
    gates = ordered(unit.gate for unit in units if unit.gate != tap)
    low = min(unit.device.height for unit in units)
    high = max(unit.device.height for unit in units)
    over = len(source_drain) * PITCH <= low - 0.3

    # tracks below or over the active area
    base = y + 1 + clear
    bottom = base if over else base + len(source_drain) * PITCH + 0.3
    if over:
        offset = bottom + (low - len(source_drain) * PITCH) / 2
    else:
        offset = base
    strip_tracks = {net: core.track(net, offset + PITCH * (k + 0.5)) for k, net in enumerate(source_drain)}
    gate_base = bottom + high + 0.78
    gate_tracks = {net: core.track(net, gate_base + PITCH * (k + 0.5)) for k, net in enumerate(gates)}

    # place the units
    widths = [unit.device.active[2] - unit.device.active[0] for unit in units]
    x = -(sum(widths) + UNIT_GAP * (len(units) - 1)) / 2
    for unit, width in zip(units, widths):
        device = unit.device
        dx, dy = x - device.active[0], bottom - device.active[1]
        core.place(device, dx, dy)
        top = bottom + device.height
        strips = [(box[0] + dx, box[2] + dx, unit.strip_net(i)) for i, box in enumerate(device.strips)]

        # join source and drain strips
        for x0, x1, net in strips:
            centre = (x0 + x1) / 2
            if net == unit.gate:
                core.rect(METAL1, x0, top - 0.01, x1, top + 0.21)
            if net == tap:
                core.rect(METAL1, x0, y + 0.5, x1, bottom + 0.01)
            elif net != unit.gate:
                track = strip_tracks[net]
                core.drop(track, centre, track[1] if over else bottom)

        # contact the gate fingers from above
        combed = [(x0, x1) for x0, x1, net in strips if net == unit.gate]
        left = min([box[0] + dx for box in device.fingers] + [x0 for x0, _ in combed])
        right = max([box[2] + dx for box in device.fingers] + [x1 for _, x1 in combed])
        if right - left < 0.44:
            left, right = (left + right) / 2 - 0.22, (left + right) / 2 + 0.22
        core.rect(GATPOLY, left, top + 0.12, right, top + 0.52)
        count = int((right - left - 0.24 + 0.34) // 0.5)
        start = (left + right) / 2 - (count - 1) * 0.25
        for k in range(count):
            core.via(CONT, start + 0.5 * k, top + 0.32, 0.16)
        core.rect(METAL1, left, top + 0.20, right, top + 0.48)
        if unit.gate != tap:
            core.drop(gate_tracks[unit.gate], (left + right) / 2, top + 0.34)
        x += width + UNIT_GAP
    return gate_base + PITCH * len(gates) + 0.4, 2 * (x - UNIT_GAP)


def resistor_row(core, y, resistors, clear, gap=2.0):
    """Place rppd bodies upright and mirrored about x = 0, outermost pair first.

    Each entry is (sizes, left nets, right nets). A resistor longer than SEGMENT is split into equal
    segments in series, joined end to end by Metal1 straps."""
    bodies, straps = [], []
    for side in (0, 1):
        for group, (sizes, *nets) in enumerate(resistors if side == 0 else resistors[::-1]):
            count = math.ceil(sizes["l"] / SEGMENT - 1e-6)
            device = Device("rppd", w=sizes["w"], l=snap(sizes["l"] / count), b=sizes["b"])
            first, second = nets[side]
            ends = [[None, None] for _ in range(count)]
            ends[0][0] = first
            ends[-1][1 - (count - 1) % 2] = second
            order = range(count) if side == 0 else range(count - 1, -1, -1)
            for k in order:
                bodies.append((device, ends[k], (side, group, k)))
            straps += [((side, group, k), (side, group, k + 1), 1 - k % 2) for k in range(count - 1)]

    # tracks under and over the bodies
    lower = ordered(ends[0] for _, ends, _ in bodies if ends[0])
    upper = ordered(ends[1] for _, ends, _ in bodies if ends[1])
    base = y + 1 + clear
    lower_tracks = {net: core.track(net, base + PITCH * (k + 0.5)) for k, net in enumerate(lower)}
    bottom = base + PITCH * len(lower) + 0.8
    upper_base = bottom + max(device.body[3] for device, _, _ in bodies) + 0.8
    upper_tracks = {net: core.track(net, upper_base + PITCH * (k + 0.5)) for k, net in enumerate(upper)}

    # place the bodies and land their ends
    widths = [device.body[2] for device, _, _ in bodies]
    x = -(sum(widths) + gap * (len(widths) - 1)) / 2
    pads = {}
    for (device, ends, key), width in zip(bodies, widths):
        core.place(device, x, bottom)
        pads[key] = [(x + pad[0], bottom + pad[1], x + pad[2], bottom + pad[3]) for pad in device.pads]
        for end, tracks in ((0, lower_tracks), (1, upper_tracks)):
            if ends[end]:
                core.drop(tracks[ends[end]], x + width / 2, (pads[key][end][1] + pads[key][end][3]) / 2)
        x += width + gap
    for one, other, end in straps:
        a, b = pads[one][end], pads[other][end]
        core.rect(METAL1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    return upper_base + PITCH * len(upper) + 0.4, 2 * (x - gap)


def capacitor_row(core, y, capacitors, gap=3.0):
    """Place MIM caps about x = 0 over their tracks; each entry is (device, top plate net, bottom plate net)."""
    nets = ordered(net for _, top, bottom in capacitors for net in (top, bottom))
    tracks = {net: core.track(net, y + PITCH * (k + 0.5)) for k, net in enumerate(nets)}
    floor = y + PITCH * len(nets) + 2.0
    sizes = [device.boxes[MIM][0][2] for device, _, _ in capacitors]
    x = -(sum(sizes) + gap * (len(capacitors) - 1)) / 2
    stacks = []
    for (device, top_net, bottom_net), size in zip(capacitors, sizes):
        core.place(device, x, floor)

        # take the top plate down through TopVia1 on the left
        near, far = x + 1.4, x + size - 1.0
        level = tracks[top_net][1]
        core.rect(TOPMETAL1, near - 1.0, level - 1.0, near + 1.0, floor + 1.0)
        core.stack(near, level, 6)
        tracks[top_net][3].add(snap(near))

        # take the bottom plate down on the right
        level = tracks[bottom_net][1]
        core.rect(METAL5, far - 0.35, level, far + 0.35, floor - 0.5)
        core.stack(far, level, 5)
        tracks[bottom_net][3].add(snap(far))
        stacks += [near, far]
        x += size + gap
    return floor + max(sizes) + 0.6, stacks


class Region:
    """Rows of one device type between tap bars, closed by a tap ring."""

    def __init__(self, core, kind, net, y, clear):
        self.core, self.kind, self.net, self.clear = core, kind, net, clear
        self.bars, self.width, self.y = [], 0, y

    def mos(self, units):
        self.bars.append(self.y)
        self.y, width = mos_row(self.core, self.y, units, self.net, self.clear)
        self.width = max(self.width, width)

    def resistors(self, resistors):
        self.bars.append(self.y)
        self.y, width = resistor_row(self.core, self.y, resistors, self.clear)
        self.width = max(self.width, width)

    def close(self, margin=1.0):
        self.bars.append(self.y)
        width = snap(self.width / 2 + margin) * 2
        bar = Device(self.kind, w=width, l=1.0)
        for y in self.bars:
            self.core.place(bar, -width / 2, y)
            self.core.rect(METAL1, -width / 2 - 1.32, y + 0.16, width / 2 + 1.32, y + 0.84)
            track = self.core.track(self.net, y + 0.5, 0.8, extent=(-width / 2, width / 2))
            for k in range(int(width // 2)):
                self.core.via(VIA1, -width / 2 + 1 + 2 * k, y + 0.5)
                track[3].add(snap(-width / 2 + 1 + 2 * k))
        height = self.y + 1 - self.bars[0]
        side = Device(self.kind, w=1.0, l=snap(height))
        for x in (-width / 2 - 1.4, width / 2 + 0.4):
            self.core.place(side, x, self.bars[0])
        # carry the supply on wide columns over the ring
        for x in (-width / 2 - 0.9, width / 2 + 0.9):
            self.core.columns.append((self.net, x, 2.0))
        if self.kind == "ntap1":
            self.core.rect(NWELL, -width / 2 - 2.0, self.bars[0] - 0.6, width / 2 + 2.0, self.y + 1.6)
        return self.y + 1


# device sizes and unit counts
# Each Gm, load, sense and injection unit is one schematic instance, with the schematic's w, l and ng, so the
# schematic sees the same finger widths as the extracted core. Every finger is a device in the extracted netlist.
GM_UNITS = 8
GM = dict(w=32.0, l=0.26, ng=4)
REPLICA = dict(w=32.0, l=0.26, ng=4)
QUAD = dict(w=48.0, l=0.13, ng=12)
GATE_BIAS = dict(w=0.5, l=8.0, b=0)
LOAD_UNITS = 4
LOAD = dict(w=50.0, l=1.0, ng=5)
LOAD_RESISTOR = dict(w=2.0, l=62.0, b=0)
CM_MIRROR = dict(w=8.0, l=1.0, ng=2)
CM_FOOT = dict(w=2.0, l=0.13, ng=1)
CM_PAIR = dict(w=8.0, l=1.0, ng=2)
CM_PMOS = dict(w=8.0, l=1.0, ng=2)
LOAD_CLAMP = dict(w=2.0, l=0.13, ng=1)
COMPENSATION = dict(w=28.5, l=28.5)
TAIL_UNITS = 15
TAIL = dict(w=8.0, l=1.0, ng=2)
TAIL_SWITCH = dict(w=16.0, l=0.5, ng=4)
SENSE_UNITS = 12
SENSE = dict(w=32.0, l=2.0, ng=2)
INJECT_UNITS = 11
INJECT_PAIRS = 2
INJECT = dict(w=64.0, l=2.0, ng=4)
DIODE = dict(w=96.0, l=2.0, ng=6)
FILTER_RESISTOR = dict(w=4.0, l=7.5, b=0)
GATE_CAP_UNITS = 24
GATE_CAP_PAIRS = 4
GATE_CAP = dict(w=64.0, l=2.0, ng=4)
NEUTRALISING_CAP = dict(w=15.2, l=15.2)
SENSE_CLAMP = dict(w=2.0, l=0.13, ng=1)

PORTS = "vdd vss rfp rfn lobp lobn ifp ifn vcm fp fn ctap cmsense ibgm ibcm ibs pdb tailp tailn".split()

# column pairs about the IF axis, innermost first, p side on the left
COLUMNS = [("tailp", "tailn"), ("ifp", "ifn"), ("fp", "fn"), ("rfp", "rfn"), ("dp", "dn"), ("gp", "gn"),
           ("gate", "gate"), ("mirror", "mirror"), ("ctap", "ctap"), ("sense_tail", "sense_tail"),
           ("pdb", "pdb"), ("ibgm", "ibgm")]


def interleave(count):
    return ["ab"[(k + 1) // 2 % 2] for k in range(count)]


def paired_rows(a, b, count, centre=None, pairs=1):
    """Rows in pairs, the second of each pair the first with a and b swapped, so a and b share a centroid along x.

    Every row ends in a two-finger dummy of a's finger. centre gives a unit for the middle of each pair's first
    row and its counterpart for the second, in the opposite order in every other pair, so that over two pairs
    the two centre units share a centroid along y too."""
    device = a.device
    tap = "vss" if device.kind == "nmos" else "vdd"
    finger = device.params["w"] / device.params["ng"]
    dummy = Unit(Device(device.kind, w=2 * finger, l=device.params["l"], ng=2), tap, tap, tap)
    swap = {id(a): b, id(b): a}
    if centre:
        swap[id(centre[0])], swap[id(centre[1])] = centre[1], centre[0]
    sizes = [count // pairs + (k < count % pairs) for k in range(pairs)]
    rows = []
    for k, size in enumerate(sorted(sizes)):
        first = [(a, b)[key == "b"] for key in interleave(size)]
        if centre:
            first.insert(size // 2, centre[k % 2])
        second = [swap[id(unit)] for unit in first]
        rows.append(([dummy] + first + [dummy], [dummy] + second + [dummy]))
    return rows


def build():
    core = Core("mixer_core")

    # Gm pair, replica and quad
    gm = Device("nmos", **GM)
    m1 = Unit(gm, "vss", "tailp", "rfp")
    m2 = Unit(gm, "vss", "tailn", "rfn")
    replica_device = Device("nmos", **REPLICA)
    replica = Unit(replica_device, "vss", "ibgm", "ibgm")
    quad = Device("nmos", **QUAD)
    quad_row = [Unit(quad, "tailp", "ifp", "lobp"), Unit(quad, "tailp", "ifn", "lobn"),
                Unit(quad, "tailn", "ifp", "lobn"), Unit(quad, "tailn", "ifn", "lobp")]
    gm_rows = paired_rows(m1, m2, GM_UNITS, (replica, Unit(replica_device, "vss", "vss", "vss")))

    # CMFB amplifier
    cm_mirror = Device("nmos", **CM_MIRROR)
    cm_pair = Device("nmos", **CM_PAIR)
    cm_foot = Device("nmos", **CM_FOOT)
    cm_row = [Unit(cm_foot, "vss", "bias_foot", "pdb"), Unit(cm_mirror, "bias_foot", "ibcm", "ibcm"),
              Unit(cm_pair, "cm_tail", "gate", "vcm"), Unit(cm_pair, "cm_tail", "mirror", "cmsense"),
              Unit(cm_mirror, "tail_foot", "cm_tail", "ibcm"), Unit(cm_foot, "vss", "tail_foot", "pdb")]

    # sense pair and its tail
    sense = Device("nmos", **SENSE)
    sense_rows = paired_rows(Unit(sense, "sense_tail", "dp", "fp"), Unit(sense, "sense_tail", "dn", "fn"), SENSE_UNITS)
    tail = Device("nmos", **TAIL)
    tail_unit = Unit(tail, "vss", "sink", "ibs")
    tail_row = [tail_unit] * (TAIL_UNITS // 2) + [Unit(tail, "vss", "ibs", "ibs")] + [tail_unit] * (TAIL_UNITS - TAIL_UNITS // 2)
    tail_row += [Unit(Device("nmos", **TAIL_SWITCH), "sink", "sense_tail", "pdb")]

    # resistors, p side on the left
    resistors = [(FILTER_RESISTOR, ("dp", "gp"), ("dn", "gn")), (GATE_BIAS, ("ibgm", "rfp"), ("ibgm", "rfn")),
                 (LOAD_RESISTOR, ("ctap", "ifp"), ("ctap", "ifn"))]

    # loads, clamps and the CMFB output stage
    load = Device("pmos", **LOAD)
    load_rows = paired_rows(Unit(load, "vdd", "ifp", "gate"), Unit(load, "vdd", "ifn", "gate"), LOAD_UNITS)
    cm_pmos = Device("pmos", **CM_PMOS)
    clamp = Device("pmos", **SENSE_CLAMP)
    clamp_row = [Unit(clamp, "vdd", "gp", "pdb"), Unit(clamp, "vdd", "dp", "pdb"), Unit(cm_pmos, "vdd", "mirror", "mirror"),
                 Unit(Device("pmos", **LOAD_CLAMP), "vdd", "gate", "pdb"), Unit(cm_pmos, "vdd", "gate", "mirror"),
                 Unit(clamp, "vdd", "dn", "pdb"), Unit(clamp, "vdd", "gn", "pdb")]

    # injection mirrors with their diodes
    inject = Device("pmos", **INJECT)
    diode = Device("pmos", **DIODE)
    inject_rows = paired_rows(Unit(inject, "vdd", "ifn", "gp"), Unit(inject, "vdd", "ifp", "gn"), INJECT_UNITS,
                              (Unit(diode, "vdd", "dp", "dp"), Unit(diode, "vdd", "dn", "dn")), INJECT_PAIRS)

    # gate-line capacitors, PMOS with source and drain on vdd
    gate_cap = Device("pmos", **GATE_CAP)
    cap_rows = paired_rows(Unit(gate_cap, "vdd", "vdd", "gp"), Unit(gate_cap, "vdd", "vdd", "gn"), GATE_CAP_UNITS,
                           pairs=GATE_CAP_PAIRS)

    # capacitors
    compensation = Device("cmim", **COMPENSATION)
    capacitors = [(compensation, "gate", "ctap")]
    neutralising_cap = Device("cmim", **NEUTRALISING_CAP)
    neutralising = [(neutralising_cap, "ifp", "gp"), (neutralising_cap, "ifn", "gn")]

    # stack the NMOS rows
    nmos = Region(core, "ptap1", "vss", 0.0, 0.7)
    nmos.mos(tail_row)
    for first, second in sense_rows:
        nmos.mos(first)
        nmos.mos(second)
    nmos.mos(cm_row)
    nmos.resistors(resistors)
    for first, second in gm_rows:
        nmos.mos(first)
        nmos.mos(second)
    nmos.mos(quad_row)
    y = nmos.close()

    # stack the PMOS rows
    pmos = Region(core, "ntap1", "vdd", y + 2.5, 1.0)
    for first, second in load_rows:
        pmos.mos(first)
        pmos.mos(second)
    pmos.mos(clamp_row)
    for first, second in inject_rows + cap_rows:
        pmos.mos(first)
        pmos.mos(second)
    y = pmos.close()

    # place the caps above, the small pair clear of the column band
    band = COLUMN_PITCH * len(COLUMNS)
    y, stacks = capacitor_row(core, y + 1.0, capacitors)
    _, more = capacitor_row(core, y + 2.0, neutralising, gap=2 * band + 3.0)
    stacks += more

    # join the rows
    for k, (left, right) in enumerate(COLUMNS):
        x = COLUMN_PITCH * (k + 0.5)
        core.columns += [(left, -x, COLUMN), (right, x, COLUMN)]
    if min(abs(x) for x in stacks) < band + 0.5:
        sys.exit("mixer_core: a capacitor via stack lies in the column band")
    core.finish(PORTS)
    return core


if __name__ == "__main__":
    core = build()
    library = gdstk.Library("mixer_core", unit=1e-6, precision=1e-9)
    library.add(core.cell, *core.cell.dependencies(True))
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "mixer_core.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    print(f"mixer_core: {x1 - x0:.1f} x {y1 - y0:.1f} um written to {path}")
