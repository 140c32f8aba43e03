"""Oscillator bench: vco and outbuf, clk_out frequency per band at the window ends."""

import argparse
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import measure, spice, stepbound  # noqa: E402

WINDOW = (0.35, 0.65)
CODES = range(16)
SWEEP = [round(0.30 + 0.05 * k, 2) for k in range(9)]
SWEEP_CODES = (0, 7, 15)
EN_RISE = 30e-12
SKIP, AVERAGE = 5, 5
STEPS_PER_CYCLE = 50
WORKERS = int(os.environ.get("WTR_WORKERS", "2"))

# Probe of code 0, which sets the first point's stop time and step
PROBE_STOP = 2.5e-9
PROBE_RISES = (3, 5)
PROBE_DEFAULT = 0.3e-9

# Stop times. With one period known, a point runs the skipped and averaged cycles, half a cycle
# more, and a quarter for the start, from the period of the point before. With two, the period is
# extrapolated along the chain and the point runs 12.5 of it: the eleventh rise comes within 12.1
# periods of the start at every corner, and the extrapolation errs by under 1 %.
STOP_CYCLES = 1.25 * (SKIP + AVERAGE + 1.5)
PLANNED_CYCLES = 12.5
SWEEP_START = 1.3

# Stepped chains: every code of a share in one transient from one operating point. A code step
# comes through the band drivers with STEP_EDGE edges; its first SETTLE rises are left out.
# Probes of the chain's first and last codes bound the periods between, which rise nearly in
# line with the code (within 1 % at tt), so each code runs BOUND_SLACK over its point on that
# line. The last code's probe runs for LAST_RATIO times the first code's period a rise, above
# the 3.4 that ss reaches. A code slower than its bound runs again on its own.
SETTLE = 2
STEP_EDGE = 30e-12
BOUND_SLACK = 1.05
LAST_RATIO = 4.0

# Steps between 4 and 2.5 ps: -40 C collapses 4 ps at tt and ff, but tt holds at 3.5 ps and ff at 3 ps.
MAX_STEPS = (4e-12, 3.5e-12, 3e-12, 2.5e-12, 1.5e-12)
FIRST_STEP = {("tt", -40.0): 3.5e-12, ("ff", -40.0): 3e-12}

# Shares whose chains collapse below their corner's first step start at the step they end at.
# At -40 C tt's upper share fell to 2.5 ps and its lower one to 3 ps, ss's upper one to 3 ps in
# its stepped run, each collapse after part of a run.
SHARE_FIRST = {("tt", -40.0, 0.35): 3e-12, ("tt", -40.0, 0.65): 2.5e-12, ("ss", -40.0, 0.65): 3e-12}

FIXTURE = """
* supplies and control
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctrl vsrc 0 VCTRL
Rctrl vsrc vctrl {1k*rspread}
Cctrl vctrl 0 {1p*cspread}

* band bits through inverters
Vba0 ba0_in 0 BIT0
Vba1 ba1_in 0 BIT1
Vba2 ba2_in 0 BIT2
Vba3 ba3_in 0 BIT3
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
"""


def bit_level(code, bit, vdd):
    """The driver input for one band bit: the drivers invert."""
    return 0.0 if (code >> bit) & 1 else vdd


def deck(header, cells, vdd, share, code, stop, tmax, data, bits=None, extra=(), control=()):
    """One point from the rest state: en rises at a fixed control and band code.

    bits replaces the static band bit sources with the given source values, one a bit.
    """
    fixture = FIXTURE.replace("VCTRL", f"{share * vdd:.6g}")
    for bit in range(4):
        fixture = fixture.replace(f"BIT{bit}", bits[bit] if bits else f"{bit_level(code, bit, vdd):.6g}")
    return "\n".join([
        "* osc: vco and outbuf, clk_out frequency at one control and band",
        header, cells, fixture, *extra,
        ".control", *control, "save clk_out vdd#branch",
        f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}",
        f"wrdata {data} clk_out vdd#branch",
        ".endc", ".end", ""])


