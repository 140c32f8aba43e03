"""Pump current against output voltage: bias + pump, out held by a source, switches driven by hinv.

Between pulses the dummy path carries both currents and the replica trim settles (operating point).
Each reading is its own run from that point: UP alone, DN alone, and both together (the net
current is the mismatch), a 1 ns pulse read over 0.8..1.1 ns.
Prints up/down currents at 0.35, 0.5, 0.65 vdd for codes 1, 7, 15, the up/down mismatch, the
steering node's offset from out between pulses, the steering node's largest
excursion from out during a lone UP or DN pulse, and the spread over 0.2..0.8 vdd against the
0.5 vdd value.
Corner: $SIGNOFF_CORNER or $WTR_CORNER (default tt); `--all` runs the three locked corners.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import decks, spice

FRACS = [0.1, 0.2, 0.3, 0.35, 0.4, 0.5, 0.6, 0.65, 0.7, 0.8, 0.9]
CODES = [1, 7, 15]


PULSE = {"up": ("1", "0"), "dn": ("0", "1"), "both": ("1", "1")}


def deck(corner, code, mode):
    up, dn = PULSE[mode]
    lines = ["* pump dc", *decks.pump_fixture(corner, code, drivers=1),
             "* 1 ns pulse at 0.2 ns, through an inverter",
             f"Vup up 0 pulse(0 {{{up}*vdd}} 0.2n 20p 20p 1n 20n)",
             f"Vdnb dnb 0 pulse({{vdd}} {{(1-{dn})*vdd}} 0.2n 20p 20p 1n 20n)",
             ".control"]
    for f in FRACS:
        tag = f"{int(round(f * 100)):02d}"
        lines += [f"alter vout dc = {f * corner.vdd}",
                  "tran 5p 1.2n",
                  f"meas tran i{tag} avg i(vout) from=0.8n to=1.1n",
                  f"meas tran iidle{tag} avg i(vout) from=0.0n to=0.15n",
                  f"meas tran vx{tag} avg v(xp.x) from=0.0n to=0.15n",
                  f"meas tran xhi{tag} max v(xp.x) from=0.2n to=1.2n",
                  f"meas tran xlo{tag} min v(xp.x) from=0.2n to=1.2n"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def sweep(corner, code):
    """Currents (A) by mode and output fraction, idle current and dummy-node offset."""
    out = {}
    for mode in PULSE:
        folder = spice.workdir(f"pump_dc_{corner.name}_c{code}_{mode}")
        m = spice.measures(spice.run(deck(corner, code, mode), folder, "pump_dc"))
        out[mode] = {f: m[f"i{int(round(f * 100)):02d}"] for f in FRACS}
        out[mode + "_swing"] = {f: max(m[f"xhi{int(round(f * 100)):02d}"] - f * corner.vdd,
                                       f * corner.vdd - m[f"xlo{int(round(f * 100)):02d}"]) for f in FRACS}
        if mode == "both":
            out["idle"] = {f: m[f"iidle{int(round(f * 100)):02d}"] for f in FRACS}
            out["vx"] = {f: m[f"vx{int(round(f * 100)):02d}"] - f * corner.vdd for f in FRACS}
    return out


def main():
    for corner in spice.chosen_corners(sys.argv):
        short = corner.name.split("_")[0]
        for code in CODES:
            r = sweep(corner, code)
            up = r["up"]
            dn = {f: -v for f, v in r["dn"].items()}
            for f in (0.35, 0.5, 0.65):
                t = f"{int(round(f * 100)):02d}"
                print(f"pump_{short}_c{code}_iup_{t}_ua = {up[f] * 1e6:.3f}")
                print(f"pump_{short}_c{code}_idn_{t}_ua = {dn[f] * 1e6:.3f}")
                print(f"pump_{short}_c{code}_mismatch_{t}_pct = {200 * r['both'][f] / (up[f] + dn[f]):.2f}")
                print(f"pump_{short}_c{code}_x_minus_out_{t}_mv = {r['vx'][f] * 1e3:.2f}")
                print(f"pump_{short}_c{code}_x_swing_{t}_mv = {max(r['up_swing'][f], r['dn_swing'][f]) * 1e3:.2f}")
            win = [f for f in FRACS if 0.2 - 1e-9 <= f <= 0.8 + 1e-9]
            for side, cur in (("up", up), ("dn", dn)):
                dev = max(abs(cur[f] / cur[0.5] - 1) for f in win)
                print(f"pump_{short}_c{code}_{side}_spread_20_80_pct = {100 * dev:.2f}")
            print(f"pump_{short}_c{code}_idle_max_na = {1e9 * max(abs(r['idle'][f]) for f in win):.3f}")
            print("# vout/vdd:up/dn uA " + " ".join(f"{f:.2f}:{up[f] * 1e6:.1f}/{dn[f] * 1e6:.1f}" for f in FRACS))


if __name__ == "__main__":
    main()
