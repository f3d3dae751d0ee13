#!/usr/bin/env python3
"""Datasheet from the last sign-off run"""
import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mixmeas import MeasureError, read_table  # noqa: E402
CONFIG = "mulnullmixer"
CORE = "mixer_core"

PINS = [
    ("vdd", "supply", "1.08 to 1.32 V"),
    ("vss", "supply", "ground"),
    ("rfp, rfn", "input", "RF, 2.45 GHz, from two 50 Ohm sources through 1 pF each; the Gm gates are biased inside"),
    ("lop, lon", "input", "LO, 2.44 GHz sine, 0.25 V peak each around 0.8 V, from 50 Ohm sources, DC-coupled"),
    ("ifp, ifn", "output", "IF, common mode at vcm, for a 1 pF load on each side"),
    ("vcm", "input", "common-mode reference, 0.6 V"),
    ("iref", "input", "bias current, 20 uA into the pin, off in power-down"),
    ("pd", "input", "power-down when high, 0 or vdd"),
    ("fast", "input", "from the wake-up sequencer; high bypasses 95 % of the filter resistors"),
]
SEQUENCER_PINS = [
    ("clk", "input", "sequencer clock, 40 MHz"),
    ("ready", "output", "sequencer flag, high once the output offset has settled"),
]

MODEL_BENCHES = {"model": "model from block simulations, against the extracted core",
                 "wake": "baseband model with the sequencer in d_cosim"}
LOGIC_BENCHES = {"sequencer": "sequencer in Icarus", "reset": "sequencer in Icarus", "flow": "sequencer in the OpenROAD flow"}


class DatasheetError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path


# inputs
def read_values(path):
    """Rows of signoff's values.csv as (row, corner, where, value, unit)."""
    with open(need(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table (columns {reader.fieldnames})")
        rows = []
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value) or not line["where"]:
                raise DatasheetError(f"{path}:{number}: no finite value or no corner")
            rows.append((line["row"], line["where"].split()[0], line["where"], value, line["unit"]))
    if not rows:
        raise DatasheetError(f"{path}: holds no values")
    return rows


def worst_by_corner(values, row, kind):
    """Worst value of one row at each corner: the largest against a max, the smallest against a min."""
    if kind not in ("max", "min"):
        raise DatasheetError(f"{row}: limit kind is max or min, not {kind!r}")
    found = {}
    for name, corner, where, value, unit in values:
        if name != row:
            continue
        if corner not in found or (value > found[corner][0] if kind == "max" else value < found[corner][0]):
            found[corner] = (value, where)
    return found


def read_pending(path):
    """Keys and reasons of the pending list."""
    rows = []
    for line in need(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    return rows


def statuses(report):
    """Status and text of each spec row as signoff wrote them in report.json."""
    spec = report.get("checks", {}).get("spec")
    if not spec or "items" not in spec:
        raise DatasheetError("report.json has no spec check")
    found = {item["name"]: (item["status"], item.get("text", "")) for item in spec["items"]}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)", note)
        if match:
            found[match.group(1)] = (f"{match.group(2)} (stretch, gates nothing)", note)
    return found


def source(row, config):
    """Where a row's figure comes from."""
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if CORE in drawn:
        return "extracted core, other blocks schematic"
    return "schematic"


def run_commit(report, root):
    """Commit of the project, and the inputs of the run that differ from its files."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise DatasheetError("git rev-parse failed")
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        if name.startswith("build/"):
            continue
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return head.stdout.strip(), changed


GM_DRAINS = ("tailp_min_v", "tailn_min_v")


def gm_drain_minimum(folder, corners):
    """Lowest voltage on either Gm drain at each corner, read from the mixer bench's run logs."""
    return {corner: min(printed_figure(folder / corner / "run.log", name) for name in GM_DRAINS)
            for corner in corners}


def run_stamp(path):
    stamp = datetime.datetime.fromtimestamp(need(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


# plots
def plot_hpf(folder, corners, out):
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    for corner in corners:
        table = read_table(need(folder / corner / "hpf.txt"), 3)
        axis.semilogx(table[:, 0], 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2])), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("v(ifp, ifn) / v(rfp, rfn) (dB)")
    axis.set_xlim(10, 1e8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, "baseband response, LO held, .ac of the hpf testbench in the sign-off run", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=90)
    plt.close(figure)


def printed_figure(log, name):
    """A figure printed once at the start of a line of a run's log as 'name = number'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", need(log).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{log}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{log}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{log}: {name} is not finite")
    return value


def plot_gain_if(folder, corners, out):
    """Conversion gain against IF from the baseband model at every corner of the sign-off run's model bench."""
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    for corner in corners:
        run = folder / corner
        table = read_table(need(run / "gain_if.txt"), 3)
        frequency, gain = table[:, 0], 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))
        running = printed_figure(run / "command.log", "running_corner_khz")
        line, = axis.semilogx(frequency, gain, label=f"{corner}, corner {running:.1f} kHz")
        axis.plot([running * 1e3], [np.interp(np.log10(running * 1e3), np.log10(frequency), gain)], "o",
                  color=line.get_color(), markersize=4)
    axis.axhline(18, color="red", linewidth=1, label="limit at 10 MHz, 18 dB")
    axis.set_xlim(1e3, 1e8)
    axis.set_xlabel("IF frequency (Hz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.text(0.01, 0.01, "baseband mode of the model (LO averaged), .ac of the sign-off run's model bench at each corner;\n"
                "dots mark the running high-pass corner", fontsize=7)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(out, dpi=90)
    plt.close(figure)


