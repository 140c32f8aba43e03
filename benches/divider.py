"""Divider bench: first periods, counts and worst path with one 180 ps input cycle."""

import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import decks, divider, measure, spice  # noqa: E402

PERIOD = 250e-12
SHORT = 180e-12
EDGE = 20e-12
HOLD = 2
# div_rst's first driven edge comes half a cycle after two held cycles, 0.7 ns in
POWER_UP = 0.2e-9

# Gear from 3.5 ps: at ff -40 C the outbuf collapses a 4 ps step at the first ring edge
MAX_STEPS = (3.5e-12, 2.5e-12, 1.5e-12)
CELLS = ["hinv", "hnand2", "hnor2", "hdff", "hdffdual", "divider", "outbuf"]
D_NODES = [f"d{bit}{side}" for bit in ("0", "1", "2", "3", "t", "z2", "z3") for side in "pn"]
PROBES = ["div_tap", "divp", "div_clk", "div_rst", "cn"] + D_NODES

# One run a group of N, two runs side by side
GROUPS = [(10, 12, 14, 16), (11, 13, 15)]
WORKERS = int(os.environ.get("WTR_WORKERS", "2"))

# State held during the short cycle for each N: the load, the borrows into q3 and q2, the
# lookahead of the terminal count, and 0000 to 1111 at N = 16
SHORT_STATE = {10: 1, 11: 8, 12: 2, 13: 4, 14: 1, 15: 8, 16: 0}

# Setup search on one flip-flop: offsets of the D edge before the clock edge
SETUP_SPAN = (0.0, 80e-12)
SETUP_STEPS = 6


def driven(edges):
    """Edges after the power-up. At 0.665 V and 125 C on ff devices div_rst's first point sits at
    half supply, so the deck's start crossed it twice before any driven edge."""
    return edges[edges > POWER_UP]


def say(text):
    print(f"# {text}", flush=True)


def plan(group):
    """Cycle lengths and, for each N, its release, short and reset cycle numbers."""
    cycles, segments = [PERIOD] * HOLD, []
    for n in group:
        release = len(cycles)
        load = release + 1
        lengths = [PERIOD] * (n + 3)

        # Short cycle inside the first period, starting from the chosen state
        step = (n % 16 - SHORT_STATE[n]) % 16
        lengths[1 + step] = SHORT
        cycles += lengths
        segments.append((n, release, load + step, len(cycles)))
        cycles += [PERIOD] * HOLD
    return cycles, segments


