#!/usr/bin/env python3
"""gm/ID plot

Draws gm/ID against ID/W of sg13_lv_nmos and sg13_lv_pmos at typ from the
tables that tools/tables.py writes, into doc/gmid.png.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
LENGTHS_UM = [0.13, 0.5, 1.0, 3.0]


def load(device):
    path = TABLES / f"sg13_lv_{device}_typ.csv"
    with open(path) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    return rows


def main():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, device in zip(axes, ("nmos", "pmos")):
        rows = load(device)
        for length in LENGTHS_UM:
            points = [(float(row["id_per_w"]), float(row["gm_id"])) for row in rows
                      if abs(float(row["l_um"]) - length) < 1e-6 and float(row["id_per_w"]) > 1e-9]
            axis.semilogx([p[0] * 1e6 for p in points], [p[1] for p in points], label=f"L {length} um")
        axis.set_title(f"sg13_lv_{device}, typ, |VDS| 0.6 V")
        axis.set_xlabel("ID/W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=8)
    figure.text(0.01, 0.01, "schematic device sweep, tools/tables.py", fontsize=7)
    figure.tight_layout()
    out = ROOT / "doc" / "gmid.png"
    out.parent.mkdir(exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot {out.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
