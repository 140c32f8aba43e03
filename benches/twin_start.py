"""Twin-ring start from A = 111, B = 000 at the slowest setting: the rings must oscillate in sync.

Under signoff ($SIGNOFF_CORNER set) one case: that corner at the header's temperature. By hand the
four cases below, or --case CORNER TEMP.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import measure, spice  # noqa: E402

CASES = [("ss_0v665_125C", -40), ("ss_0v665_125C", 125), ("ff_0v735_m40C", -40), ("ff_0v735_m40C", 125)]
SHARE, CODE = 0.35, 15
TSTOP = 15e-9
MAX_STEPS = (4e-12, 2.5e-12, 1.5e-12)

# At -40 C tt and ff collapse the 4 ps step, so they start at 2.5 ps
FIRST_STEP = {("tt", -40.0): 2.5e-12, ("ff", -40.0): 2.5e-12}


def first_steps(corner, temp):
    """The steps that a case runs at, from its first."""
    return list(spice.Steps(MAX_STEPS, FIRST_STEP.get((corner.process, float(temp)))))


def deck(corner, header, tmax, uic=False):
    vdd = corner.vdd
    return "\n".join([
        "* twin_start: rings started against each other", header,
        spice.cells(["ringstage", "vco", "outbuf"]), f"""
* supplies and control
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vctrl vsrc 0 {SHARE * vdd:.6g}
Rctrl vsrc vctrl {{1k*rspread}}
Cctrl vctrl 0 {{1p*cspread}}

* logic inputs through inverters: band code {CODE}, en high, bypass and ref low
.subckt drv in out vdd vss
Np out in vdd vdd pmos_lvt nfin=4 l=21n
Nn out in vss vss nmos_lvt nfin=4 l=21n
.ends drv
Vbin bin 0 {0 if CODE else vdd}
Xd0 bin band vdd vss drv
Ven en_in 0 0
Xde en_in en vdd vss drv
Vlow low_in 0 {vdd}
Xdby low_in bypass vdd vss drv
Xdrf low_in ref vdd vss drv

* device under test and its loads
Xvco vctrl vctrl band band band band band band band band en a0 a1 a2 b0 b1 b2 vdd vss vco
Xbuf a0 b0 ref bypass en clk_out div_tap vdd vss outbuf
.subckt drv2 in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=21n
Nn out in vss vss nmos_lvt nfin=2 l=21n
Cw out vss {{cwire}}
.ends drv2
""" + "".join(f"Xl{k} div_tap l{k} vdd vss drv2\n" for k in range(8)) + f"""Cload clk_out 0 50f

* ring A all high, ring B all low: the twin-fed inverters alone would hold this
.ic v(a0)={vdd} v(a1)={vdd} v(a2)={vdd} v(b0)=0 v(b1)=0 v(b2)=0
.options method=gear abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
save a0 b0 clk_out
tran {tmax} {TSTOP} 0 {tmax}{' uic' if uic else ''}
wrdata twin.txt a0 b0 clk_out
.endc
.end
"""])


def simulate(corner, header, folder, steps=MAX_STEPS):
    """Run the deck, rerun at smaller steps when the time step collapses; False when a run fails."""
    try:
        spice.run_stepped(lambda tmax: deck(corner, header, tmax), steps, folder, "twin")
        return True
    except spice.SimulationError as error:
        log = folder / "twin.log"
        if not (log.exists() and "operating point could not be simulated" in log.read_text()):
            print(f"twin_start: simulation failed, see {error.args[0].split(';')[-1].strip()}", file=sys.stderr)
            return False

    # Start from the .ic levels alone where the operating point with them clamped fails to
    # converge (tt at 125 C with the hardened outbuf); every other node then starts at 0 V.
    print("twin_start: operating point failed, rerun from the initial conditions alone (uic)", flush=True)
    try:
        spice.run_stepped(lambda tmax: deck(corner, header, tmax, uic=True), steps, folder, "twin")
        return True
    except spice.SimulationError as error:
        print(f"twin_start: simulation failed, see {error.args[0].split(';')[-1].strip()}", file=sys.stderr)
        return False


def figures(corner, folder):
    """Figures of one run by name; twin_sync_errors 1 when the rings do not run in sync."""
    time, waves = spice.read_wrdata(folder / "twin.txt", ["a0", "b0", "clk_out"])
    level = corner.vdd / 2
    edges_a, edges_b, edges_out = (measure.crossings(time, waves[name], level, rising=True)
                                   for name in ("a0", "b0", "clk_out"))
    out = {"twin_cycles": f"{min(len(edges_a), len(edges_b))}"}
    if min(len(edges_a), len(edges_b), len(edges_out)) < 8:
        out["twin_sync_errors"] = "1"
        return out
    # compare the last five edges of each ring
    last_a = edges_a[-5:]
    last_b = np.array([edges_b[np.argmin(abs(edges_b - t))] for t in last_a])
    skew = np.max(abs(last_a - last_b))
    period = 1 / measure.frequency(edges_a[-6:])
    late = time > time[-1] - 3 * period
    apart = np.flatnonzero(abs(waves["a0"] - waves["b0"]) > 0.05 * corner.vdd)
    settled = time[apart[-1]] if len(apart) else 0.0
    out.update({
        "twin_skew_ps": f"{1e12 * skew:.2f}",
        "twin_f_ghz": f"{1e-9 / period:.4f}",
        "twin_sync_after_ns": f"{1e9 * settled:.3f}",
        "twin_max_diff_v": f"{np.max(abs(waves['a0'][late] - waves['b0'][late])):.4f}",
        "twin_sync_errors": "1" if skew > 0.02 * period else "0",
    })
    return out


SIGNOFF_FIGURES = ("twin_cycles", "twin_skew_ps", "twin_f_ghz", "twin_sync_after_ns", "twin_sync_errors")


def main():
    spice.give_way()  # the loop bench's runs first
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", nargs=2, metavar=("CORNER", "TEMP"), help="one case instead of all four")
    args = parser.parse_args()
    start_cpu = spice.simulator_cpu()
    signoff = "SIGNOFF_CORNER" in os.environ
    if signoff:
        corner = spice.Corner.from_environment()
        header = spice.header(corner)
        temp = float(re.search(r"(?m)^\.temp\s+(\S+)", header).group(1))
        cases = [(corner, temp, header)]
    else:
        named = [(args.case[0], float(args.case[1]))] if args.case else CASES
        cases = [(spice.Corner.named(name), temp, spice.header(spice.Corner.named(name), temp))
                 for name, temp in named]
    failed = False
    for corner, temp, header in cases:
        tag = f"{corner.name}_{temp:g}".replace("-", "m")
        folder = spice.workdir(f"twin_start_{tag}")
        print(f"twin_start: {corner.name} at {temp:g} C, vctrl {SHARE} vdd, code {CODE}", flush=True)
        if not simulate(corner, header, folder, first_steps(corner, temp)):
            failed = True
            continue
        try:
            out = figures(corner, folder)
        except (ValueError, spice.SimulationError) as error:
            print(f"twin_start: {corner.name} at {temp:g} C: no figures: {error}", file=sys.stderr)
            failed = True
            continue
        # a failure to synchronise is a figure (twin_sync_errors), not a failed run
        for name, value in out.items():
            if signoff and name in SIGNOFF_FIGURES:
                print(f"{name} = {value}")
            elif not signoff:
                print(f"{name}_{tag} = {value}")
    spice.print_cpu(start_cpu)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