def square(cycles, vdd, t0=100e-12, inverted=False):
    """PWL text of a square wave with the given cycle lengths, rising at each cycle start."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points, t, starts = [(0.0, low)], t0, []
    for length in cycles:
        starts.append(t)
        points += [(t, low), (t + EDGE, high), (t + length / 2, high), (t + length / 2 + EDGE, low)]
        t += length
    starts.append(t)
    return " ".join(f"{a * 1e12:.3f}p {b:.4f}" for a, b in points), np.array(starts)


def steps(times, values, vdd):
    """PWL text of a control that steps between levels at the given times."""
    points = [(0.0, values[0] * vdd)]
    for t, v in zip(times, values[1:]):
        points += [(t, points[-1][1]), (t + EDGE, v * vdd)]
    return " ".join(f"{a * 1e12:.3f}p {b:.4f}" for a, b in points)


def deck(corner, group, data, step):
    vdd = corner.vdd
    cycles, segments = plan(group)
    ring, starts = square(cycles, vdd, inverted=True)
    stop = starts[-1]

    # div_rst falls half a cycle into the release cycle and rises half a cycle into the hold
    edges, levels = [], [1]
    for n, release, short, end in segments:
        edges += [starts[release] + PERIOD / 2, starts[end] + PERIOD / 2]
        levels += [0, 1]
    reset = steps(edges, levels, vdd)

    # N changes while div_rst is held, a cycle into each hold
    bit_lines = []
    for k in range(5):
        times = [starts[end + 1] for n, release, short, end in segments[:-1]]
        values = [(n >> k) & 1 for n, *_ in segments]
        bit_lines.append(f"Vn{k} n{k}_src 0 pwl({steps(times, values, vdd)})")
        bit_lines.append(f"Rn{k} n{k}_src n{k} {decks.BIT_OHMS}")

    probes = " ".join(f"v({p})" if p in ("div_tap", "divp", "div_clk", "div_rst") else f"v(xdut.{p})"
                      for p in PROBES)
    return "\n".join([
        f"* divider, N = {', '.join(map(str, group))}, one short input cycle each",
        spice.header(corner), spice.cells(CELLS), decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        "",
        "* ring-like clock through bench drivers into both merge inputs of the outbuf",
        f"Vring ring 0 pwl({ring})",
        "Xra ring a0 vdd_bench 0 benchdrv",
        "Xrb ring b0 vdd_bench 0 benchdrv",
        "Ven en_src 0 pwl(0 0 20p 0 40p {vdd})",
        "Xen en_src en vdd_bench 0 benchdrv",
        "Rref ref 0 1k", "Rbypass bypass 0 1k",
        "Xout a0 b0 ref bypass en clk_out div_tap vdd 0 outbuf",
        "Cclk clk_out 0 50f",
        "",
        "* div_rst and the division ratio",
        f"Vrst rst_src 0 pwl({reset})",
        "Xrst_a rst_src rst_mid vdd_bench 0 benchdrv", "Xrst_b rst_mid div_rst vdd_bench 0 benchdrv",
        *bit_lines,
        "",
        "* divider, loaded by a PFD flip-flop and the logic's clock pin",
        "Xdut div_tap n0 n1 n2 n3 n4 div_rst divp divn div_clk vdd 0 divider",
        "Xpfd vdd vdd divp divn 0 0 pqp pqn vdd 0 hdff",
        "Cdiv div_clk 0 2f",
        "",
        decks.SOLVER,
        f".tran 1p {stop:.6e} 0 {step:.3e} uic",
        ".control", "run", f"wrdata {data} {probes}", ".endc", ".end", ""])


def count_group(corner, group, folder):
    """Run one group; returns its segments at divp and at div_clk and its path arrivals."""
    name = "n" + "_".join(map(str, group))
    data = f"{name}.txt"
    started = time.time()
    spice.run_stepped(lambda step: deck(corner, group, data, step), MAX_STEPS, folder, name)
    t, w = spice.read_wrdata(folder / data, PROBES)
    say(f"{name}: {time.time() - started:.0f} s")

    level = corner.vdd / 2
    taps = measure.crossings(t, w["div_tap"], level)
    releases = driven(measure.crossings(t, w["div_rst"], level, rising=False))
    asserts = driven(measure.crossings(t, w["div_rst"], level))
    asserts = asserts[asserts > releases[0]] if releases.size else asserts
    if releases.size != len(group) or asserts.size != len(group):
        raise spice.SimulationError(f"{name}: {releases.size} releases and {asserts.size} resets for {len(group)} N")

    # Clock to D arrival in the full cycles of each segment, from the flops' clock pair
    clock = divider.separate(measure.crossings(t, w["cn"], level), PERIOD / 4)
    data_edges = np.concatenate([measure.crossings(t, w[d], level, rising=r) for d in D_NODES for r in (True, False)])
    segments, late = [], []
    for n, release, end in zip(group, releases, asserts):
        for output in ("divp", "div_clk"):
            segment = divider.Segment(n, release, end, taps, measure.crossings(t, w[output], level), expected=1)
            segments.append((output, segment))
        inside = clock[(clock > release) & (clock < end)]
        late.append(divider.arrivals(inside, data_edges, 0.9 * PERIOD))
    late = np.concatenate(late)
    lag = divider.latency(taps, measure.crossings(t, w["divp"], level))
    return segments, late, lag


def setup_deck(corner, offset, rising, data, step):
    """One hdffdual behind the divider's clock buffer with the other seven flops as its load, one D edge."""
    vdd = corner.vdd
    clock, starts = square([PERIOD, PERIOD, SHORT, PERIOD], vdd)
    capture = starts[2] + SHORT
    before, after = (0, 1) if rising else (1, 0)

    # the D source is placed against the capturing source edge; the measure takes the pins
    d_edge = capture - offset
    d_src = steps([d_edge - EDGE / 2], [before, after], vdd)
    return "\n".join([
        "* hdffdual setup", spice.header(corner), spice.cells(CELLS), decks.DRIVER,
        "Vdd vdd 0 {vdd}", "Vdd_bench vdd_bench 0 {vdd}",
        f"Vck ck_src 0 pwl({clock})",
        "Xck ck_src ck vdd_bench 0 benchdrv",
        "Xc1 ck ck kbp kbn vdd 0 div_inv",
        "Xc2 kbp kbn cp cn vdd 0 div_clkbuf",
        f"Vd d_src 0 pwl({d_src})",
        "Xd d_src dd vdd_bench 0 benchdrv",
        "Xdi dd dd ep en vdd 0 div_inv",
        "Xdb ep en dp dn vdd 0 div_inv",
        "Vr r 0 0",
        "Xf dp dn cp cn r r qp qn qbp qbn vdd 0 hdffdual",
        *[f"Xl{k} dp dn cp cn r r lqp{k} lqn{k} lbp{k} lbn{k} vdd 0 hdffdual" for k in range(7)],
        "Xq qp qn oqp oqn vdd 0 div_inv", "Xqb qbp qbn obp obn vdd 0 div_inv",
        decks.SOLVER,
        f".tran 1p {starts[-1]:.6e} 0 {step:.3e} uic",
        ".control", "run", f"wrdata {data} v(dn) v(dp) v(cn) v(qp) v(qn)", ".endc", ".end", ""])


