"""Pump table fit over the window"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import linear, params as parameters  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402

BW_LOW_HZ, BW_HIGH_HZ = 5e6, 20e6
PM_FLOOR_DEG = 52.0
GAINS = np.logspace(np.log10(5e2), np.log10(2e5), 400)


def gain_tables(params):
    """Bandwidth and phase margin of the corner's filter against Icp Kvco / N, on a log grid."""
    loop_filter = params["filter"]
    c2 = loop_filter["c2_f"] + params["osc"]["c_ctrl_f"]
    rows = [linear.margins(g, 1.0, 1.0, loop_filter["r1_ohm"], loop_filter["c1_f"], c2,
                           tref=1 / params["f_ref_hz"]) for g in GAINS]
    return np.array([row[2] for row in rows]), np.array([row[1] for row in rows])


def corner_points(params):
    """(column key, bandwidth per code, margin per code) of every window point at one corner."""
    oscillator = Oscillator(params)
    bandwidth, margin = gain_tables(params)
    icp = [0.5 * (up + dn) for up, dn in zip(params["pump"]["i_up_a"], params["pump"]["i_dn_a"])]
    points = []
    for n, band_a, band_b, temp, v in linear.window_points(params, oscillator=oscillator):
        kvco = sum(float(k) for k in oscillator.kvco(v, v, band_a, band_b, temp))
        gain = np.log(np.array(icp) * kvco / n)
        if gain.min() < np.log(GAINS[0]) or gain.max() > np.log(GAINS[-1]):
            raise ValueError(f"loop gain at N {n}, bands {band_a}/{band_b} lies off the grid")
        row = (np.interp(gain, np.log(GAINS), bandwidth), np.interp(gain, np.log(GAINS), margin))
        for upper in linear.icp_column(v, params):
            points.append((((band_a + band_b + 1) // 2, upper), *row))
    return points


def fit(points, held=None):
    """The code for each key that keeps its points furthest inside 5 to 20 MHz, margin at least 52 deg,
    or the held code where one is given."""
    held = held or {}
    keys = {}
    for key, bandwidth, margin in points:
        keys.setdefault(key, []).append((bandwidth, margin))
    table = {}
    for key, rows in sorted(keys.items()):
        bandwidth = np.array([row[0] for row in rows])
        margin = np.array([row[1] for row in rows])
        score = np.minimum(bandwidth.min(axis=0) / BW_LOW_HZ, BW_HIGH_HZ / bandwidth.max(axis=0))
        score[margin.min(axis=0) < PM_FLOOR_DEG] = 0.0
        score[0] = -1.0
        code = held.get(key, int(np.argmax(score)))
        table[key] = (code, float(score[code]), float(bandwidth[:, code].min()), float(bandwidth[:, code].max()))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="the model bench's parameter files, one a corner")
    parser.add_argument("--hold", action="append", default=[], metavar="BAND:COLUMN:CODE",
                        help="a code set by another requirement, COLUMN lower or upper")
    arguments = parser.parse_args()
    files = arguments.params
    held = {}
    for entry in arguments.hold:
        band, column, code = entry.split(":")
        if column not in ("lower", "upper"):
            raise SystemExit(f"--hold {entry}: the column is lower or upper")
        held[(int(band), column == "upper")] = int(code)
    points = []
    for path in files:
        print(f"# window points of {path}", flush=True)
        points += corner_points(parameters.load(path))
    table = fit(points, held)
    for (mean, upper), (code, score, low, high) in table.items():
        print(f"# band {mean:2d} {'upper' if upper else 'lower'}: code {code}, {low / 1e6:.2f} to {high / 1e6:.2f} MHz")
    for upper, name in ((False, "ICPTAB"), (True, "ICPTAB_UPPER")):
        codes = [table.get((mean, upper), (None,))[0] for mean in range(16)]
        print(f"{name} = {codes}")
    print(f"least score = {min(entry[1] for entry in table.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
