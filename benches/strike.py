"""Strike bench: listed strikes on the ring, divider and outbuf nodes"""

import argparse
import os
import re
import sys
import time as clock
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import measure, nodes, spice, strikedeck, strikejudge, strikes  # noqa: E402
from wtr.strikedeck import N, Strike  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DIVIDER_LIST = ROOT / "tests" / "cases" / "divider_worst.txt"
DIVIDER_NODES = 20

# The strikes are cut into three runs, which go side by side in the sign-off run; fewer run at once
# where the machine is shared, so the runs and their strikes stay the same
RUNS = 3
WORKERS = int(os.environ.get("WTR_STRIKE_WORKERS", "3"))
STEPS = (4e-12, 3.5e-12, 2.5e-12, 1.5e-12)

# At ff -40 C a 4 ps step collapses at the rings' first edges, and 3.5 ps where some strikes land
# (a0 at 1.8 ns, divider nodes past 100 ns), so ff starts at 2.5 ps rather than lose whole runs.
FIRST_STEP = {"ff": 2.5e-12}

# The opening run holds two divider edges after release; strikes start just after the first
LEAD_STOP = 6.5e-9
FIRST_AFTER = 0.1e-9

# Instants per period and the phase of the first, as a share of the period
INSTANTS = {"ring": 10, "divider": 5, "outbuf": 10}
OFFSET = {"ring": 0.05, "divider": 0.1, "outbuf": 0.05}

# Least time between strikes, in output periods. A ring strike is followed for six periods, so a
# recovery of the four cycles that the limit allows still reads true. A divider strike needs only
# its charge, 99.8 % in after four periods; a clock still off at the next strike reads as never
# recovered, so a close spacing can fail a strike but never pass one.
SPACING = {"ring": 6, "divider": 4, "outbuf": 8}

# Outbuf nodes of its own row: merge, mux and output chain, both select flip-flops
OUTBUF_CLASSES = {
    "merge": ["m", "mb", "rc", "div_tap"],
    "mux chain": ["rcm", "rcd", "gr", "grx", "gf", "gfx", "mx", "mxx", "o1", "clk_out"],
    "ring select": ["rckb", "ra1", "rb1", "rm1", "rc2", "rm2", "ra3", "rb3", "ra4", "rb4", "rs1", "rc5", "qr",
                    "ra6", "rb6"],
    "reference select": ["fckb", "fa1", "fb1", "fm1", "fc2", "fm2", "fa3", "fb3", "fa4", "fb4", "fs1", "fc5",
                         "qf", "fa6", "fb6"],
}
OUTBUF_PORTS = {"clk_out", "div_tap"}

Target = namedtuple("Target", "group label node polarity")
Entry = namedtuple("Entry", "target instant time")


def say(text):
    print(f"# {text}", flush=True)


# Targets

def cell_polarities(cells, name):
    """{node: polarities} of the devices of one subcircuit of the netlist.

    signoff's netlist may define a cell twice (hinv, hnand2); each copy must be the same.
    """
    blocks = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b", cells)
    if not blocks or len({block.strip() for block in blocks}) != 1:
        raise ValueError(f"{len(blocks)} differing definitions of subcircuit {name}")
    return strikes.polarities("\n".join(nodes.subcircuits(blocks[0])[name].devices))


def ring_targets(cells, band):
    """Node classes of one stage, on stage 0 of ring A, with a band node switched on and one off.

    The three stages of a ring and the two rings are alike. Stage 0 adds only the enable pull-up,
    off while en is high, and its output a0 also drives the outbuf's merge, so of the six it is the
    one from which a strike reaches clk_out most directly.
    """
    found = cell_polarities(cells, "ringstage")
    paths = {"out": "a0", "x": "xvco.xa0.x", "tail": "xvco.xa0.tail"}
    targets = [Target("ring", f"{node} {polarity}", path, polarity)
               for node, path in paths.items() for polarity in sorted(found[node])]

    # The largest band capacitor of each kind couples the most charge into out
    for label, bits in (("c on", [k for k in range(4) if band >> k & 1]),
                        ("c off", [k for k in range(4) if not band >> k & 1])):
        if not bits:
            say(f"band {band}: no band capacitor is switched {label[2:]}")
            continue
        node = f"c{max(bits)}"
        targets += [Target("ring", f"{label} ({node}) {polarity}", f"xvco.xa0.{node}", polarity)
                    for polarity in sorted(found[node])]
    return targets


