"""Charge per pulse: bias + pump, out held by a source, 100 ps UP and DN pulses through hinv
(four in parallel: a single hinv's p-only pull-down is too slow for the switch gates).

Three runs from the idle operating point, each one 4 ns cycle: UP alone, DN alone, both together
(as in lock). The charge into out over the cycle: UP and DN alone give the pulse charge and the
effective current (charge / 100 ps); both together give the net charge, injection and mismatch.
The steering node's largest excursion from out over the three runs shows how far pulses move it.
Prints for code 7 (and 1, 15 with --codes) at 0.35, 0.5 and 0.65 vdd.
Corner: $SIGNOFF_CORNER or $WTR_CORNER (default tt); `--all` runs the three locked corners.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import decks, spice

FRACS = [0.35, 0.5, 0.65]
PULSE = {"up": ("1", "0"), "dn": ("0", "1"), "both": ("1", "1")}
WIDTH = 100e-12
PERIOD = 4e-9


def deck(corner, code, mode):
    up, dn = PULSE[mode]
    w = f"{WIDTH * 1e12 - 20:.0f}p"
    # the PFD's output stage: four hinv in parallel for one pump's switch gates
    lines = ["* pump charge per pulse", *decks.pump_fixture(corner, code, drivers=4),
             "* 100 ps pulses (50 % points) every 4 ns, through an inverter as from the PFD",
             f"Vup up 0 pulse(0 {{{up}*vdd}} 0.5n 20p 20p {w} 4n)",
             f"Vdnb dnb 0 pulse({{vdd}} {{(1-{dn})*vdd}} 0.5n 20p 20p {w} 4n)",
             ".control"]
    for f in FRACS:
        tag = f"{int(round(f * 100)):02d}"
        lines += [f"alter vout dc = {f * corner.vdd}",
                  "tran 2p 4.3n",
                  f"meas tran q{tag} integ i(vout) from=0.3n to=4.3n",
                  f"meas tran ulow{tag} min v(up_bp) from=0.3n to=1n",
                  f"meas tran dhigh{tag} max v(dn_n) from=0.3n to=1n",
                  f"meas tran xhi{tag} max v(xp.x) from=0.3n to=4.3n",
                  f"meas tran xlo{tag} min v(xp.x) from=0.3n to=4.3n"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def charges(corner, code):
    out = {}
    for mode in PULSE:
        folder = spice.workdir(f"pump_tran_{corner.name}_c{code}_{mode}")
        m = spice.measures(spice.run(deck(corner, code, mode), folder, "pump_tran"))
        out[mode] = {f: m[f"q{int(round(f * 100)):02d}"] for f in FRACS}
        out[mode + "_lev"] = {f: (m[f"ulow{int(round(f * 100)):02d}"], m[f"dhigh{int(round(f * 100)):02d}"]) for f in FRACS}
        out[mode + "_swing"] = {f: max(m[f"xhi{int(round(f * 100)):02d}"] - f * corner.vdd,
                                       f * corner.vdd - m[f"xlo{int(round(f * 100)):02d}"]) for f in FRACS}
    return out


def main():
    codes = [1, 7, 15] if "--codes" in sys.argv else [7]
    for corner in spice.chosen_corners(sys.argv):
        short = corner.name.split("_")[0]
        for code in codes:
            r = charges(corner, code)
            for f in FRACS:
                t = f"{int(round(f * 100)):02d}"
                qu, qd, qn = r["up"][f], -r["dn"][f], r["both"][f]
                print(f"pump_{short}_c{code}_qup_{t}_fc = {qu * 1e15:.3f}")
                print(f"pump_{short}_c{code}_qdn_{t}_fc = {qd * 1e15:.3f}")
                print(f"pump_{short}_c{code}_qnet_{t}_fc = {qn * 1e15:.3f}")
                print(f"pump_{short}_c{code}_ieff_up_{t}_ua = {qu / WIDTH * 1e6:.2f}")
                print(f"pump_{short}_c{code}_ieff_dn_{t}_ua = {qd / WIDTH * 1e6:.2f}")
                print(f"pump_{short}_c{code}_net_ps = {qn / (0.5 * (qu + qd)) * WIDTH * 1e12:.2f}" if f == 0.5 else
                      f"pump_{short}_c{code}_net_{t}_ps = {qn / (0.5 * (qu + qd)) * WIDTH * 1e12:.2f}")
                print(f"pump_{short}_c{code}_x_swing_{t}_mv = {max(r[m + '_swing'][f] for m in PULSE) * 1e3:.2f}")
            lev = r["both_lev"][0.5]
            print(f"pump_{short}_up_bp_low_v = {lev[0]:.3f}")
            print(f"pump_{short}_dn_n_high_v = {lev[1]:.3f}")


if __name__ == "__main__":
    main()
