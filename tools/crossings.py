#!/usr/bin/env python3
"""Crossing runs"""
import argparse
import concurrent.futures
import csv
import json
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
TIMEOUT = 3600

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<where>[\w.-]+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>[-+0-9.eE]+|nan|inf|-inf)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+):")


class CrossingError(RuntimeError):
    """A run or a record that the report cannot use."""


def load(config):
    with open(ROOT / config, "rb") as handle:
        return tomllib.load(handle)


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=10"], cwd=ROOT,
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise CrossingError(f"git describe failed: {found.stderr.strip()}")
    return found.stdout.strip()


def select(names, wanted, what):
    if not wanted:
        return list(names)
    chosen = [name.strip() for name in wanted.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in names]
    if unknown:
        raise CrossingError(f"unknown {what}: {', '.join(unknown)} (known: {', '.join(names)})")
    return chosen


# parse one run's output
def parse(text):
    figures, rows, notes, problems = {}, {}, [], []
    for line in text.splitlines():
        line = line.strip()
        matched = ROW.match(line)
        if matched:
            rows[matched["row"]] = matched["status"].strip()
            continue
        if line.lower().startswith("note:") or line.lower().startswith("note "):
            notes.append(line)
            continue
        matched = SUMMARY.match(line)
        if not matched or line.startswith(("Not a sign-off", "signoff ")):
            continue
        parts = [part.strip() for part in matched["rest"].split(", ")]
        pairs = [FIGURE.match(part) for part in parts]
        if all(pairs):
            for pair in pairs:
                figures[pair["name"]] = float(pair["value"])
        else:
            problems.append(line)
    return figures, rows, notes, problems


def succeeded(record):
    # signoff sim also exits 1 when a row is missed, which still leaves a full record
    missed = any(status.startswith("missed") for status in record["rows"].values())
    exited = record["returncode"] == 0 or (record["returncode"] == 1 and missed)
    return exited and bool(record["figures"] or record["values"]) and not record["problems"]


def record_path(group, corner, bench):
    return RUNS / group / corner / f"{bench}.json"


def run_one(config, group, corner, bench, samples, cores=1):
    out = RUNS / group / corner / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out.relative_to(ROOT)),
               "-j", str(cores), "--samples", str(samples)]
    started = time.time()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
        text, code = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired as expired:
        text = (expired.stdout or b"").decode() if isinstance(expired.stdout, bytes) else (expired.stdout or "")
        text += f"\ntimed out after {TIMEOUT} s"
        code = None
    except FileNotFoundError:
        text, code = "signoff is not on PATH", None
    figures, rows, notes, problems = parse(text)
    values = []
    table = out / "spec" / "values.csv"
    if table.is_file():
        with open(table, newline="") as handle:
            values = list(csv.DictReader(handle))
    record = {
        "config": config, "corner": corner, "bench": bench, "samples": samples,
        "command": " ".join(command), "returncode": code, "commit": commit(),
        "seconds": round(time.time() - started, 1), "figures": figures, "rows": rows, "notes": notes,
        "problems": problems, "values": values, "out": str(out.relative_to(ROOT)),
    }
    record["ok"] = succeeded(record)
    path = record_path(group, corner, bench)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.with_suffix(".log").write_text(text)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_all(config, group, pairs, jobs, samples):
    failed = 0
    print(f"crossings: {len(pairs)} runs of {config}, {jobs} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, config, group, corner, bench, samples): (corner, bench)
                   for corner, bench in pairs}
        for future in concurrent.futures.as_completed(futures):
            corner, bench = futures[future]
            record = future.result()
            state = "ran" if record["ok"] else "FAILED"
            shown = ", ".join(f"{name}={value:.5g}" for name, value in record["figures"].items())
            print(f"  {corner} {bench}: {state} in {record['seconds']} s {shown}", flush=True)
            for line in record["problems"] + ([] if record["ok"] else [f"exit status {record['returncode']}"]):
                print(f"    {line}", flush=True)
            failed += not record["ok"]
    return failed


