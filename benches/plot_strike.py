"""Draws doc/strike_tt.png, clk_out's period through one strike of a strike-bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wtr import measure, spice, strikedeck  # noqa: E402

BEFORE = 2.0e-9
AFTER = 3.0e-9


def periods_around(t, clk, at, vdd):
    """clk_out periods (s) ending between BEFORE ahead of the strike and AFTER past it, with their end times."""
    edges = measure.crossings(t, clk, vdd / 2, rising=True)
    ends = edges[1:]
    keep = (ends > at - BEFORE) & (ends < at + AFTER)
    if keep.sum() < 8:
        raise ValueError(f"too few clk_out edges around {at * 1e9:.3f} ns")
    return ends[keep], np.diff(edges)[keep]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path, help="a ring run's waveform file (strike/ring0/ring0.txt in the bench's folder)")
    parser.add_argument("at_ns", type=float, help="the strike's start (ns), as the bench's '#' line gives it")
    parser.add_argument("label", help="the strike, for example 'a0 rise at 0.39 of the output period, tt'")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "strike_tt.png")
    args = parser.parse_args()

    # read clk_out and the strike current
    print(f"# reading {args.data}", flush=True)
    t, waves = spice.read_wrdata(args.data, strikedeck.NAMES)
    clk, current = waves["clk_out"], waves["strike"]
    at = args.at_ns * 1e-9
    ends, periods = periods_around(t, clk, at, args.vdd)
    nominal = np.median(periods[ends < at])

    # plot the period's change and the strike current
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    upper.plot((ends - at) * 1e9, (periods / nominal - 1) * 100, marker="o")
    for bound in (-5, 5):
        upper.axhline(bound, color="0.4", ls="--", lw=0.8)
    upper.set_ylabel("clk_out period change (%)")
    upper.set_title(f"{args.label}: clk_out period, nominal {nominal * 1e12:.2f} ps")
    window = (t > at - BEFORE) & (t < at + AFTER)
    lower.plot((t[window] - at) * 1e9, np.abs(current[window]) * 1e6)
    lower.set_ylabel("strike current (uA)")
    lower.set_xlabel("time from the strike (ns)")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"# wrote {args.out}: largest period change {np.max(np.abs(periods / nominal - 1)) * 100:.2f} %")


if __name__ == "__main__":
    main()
