"""Preset: bias ladder + preset + two filters, pre through an inverter.

Settling: both C1 nodes (and the filters' out nodes) start at 0 V; pre rises at 10 ns; prints the
time for each C1 node to come within 1 % of vpre. Leakage: pre low, the C1 nodes held at 0.35 and
0.65 vdd, at 125 C and at the corner's temperature; prints the larger current of one gate.
Corner: $SIGNOFF_CORNER or $WTR_CORNER (default tt); `--all` runs the three locked corners.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import spice


def settle_deck(corner):
    return "\n".join([
        "* preset settling", spice.header(corner), spice.cells(["bias", "preset", "filter"]),
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
        "Xb en 0 0 0 0 0 0 0 0 pa na pb nb vpre vhi vmid vlo vdd 0 bias",
        "* pre from logic, through an inverter",
        "Vpr prb 0 pulse({vdd} 0 10n 30p 30p 1u 2u)",
        "Nprp pre prb vdd vdd pmos_lvt nfin=2 l=21n", "Nprn pre prb 0 0 nmos_lvt nfin=2 l=21n",
        "Xp pre vpre c1a c1b vdd 0 preset",
        "Xfa outa c1a vdd 0 filter", "Xfb outb c1b vdd 0 filter",
        ".ic v(c1a)=0 v(c1b)=0 v(outa)=0 v(outb)=0",
        ".options method=trap",
        ".tran 0.2n 600n",
        ".meas tran tpre when v(pre)='vdd/2' rise=1",
        ".meas tran ta when v(c1a)='0.99*0.5*vdd' rise=1",
        ".meas tran tb when v(c1b)='0.99*0.5*vdd' rise=1",
        ".meas tran vpre_end find v(vpre) at=600n",
        ".meas tran c1a_end find v(c1a) at=600n",
        ".end"])


def leak_deck(corner, temp):
    return "\n".join([
        "* preset leakage", spice.header(corner, temp), spice.cells(["bias", "preset"]),
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
        "Xb en 0 0 0 0 0 0 0 0 pa na pb nb vpre vhi vmid vlo vdd 0 bias",
        "Vpr pre 0 0",
        "Xp pre vpre c1a c1b vdd 0 preset",
        "Va c1a 0 {0.35*vdd}", "Vb c1b 0 {0.65*vdd}",
        ".control", "op", "let ia = i(va)", "let ib = i(vb)", "print ia ib", ".endc", ".end"])


def main():
    for corner in spice.chosen_corners(sys.argv):
        short = corner.name.split("_")[0]
        m = spice.measures(spice.run(settle_deck(corner), spice.workdir(f"preset_{corner.name}"), "settle"))
        print(f"preset_{short}_settle_1pct_ns = {(max(m['ta'], m['tb']) - m['tpre']) * 1e9:.1f}")
        print(f"preset_{short}_c1_final_over_vpre = {m['c1a_end'] / m['vpre_end']:.5f}")
        for temp in sorted({corner.temp, 125.0}):
            log = spice.run(leak_deck(corner, temp), spice.workdir(f"preset_{corner.name}"), f"leak{temp:.0f}")
            m = spice.measures(log)
            leak = max(abs(m["ia"]), abs(m["ib"]))
            print(f"preset_{short}_leak_{temp:.0f}C_na = {leak * 1e9:.3f}")


if __name__ == "__main__":
    main()