# tables for the document
def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    bounds = []
    if "min" in spec:
        bounds.append(f">= {spec['min']:g}{unit}")
    if "max" in spec:
        bounds.append(f"<= {spec['max']:g}{unit}")
    return " and ".join(bounds)


def source_of(config):
    cells = config.get("cell", [])
    drawn = [cell["name"] for cell in cells if any(key in cell for key in ("layout", "parasitics", "extracted"))]
    library = config.get("library", {})
    if any(key in library for key in ("layout", "parasitics", "extracted")) or drawn:
        return f"the extracted layout of {', '.join(drawn) or 'the library cells'} and the schematic of the rest"
    return "the schematic with estimated wire loads"


def corner_text(corner):
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives} passives"


def crossing_section(config, corner, benches, group):
    rows_by_figure = {spec["figure"]: spec for spec in config.get("spec", []) if not spec.get("samples")}
    lines = [f"## {corner['name']}", "", f"The crossing is {corner_text(corner)}.", "",
             "| Figure | Value | Limit | Met | Run |", "|---|---|---|---|---|"]
    header = len(lines)
    missing, failures, misses, notes = [], [], [], []
    for bench in benches:
        path = record_path(group, corner["name"], bench)
        if not path.is_file():
            missing.append(bench)
            continue
        record = json.loads(path.read_text())
        run = f"`{record['command']}` at {record['commit']}"
        if not succeeded(record):
            reason = "; ".join(record["problems"]) or f"exit status {record['returncode']}"
            lines.append(f"| {bench} | failed | | | {run} |")
            failures.append(f"{bench} at {corner['name']}: {reason}")
            continue
        for name, value in record["figures"].items():
            figure = f"{bench}.{name}"
            spec = rows_by_figure.get(figure)
            limit, met = "", ""
            if spec:
                limit = limit_text(spec)
                met = record["rows"].get(spec["name"], "not judged")
                if not met.startswith("met"):
                    misses.append(f"{figure} = {value:.5g} at {corner['name']} ({met})")
            lines.append(f"| {figure} | {value:.5g} | {limit} | {met} | {run} |")
        notes += [f"{bench}: {note}" for note in record["notes"]]
        for figure, spec in rows_by_figure.items():
            if figure.split(".")[0] == bench and figure.split(".")[1] not in record["figures"]:
                lines.append(f"| {figure} | not printed | {limit_text(spec)} | | {run} |")
                failures.append(f"{figure} at {corner['name']}: the run printed no such figure")
    if len(lines) == header:
        lines = lines[:header - 3]
    if missing:
        lines += ["", f"Not run yet at this crossing: {', '.join(missing)}."]
    if notes:
        lines += ["", "signoff noted:", ""] + [f"- {note}" for note in notes]
    return lines, missing, failures, misses


def spread_section(config, group, corner, bench, samples):
    lines = [f"## Gain spread at {corner}", ""]
    path = record_path(group, corner, bench)
    if not path.is_file():
        return lines + ["The spread run has not been made yet (`make gain-spread`)."], ["gain spread"], [], []
    record = json.loads(path.read_text())
    spec = next(spec for spec in config["spec"] if spec.get("samples"))
    sampled = [row for row in record["values"] if row["row"] == spec["name"] and "sample" in row["where"]]
    if not succeeded(record) or len(sampled) != samples:
        reason = "; ".join(record["problems"]) or f"{len(sampled)} of {samples} sample values found"
        return lines + [f"The spread run failed: {reason}."], [], [f"gain spread: {reason}"], []
    values = [float(row["value"]) for row in sampled]
    if not all(math.isfinite(value) for value in values):
        return lines + ["The spread run gave a value that is not finite."], [], ["gain spread: not finite"], []
    status = record["rows"].get(spec["name"], "not judged")
    misses = [] if status.startswith("met") else [f"{spec['figure']} over {samples} samples ({status})"]
    lines += [f"{spec['figure']} over {samples} fixed-seed mismatch samples at {corner} ({source_of(config)}), "
              f"from `{record['command']}` at {record['commit']}. signoff judged the row {spec['name']} "
              f"({limit_text(spec)}, every sample) as {status}.", "",
              "| Statistic | Value |", "|---|---|",
              f"| least | {min(values):.4g} {spec.get('unit', '')} |",
              f"| mean | {statistics.fmean(values):.4g} {spec.get('unit', '')} |",
              f"| greatest | {max(values):.4g} {spec.get('unit', '')} |",
              f"| sigma (n - 1) | {statistics.stdev(values):.3g} {spec.get('unit', '')} |"]
    worst = min(sampled, key=lambda row: float(row["value"]))
    lines += ["", f"The lowest sample is {worst['where']}."]
    return lines, [], [], misses


