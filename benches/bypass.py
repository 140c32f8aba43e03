"""Bypass handover: the outbuf with the vco at the lock point and the reference through a driver."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import decks, measure, pulses, spice  # noqa: E402

F_LOCK = 4.0e9
PROBE_SHARES = (0.5, 0.4)
WINDOW = (0.35, 0.65)
PHASES = 10
SLOT_NS = 8.0
SETTLE_NS = 6.0
EXIT_NS = 1.0
START_NS = 1.5
DELAY_MAX = 200e-12
WAVES = ["clk_out", "ref", "bypass", "en", "rc"]
WORKERS = int(os.environ.get("WTR_WORKERS", "2"))

# Gear at 4 ps collapses the time step where the select flip-flops switch; 2.5 ps serves.
MAX_STEPS = (2.5e-12, 1.5e-12)

# Start ff at the steps that its runs end at: there every lock point probe collapsed at 4 ps and
# both handover runs at 2.5 ps, each after minutes of simulation.
PROBE_FIRST = {"ff": 2.5e-12}
RUN_FIRST = {"ff": 1.5e-12}

# The ring cannot be stopped with its merged clock high. en low cuts stage 0's starved tail and
# pulls a0 and b0 up, so m and rc fall, and with en high the starving floor keeps the rings
# running at any control. The stopped case is therefore the parked ring (rc low): en falls alone
# while the ring is selected, with rc low, and bypass rises 3.4 ns later.
STOPPED_EN_NS = 1.1
STOPPED_PHASE = 0.6
STOPPED_BYPASS_NS = 4.5
STOPPED_SLOT_NS = 13.0


def first_steps(steps, process, first):
    """The steps from the process's first one, or all of them."""
    return list(spice.Steps(steps, first.get(process)))


def ref_fall(slot):
    """Source time (ns) of the reference falling edge that opens a slot."""
    return SETTLE_NS + 1.0 + SLOT_NS * slot


