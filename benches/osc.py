"""Oscillator bench: vco and outbuf, clk_out frequency per band at the window ends."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import measure, spice  # noqa: E402

WINDOW = (0.35, 0.65)
CODES = range(16)
SWEEP = [round(0.30 + 0.05 * k, 2) for k in range(9)]
SWEEP_CODES = (0, 7, 15)
EN_RISE = 30e-12
SKIP, AVERAGE = 5, 5
MAX_STEPS = (4e-12, 2.5e-12, 1.5e-12)
RETRIED = re.compile(r"Timestep too small|simulation\(s\) aborted|Error: measure|Error: RHS|"
                     r"no such variable|equals what")


def deck(corner, header, points):
    """One deck that runs every (vctrl share, code) point in order, each from the rest state."""
    vdd = corner.vdd
    lines = ["* osc: vco and outbuf, clk_out frequency per band",
             header, spice.cells(["ringstage", "vco", "outbuf"]), """
* supplies and control
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctrl vsrc 0 0
Rctrl vsrc vctrl {1k*rspread}
Cctrl vctrl 0 {1p*cspread}

* band bits through inverters
Vba0 ba0_in 0 0
Vba1 ba1_in 0 0
Vba2 ba2_in 0 0
Vba3 ba3_in 0 0
.subckt drv in out vdd vss
Np out in vdd vdd pmos_lvt nfin=4 l=21n
Nn out in vss vss nmos_lvt nfin=4 l=21n
.ends drv
Xda0 ba0_in band0 vdd vss drv
Xda1 ba1_in band1 vdd vss drv
Xda2 ba2_in band2 vdd vss drv
Xda3 ba3_in band3 vdd vss drv
Xdb0 ba0_in bandb0 vdd vss drv
Xdb1 ba1_in bandb1 vdd vss drv
Xdb2 ba2_in bandb2 vdd vss drv
Xdb3 ba3_in bandb3 vdd vss drv

* en rises from the rest state, bypass and ref held low
Ven en_in 0 pwl(0 {vdd} 10p {vdd} 30p 0)
Xde en_in en vdd vss drv
Vby by_in 0 {vdd}
Xdby by_in bypass vdd vss drv
Vrf rf_in 0 {vdd}
Xdrf rf_in ref vdd vss drv

* device under test
Xvco vctrl vctrl band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 en a0 a1 a2 b0 b1 b2 vdd vss vco
Xbuf a0 b0 ref bypass en clk_out div_tap vdd vss outbuf

