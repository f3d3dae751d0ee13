"""Operating points of every transistor of the macro, held LO, from any netlist of the blocks."""
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError, worst

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICES = MOS + ("rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "sg13_hv_nmos", "sg13_hv_pmos")
PARAMETERS = ("ids", "vds", "vdss", "vgs")
SWITCH_GATES = ("pd", "pdn", "pdi", "pdb", "fast", "fastb", "fastd", "lop", "lon")
LEAST_CURRENT = 1e-6


@dataclass
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str

    def probe(self, parameter):
        return f"@n.{self.path}.n{self.model}[{parameter}]"


@dataclass
class Subcircuit:
    ports: list
    instances: list


def logical_lines(text):
    """SPICE lines with continuations joined, comments and inline comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"netlist: continuation with nothing before it: {raw[:60]!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(path, found=None):
    """Every .subckt of a file and the files it includes, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    found = {} if found is None else found
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0] == ".include":
            read_subcircuits(included(path, words[1]), found)
        elif words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1]] = Subcircuit(ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            current.instances.append((words[0], nodes[:-1], nodes[-1]))
    return found


def expand(subcircuits, instances, prefix="", nets=None):
    """MOS devices under the given instances, with their nets named from the top."""
    nets = nets or {}
    devices = []
    for name, nodes, target in instances:
        path = prefix + name
        if target in MOS:
            if len(nodes) != 4:
                raise MeasureError(f"netlist: {path} has {len(nodes)} nodes where a MOS has 4")
            drain, gate, source = (nets.get(node, node if node == "0" else prefix + node) for node in nodes[:3])
            devices.append(Device(path, target, drain, gate, source))
            continue
        if target in KIT_DEVICES:
            continue
        if target not in subcircuits:
            raise MeasureError(f"netlist: {path} uses {target}, which no netlist defines")
        inner = subcircuits[target]
        if len(inner.ports) != len(nodes):
            raise MeasureError(f"netlist: {path} gives {len(nodes)} nodes to {target}, which has {len(inner.ports)} ports")
        mapping = {port: nets.get(node, node if node == "0" else prefix + node) for port, node in zip(inner.ports, nodes)}
        devices += expand(subcircuits, inner.instances, path + ".", mapping)
    return devices


def included(parent, name):
    """An included file, found from the working folder as ngspice does, else beside its parent."""
    name = Path(name.strip("'\""))
    return name if name.is_file() else parent.parent / name


def leaf(net):
    """Last part of a hierarchical or flattened net name (xdut.xopen.pdb or xload_gate)."""
    return re.split(r"[._]", net)[-1]


def inline(path, skip):
    """Deck text of a file with its includes inlined and the subcircuits named in skip left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    output, dropping = [], False
    for raw in path.read_text().splitlines():
        words = raw.lower().split()
        if words and words[0] == ".include" and not words[1].startswith("/"):
            output.append(inline(included(path, words[1]), skip))
            continue
        if words and words[0] == ".subckt" and words[1] in skip:
            dropping = True
        if not dropping:
            output.append(raw)
        if words and words[0] == ".ends" and dropping:
            dropping = False
    return "\n".join(output)


def spiceinit(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    libraries = sorted(models.glob("*.osdi"))
    if not libraries:
        raise MeasureError(f"{models}: no compiled device models")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {library}" for library in libraries]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# One DC sweep of the LO's positive side, whose negative side the template mirrors about 0.8 V: the
# first point holds the LO in phase 1 and the last in phase 2. Each point starts from the one before,
# so the second phase costs a few Newton steps instead of an operating point from scratch.
HELD_SWEEP = ("vlop", 1.05, 0.55, 0.125)
HELD_LO = (0.5, -0.5)
LO_TOLERANCE = 1e-6
PHASE_POINTS = ("0", "last")


def held_deck(template, header, netlist, defined, devices, sweep=HELD_SWEEP, parameters=PARAMETERS):
    """The template deck with the corner's netlist and the operating point printed at each held phase."""
    body = inline(template, defined).splitlines()
    title, rest = body[0], [line for line in body[1:] if line.strip().lower() != ".end"]
    source, first, last, step = sweep
    vectors = ["v(ifp)", "v(ifn)", "v(lop)", "v(lon)"] + [device.probe(parameter) for device in devices
                                                          for parameter in parameters]
    control = [".control"] + [f"save {' '.join(vectors[start:start + 20])}" for start in range(0, len(vectors), 20)]
    control += [f"dc {source} {first} {last} {-step if last < first else step}", "let last = length(v(ifp)) - 1"]
    for index, point in enumerate(PHASE_POINTS):
        control += [f"echo phase = {index}"] + [f"print {vector}[{point}]" for vector in vectors]
    control += [".endc", ".end"]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + rest + control) + "\n"