def edge_list(level_start, changes):
    """PWL text of a bench source: (time in ns, level) changes with 20 ps edges."""
    points = [f"0 {level_start}"]
    level = level_start
    for when, new in sorted(changes):
        points += [f"{when:.4f}n {level}", f"{when + 0.02:.4f}n {new}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def deck(corner, header, code, share, en_changes, bypass_changes, stop_ns, step, data):
    """vco and outbuf with en, bypass and ref each from a bench source through two drivers."""
    vdd = corner.vdd
    return "\n".join([
        "* bypass: outbuf handover", header, spice.cells(["ringstage", "vco", "outbuf"]), decks.DRIVER,
        "Vdd vdd 0 {vdd}", "Vdd_bench vdd_bench 0 {vdd}", "",
        "* controls and band",
        f"Vca sa 0 {share * vdd:.6g}", "Rca sa vctrl_a 1k", "Cca vctrl_a 0 1p",
        f"Vcb sb 0 {share * vdd:.6g}", "Rcb sb vctrl_b 1k", "Ccb vctrl_b 0 1p",
        decks.bits("ba", code, 4, "band_a"), decks.bits("bb", code, 4, "band_b"), "",
        "* logic inputs and the 250 MHz reference, each through two drivers",
        f"Ven en_src 0 {edge_list(0, en_changes)}",
        "Xen0 en_src en_mid vdd_bench 0 benchdrv", "Xen1 en_mid en vdd_bench 0 benchdrv",
        f"Vby by_src 0 {edge_list(vdd, bypass_changes)}",
        "Xby0 by_src by_mid vdd_bench 0 benchdrv", "Xby1 by_mid bypass vdd_bench 0 benchdrv",
        "Vrf rf_src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)",
        "Xrf0 rf_src rf_mid vdd_bench 0 benchdrv", "Xrf1 rf_mid ref vdd_bench 0 benchdrv", "",
        "* device under test and its loads",
        "Xvco vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3",
        "+ en a0 a1 a2 b0 b1 b2 vdd 0 vco",
        "Xout a0 b0 ref bypass en clk_out div_tap vdd 0 outbuf",
        "Cload clk_out 0 50f", "Ctap div_tap 0 2f",
        decks.SOLVER,
        f".tran {step:.3e} {stop_ns:.4f}n 0 {step:.3e}",
        ".control", "run", f"wrdata {data} v(clk_out) v(ref) v(bypass) v(en) v(xout.rc)", ".endc",
        ".end", ""])


def simulate(corner, header, code, share, en_changes, bypass_changes, stop_ns, folder, name, first=None):
    """Run one deck from the process's step in `first`, retrying at smaller steps; returns time and the waves."""
    data = f"{name}.txt"
    spice.run_stepped(lambda step: deck(corner, header, code, share, en_changes, bypass_changes,
                                        stop_ns, step, data),
                      first_steps(MAX_STEPS, corner.process, first or {}), folder, name)
    return spice.read_wrdata(folder / data, WAVES)


def lock_point(corner, folder):
    """Band and control near 4.0 GHz: a binary search of the band at mid control, then the control."""
    vdd = corner.vdd
    steps = first_steps(decks.MAX_STEPS, corner.process, PROBE_FIRST)
    low, high, found = 0, 15, {}
    while low < high:
        code = (low + high + 1) // 2
        found[code] = decks.osc_frequency(corner, folder, code, code, PROBE_SHARES[0] * vdd,
                                          PROBE_SHARES[0] * vdd, steps=steps)
        print(f"bypass: probe code {code} at {PROBE_SHARES[0]} vdd: {found[code] / 1e9:.3f} GHz", flush=True)
        if found[code] >= F_LOCK:
            low = code
        else:
            high = code - 1
    code = low
    if code not in found:
        found[code] = decks.osc_frequency(corner, folder, code, code, PROBE_SHARES[0] * vdd,
                                          PROBE_SHARES[0] * vdd, steps=steps)

    # move the control along the line through a second point, inside the window
    f_mid = found[code]
    f_low = decks.osc_frequency(corner, folder, code, code, PROBE_SHARES[1] * vdd, PROBE_SHARES[1] * vdd,
                                steps=steps)
    slope = (f_mid - f_low) / (PROBE_SHARES[0] - PROBE_SHARES[1])
    share = PROBE_SHARES[0] + (F_LOCK - f_mid) / slope if slope > 0 else PROBE_SHARES[0]
    share = float(np.clip(share, *WINDOW))
    print(f"bypass: code {code}, {f_mid / 1e9:.3f} GHz at {PROBE_SHARES[0]} vdd and "
          f"{f_low / 1e9:.3f} GHz at {PROBE_SHARES[1]} vdd: control {share:.3f} vdd", flush=True)
    return code, share


def ring_start(corner, header, code, share, folder):
    """Restart of a parked ring: rc rising edges in ns after en rises at its source, the period in
    ns, and the delay in ns of a falling en from its source to the block."""
    first, drop, again = 0.5, 1.5, 6.0
    t, waves = simulate(corner, header, code, share,
                        [(first, corner.vdd), (drop, 0), (again, corner.vdd)], [],
                        again + 6.0, folder, "start")
    rises = measure.crossings(t, waves["rc"], corner.vdd / 2, rising=True)
    rises = rises[rises > again * 1e-9]
    falls = measure.crossings(t, waves["en"], corner.vdd / 2, rising=False)
    if rises.size < 12 or falls.size != 1:
        raise spice.SimulationError(f"{rises.size} rc edges after the restart, {falls.size} en falls")
    period = float(np.mean(np.diff(rises[-8:]))) * 1e9
    delay = falls[0] * 1e9 - drop
    print(f"bypass: ring restarts {(rises[0] * 1e9 - again) * 1e3:.0f} ps after en, "
          f"{1 / period:.3f} GHz, en falls at the block {delay * 1e3:.0f} ps after its source", flush=True)
    return rises * 1e9 - again, period, delay


def schedule(slots, stopped, offsets, period, delay):
    """en and bypass changes (ns, 1 high) for the given handover slots and, last, the stopped ring."""

    def start_for(fall, drop, phase):
        # start the ring so that en, falling at its source at `drop`, reaches the block at `phase` of rc
        wanted = drop + delay - (fall - START_NS)
        j = int(np.argmin(np.abs(offsets + phase * period - wanted)))
        return drop + delay - offsets[j] - phase * period

    en, bypass, events = [], [], []
    for position, k in enumerate(slots):
        fall = ref_fall(position)
        phase = ((3 * k) % PHASES) / PHASES
        event = fall + 0.6 + 0.3 * k
        en += [(start_for(fall, event, phase), 1), (event, 0)]
        bypass += [(fall - EXIT_NS, 0), (event, 1)]
        events.append(("together", phase, event))
    end = ref_fall(len(slots)) - 1.0 + SLOT_NS
    if stopped:
        fall = ref_fall(len(slots))
        drop = fall + STOPPED_EN_NS
        en += [(start_for(fall, drop, STOPPED_PHASE), 1), (drop, 0)]
        bypass += [(fall - EXIT_NS, 0), (fall + STOPPED_BYPASS_NS, 1)]
        events.append(("stopped", None, fall + STOPPED_BYPASS_NS))
        end = fall + STOPPED_SLOT_NS
    return en, bypass, events, end


def judge(corner, t, waves, period_ns, events):
    """Shortest clk_out pulse after the start-up, handover count and rc phase of each event."""
    level = corner.vdd / 2
    clk = waves["clk_out"]
    shortest = pulses.shortest_pulse(t, clk, level, SETTLE_NS * 1e-9, t[-1])
    ref_rises = measure.crossings(t, waves["ref"], level, rising=True)
    ref_falls = measure.crossings(t, waves["ref"], level, rising=False)
    out_rises = measure.crossings(t, clk, level, rising=True)
    out_falls = measure.crossings(t, clk, level, rising=False)
    switches = measure.crossings(t, waves["bypass"], level, rising=True)
    en_falls = measure.crossings(t, waves["en"], level, rising=False)
    rc_rises = measure.crossings(t, waves["rc"], level, rising=True)
    if switches.size != len(events):
        raise ValueError(f"{switches.size} bypass edges for {len(events)} handovers")

    results = []
    for k, (kind, _phase, _when) in enumerate(events):
        switch = switches[k]
        until = switches[k + 1] if k + 1 < switches.size else t[-1]
        cycles = pulses.handover_cycles(switch, ref_rises, ref_falls, out_rises, out_falls,
                                        DELAY_MAX, until)
        drop = en_falls[en_falls < switch + 1e-9][-1]
        before = rc_rises[rc_rises <= drop]
        if before.size == 0:
            raise ValueError(f"no rc edge before en fell at {drop:.4g} s")
        phase = ((drop - before[-1]) * 1e9 / period_ns) % 1.0
        near = (t > switch - 4e-9) & (t < min(until, switch + 10e-9))
        local = pulses.shortest_pulse(t[near], clk[near], level)
        results.append((kind, phase, cycles, local))
    return shortest, results


def run_part(corner, header, code, share, start, slots, stopped, name):
    offsets, period, delay = start
    folder = spice.workdir(f"bypass/{name}")
    en, bypass, events, end = schedule(slots, stopped, offsets, period, delay)
    started = time.monotonic()
    t, waves = simulate(corner, header, code, share, [(w, v * corner.vdd) for w, v in en],
                        [(w, v * corner.vdd) for w, v in bypass], end, folder, name, RUN_FIRST)
    seconds = time.monotonic() - started
    return judge(corner, t, waves, period, events), seconds


def main():
    spice.give_way()  # the loop bench's runs first
    corner = spice.Corner.from_environment()
    header = spice.header(corner)
    folder = spice.workdir("bypass")
    started, start_cpu = time.monotonic(), spice.simulator_cpu()
    print(f"bypass: {corner.name}, {PHASES} phases of rc and a parked ring", flush=True)

    # find the lock point and the ring's start-up timing
    try:
        code, share = lock_point(corner, folder / "probe")
        start = ring_start(corner, header, code, share, folder / "probe")
    except (spice.SimulationError, ValueError) as error:
        print(f"bypass: probe failed: {error}", file=sys.stderr)
        return 1

    # simulate the handovers in two runs
    parts = [(list(range(0, PHASES, 2)), True, "even"), (list(range(1, PHASES, 2)), False, "odd")]
    figures = []
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_part, corner, header, code, share, start, slots, stopped, name)
                for slots, stopped, name in parts]
        for job, (_slots, _stopped, name) in zip(jobs, parts):
            try:
                (shortest, results), seconds = job.result()
            except (spice.SimulationError, ValueError) as error:
                print(f"bypass: {name} run failed: {error}", file=sys.stderr)
                return 1
            print(f"bypass: {name} run {seconds:.0f} s, shortest pulse {shortest * 1e12:.1f} ps", flush=True)
            for kind, phase, cycles, local in results:
                print(f"bypass:   {kind:8s} en falls at rc phase {phase:.2f}, {cycles} reference cycles, "
                      f"shortest pulse {local * 1e12:.1f} ps", flush=True)
            figures.append((shortest, max(cycles for *_rest, cycles, _local in results)))

    # report
    print(f"bypass: wall time {time.monotonic() - started:.0f} s", flush=True)
    print(f"lock_code = {code}")
    print(f"lock_share = {share:.4f}")
    print(f"min_pulse_ps = {min(f[0] for f in figures) * 1e12:.1f}")
    print(f"handover_cycles = {max(f[1] for f in figures)}")
    spice.print_cpu(start_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