def report(args):
    config = load(args.config)
    spread = load(args.spread)
    benches = [bench["name"] for bench in config["bench"]]
    lines = ["# Crossings", "",
             "This file is generated by `tools/crossings.py report`, which `make crossings` and `make gain-spread` "
             "call after their runs, from the records in build/crossings. Edit the configurations or the script, "
             "not this file.", "",
             f"The crossings are the combinations of the specification's ranges that the four locked corners leave out. "
             f"They are defined in {args.config}, which is run outside CI and includes none of the locked limits. "
             f"Its rows carry the specification's limits. Every figure here is from {source_of(config)}, as that "
             f"configuration sets it. The offset and the bypass step are nominal runs with no mismatch sample. "
             f"Met or missed is signoff's own verdict on each row.", "",
             "| Crossing | Transistors | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for corner in config["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typical')} |")
    missing, failures, misses, unmade = [], [], [], 0
    for corner in config["corner"]:
        section, absent, failed, missed = crossing_section(config, corner, benches, "runs")
        lines += [""] + section
        if absent:
            missing.append(f"{corner['name']}: {', '.join(absent)}")
        unmade += len(absent)
        failures += failed
        misses += missed
    spread_corner = spread["corner"][0]["name"]
    section, absent, failed, missed = spread_section(spread, "spread", spread_corner, "mixer", args.samples)
    lines += [""] + section
    missing += absent
    unmade += len(absent)
    failures += failed
    misses += missed
    lines += ["", "## Open items", ""]
    if not (missing or failures or misses):
        lines.append("Every run was made and every row was met.")
    for title, items in (("Failed runs", failures), ("Missed rows", misses), ("Runs not made", missing)):
        if items:
            lines += [f"{title}:", ""] + [f"- {item}" for item in items] + [""]
    DOC.write_text("\n".join(lines).rstrip() + "\n")
    print(f"crossings: wrote {DOC}: {len(failures)} failed, {len(misses)} missed, "
          f"{unmade} runs not made", flush=True)
    return 1 if failures or misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run")
    command.add_argument("--config", default="crossings/crossings.toml")
    command.add_argument("--corner", default="", help="crossings, with commas between them")
    command.add_argument("--bench", default="", help="benches, with commas between them")
    command.add_argument("--jobs", type=int, default=2)
    command = commands.add_parser("spread")
    command.add_argument("--config", default="crossings/gain_spread.toml")
    command.add_argument("--samples", type=int, default=30)
    command.add_argument("--jobs", type=int, default=2)
    command = commands.add_parser("report")
    command.add_argument("--config", default="crossings/crossings.toml")
    command.add_argument("--spread", default="crossings/gain_spread.toml")
    command.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        if args.command == "report":
            return report(args)
        if args.jobs < 1:
            raise CrossingError("--jobs must be at least 1")
        config = load(args.config)
        if args.command == "spread":
            corner = config["corner"][0]["name"]
            record = run_one(args.config, "spread", corner, "mixer", args.samples, args.jobs)
            print(f"crossings: spread at {corner}: {'ran' if record['ok'] else 'FAILED'} in {record['seconds']} s",
                  flush=True)
            return 0 if record["ok"] else 1
        corners = select([corner["name"] for corner in config["corner"]], args.corner, "crossing")
        benches = select([bench["name"] for bench in config["bench"]], args.bench, "bench")
        return 1 if run_all(args.config, "runs", [(c, b) for c in corners for b in benches], args.jobs, 0) else 0
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: crossings: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