* loads: divider clock inputs and 50 fF
Xl0 div_tap l0 vdd vss drv2
Xl1 div_tap l1 vdd vss drv2
Xl2 div_tap l2 vdd vss drv2
Xl3 div_tap l3 vdd vss drv2
Xl4 div_tap l4 vdd vss drv2
Xl5 div_tap l5 vdd vss drv2
Xl6 div_tap l6 vdd vss drv2
Xl7 div_tap l7 vdd vss drv2
.subckt drv2 in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=21n
Nn out in vss vss nmos_lvt nfin=2 l=21n
Cw out vss {cwire}
.ends drv2
Cload clk_out 0 50f
* Gear damps the outbuf logic edges, so the step can reach 4 ps (trap needs 2 ps there);
* the frequency agrees with trap at 2 ps within 0.3 %. The OSDI models add no gmin, so stack
* nodes left floating by the outbuf logic at -40 C fail the operating point without rshunt.
.options method=gear abstol=1e-10 vntol=1e-5 rshunt=1e9
""", ".control", "save clk_out vdd#branch"]

    # run the points in order; each window follows the period of the point before
    half = f"{vdd / 2:.6g}"
    for index, (share, code, start) in enumerate(points):
        lines += [f"alter vctrl dc={share * vdd:.6g}"]
        lines += [f"alter vba{bit} dc={0 if (code >> bit) & 1 else vdd}" for bit in range(4)]
        if start == "probe":
            lines += ["set per = 0.3e-9", "tran 4p 2.5n 0 4p",
                      "let tend = time[length(time) - 1]",
                      "if tend > 2.499e-9",
                      f"meas tran ta when v(clk_out)={half} rise=3",
                      f"meas tran tb when v(clk_out)={half} rise=5",
                      "let per = (tb - ta) / 2", "set per = $&per",
                      "end", "destroy all"]
        elif start is not None:
            lines += [f"let per = 1.3 * ${start}", "set per = $&per"]
        lines += [f"let tstop = {EN_RISE} + 1.25 * {SKIP + AVERAGE + 1.5} * $per",
                  "set tstop = $&tstop"]
        # ASAP7 logic can collapse the time step at large steps: rerun with a smaller maximum step
        for attempt, step in enumerate(MAX_STEPS):
            lines += [f"let tmax = min($per / 50, {step})",
                      "tran $&tmax $&tstop 0 $&tmax",
                      "let tend = time[length(time) - 1]",
                      f"wrdata {data_file(index)} clk_out vdd#branch"]
            if attempt < len(MAX_STEPS) - 1:
                lines += ["if tend > 0.999 * $tstop", "let done = 1", "else"]
        lines += ["end" for _ in MAX_STEPS[1:]]
        lines += [f"meas tran ta when v(clk_out)={half} rise={SKIP}",
                  f"meas tran tb when v(clk_out)={half} rise={SKIP + AVERAGE}",
                  f"let per = (tb - ta) / {AVERAGE}",
                  "set per = $&per",
                  f"set per_{int(100 * share)}_{code} = $&per",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def data_file(index):
    return f"point{index:03d}.txt"


def frequency(time, wave, vdd):
    """Mean frequency from rising vdd/2 crossings after the start-up cycles; None if too few."""
    try:
        edges = measure.crossings(time, wave, vdd / 2, rising=True)
        edges = edges[edges > EN_RISE]
        if len(edges) < SKIP + AVERAGE + 1:
            return None
        return measure.frequency(edges, SKIP)
    except ValueError:
        return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true",
                        help="add the control sweep 0.30..0.70 vdd of codes 0, 7 and 15 (tuning plot)")
    parser.add_argument("--mid", action="store_true", help="add 0.5 vdd for every code")
    parser.add_argument("--temp", type=float, help="temperature outside signoff (default: the header's)")
    args = parser.parse_args()

    corner = spice.Corner.from_environment()
    header = spice.header(corner, args.temp)
    folder = spice.workdir("osc")
    vdd = corner.vdd
    shares = list(WINDOW) + ([0.5] if args.mid else [])
    points = [(share, code, "probe" if code == 0 else None) for share in shares for code in CODES]
    if args.sweep:
        for code in SWEEP_CODES:
            points += [(share, code, f"per_{int(100 * WINDOW[0])}_{code}" if share == SWEEP[0] else None)
                       for share in SWEEP if share == SWEEP[0] or share not in shares]
    temp = float(re.search(r"(?m)^\.temp\s+(\S+)", header).group(1))
    print(f"osc: {corner.name} at {temp:g} C, {len(points)} points, folder {folder}", flush=True)

    # simulate; a run aborted on a collapsed time step has been rerun inside the deck
    try:
        spice.run(deck(corner, header, points), folder, "osc")
    except spice.SimulationError as error:
        log = (folder / "osc.log").read_text()
        other = [line for line in log.splitlines() if spice.FATAL.search(line) and not RETRIED.search(line)]
        if other:
            print(f"osc: simulation failed: {error}", file=sys.stderr)
            return 1
        print(f"osc: {log.count('Timestep too small')} runs collapsed their time step and were rerun",
              file=sys.stderr)

    # measure
    freq, power, failed = {}, {}, []
    for index, (*point, start) in enumerate(points):
        point = tuple(point)
        try:
            time, waves = spice.read_wrdata(folder / data_file(index), ["clk_out", "idd"])
        except spice.SimulationError as error:
            failed.append(f"{point}: {error}")
            continue
        f = frequency(time, waves["clk_out"], vdd)
        if f is None:
            failed.append(f"{point}: fewer than {SKIP + AVERAGE + 1} cycles")
            continue
        freq[point] = f / 1e9
        late = time > time[-1] / 2
        power[point] = -np.trapezoid(waves["idd"][late], time[late]) / np.ptp(time[late]) * vdd * 1e3
    with open(folder / "tuning.csv", "w") as table:
        table.write("corner,temp,vctrl_share,code,f_ghz,p_mw\n")
        for point in sorted(freq):
            table.write(f"{corner.name},{temp:g},{point[0]},{point[1]},"
                        f"{freq[point]:.5f},{power[point]:.4f}\n")
    if failed:
        for line in failed:
            print(f"osc: no oscillation at {line}", file=sys.stderr)
        return 1

    # report
    low, high = WINDOW
    span = {code: freq[(high, code)] - freq[(low, code)] for code in CODES}
    overlaps = []
    for code in CODES:
        print(f"f_lo_b{code:02d}_ghz = {freq[(low, code)]:.4f}")
        print(f"f_hi_b{code:02d}_ghz = {freq[(high, code)]:.4f}")
        if args.mid:
            print(f"f_mid_b{code:02d}_ghz = {freq[(0.5, code)]:.4f}")
        print(f"kvco_b{code:02d}_ghz_per_v = {span[code] / ((high - low) * vdd):.4f}")
        if code < 15:
            overlap = freq[(high, code + 1)] - freq[(low, code)]
            overlaps.append(100 * overlap / min(span[code], span[code + 1]))
    print(f"f_low_ghz = {min(freq[(low, code)] for code in CODES):.4f}")
    print(f"f_high_ghz = {max(freq[(high, code)] for code in CODES):.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