def noise_curves(folder, corners, name="noise_curve.txt", columns=6):
    """Noise figure against IF of every corner of the noise bench, and the corner worst over 1 to 10 MHz."""
    curves = {}
    for corner in corners:
        table = read_table(need(folder / corner / name), columns)
        if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] > 100e3 or table[-1, 0] < 20e6:
            raise DatasheetError(f"{folder / corner / name}: the curve does not rise over 100 kHz to 20 MHz")
        curves[corner] = table[:, :2]
    if "typ" not in curves:
        raise DatasheetError("noise curve: no curve at typ")

    def band(curve):
        inside = (curve[:, 0] >= 1e6) & (curve[:, 0] <= 10e6)
        return float(np.max(curve[inside, 1]))

    return curves, max(curves, key=lambda corner: band(curves[corner]))


def plot_noise_if(folder, corners, out):
    """Noise figure estimate against IF at typ and at the corner worst over 1 to 10 MHz."""
    curves, worst = noise_curves(folder, corners)
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    for corner in dict.fromkeys(["typ", worst]):
        curve = curves[corner]
        axis.semilogx(curve[:, 0], curve[:, 1], "o-", markersize=3, label=corner)
    axis.axhline(14, color="red", linewidth=1, label="stretch row at 10 MHz, 14 dB")
    axis.axvspan(1e6, 10e6, color="grey", alpha=0.12, label="band, 1 to 10 MHz")
    axis.set_xlim(100e3, 20e6)
    axis.set_xlabel("IF frequency (Hz)")
    axis.set_ylabel("DSB noise figure (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, "estimate from .noise with the LO held and at its crossing, noise testbench in the "
                "sign-off run", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return worst


def plot_offsets(values, corners, out):
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    for index, corner in enumerate(corners):
        found = [value for name, where_corner, _, value, _ in values if name == "residual_offset" and where_corner == corner]
        if not found:
            raise DatasheetError(f"residual_offset: no samples at {corner}")
        axis.plot([index + 0.15 * ((n % 5) - 2) / 2 for n in range(len(found))], found, "o", markersize=3)
    axis.axhline(5, color="red", linewidth=1, label="limit, 5 mV")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("residual offset (mV)")
    axis.set_ylim(0, 5.5)
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, "worse LO phase of each mismatch draw, offset testbench in the sign-off run", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out, dpi=90)
    plt.close(figure)


