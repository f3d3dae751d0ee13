#!/usr/bin/env python3
"""Sequencer flow and sign-off timing"""
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"
DESIGN = "wake_sequencer"


class FlowError(Exception):
    pass


def report_values(text):
    """Values of the 'flow_report NAME VALUE' lines, and the fanout violators listed between markers."""
    values = {}
    listing = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["flow_report"]:
            if listing is not None and line.strip():
                listing.append(line)
            continue
        if len(words) != 3 and words[1:] not in (["fanout_listing_begin"], ["fanout_listing_end"]):
            raise FlowError(f"garbled report line: {line!r}")
        if words[1] == "fanout_listing_begin":
            listing = []
        elif words[1] == "fanout_listing_end":
            if listing is None:
                raise FlowError("fanout listing ends before it begins")
            values["max_fanout"] = fanout_violators(listing)
            listing = None
        else:
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise FlowError(f"not a number: {line!r}") from None
    return values


def fanout_violators(lines):
    """Violators in a report_check_types listing, which is empty when there are none."""
    violators = sum("VIOLATED" in line for line in lines)
    if lines and not violators:
        raise FlowError("fanout listing has lines but no violator: " + " | ".join(lines[:3]))
    return violators


def route_drc(results_log, report):
    """Detailed-route DRC count from the route metrics, checked against the DRC report."""
    if not results_log.is_file() or not report.is_file():
        raise FlowError(f"missing {results_log} or {report}")
    metrics = json.loads(results_log.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{results_log}: no detailedroute__route__drc_errors")
    count = int(metrics["detailedroute__route__drc_errors"])
    listed = sum(line.startswith("violation type") for line in report.read_text().splitlines())
    if listed != count:
        raise FlowError(f"route DRC: metrics give {count}, {report.name} lists {listed}")
    return count


def figures(values, drc):
    needed = ["slow_setup_ns", "fast_setup_ns", "slow_hold_ns", "fast_hold_ns",
              "max_slew", "max_capacitance", "max_fanout", "antenna_nets"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise FlowError("report lacks " + ", ".join(missing))
    counts = {
        "drc_errors": drc,
        "antenna_nets": int(values["antenna_nets"]),
        "max_slew": int(values["max_slew"]),
        "max_capacitance": int(values["max_capacitance"]),
        "max_fanout": int(values["max_fanout"]),
    }
    return {
        "setup_slack_ns": min(values["slow_setup_ns"], values["fast_setup_ns"]),
        "hold_slack_ns": min(values["slow_hold_ns"], values["fast_hold_ns"]),
        "violations": sum(counts.values()),
        **counts,
    }


def run(command, log, **options):
    print("flow: " + " ".join(str(word) for word in command[:4]) + " ...", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run([str(word) for word in command], stdout=handle, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} stopped with {done.returncode}; {log}:\n" + "\n".join(tail))
    return log.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR/flow, else build/flow/work)")
    parser.add_argument("--netlist", help="copy the routed gate-level netlist here")
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the ORFS flow", file=sys.stderr)
        return 1
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else Path("build/flow/work")
    work = Path(args.work or default).resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    try:
        # Start from a clean folder
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # Run the stock flow to the routed and filled design
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1",
             "finish"], work / "make.log")

        # Time both corners and count violations
        platform = Path(flow_home) / "platforms" / PLATFORM / "lib"
        environment = dict(os.environ, RESULTS=str(results), WAKE_SDC=str(FLOW / "constraint.sdc"),
                           SLOW_LIB_FILES=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                           FAST_LIB_FILES=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", FLOW / "report.tcl"], work / "report.log",
                   env=environment)
        found = figures(report_values(text), route_drc(logs / "5_2_route.json", reports / "5_route_drc.rpt"))
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)

    if args.netlist:
        Path(args.netlist).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(results / "6_final.v", args.netlist)
        print(f"flow: netlist written to {args.netlist}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