def parse_phases(text, count):
    """Values printed after each 'phase = N' line, by lower-case vector name without its point index."""
    phases, current = [], None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            if words[0] == "phase":
                current = {}
                phases.append(current)
                continue
            if current is not None:
                try:
                    current[re.sub(r"\[(0|last)\]$", "", words[0].lower())] = float(words[2])
                except ValueError:
                    raise MeasureError(f"ngspice: not a number: {line.strip()[:80]!r}") from None
    if len(phases) != count:
        raise MeasureError(f"ngspice: {len(phases)} operating points printed where {count} were run")
    return phases


def check_held_lo(phases, held=HELD_LO):
    """Fail unless each phase holds the LO (lop - lon) at its own level."""
    for index, (phase, level) in enumerate(zip(phases, held)):
        found = value(phase, "v(lop)") - value(phase, "v(lon)")
        if abs(found - level) > LO_TOLERANCE:
            raise MeasureError(f"held LO: phase {index + 1} holds lop - lon at {found:.6g} V, not {level:+g} V")


def value(phase, name):
    if name not in phase:
        raise MeasureError(f"ngspice: {name} was not printed")
    return phase[name]


def headroom(devices, phases, scopes):
    """Smallest |vds| - vdss in each scope over the devices meant to be saturated, both phases."""
    margins = {scope: [] for scope in scopes}
    for phase in phases:
        for device in devices:
            scope = next((scope for scope, prefix in scopes.items() if device.path.startswith(prefix)), None)
            if scope is None or leaf(device.gate) in SWITCH_GATES:
                continue
            if abs(value(phase, device.probe("ids").lower())) < LEAST_CURRENT:
                continue
            margin = abs(value(phase, device.probe("vds").lower())) - value(phase, device.probe("vdss").lower())
            margins[scope].append((margin, device.path))
    for scope, found in margins.items():
        if not found:
            raise MeasureError(f"headroom: no saturated device found in {scope}")
    return {scope: min(found) for scope, found in margins.items()}


def held_offsets(phases):
    """Differential output offset in mV at each held phase."""
    return [abs(value(phase, "v(ifp)") - value(phase, "v(ifn)")) * 1e3 for phase in phases]


def on_output(device, outputs=("ifp", "ifn")):
    """A PMOS with its drain or source on an output, the devices that load_share reads."""
    return device.model == "sg13_lv_pmos" and any(output in (device.drain, device.source) for output in outputs)


def load_share(devices, phases, outputs=("ifp", "ifn")):
    """Smallest share of an output's PMOS current that its CMFB-steered load carries."""
    shares = []
    for phase in phases:
        for output in outputs:
            load = injected = 0.0
            for device in devices:
                if not on_output(device, (output,)):
                    continue
                current = abs(value(phase, device.probe("ids").lower()))
                if leaf(device.gate) == "gate":
                    load += current
                elif leaf(device.gate) in ("gp", "gn"):
                    injected += current
            if load <= 0 or injected <= 0:
                raise MeasureError(f"load share: no load or no injection current found on {output}")
            shares.append(100 * load / (load + injected))
    return worst(shares, "min")


def run_held(template, timeout=900, printed=None, parameters=PARAMETERS, sweep=HELD_SWEEP, held=HELD_LO):
    """Run the template at the corner of the environment and return the devices and the LO states.

    The sweep's first and last points are the two states, whose lop - lon must equal held. printed,
    when given, picks the devices whose parameters are printed; every device is returned.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    subcircuits = read_subcircuits(netlist)
    defined = set(subcircuits)
    for path in re.findall(r"^\.include\s+(\S+)", Path(template).read_text(), re.MULTILINE | re.IGNORECASE):
        for name, found in read_subcircuits(path).items():
            subcircuits.setdefault(name, found)
    top = [(name, nodes, target) for name, nodes, target in top_instances(template)]
    devices = expand(subcircuits, top)
    deck = folder / "held.sp"
    shown = [device for device in devices if printed is None or printed(device)]
    deck.write_text(held_deck(template, header, netlist, defined, shown, sweep=sweep, parameters=parameters))
    spiceinit(folder)
    print(f"held: {len(devices)} transistors, LO held at {len(held)} levels by one sweep", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice: no result within {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "held.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck}: {(errors or ['exit ' + str(done.returncode)])[0]}")
    phases = parse_phases(log, len(held))
    check_held_lo(phases, held)
    return devices, phases


def top_instances(template):
    instances = []
    for line in logical_lines(Path(template).read_text())[1:]:
        words = line.split()
        if words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            instances.append((words[0], nodes[:-1], nodes[-1]))
    return instances


def millivolts(volts):
    if not math.isfinite(volts):
        raise MeasureError("a margin that is not finite")
    return volts * 1e3
