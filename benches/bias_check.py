"""Bias: node voltages, i_ref, supply current of bias + two pumps, en low, a 10 fC strike.

Operating point of bias with two pumps at code 7, idle (switch gates held off by hinv as from the
PFD, out at 0.5 vdd); prints pbias, nbias, the window levels over vdd, i_ref (the current in Rref),
the supply current of bias and pumps, the same 30 ns after en falls (tt), and the largest move of each bias
node (pbias_a, nbias_a) under a 10 fC double-exponential strike (150 ps / 38 ps), bias alone.
Corner: $SIGNOFF_CORNER or $WTR_CORNER (default tt); `--all` runs the three locked corners.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import spice

RREF = 56e3


def deck(corner, en, strike=None):
    # en low is reached from the working point (an operating point with everything off floats)
    ven = "Ven en 0 {vdd}" if en else "Ven en 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)"
    lines = ["* bias check", spice.header(corner), spice.cells(["hinv", "bias", "pump"]),
             "Vdd vdd 0 {vdd}", "Vddp vddp 0 {vdd}", ven,
             "Vi0 i0 0 {vdd}", "Vi1 i1 0 {vdd}", "Vi2 i2 0 {vdd}", "Vi3 i3 0 0",
             "Xb en i0 i1 i2 i3 i0 i1 i2 i3 pa na pb nb vpre vhi vmid vlo vdd 0 bias",
             "* switch gates held off through hinv, as from the PFD at rest",
             "Vlo lo0 0 0", "Vhi hi0 0 {vdd}",
             "Xiu lo0 lo0 up_bp upn vddp 0 hinv", "Xid hi0 hi0 dnp dn_n vddp 0 hinv",
             "Xpa up_bp dn_n en i0 i1 i2 i3 pa na outa vddp 0 pump",
             "Xpb up_bp dn_n en i0 i1 i2 i3 pb nb outb vddp 0 pump",
             "Voa outa 0 {0.5*vdd}", "Vob outb 0 {0.5*vdd}"]
    if not en:
        lines += [".options method=trap abstol=1e-10 vntol=1e-5 chgtol=1e-15 gmin=1e-15", ".tran 0.1n 40n",
                  ".meas tran ioff avg i(vdd) from=30n to=40n", ".meas tran ioffp avg i(vddp) from=30n to=40n",
                  ".end"]
    elif strike is None:
        lines += [".control", "op",
                  "let ibias = -i(vdd)", "let ipumps = -i(vddp)",
                  "let v_pa = v(pa)", "let v_na = v(na)", "let v_pb = v(pb)", "let v_nb = v(nb)",
                  "let r_vpre = v(vpre)/v(vdd)", "let r_vhi = v(vhi)/v(vdd)", "let r_vlo = v(vlo)/v(vdd)",
                  "let v_rtop = v(xb.rtop)",
                  "print ibias ipumps v_pa v_na v_pb v_nb r_vpre r_vhi r_vlo v_rtop", ".endc", ".end"]
    else:
        # bias alone: the pumps add only their leg gates (fF) to each 2.5 pF node
        lines = [l for l in lines if not l.startswith(("Xpa", "Xpb", "Xiu", "Xid", "Voa", "Vob"))]
        # 10 fC, tau_a 150 ps, tau_b 38 ps: peak current Q / (tau_a - tau_b)
        i0 = 10e-15 / (150e-12 - 38e-12)
        sign = "" if strike == "pa" else "-"
        lines += [f"Istk 0 {strike} exp(0 {sign}{i0:.4g} 1n 38p 1n 150p)" if strike == "pa" else
                  f"Istk {strike} 0 exp(0 {i0:.4g} 1n 38p 1n 150p)",
                  ".options method=trap abstol=1e-10 vntol=1e-5 chgtol=1e-15 gmin=1e-15", ".tran 5p 6n",
                  f".meas tran vbase find v({strike}) at=0.9n",
                  f".meas tran vmax max v({strike}) from=1n to=6n",
                  f".meas tran vmin min v({strike}) from=1n to=6n", ".end"]
    return "\n".join(lines)


def main():
    for corner in spice.chosen_corners(sys.argv):
        short = corner.name.split("_")[0]
        folder = spice.workdir(f"bias_{corner.name}")
        m = spice.measures(spice.run(deck(corner, True), folder, "op"))
        for key in ("v_pa", "v_na", "v_pb", "v_nb", "r_vpre", "r_vhi", "r_vlo"):
            print(f"bias_{short}_{key} = {m[key]:.4f}")
        print(f"bias_{short}_iref_ua = {m['v_rtop'] / (RREF * corner.rspread) * 1e6:.3f}")
        print(f"bias_{short}_supply_bias_ua = {m['ibias'] * 1e6:.2f}")
        print(f"bias_{short}_supply_two_pumps_code7_ua = {m['ipumps'] * 1e6:.2f}")
        print(f"bias_{short}_power_bias_pumps_uw = {(m['ibias'] + m['ipumps']) * corner.vdd * 1e6:.1f}")
        if corner.process == "tt":
            # the power budget is at tt; at ff -40 C the step stalls on the bias's en inverter
            m = spice.measures(spice.run(deck(corner, False), folder, "off"))
            print(f"bias_{short}_supply_en_low_ua = {-(m['ioff'] + m['ioffp']) * 1e6:.2f}")
        for node in ("pa", "na"):
            m = spice.measures(spice.run(deck(corner, True, node), folder, f"strike_{node}"))
            move = max(m["vmax"] - m["vbase"], m["vbase"] - m["vmin"])
            print(f"bias_{short}_strike_{node}_mv = {move * 1e3:.2f}")


if __name__ == "__main__":
    main()
