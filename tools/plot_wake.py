#!/usr/bin/env python3
"""Wake-up plot"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mixmeas import MeasureError, read_table, wake  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the wake-up record of one wake run.")
    parser.add_argument("run", help="run folder of the wake bench at one corner")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--label", required=True, help="where the record came from, printed under the plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wake.png"))
    args = parser.parse_args(argv)

    # read both polarities
    records = {}
    try:
        for polarity in wake.POLARITIES:
            table = read_table(Path(args.run) / polarity / "wake.txt", 8)
            records[polarity] = (table, wake.wake_times(table, args.vdd))
    except MeasureError as error:
        print(f"error: plot_wake: {error}", file=sys.stderr)
        return 1

    # draw the offset above the sequencer's outputs
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=[3, 1])
    for polarity, (table, times) in records.items():
        start = times["release"]
        upper.plot((table[:, 0] - start) * 1e6, table[:, 1] * 1e3, label=f"{polarity} offset current")
    table, times = records["positive"]
    start = times["release"]
    upper.axvline((times["ready"] - start) * 1e6, color="grey", linestyle=":", linewidth=1)
    upper.set_ylabel("v(ifp) - v(ifn) (mV)")
    upper.set_ylim(-10, 10)
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    lower.plot((table[:, 0] - start) * 1e6, table[:, 5] / args.vdd, label="fast")
    lower.plot((table[:, 0] - start) * 1e6, table[:, 7] / args.vdd - 1.2, label="ready")
    lower.set_yticks([])
    lower.set_xlabel("time from pd release (us)")
    lower.legend(fontsize=8, loc="upper left", ncol=2)
    lower.set_xlim(-0.2, (table[-1, 0] - start) * 1e6)
    figure.text(0.01, 0.01, args.label, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    out = Path(args.out)
    out.parent.mkdir(exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