def divider_targets(path):
    """The listed divider strikes: the sign-off list holds DIVIDER_NODES pairs, another list any number."""
    count = DIVIDER_NODES if Path(path).resolve() == DIVIDER_LIST.resolve() else None
    return [Target("divider", "divider", node, polarity)
            for node, polarity in strikedeck.read_targets(path, count)]


def outbuf_targets(cells):
    found = cell_polarities(cells, "outbuf")
    return [Target("outbuf", label, node if node in OUTBUF_PORTS else f"xout.{node}", polarity)
            for label, names in OUTBUF_CLASSES.items() for node in names for polarity in sorted(found[node])]


# Lead-in: period, divider edges and the reference edges that strikes are placed from

def lead_in(corner, cells, lock, folder, steps):
    t, w = strikedeck.run(corner, cells, lock, [], LEAD_STOP, folder, "lead_in", steps)
    return lead_figures(corner, t, w)


def lead_figures(corner, t, w):
    level = corner.vdd / 2
    clk = measure.crossings(t, w["clk_out"], level)
    clk = clk[clk > strikedeck.RELEASE_AT]
    divider = measure.crossings(t, w["divp"], level)
    divider = divider[divider > strikedeck.RELEASE_AT]
    taps = measure.crossings(t, w["div_tap"], level)
    if clk.size < 10 or divider.size < 2:
        raise spice.SimulationError(f"lead-in: {clk.size} clk_out and {divider.size} divp edges after release")
    period = (clk[-1] - clk[0]) / (clk.size - 1)
    count = measure.counts_between(divider[:2], taps)[0]
    if count != N:
        raise spice.SimulationError(f"lead-in: the first divider period holds {count} ring edges, not {N}")
    say(f"lead-in: clk_out {1e-9 / period:.4f} GHz ({period * 1e12:.2f} ps), "
        f"first divider edge {divider[0] * 1e9:.4f} ns")
    return {"period": period, "divider_period": N * period, "divider_edge": divider[0],
            "clk_edge": clk[clk <= divider[0]][-1]}


# Schedule

def plan(groups, lead, runs=RUNS):
    """Runs of (name, entries): every group's slots laid end to end, cut into `runs` runs of like length.

    Each group's slots sit on its own clock and move only by its whole periods. A run that holds
    divider strikes moves by whole divider periods, which hold whole output periods too, so every
    strike keeps its instant.
    """
    period, frame = lead["period"], lead["divider_period"]
    first = lead["divider_edge"] + FIRST_AFTER
    timeline, end = [], -np.inf
    for group, targets in groups.items():
        reference, cycle = (lead["divider_edge"], frame) if group == "divider" else (lead["clk_edge"], period)
        spacing = SPACING[group] * period
        placed = strikedeck.slots(len(targets), INSTANTS[group], cycle, spacing)
        times = reference + (np.array([p[2] for p in placed]) + OFFSET[group]) * cycle

        # Start each group after the one before it has settled
        gap = max(end, first) - times[0]
        times += max(0.0, np.ceil(gap / cycle - 1e-9)) * cycle
        timeline += [(Entry(targets[p[0]], p[1], time), spacing) for p, time in zip(placed, times)]
        end = times[-1] + spacing

    # Cut at like spans, then bring each run back to just after the opening
    times = np.array([entry.time for entry, _ in timeline])
    bounds = times[0] + (times[-1] - times[0]) * np.arange(1, runs) / runs
    cuts = sorted(set(np.searchsorted(times, bounds).tolist()) - {0, len(times)})
    planned = []
    for k, chunk in enumerate(np.split(np.arange(len(times)), cuts)):
        unit = frame if any(timeline[j][0].target.group == "divider" for j in chunk) else period
        shift = np.floor((times[chunk[0]] - first) / unit) * unit
        entries = [timeline[j][0]._replace(time=times[j] - shift) for j in chunk]
        planned.append((f"run{k}", entries, timeline[chunk[-1]][1]))
    return planned


def stop_time(lead, last, spacing):
    """End of a run whose last strike is at `last` and is followed for `spacing`.

    The judge needs the divider period after the one that holds the last strike. Two whole reference
    cycles are kept rather than edge times taken from the settling run before the strikes: a wrong
    load of the divider (a period of 24 edges at ss) moves every later divider edge by half a cycle.
    """
    return last + spacing + 2 * lead["divider_period"]


