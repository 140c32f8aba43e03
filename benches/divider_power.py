"""Divider power: its supply current at N = 16, clocked at 4.0 GHz as in the divider bench.

The divider alone sits on a supply of its own; the outbuf that gives it div_tap, the detector
flip-flop and the bench drivers do not count. The current is averaged over whole divider periods
(divp rising to divp rising) after the first one from release. Outside CI; prints
divider_current_ua and divider_power_uw.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import decks, measure, spice  # noqa: E402

N = 16
PERIOD = 250e-12
EDGE = 20e-12
HOLD = 2
PERIODS = 6
CELLS = ["hinv", "hnand2", "hnor2", "hdff", "hdffdual", "divider", "outbuf"]
PROBES = ["div_tap", "divp", "div_rst", "vdd_div"]
MAX_STEPS = (3.5e-12, 2.5e-12, 1.5e-12)


def ring(cycles, vdd, t0=100e-12):
    """PWL text of the ring-like source, falling at each cycle start as the divider bench's."""
    points, t = [(0.0, vdd)], t0
    for _ in range(cycles):
        points += [(t, vdd), (t + EDGE, 0.0), (t + PERIOD / 2, 0.0), (t + PERIOD / 2 + EDGE, vdd)]
        t += PERIOD
    return " ".join(f"{a * 1e12:.3f}p {b:.4f}" for a, b in points), t


def deck(corner, data, step):
    vdd = corner.vdd
    cycles = HOLD + 2 + N * (PERIODS + 2)
    source, stop = ring(cycles, vdd)
    release = 100e-12 + HOLD * PERIOD + PERIOD / 2
    bits = [f"Rn{k} n{k} {'vdd_bench' if (N >> k) & 1 else '0'} {decks.BIT_OHMS}" for k in range(5)]
    return "\n".join([
        f"* divider power, N = {N}, {1e-9 / PERIOD:.1f} GHz",
        spice.header(corner), spice.cells(CELLS), decks.DRIVER,
        "Vdd vdd 0 {vdd}", "Vdd_bench vdd_bench 0 {vdd}",
        "* the divider's own supply, through a sense source",
        "Vdiv vdd_div 0 {vdd}",
        f"Vring ring 0 pwl({source})",
        "Xra ring a0 vdd_bench 0 benchdrv", "Xrb ring b0 vdd_bench 0 benchdrv",
        "Ven en_src 0 pwl(0 0 20p 0 40p {vdd})", "Xen en_src en vdd_bench 0 benchdrv",
        "Rref ref 0 1k", "Rbypass bypass 0 1k",
        "Xout a0 b0 ref bypass en clk_out div_tap vdd 0 outbuf",
        "Cclk clk_out 0 50f",
        f"Vrst rst_src 0 pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)",
        "Xrst_a rst_src rst_mid vdd_bench 0 benchdrv", "Xrst_b rst_mid div_rst vdd_bench 0 benchdrv",
        *bits,
        "Xdut div_tap n0 n1 n2 n3 n4 div_rst divp divn div_clk vdd_div 0 divider",
        "Xpfd vdd vdd divp divn 0 0 pqp pqn vdd 0 hdff",
        "Cdiv div_clk 0 2f",
        decks.SOLVER,
        f".tran 1p {stop:.6e} 0 {step:.3e} uic",
        ".control", "run", f"wrdata {data} v(div_tap) v(divp) v(div_rst) i(vdiv)", ".endc", ".end", ""])


def whole_periods(t, i, divp_edges, skip=1):
    """Mean current (A) drawn over the whole divider periods after the first `skip`, and their count.

    i is the sense source's current as ngspice writes it, negative while the supply delivers.
    """
    edges = np.asarray(divp_edges, dtype=float)[skip:]
    if edges.size < 2:
        raise ValueError(f"{edges.size} divider edges after the first {skip}: no whole period")
    charge = measure.cycle_charge(t, -np.asarray(i, dtype=float), edges)
    return float(charge.sum() / (edges[-1] - edges[0])), edges.size - 1


def main():
    corner = spice.Corner.from_environment(default="tt_0v70_25C")
    folder = spice.workdir("divider_power")
    spice.run_stepped(lambda step: deck(corner, "power.txt", step), MAX_STEPS, folder, "power")
    t, w = spice.read_wrdata(folder / "power.txt", ["div_tap", "divp", "div_rst", "i"])
    level = corner.vdd / 2
    release = measure.crossings(t, w["div_rst"], level, rising=False)
    divp = measure.crossings(t, w["divp"], level)
    divp = divp[divp > release[-1]]
    counts = measure.counts_between(divp, measure.crossings(t, w["div_tap"], level))
    if np.any(counts != N):
        raise spice.SimulationError(f"divider periods of {counts.tolist()} ring edges, not {N}")
    current, periods = whole_periods(t, w["i"], divp)
    print(f"# corner {corner.name}, {periods} whole divider periods of {N} at {1e-9 / PERIOD:.1f} GHz")
    print(f"divider_current_ua = {current * 1e6:.2f}")
    print(f"divider_power_uw = {current * corner.vdd * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
