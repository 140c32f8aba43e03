"""Window comparators: bias ladder + vwin, clk at 250 MHz through an inverter.

Each control in turn, alone, 5 mV beyond and 5 mV inside each threshold (the other at 0.5 vdd);
hi and lo read just before the next clock edge. Prints each case's result, the number of wrong
decisions, the clock-to-output delay and vwin's supply current.
Corner: $SIGNOFF_CORNER or $WTR_CORNER (default tt); `--all` runs the three locked corners.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import spice

T = 4e-9
D = 0.005
# (name, offset of vctrl_a from 0.5 vdd, offset of vctrl_b, expected hi, expected lo), offsets in vdd and volts
CASES = [("mid", (0, 0), (0, 0), 0, 0),
         ("a_hi_out", (0.15, D), (0, 0), 1, 0), ("a_hi_in", (0.15, -D), (0, 0), 0, 0),
         ("b_hi_out", (0, 0), (0.15, D), 1, 0), ("b_hi_in", (0, 0), (0.15, -D), 0, 0),
         ("a_lo_out", (-0.15, -D), (0, 0), 0, 1), ("a_lo_in", (-0.15, D), (0, 0), 0, 0),
         ("b_lo_out", (0, 0), (-0.15, -D), 0, 1), ("b_lo_in", (0, 0), (-0.15, D), 0, 0),
         ("both_out", (0.15, D), (-0.15, -D), 1, 1)]


def pwl(values):
    pts = ["0", f"{values[0]:.6g}"]
    for k in range(1, len(values)):
        pts += [f"{k * T + 0.5e-9:.4g}", f"{values[k - 1]:.6g}", f"{k * T + 0.55e-9:.4g}", f"{values[k]:.6g}"]
    return " ".join(pts)


def deck(corner):
    va = [o[0] * corner.vdd + o[1] for _, o, _, _, _ in CASES]
    vb = [o[0] * corner.vdd + o[1] for _, _, o, _, _ in CASES]
    # each offset steps 0.5 ns into its cycle; clk rises 2 ns into each cycle
    lines = ["* vwin check", spice.header(corner), spice.cells(["bias", "vwin"]),
             "Vdd vdd 0 {vdd}", "Vddw vddw 0 {vdd}", "Ven en 0 {vdd}",
             "Xb en 0 0 0 0 0 0 0 0 pa na pb nb vpre vhi vlo vdd 0 bias",
             "* controls: 0.5 vdd plus a stepped offset",
             "Ea ea 0 vpre 0 1", f"Vpa vctrl_a ea pwl({pwl(va)})",
             "Eb eb 0 vpre 0 1", f"Vpb vctrl_b eb pwl({pwl(vb)})",
             "* clock from logic: 250 MHz through an inverter",
             f"Vck ck0 0 pulse({{vdd}} 0 2n 30p 30p {T / 2 - 30e-12:.4g} {T:.4g})",
             "Nckp clk ck0 vdd vdd pmos_lvt nfin=2 l=21n", "Nckn clk ck0 0 0 nmos_lvt nfin=2 l=21n",
             "Xw vctrl_a vctrl_b clk vhi vlo hi lo vddw 0 vwin",
             "* next stage: a logic input on each output",
             "Nlhp hil hi vdd vdd pmos_lvt nfin=1 l=21n", "Nlhn hil hi 0 0 nmos_lvt nfin=1 l=21n",
             "Nllp lol lo vdd vdd pmos_lvt nfin=1 l=21n", "Nlln lol lo 0 0 nmos_lvt nfin=1 l=21n",
             ".options method=trap abstol=1e-10 vntol=1e-5 chgtol=1e-15 gmin=1e-15", f".tran 2p {len(CASES) * T:.4g}"]
    for k, (name, *_rest) in enumerate(CASES):
        t = k * T + 3.9e-9
        lines += [f".meas tran hi_{name} find v(hi) at={t:.4g}", f".meas tran lo_{name} find v(lo) at={t:.4g}"]
    lines += [f".meas tran tclk when v(clk)='vdd/2' rise=2",
              f".meas tran thi when v(hi)='vdd/2' rise=1",
              f".meas tran ivdd avg i(vddw) from=0 to={len(CASES) * T:.4g}", ".end"]
    return "\n".join(lines)


def main():
    for corner in spice.chosen_corners(sys.argv):
        short = corner.name.split("_")[0]
        m = spice.measures(spice.run(deck(corner), spice.workdir(f"vwin_{corner.name}"), "vwin"))
        wrong = 0
        for name, _a, _b, hi, lo in CASES:
            got_hi = int(m[f"hi_{name}"] > corner.vdd / 2)
            got_lo = int(m[f"lo_{name}"] > corner.vdd / 2)
            wrong += (got_hi != hi) + (got_lo != lo)
            print(f"vwin_{short}_{name}_hi = {got_hi}")
            print(f"vwin_{short}_{name}_lo = {got_lo}")
        print(f"vwin_{short}_wrong = {wrong}")
        print(f"vwin_{short}_clk_to_hi_ps = {(m['thi'] - m['tclk']) * 1e12:.1f}")
        print(f"vwin_{short}_supply_ua = {-m['ivdd'] * 1e6:.2f}")


if __name__ == "__main__":
    main()
