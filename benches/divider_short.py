"""Divider with one short input cycle: ss, doubled wire loads (DR-9).

The divider counts div_tap from a pulse source through a real inverter and loads a
PFD flip-flop. Every second input cycle is shortened to 72 % of 250 ps (each short cycle
follows a full one, so each is one independent event), so that over two output periods
every transition of the count sees a short cycle. The run starts from zero (uic) with
div_rst high. Prints counts_ok (1 when every output period after the first one from
release holds exactly N input edges, for N = 16 and 13) and
worst_path_ps (latest flop D-input crossing after the internal clock edge, full cycles,
setup not included).
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import spice  # noqa: E402

PERIOD = 250e-12
SHORT = 0.72
EDGE = 25e-12
CWIRE = "0.30f"
RELEASE = 170e-12
D_NODES = [f"xdut.d{k}{s}" for k in "0123t" for s in "pn"]


def clock_pwl(vdd, cycles, t0=100e-12):
    """Square clock; odd cycles from the third on are shortened (both halves)."""
    pts, t = [(0.0, 0.0)], t0
    for k in range(cycles):
        tk = PERIOD * (SHORT if k >= 2 and k % 2 == 1 else 1.0)
        pts += [(t, 0), (t + EDGE, vdd), (t + tk / 2, vdd), (t + tk / 2 + EDGE, 0)]
        t += tk
    return " ".join(f"{a * 1e12:.3f}p {b:.4f}" for a, b in pts), t


def deck(corner, n, cycles, data):
    head = spice.header(corner)
    head, found = re.subn(r'(?m)^\.include\s+"?[^"\n]*wires\.sp"?\s*$', f".param cwire={CWIRE}", head)
    if not found:
        head += f"\n.param cwire={CWIRE}\n"
    pwl, tend = clock_pwl(corner.vdd, cycles)
    bits = "\n".join(f"Vn{i} n{i} 0 {corner.vdd * ((n >> i) & 1):.4f}" for i in range(5))
    probes = " ".join(f"v({x})" for x in ["tap", "divp", "xdut.cp"] + D_NODES)
    return f"""* divider, one short input cycle in two, N = {n}
{head}
{spice.cells(["hinv", "hnand2", "hnor2", "hdff", "divider"])}
Vdd vdd 0 {corner.vdd}
* input clock: pulse source through a real inverter
Vck cks 0 pwl({pwl})
Nmi tap cks vdd vdd pmos_lvt nfin=4 l=21n
Nni tap cks 0 0 nmos_lvt nfin=4 l=21n
Cw_tap tap 0 {{cwire}}
{bits}
* div_rst high for the first 170 ps, through an inverter
Vrs rss 0 pwl(0 0 150p 0 170p {corner.vdd})
Nmr rst rss vdd vdd pmos_lvt nfin=2 l=21n
Nnr rst rss 0 0 nmos_lvt nfin=2 l=21n
Cw_rst rst 0 {{cwire}}
Xdut tap n0 n1 n2 n3 n4 rst divp divn dclk vdd 0 divider
* load: a PFD flip-flop's clock input and the logic's clock pin
Xld vdd vdd divp divn 0 0 lqp lqn vdd 0 hdff
Cld dclk 0 1f
.tran 1p {tend + 50e-12:.4g} 0 2p uic
.control
run
wrdata {data} {probes}
.endc
.end
"""


def crossings(t, x, level, rising=None):
    s = np.sign(x - level)
    d = np.diff(s)
    idx = np.where(d != 0)[0] if rising is None else np.where(d == (2 if rising else -2))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (level - x[idx]) / (x[idx + 1] - x[idx])


def main():
    corner = spice.Corner.from_environment(default="ss_0v665_125C")
    folder = spice.workdir("divider_short")
    ok, worst = 1, 0.0
    for n in (16, 13):
        data = folder / f"n{n}.dat"
        spice.run(deck(corner, n, 3 * n + 4, data), folder, f"n{n}")
        t, v = spice.read_wrdata(data, ["tap", "divp", "cp"] + D_NODES)
        half = corner.vdd / 2
        taps = crossings(t, v["tap"], half, True)
        outs = crossings(t, v["divp"], half, True)
        outs = outs[outs > RELEASE]
        # the first period after release starts from 1111; judge the later ones
        counts = [int(np.sum((taps > a) & (taps <= b))) for a, b in zip(outs[:-1], outs[1:])][1:]
        good = len(counts) >= 2 and all(c == n for c in counts)
        ok &= int(good)
        print(f"counts_min_n{n} = {min(counts) if counts else 0}")
        print(f"counts_max_n{n} = {max(counts) if counts else 0}")
        print(f"periods_n{n} = {len(counts)}")
        clk = crossings(t, v["cp"], half, True)
        dx = np.sort(np.concatenate([crossings(t, v[x], half) for x in D_NODES]))
        for a, b in zip(clk[:-1], clk[1:]):
            if b - a > 0.9 * PERIOD:
                inside = dx[(dx > a) & (dx < b)]
                if inside.size:
                    worst = max(worst, inside[-1] - a)
    print(f"counts_ok = {ok}")
    print(f"worst_path_ps = {worst * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