# document
def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {number(row['min'])}")
    if "max" in row:
        parts.append(f"<= {number(row['max'])}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def results_table(rows, values, corners, found_status, config, pending):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Source | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        kind = "max" if "max" in row else "min"
        worst = worst_by_corner(values, row["name"], kind)
        cells = []
        for corner in corners:
            if corner in worst:
                value, where = worst[corner]
                cells.append(number(value) + (" (of %s)" % row["samples"] if row.get("samples") else ""))
            elif row.get("corners") and corner not in row["corners"]:
                cells.append("")
            else:
                cells.append("no value")
        status, _ = found_status.get(row["name"], ("no status in report.json", ""))
        if status == "fail" and any(key == f"{CONFIG}:spec:{row['name']}" for key, _ in pending):
            status = "fail, pending"
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {source(row, config)} | {status} |")
    return lines


def pins_checked(root):
    text = need(root / "cells" / "mulnullmixer.spice").read_text()
    match = re.search(r"^\.subckt\s+mulnullmixer\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError("cells/mulnullmixer.spice: no .subckt mulnullmixer")
    ports = match.group(1).split()
    listed = [name.strip() for pins, _, _ in PINS for name in pins.split(",")]
    if ports != listed:
        raise DatasheetError(f"pin table {listed} differs from the netlist's ports {ports}")
    return PINS + SEQUENCER_PINS


def build(root, signoff, doc):
    run = signoff / CONFIG
    core = signoff / CORE
    limits = tomllib.loads(need(root / "signoff" / f"{CONFIG}.limits.toml").read_text())
    config = tomllib.loads(need(root / "signoff" / f"{CONFIG}.toml").read_text())
    report = json.loads(need(run / "report.json").read_text())
    core_report = json.loads(need(core / "report.json").read_text())
    values = read_values(run / "spec" / "values.csv")
    core_values = read_values(core / "spec" / "values.csv")
    pending = read_pending(root / "signoff" / "pending")
    for image in ("wake.png", "mixer_core_layout.png"):
        need(doc / image)
    corners = [corner["name"] for corner in limits["corner"]]
    rows = limits["spec"] + config.get("spec", [])
    found_status = statuses(report)
    commit, changed = run_commit(report, root)
    pins = pins_checked(root)
    drains = gm_drain_minimum(run / "spec" / "mixer", corners)

    # plots
    print("datasheet: plots", flush=True)
    plot_hpf(run / "spec" / "hpf", corners, doc / "datasheet_hpf.png")
    plot_offsets(values, corners, doc / "datasheet_offsets.png")
    plot_gain_if(run / "spec" / "model", corners, doc / "datasheet_gain_if.png")
    noise_worst = plot_noise_if(run / "spec" / "noise", corners, doc / "datasheet_noise_if.png")

    # text
    print("datasheet: text", flush=True)
    core_gain = worst_by_corner(core_values, "conversion_gain", "min")
    lines = [
        f"<!-- Generated by tools/datasheet.py (make datasheet) from {run.relative_to(root) if run.is_relative_to(root) else run}"
        " and the files it names. Do not edit; run make datasheet again. -->",
        "",
        "# mulnullmixer datasheet",
        "",
        "mulnullmixer is a double-balanced Gilbert down-conversion mixer for the receive path of a duty-cycled "
        "2.4 GHz FMCW radar, built as a hard macro on IHP SG13G2 from sg13_lv devices on 1.2 V. An rhigh and "
        "cap_cmim low-pass senses the differential IF output, and a sense pair with PMOS mirrors injects a "
        "current that nulls the output offset. Between chirp frames the macro is powered down, and a small "
        "wake-up sequencer brings it back, bypassing most of the filter resistance for fast settling before it "
        "raises READY.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Use |",
        "|---|---|---|",
    ] + [f"| {name} | {direction} | {use} |" for name, direction, use in pins] + [
        "",
        "clk and ready belong to the wake-up sequencer, which drives fast.",
        "",
        "## Operating conditions",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ] + [f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typical')} |"
         for corner in limits["corner"]] + [
        "",
        "vcm is 0.6 V and iref 20 uA at every corner.",
        "",
        "## Results",
        "",
        f"Every figure below comes from the sign-off run of signoff {report.get('version', 'of unknown version')} "
        f"on the configuration {report.get('name', CONFIG)}, whose verdict was {report.get('verdict', 'not given')}. "
        f"report.json holds no date, so the time given is that of the file, {run_stamp(run / 'report.json')}. "
        f"The datasheet was generated at commit {commit}"
        + (", and every input of the run matches that commit's files." if not changed else
           f", and these inputs of the run differ from that commit's files: {', '.join(changed)}.")
        + " Built files (the GDS under build/) are not compared, because they are made again by every build."
        + " Each cell is the worst figure at its corner, of every mismatch draw where the row has samples. "
        "Transistor rows are simulated with mixer_core extracted from its layout (capacitance only) and the "
        "filter, LO buffer and bias as schematics with estimated wire loads.",
        "",
    ] + results_table(rows, values, corners, found_status, config, pending) + [
        "",
        f"The drawn core alone (configuration {core_report.get('name', CORE)}, verdict {core_report.get('verdict')}) "
        "gives a conversion gain of " + ", ".join(f"{number(value)} dB at {corner}" for corner, (value, _) in core_gain.items())
        + " on the extracted core.",
        "",
        "### Gm drain with the LO running",
        "",
        "M1 and M2 have their sources on vss, so the least voltage on their drains (tailp, tailn) over the mixer "
        "testbench's IF window is their least Vds while the quad switches. It is read from the mixer testbench of "
        "the same sign-off run.",
        "",
        "| | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
        "| least Gm drain voltage (V) | " + " | ".join(number(drains[corner]) for corner in corners) + " |",
        "",
        "### Conversion gain against IF frequency",
        "",
        "The curves come from the baseband mode of the model, in which the LO is averaged, at every corner, "
        "with the parameters that the sign-off run's model bench took from block simulations of the extracted "
        "core and the schematic blocks. Each is the model bench's `.ac` of that mode with fast low, so the offset "
        "loop's high-pass corner is the running one, marked by a dot. The LO-running mode of the same model meets "
        "the transistors' gain at 10 MHz within the model_gain row.",
        "",
        "![conversion gain against IF frequency](datasheet_gain_if.png)",
        "",
        "### Noise figure against IF frequency",
        "",
        "The curves are the noise testbench's estimate at typ and at " + noise_worst + ", the corner with the "
        "highest figure over 1 to 10 MHz. ngspice has no periodic noise analysis, so the estimate is made "
        "from .noise with the LO held in one phase and at its crossing. Noise made ahead of the quad is taken "
        "at its white level, noise made after it is divided by the square of the quad's commutation efficiency, "
        "and the quad's own noise counts for the share of the LO period that it spends at the crossing.",
        "",
        "![noise figure against IF frequency](datasheet_noise_if.png)",
        "",
        "### Baseband response",
        "",
        "![baseband response](datasheet_hpf.png)",
        "",
        "### Residual offset",
        "",
        "![residual offsets](datasheet_offsets.png)",
        "",
        "### Wake-up",
        "",
        "The plot comes from make wake, the baseband mode of the model with the sequencer at typ, with an "
        "output offset current of each polarity.",
        "",
        "![wake-up](wake.png)",
        "",
        "### Layout of the core",
        "",
        "![mixer_core layout](mixer_core_layout.png)",
        "",
        "## Pending",
        "",
        "These rows and parts were open when the datasheet was generated.",
        "",
        "| Key | Reason |",
        "|---|---|",
    ] + [f"| {key} | {reason.replace('|', '/')} |" for key, reason in pending] + [""]
    out = doc / "datasheet.md"
    out.write_text("\n".join(lines))
    print(f"datasheet: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last sign-off run.")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"), help="sign-off output folder")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        build(ROOT, Path(args.signoff), Path(args.doc))
    except (DatasheetError, MeasureError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