def code_periods(first, last, codes):
    """Period of each code on the line from the first code's period to the last one's."""
    if not (first > 0 and last > 0):
        raise ValueError(f"no periods to plan a stepped run from: {first!r}, {last!r}")
    low, high = codes[0], codes[-1]
    if high == low:
        return {code: first for code in codes}
    return {code: first + (last - first) * (code - low) / (high - low) for code in codes}


def stepped_plan(periods, codes):
    """[(code, start, end)]: each code's span in one transient, from its period on the line.

    The first code starts with en and skips SKIP rises, the later ones SETTLE after their step.
    """
    plan, start = [], EN_RISE
    for index, code in enumerate(codes):
        skipped = SKIP if index == 0 else SETTLE
        span = (skipped + AVERAGE + 1.5) * BOUND_SLACK * periods[code]
        plan.append((code, start, start + span))
        start += span
    return plan


def stepped_bits(plan, vdd):
    """PWL values of the four band bit sources that step through the plan's codes."""
    sources = []
    for bit in range(4):
        points = [f"0 {bit_level(plan[0][0], bit, vdd):.6g}"]
        for (before, _, _), (code, start, _) in zip(plan[:-1], plan[1:]):
            points += [f"{start:.6e} {bit_level(before, bit, vdd):.6g}",
                       f"{start + STEP_EDGE:.6e} {bit_level(code, bit, vdd):.6g}"]
        sources.append("pwl(" + " ".join(points) + ")")
    return sources


def stepped_profile(plan, periods, step):
    """Step bound of each code's span: 50 steps a cycle of the code before's period, within the
    corner's step, as the runs of one point take it."""
    points, before = [], plan[0][0]
    for code, start, _ in plan:
        points.append((0.0 if not points else start, max_step(periods[before], step)))
        before = code
    return points


def span_figures(time, waves, vdd, start, end, skipped):
    """(f, power mW) of one code's span: the rises after the skipped ones; None if too few."""
    inside = (time >= start) & (time <= end)
    edges = measure.crossings(time[inside], waves["clk_out"][inside], vdd / 2, rising=True)
    edges = edges[edges > start + STEP_EDGE]
    if len(edges) < skipped + AVERAGE + 1:
        return None
    measured = edges[skipped:]
    late = (time >= measured[0]) & (time <= measured[-1])
    power = -np.trapezoid(waves["idd"][late], time[late]) / np.ptp(time[late]) * vdd * 1e3
    return measure.frequency(measured), power


def first_step(corner, temp, share=None):
    """Largest step that a bench run at this process and temperature, and share if given, starts from."""
    default = FIRST_STEP.get((corner.process, float(temp)), MAX_STEPS[0])
    return SHARE_FIRST.get((corner.process, float(temp), share), default)


def rising_edges(time, wave, vdd):
    """clk_out's rising vdd/2 crossings after en rises."""
    edges = measure.crossings(time, wave, vdd / 2, rising=True)
    return edges[edges > EN_RISE]


def frequency(time, wave, vdd):
    """Mean frequency from rising vdd/2 crossings after the start-up cycles; None if too few."""
    try:
        edges = rising_edges(time, wave, vdd)
        if len(edges) < SKIP + AVERAGE + 1:
            return None
        return measure.frequency(edges, SKIP)
    except ValueError:
        return None


def averaged_period(edges, first=SKIP, last=SKIP + AVERAGE):
    """Period from rise `first` to rise `last`, counted from one; None if the record stops short."""
    if len(edges) < last:
        return None
    return (edges[last - 1] - edges[first - 1]) / (last - first)


def stop_time(period):
    """Stop time of a point whose period is at most `period`."""
    if not period > 0:
        raise ValueError(f"no period to plan a run from: {period!r}")
    return EN_RISE + STOP_CYCLES * period


