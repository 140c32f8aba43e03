"""Generates doc/tuning_tt.png, the tuning curves at tt, from the table that osc.py writes."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=ROOT / "build" / "runs" / "osc" / "tuning.csv",
                        help="tuning.csv from benches/osc.py --sweep (default: build/runs/osc)")
    parser.add_argument("--out", default=ROOT / "doc" / "tuning_tt.png")
    args = parser.parse_args()

    # read the points
    curves = {}
    with open(args.table) as table:
        for row in csv.DictReader(table):
            curves.setdefault(int(row["code"]), []).append((float(row["vctrl_share"]), float(row["f_ghz"])))
        corner = row["corner"]

    # plot every code, the swept ones with markers
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for code, points in sorted(curves.items()):
        points.sort()
        shares, freqs = zip(*points)
        swept = len(points) > 2
        axes.plot(shares, freqs, marker="o" if swept else None, lw=1.6 if swept else 0.8,
                  color=plt.cm.viridis(code / 15), label=f"code {code}" if swept or code in (1, 14) else None)
    axes.axvspan(0.35, 0.65, color="0.9", zorder=0, label="control window")
    for level in (2.5, 4.0):
        axes.axhline(level, color="0.4", ls="--", lw=0.8)
    axes.set_xlabel("vctrl / vdd")
    axes.set_ylabel("clk_out frequency (GHz)")
    axes.set_title(f"VCO tuning curves, {corner}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2, loc="upper left")
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"plot_tuning: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