# One run and its judgement

def strike_run(corner, cells, lock, folder, steps, lead, name, entries, spacing):
    listed = [Strike(e.target.node, e.time, e.target.polarity) for e in entries]
    stop = stop_time(lead, entries[-1].time, spacing)
    started = clock.time()
    t, w = strikedeck.run(corner, cells, lock, listed, stop, folder / name, name, steps)
    say(f"{name}: {len(entries)} strikes over {stop * 1e9:.1f} ns, {clock.time() - started:.0f} s")
    return judge(corner, lead, name, entries, listed, t, w, spacing)


def judge(corner, lead, name, entries, listed, t, w, spacing):
    """One record a strike, and the run's edges lost or added at divp and div_clk.

    `spacing` (s) is the time after the run's last strike that its recovery is followed for.
    """
    closest = min(SPACING[e.target.group] for e in entries) * lead["period"]
    strikedeck.check_strikes(t, w["strike"], listed, closest * (1 - 1e-6))
    level = corner.vdd / 2
    times = np.array([e.time for e in entries])
    clk = measure.crossings(t, w["clk_out"], level)
    taps = measure.crossings(t, w["div_tap"], level)

    # Counts at the detector's split pair and at div_clk, each wrong period charged to a strike.
    # The detector's hardened flip-flop takes an edge only once divp and divn have both moved.
    outputs = {"divp": strikejudge.pair_edges(t, w["divp"], w["divn"], level),
               "div_clk": measure.crossings(t, w["div_clk"], level)}
    charged, totals = [], {}
    for output, out in outputs.items():
        out = out[out > strikedeck.RELEASE_AT]
        outputs[output] = out
        starts, ends, counts = strikejudge.period_counts(out, taps)
        before = ends <= times[0]
        if np.any(counts[before] != N):
            raise spice.SimulationError(f"{name}: {output} counts {counts[before]} before the first strike")
        if ends[-1] < times[-1] + lead["divider_period"]:
            raise spice.SimulationError(f"{name}: {output} ends before the period after the last strike")
        after = ~before
        totals[output] = strikejudge.missed_edges(counts[after], N)
        charged.append(strikejudge.charged_edges(starts[after], ends[after], counts[after], N, times, taps))
        for start, count in zip(starts[after], counts[after]):
            if count != N:
                say(f"{name}: {output} period from {start * 1e9:.3f} ns holds {count} ring edges")
    charged = np.maximum(*charged)

    # Recovery on clk_out, each strike followed to the next
    until = np.append(times[1:], times[-1] + spacing)
    records = []
    for k, entry in enumerate(entries):
        records.append({
            "entry": entry, "run": name, "edges": int(charged[k]),
            "recovery": strikejudge.recovery_cycles(clk, entry.time, lead["period"], until[k]),
            "deviation": strikejudge.largest_deviation(clk, entry.time, lead["period"], until[k]),
            "phase": strikejudge.phase(clk, entry.time, lead["period"]),
            "divider_phase": strikejudge.phase(outputs["divp"], entry.time, lead["divider_period"])})
    return records, max(totals.values())


# Report

def describe(record):
    entry = record["entry"]
    if entry.target.group == "divider":
        at = f"{record['divider_phase']:.2f} of the reference cycle"
    else:
        at = f"{record['phase']:.2f} of the output period"
    return f"{entry.target.node} {entry.target.polarity} at {at} ({record['run']}, {entry.time * 1e9:.3f} ns)"


def report(prefix, records, missed):
    """Figures of one row, with the worst strike and each class's worsts on '#' lines."""
    edges = [r["edges"] for r in records]
    cycles = [r["recovery"] for r in records]
    labels = [describe(r) for r in records]
    print(f"{prefix}missed_edges = {missed}", flush=True)
    value, label = strikejudge.worst(edges, labels)
    say(f"worst for edges: {label}, {value} edges")
    print(f"{prefix}recovery_cycles = {max(cycles)}", flush=True)
    value, label = strikejudge.worst(cycles, labels)
    say(f"worst for recovery: {label}, {value} cycles")
    for label in dict.fromkeys(r["entry"].target.label for r in records):
        kept = [k for k, r in enumerate(records) if r["entry"].target.label == label]
        edge, edge_at = strikejudge.worst([edges[k] for k in kept], [labels[k] for k in kept])
        cycle, cycle_at = strikejudge.worst([cycles[k] for k in kept], [labels[k] for k in kept])
        say(f"class {label}: worst {edge} edges, {edge_at}")
        say(f"class {label}: worst {cycle} cycles, {cycle_at}")
        change, change_at = strikejudge.worst([records[k]["deviation"] for k in kept], [labels[k] for k in kept])
        say(f"class {label}: largest period change {100 * change:.2f} %, {change_at}")