def planned_stop(periods):
    """Stop time from the periods measured so far along a chain, the latest last."""
    if len(periods) < 2:
        return stop_time(periods[-1])
    latest, before = periods[-1], periods[-2]
    if not (latest > 0 and before > 0):
        raise ValueError(f"no periods to plan a run from: {periods[-2:]!r}")
    return EN_RISE + PLANNED_CYCLES * max(2 * latest - before, 0.5 * latest)


def max_step(period, step):
    """Maximum time step: 50 a cycle, within the step that the corner allows."""
    return min(period / STEPS_PER_CYCLE, step)


def chains(shares, sweep):
    """Points in runs of one share or code, each planned from the period of the point before.

    Returns (chains, sweeps). A chain is a list of (share, code); a chain of shares starts from a
    probe of code 0. A sweep chain starts from SWEEP_START times its code's period at the low end
    of the window, so it follows that chain.
    """
    window = [[(share, code) for code in CODES] for share in shares]
    sweeps = []
    if sweep:
        for code in SWEEP_CODES:
            sweeps.append([(share, code) for share in SWEEP if share == SWEEP[0] or share not in shares])
    return window, sweeps


class Bench:
    """The runs of one temperature; each point is a run of its own.

    Each chain runs in a folder of its own and keeps its own steps, so a collapse drops the step
    for the chain's later points whatever the order in which the workers finish.
    """

    def __init__(self, corner, header, cells, folder, first):
        self.corner, self.header, self.cells = corner, header, cells
        self.folder, self.first = folder, first
        self.records = {}
        self.results = {}
        self.periods = {}
        self.osdi = None
        self.decks = []
        self.last_steps = {}
        self.share_first = {}

    def simulate(self, folder, name, share, code, stop, steps, period=None):
        """One run at the largest step that holds; a run without a period takes the whole step."""
        def make(step):
            self.decks.append(name)
            tmax = step if period is None else max_step(period, step)
            return deck(self.header, self.cells, self.corner.vdd, share, code, stop, tmax, f"{name}.txt")

        spice.run_stepped(make, steps, folder, name)
        return spice.read_wrdata(folder / f"{name}.txt", ["clk_out", "idd"])

    def probe(self, folder, share, steps, code=0, stop=PROBE_STOP, default=PROBE_DEFAULT):
        """Period of a code at a share from a short run; the default one if it shows too few rises."""
        name = f"probe_{round(100 * share)}" + ("" if code == 0 else f"_{code:02d}")
        time, waves = self.simulate(folder, name, share, code, stop, steps)
        edges = measure.crossings(time, waves["clk_out"], self.corner.vdd / 2, rising=True)
        period = averaged_period(edges, *PROBE_RISES)
        return default if period is None else period

    def point(self, folder, share, code, periods, steps):
        """One point planned from the chain's periods; its record and its own period.

        A record that stops short of the averaged cycles is run again with the stop time of one
        known period, which covers any band step.
        """
        name = f"point_{round(100 * share)}_{code:02d}"
        started = clock.monotonic()
        period = periods[-1]
        for stop in dict.fromkeys([planned_stop(periods), stop_time(period)]):
            time, waves = self.simulate(folder, name, share, code, stop, steps, period)
            edges = measure.crossings(time, waves["clk_out"], self.corner.vdd / 2, rising=True)
            measured = averaged_period(edges)
            f = frequency(time, waves["clk_out"], self.corner.vdd)
            if measured and f:
                break
            print(f"osc: share {share:.2f} code {code:2d}: too few cycles in {stop * 1e9:.3g} ns", flush=True)
        else:
            raise spice.SimulationError(f"{name}: fewer than {SKIP + AVERAGE + 1} rises in {stop:.3g} s")
        self.records[(share, code)] = (time, waves)
        self.results[(share, code)] = (f, power_mw(time, waves["idd"], self.corner.vdd))
        self.periods[(share, code)] = measured
        print(f"osc: share {share:.2f} code {code:2d}: {f / 1e9:.4f} GHz, {clock.monotonic() - started:.0f} s",
              flush=True)
        return measured

    def run_chain(self, chain, period=None, extrapolate=True):
        """The points of a chain in order; a chain of evenly spaced points extrapolates its periods."""
        share, code = chain[0]
        folder = self.folder / (f"share_{round(100 * share)}" if period is None else f"sweep_{code:02d}")
        folder.mkdir(parents=True, exist_ok=True)
        steps = spice.Steps(MAX_STEPS, self.first)
        periods = [self.probe(folder, share, steps) if period is None else period]
        for index, (share, code) in enumerate(chain):
            known = periods[1:] if extrapolate and index >= 2 else periods[-1:]
            periods.append(self.point(folder, share, code, known, steps))
        self.last_steps[chain[0]] = steps.first
        print(f"osc: chain from share {chain[0][0]:.2f} code {chain[0][1]} ended at a "
              f"{steps.first * 1e12:g} ps step", flush=True)

    def run_stepped(self, chain):
        """A chain of one share in one transient, from a probe of code 0.

        A code whose span shows too few rises runs again on its own from rest.
        """
        share = chain[0][0]
        folder = self.folder / f"share_{round(100 * share)}"
        folder.mkdir(parents=True, exist_ok=True)
        steps = spice.Steps(MAX_STEPS, self.share_first.get(share, self.first))
        codes = [code for _, code in chain]
        period0 = self.probe(folder, share, steps)
        last = period0
        if len(codes) > 1:
            longest = LAST_RATIO * period0
            last = self.probe(folder, share, steps, codes[-1], EN_RISE + (PROBE_RISES[1] + 1) * longest, longest)
        periods = code_periods(period0, last, codes)
        plan = stepped_plan(periods, codes)
        name = f"stepped_{round(100 * share)}"
        vdd = self.corner.vdd
        started = clock.monotonic()

        def make(step):
            self.decks.append(name)
            profile = stepbound.profile_lines(stepped_profile(plan, periods, step))
            return deck(self.header, self.cells, vdd, share, codes[0], plan[-1][2], step, f"{name}.txt",
                        bits=stepped_bits(plan, vdd), extra=profile, control=[stepbound.control_line(self.osdi)])

        spice.run_stepped(make, steps, folder, name)
        time, waves = spice.read_wrdata(folder / f"{name}.txt", ["clk_out", "idd"])
        print(f"osc: share {share:.2f}: {len(codes)} codes in {plan[-1][2] * 1e9:.1f} ns, "
              f"{clock.monotonic() - started:.0f} s", flush=True)

        # measure each code's span
        period = period0
        for index, (code, start, end) in enumerate(plan):
            figures = span_figures(time, waves, vdd, start, end, SKIP if index == 0 else SETTLE)
            if figures is None:
                print(f"osc: share {share:.2f} code {code:2d}: too few rises in its span, run on its own",
                      flush=True)
                # The span showed the code slower than its bound, so the run is planned well beyond it
                bound = (end - start) / ((SKIP if index == 0 else SETTLE) + AVERAGE + 1.5)
                self.point(folder, share, code, [max(period, 1.5 * bound)], steps)
            else:
                self.results[(share, code)] = figures
                self.periods[(share, code)] = 1 / figures[0]
                print(f"osc: share {share:.2f} code {code:2d}: {figures[0] / 1e9:.4f} GHz", flush=True)
            period = self.periods[(share, code)]
        self.last_steps[chain[0]] = steps.first

    def run_sweep(self, chain):
        share, code = chain[0]
        self.run_chain(chain, SWEEP_START * self.periods[(WINDOW[0], code)], extrapolate=False)