def setup_time(corner, folder, rising):
    """Least D-to-clock interval at the pins that still captures, by bisection on the source."""
    level = corner.vdd / 2
    name = f"setup_{'rise' if rising else 'fall'}"
    _, starts = square([PERIOD, PERIOD, SHORT, PERIOD], corner.vdd)
    low, high = SETUP_SPAN
    best = None
    for _ in range(SETUP_STEPS):
        offset = (low + high) / 2
        spice.run_stepped(lambda step: setup_deck(corner, offset, rising, f"{name}.txt", step),
                          MAX_STEPS, folder, name)
        t, w = spice.read_wrdata(folder / f"{name}.txt", ["dn", "dp", "cn", "qp", "qn"])
        # The start from zero can lift cn through mid-rail before the first clock edge, and at
        # ff the capturing flop kicks cn back through mid-rail for a few ps: one edge each.
        clock = divider.separate(measure.crossings(t, w["cn"], level), PERIOD / 4)
        clock = clock[clock > starts[0]]
        d_edges = np.sort(np.concatenate([measure.crossings(t, w[x], level, rising=rising) for x in ("dn", "dp")]))
        d_edges = d_edges[d_edges > clock[0]] if clock.size else d_edges
        if clock.size != 4 or d_edges.size != 2:
            raise spice.SimulationError(f"{name}: {clock.size} clock and {d_edges.size} D edges")
        captured = all((w[x][-1] > level) == rising for x in ("qp", "qn"))
        margin = clock[-1] - d_edges[-1]
        if captured:
            high, best = offset, margin if best is None else min(best, margin)
        else:
            low = offset
    if best is None:
        raise spice.SimulationError(f"{name}: no capture within {SETUP_SPAN[1] * 1e12:.0f} ps")
    return best


def main():
    spice.give_way()  # the loop bench's runs first
    corner = spice.Corner.from_environment(default="ss_0v665_125C")
    folder = spice.workdir("divider")
    started, start_cpu = time.time(), spice.simulator_cpu()
    say(f"corner {corner.name}, groups {GROUPS}")

    # Count every group, then find the setup for both D edges, two runs side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(count_group, corner, group, folder / f"group{k}") for k, group in enumerate(GROUPS)]
        results = [job.result() for job in jobs]
        jobs = [pool.submit(setup_time, corner, folder / f"setup{k}", rising) for k, rising in enumerate((True, False))]
        setup = max(job.result() for job in jobs)

    miscounts = first_errors = 0
    for segments, late, lag in results:
        for output, segment in segments:
            say(f"N {segment.n} {output}: periods {segment.periods}, first edge after {segment.lead} cycles")
            miscounts += segment.miscounts
            first_errors += int(segment.first_error)

    # Worst path: the latest D arrival and the setup
    arrival = max(float(np.max(late)) for _, late, _ in results)
    lag = np.concatenate([lag for _, _, lag in results])
    say(f"latest D arrival {arrival * 1e12:.1f} ps, setup {setup * 1e12:.1f} ps, {time.time() - started:.0f} s")

    print(f"miscounts = {miscounts}")
    print(f"first_period_errors = {first_errors}")
    print(f"worst_path_ps = {(arrival + setup) * 1e12:.1f}")
    print(f"latency_ps = {np.median(lag) * 1e12:.1f}")
    spice.print_cpu(start_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
