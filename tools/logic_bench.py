#!/usr/bin/env python3
"""Icarus testbench runner"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (-?\d+)$")


class BenchError(Exception):
    pass


def figures(text, name):
    """The integer printed as 'name = N', exactly once."""
    found = [int(match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match and match.group(1) == name]
    if len(found) != 1:
        raise BenchError(f"{name}: printed {len(found)} times, expected once")
    return found[0]


def run(top, sources, name, folder, parameters=(), defines=()):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder.resolve() / f"{top}.vvp"

    # Compile
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    command += [f"-P{top}.{parameter}" for parameter in parameters]
    command += [f"-D{define}" for define in defines]
    print(f"logic_bench: compiling {top}", flush=True)
    compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog stopped with {compiled.returncode}")

    # Simulate
    print(f"logic_bench: simulating {top}", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    sys.stdout.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp stopped with {simulated.returncode}")
    if "$finish called" not in simulated.stdout + simulated.stderr:
        raise BenchError("the simulation ended without $finish")
    return figures(simulated.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", required=True)
    parser.add_argument("--figure", required=True, help="name that the testbench prints as 'name = N'")
    parser.add_argument("--parameter", action="append", default=[], help="NAME=VALUE for the top module")
    parser.add_argument("--define", action="append", default=[])
    parser.add_argument("sources", nargs="+")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")) / args.top
    try:
        value = run(args.top, args.sources, args.figure, folder, args.parameter, args.define)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"logic_bench: {args.top} done, {args.figure} read as {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