def power_mw(time, idd, vdd):
    """Supply power over the second half of the record (mW)."""
    late = time > time[-1] / 2
    return -np.trapezoid(idd[late], time[late]) / np.ptp(time[late]) * vdd * 1e3


def overlap_pct(freq, low, high):
    """Overlap of each band with the next, as a share of the narrower span (%)."""
    span = {code: freq[(high, code)] - freq[(low, code)] for code in CODES}
    return [100 * (freq[(high, code + 1)] - freq[(low, code)]) / min(span[code], span[code + 1])
            for code in CODES if code < CODES[-1]]


def main():
    spice.give_way()  # the loop bench's runs first
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true",
                        help="add the control sweep 0.30..0.70 vdd of codes 0, 7 and 15 (tuning plot)")
    parser.add_argument("--mid", action="store_true", help="add 0.5 vdd for every code")
    parser.add_argument("--temp", type=float, help="temperature outside signoff (default: the header's)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    args = parser.parse_args()

    begun, start_cpu = clock.monotonic(), spice.simulator_cpu()
    corner = spice.Corner.from_environment()
    header = spice.header(corner, args.temp)
    cells = spice.cells(["ringstage", "vco", "outbuf"])
    folder = spice.workdir("osc")
    vdd = corner.vdd
    temp = float(re.search(r"(?m)^\.temp\s+(\S+)", header).group(1))
    shares = list(WINDOW) + ([0.5] if args.mid else [])
    window, sweeps = chains(shares, args.sweep)
    window_points = [point for chain in window for point in chain]
    sweep_points = [point for chain in sweeps for point in chain]
    first = first_step(corner, temp)
    count = sum(len(chain) for chain in window + sweeps)
    print(f"osc: {corner.name} at {temp:g} C, {count} points from a {first * 1e12:g} ps step, "
          f"{args.workers} at a time, folder {folder}", flush=True)
    for stale in [*folder.glob("*/point_*.txt"), *folder.glob("*/probe_*.txt"), *folder.glob("*/stepped_*.txt")]:
        stale.unlink()

    # simulate: the chains of the window, then the sweeps that start from them
    bench = Bench(corner, header, cells, folder, first)
    bench.share_first = {share: first_step(corner, temp, share) for share in shares}
    try:
        bench.osdi = stepbound.compile_model(folder)
        with ThreadPoolExecutor(max(1, args.workers)) as pool:
            for job in [pool.submit(bench.run_stepped, chain) for chain in window]:
                job.result()
            for job in [pool.submit(bench.run_sweep, chain) for chain in sweeps]:
                job.result()
    except (spice.SimulationError, ValueError) as error:
        print(f"osc: simulation failed: {error}", file=sys.stderr)
        return 1
    print(f"osc: {len(bench.decks)} runs, "
          f"{clock.monotonic() - begun:.0f} s wall, {spice.simulator_cpu():.0f} s ngspice CPU",
          flush=True)

    # measure
    freq, power, failed = {}, {}, []
    for point in window_points + sweep_points:
        if point not in bench.results:
            failed.append(f"{point}: no figure")
            continue
        f, p = bench.results[point]
        freq[point] = f / 1e9
        power[point] = p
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
    for code in CODES:
        print(f"f_lo_b{code:02d}_ghz = {freq[(low, code)]:.4f}")
        print(f"f_hi_b{code:02d}_ghz = {freq[(high, code)]:.4f}")
        if args.mid:
            print(f"f_mid_b{code:02d}_ghz = {freq[(0.5, code)]:.4f}")
        span = freq[(high, code)] - freq[(low, code)]
        print(f"kvco_b{code:02d}_ghz_per_v = {span / ((high - low) * vdd):.4f}")
    print(f"f_low_ghz = {min(freq[(low, code)] for code in CODES):.4f}")
    print(f"f_high_ghz = {max(freq[(high, code)] for code in CODES):.4f}")
    print(f"overlap_min_pct = {min(overlap_pct(freq, low, high)):.2f}")
    spice.print_cpu(start_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