def main():
    spice.give_way()  # the loop bench's runs first
    parser = argparse.ArgumentParser(description="listed strikes on the open-loop rings, outbuf and divider")
    parser.add_argument("--groups", default="ring,divider",
                        help="comma-separated strike groups: ring, divider, outbuf")
    parser.add_argument("--divider-list", default=str(DIVIDER_LIST), help="the divider's struck nodes")
    options = parser.parse_args()
    chosen = options.groups.split(",")
    if not chosen or any(group not in INSTANTS for group in chosen):
        parser.error(f"groups are {', '.join(INSTANTS)}")

    begun, start_cpu = clock.time(), spice.simulator_cpu()
    corner = spice.Corner.from_environment()
    folder = spice.workdir("strike")
    cells = strikedeck.netlist()
    steps = spice.Steps(STEPS, FIRST_STEP.get(corner.process))
    say(f"corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C; "
        f"runs from a {steps.first * 1e12:g} ps step")

    # Targets, each checked against the flattened circuit
    lock = strikedeck.lock_point(corner, folder / "lock", WORKERS)
    say(f"lock point: band {lock.band}, control {lock.control:.4f} V, {lock.frequency / 1e9:.4f} GHz "
        f"on the oscillator deck, {spice.simulator_cpu() - start_cpu:.0f} s of ngspice CPU time")
    makers = {"ring": lambda: ring_targets(cells, lock.band),
              "divider": lambda: divider_targets(options.divider_list),
              "outbuf": lambda: outbuf_targets(cells)}
    groups = {group: makers[group]() for group in chosen}
    circuit = strikedeck.circuit(corner, cells, lock)
    for group, targets in groups.items():
        strikedeck.check_nodes(circuit, [Strike(t.node, 1e-9, t.polarity) for t in targets])
        say(f"{group}: {len(targets)} targets at {INSTANTS[group]} instants")

    # Lead-in, then the runs side by side
    cpu = spice.simulator_cpu()
    lead = lead_in(corner, cells, lock, folder / "lead_in", steps)
    say(f"lead-in: {LEAD_STOP * 1e9:.1f} ns, {spice.simulator_cpu() - cpu:.0f} s of ngspice CPU time")
    runs = plan(groups, lead)
    say(f"{len(runs)} runs of {', '.join(str(len(entries)) for _, entries, _ in runs)} strikes, "
        f"{min(WORKERS, len(runs))} side by side")
    cpu = spice.simulator_cpu()
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(strike_run, corner, cells, lock, folder, steps, lead, name, entries, spacing)
                for name, entries, spacing in runs]
        results = [job.result() for job in jobs]
    simulated = sum(stop_time(lead, entries[-1].time, spacing) for _, entries, spacing in runs)
    cpu = spice.simulator_cpu() - cpu
    say(f"runs: {simulated * 1e9:.1f} ns in all, {cpu:.0f} s of ngspice CPU time, {cpu / (simulated * 1e9):.1f} s a ns")

    # Each strike's record
    for records, _ in results:
        for r in records:
            say(f"{describe(r)}: clk_out phase {r['phase']:.2f}, {r['edges']} edges, {r['recovery']} cycles, "
                f"period change {100 * r['deviation']:.2f} %")

    # Rows: the listed strikes, then the outbuf's own
    for prefix, kept in (("", ("ring", "divider")), ("outbuf_", ("outbuf",))):
        members = [(records, missed) for records, missed in results
                       if records[0]["entry"].target.group in kept]
        if members:
            report(prefix, [r for records, _ in members for r in records],
                   sum(missed for _, missed in members))
    say(f"bench: {clock.time() - begun:.0f} s, {spice.simulator_cpu() - start_cpu:.0f} s of ngspice CPU time")
    spice.print_cpu(start_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
