"""Outbuf strikes: the outbuf alone, struck by node class at ten instants of the clock each serves"""

import argparse
import subprocess
import sys
import time as clock
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import measure, outbufdeck, spice, strikedeck, strikejudge  # noqa: E402
from wtr.strikedeck import Strike  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORST_LIST = ROOT / "tests" / "cases" / "outbuf_worst.txt"

WORKERS = 2
STEPS = (4e-12, 2.5e-12, 1.5e-12)

# At ff -40 C a 4 ps step collapses in the ring-side strike runs, so ff starts at 2.5 ps rather
# than lose the runs' first part
FIRST_STEP = {"ff": 2.5e-12}
RUN_LENGTH = 60e-9
INSTANTS = 10
OFFSET = 0.05
RECOVERY_MAX = 4

# Strikes on ring-clocked nodes come six output periods apart, room for four cycles of recovery.
# A reference select strike can hold until the next reference edge, so those come half a
# reference cycle apart.
SPACING = {"ring": 1.5e-9, "reference": 2.0e-9}
PERIOD = {"ring": outbufdeck.T_OUT, "reference": outbufdeck.T_REF}

# The struck node's swing: its largest departure over the strike's first 0.75 ns (the current is
# then under 2 % of its peak) from its own waveform whole cycles earlier. That waveform is clear
# of the strike before; on the reference side the one two before, on another node, can overlap it.
SWING_WINDOW = 0.75e-9
SWING_SHIFT = {"ring": 3 * outbufdeck.T_OUT, "reference": outbufdeck.T_REF}

# The grid of nominal edges is taken from the settling run's last 1.5 ns
GRID_FROM = outbufdeck.LEAD - 1.5e-9
FIRST_AFTER = 0.1e-9
TAIL = 0.3e-9

Entry = namedtuple("Entry", "target instant time")


def say(text):
    print(f"# {text}", flush=True)


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() or "unknown"
    except OSError:
        return "unknown"


# Lead: the clock grids that strikes are placed on and judged against

def lead_in(corner, cells, folder, steps):
    t, w = outbufdeck.run(corner, cells, [], outbufdeck.LEAD + 0.5e-9, folder, "lead_in", steps)
    return lead_figures(corner, t, w, outbufdeck.LEAD)


def lead_figures(corner, t, w, until):
    """clk_out's and div_tap's nominal grids, and the reference's rising edge that instants count from."""
    level = corner.vdd / 2
    figures = {}
    for name in ("clk_out", "div_tap"):
        edges = measure.crossings(t, w[name], level)
        first, period = outbufdeck.grid(edges, outbufdeck.T_OUT, GRID_FROM, until)
        figures[name] = (first, period)
    rises = measure.crossings(t, w["ref_in"], level)
    rises = rises[rises < until]
    if rises.size == 0:
        raise spice.SimulationError("no reference edge in the settling run")
    figures["ref_rise"] = float(rises[-1])
    return figures


# Schedule

def plan(targets, lead, workers):
    """Runs of (name, clock, entries): each clock's slots, cut into runs of about RUN_LENGTH."""
    runs = []
    for group in ("ring", "reference"):
        members = [t for t in targets if t.clock == group]
        if not members:
            continue
        period, spacing = PERIOD[group], SPACING[group]
        reference = lead["clk_out"][0] if group == "ring" else lead["ref_rise"]
        first = max(outbufdeck.LEAD, SWING_SHIFT[group]) + FIRST_AFTER
        placed = strikedeck.slots(len(members), INSTANTS, period, spacing)
        length = placed[-1][2] * period
        pieces = max(min(workers, len(placed)), int(np.ceil(length / RUN_LENGTH)))
        for k, chunk in enumerate(np.array_split(np.arange(len(placed)), pieces)):
            # Shift each run by whole periods, so it starts striking just after the settling run
            start = placed[chunk[0]][2] + OFFSET
            shift = np.floor(start - (first - reference) / period)
            entries = [Entry(members[placed[p][0]], placed[p][1],
                             reference + (placed[p][2] + OFFSET - shift) * period) for p in chunk]
            runs.append((f"{group}{k}", group, entries))
    return runs


# One run and its judgement

def strike_run(corner, cells, folder, steps, name, group, entries):
    listed = [Strike(e.target.node, e.time, e.target.polarity) for e in entries]
    stop = entries[-1].time + SPACING[group] + TAIL
    probes = [node for node in dict.fromkeys(e.target.node for e in entries) if node not in outbufdeck.NAMES]
    started = clock.time()
    t, w = outbufdeck.run(corner, cells, listed, stop, folder / name, name, steps, probes)
    say(f"{name}: {len(entries)} strikes over {stop * 1e9:.1f} ns, {clock.time() - started:.0f} s")
    records = judge(corner, name, group, entries, listed, t, w, stop)
    for r in records:
        say(f"{describe(r)}: {r['edges']} clk_out and {r['tap_edges']} div_tap edges, {r['recovery']} cycles, "
            f"swing {100 * r['swing']:.1f} % of vdd, period change {100 * r['deviation']:.2f} %")
    return records


def judge(corner, name, group, entries, listed, t, w, stop):
    """One record a strike: clk_out and div_tap edges lost or added, recovery and period change."""
    spacing = SPACING[group]
    strikedeck.check_strikes(t, w["strike"], listed, spacing)
    lead = lead_figures(corner, t, w, outbufdeck.LEAD)
    level = corner.vdd / 2
    times = np.array([e.time for e in entries])
    until = np.append(times[1:], times[-1] + spacing)
    clk_first, period = lead["clk_out"]

    # Count each output's edges in each strike's window, after a clean lead
    errors, edges = {}, {}
    for output in ("clk_out", "div_tap"):
        first, output_period = lead[output]
        edges[output] = measure.crossings(t, w[output], level)
        starts, ends = outbufdeck.window_bounds(times, first, output_period, stop)
        calm = outbufdeck.edge_errors(edges[output], first, output_period, [GRID_FROM], [starts[0]])
        if calm[0] != 0:
            raise spice.SimulationError(f"{name}: {output} has {calm[0]:+d} edges before the first strike")
        errors[output] = outbufdeck.edge_errors(edges[output], first, output_period, starts, ends)

    # Follow clk_out's period and the struck node from each strike to the next
    clk = edges["clk_out"]
    records = []
    for k, entry in enumerate(entries):
        if group == "ring":
            phase = ((entry.time - clk_first) / period) % 1.0
        else:
            phase = ((entry.time - lead["ref_rise"]) / outbufdeck.T_REF) % 1.0
        swing = outbufdeck.excursion(t, w.get(entry.target.node), entry.time, SWING_WINDOW, SWING_SHIFT[group])
        records.append({
            "entry": entry, "run": name, "phase": phase, "swing": swing / corner.vdd,
            "edges": abs(int(errors["clk_out"][k])), "tap_edges": abs(int(errors["div_tap"][k])),
            "recovery": strikejudge.recovery_cycles(clk, entry.time, period, until[k]),
            "deviation": strikejudge.largest_deviation(clk, entry.time, period, until[k])})
    return records


# Report

def describe(record):
    entry = record["entry"]
    cycle = "output period" if entry.target.clock == "ring" else "reference cycle"
    return (f"{entry.target.node} {entry.target.polarity} at {record['phase']:.2f} of the {cycle} "
            f"({record['run']}, {entry.time * 1e9:.3f} ns)")


def severity(record):
    return (record["edges"] + record["tap_edges"], record["recovery"], record["swing"], record["deviation"])


def worst_by_class(records, count, candidates=None):
    """The `count` node polarities of each class whose worst strike is worst, most severe first.

    Only nodes among `candidates` are chosen, when it is given.
    """
    chosen = []
    for label in outbufdeck.CLASSES:
        worst = {}
        for r in records:
            target = r["entry"].target
            if target.label != label or (candidates is not None and target.node not in candidates):
                continue
            if target not in worst or severity(r) > severity(worst[target]):
                worst[target] = r
        ranked = sorted(worst.values(), key=severity, reverse=True)
        chosen += ranked[:count]
    return chosen


def write_list(path, corner, chosen):
    lines = [f"benches/outbuf_strike.py --every at {corner.name} on commit {commit()}: the worst node "
             "polarities of each class among the nodes that reach a gate or leave the block (edges lost "
             "or added, recovery cycles, node swing, period change)"]
    for r in chosen:
        target = r["entry"].target
        lines.append(f"# {target.label}: {describe(r)}, {r['edges']} clk_out and {r['tap_edges']} div_tap edges, "
                     f"{r['recovery']} cycles, swing {100 * r['swing']:.1f} % of vdd, "
                     f"period change {100 * r['deviation']:.2f} %")
        lines.append(f"{target.node} {target.polarity}")
    Path(path).write_text("\n".join(lines) + "\n")
    say(f"list of {len(chosen)} node polarities written to {path}")


def report(records):
    labels = [describe(r) for r in records]
    for label in dict.fromkeys(r["entry"].target.label for r in records):
        kept = [k for k, r in enumerate(records) if r["entry"].target.label == label]
        for key, unit in (("edges", "clk_out edges"), ("tap_edges", "div_tap edges"), ("recovery", "cycles")):
            value, at = strikejudge.worst([records[k][key] for k in kept], [labels[k] for k in kept])
            say(f"class {label}: worst {value} {unit}, {at}")
        swing, at = strikejudge.worst([records[k]["swing"] for k in kept], [labels[k] for k in kept])
        say(f"class {label}: largest swing {100 * swing:.1f} % of vdd, {at}")
        change, at = strikejudge.worst([records[k]["deviation"] for k in kept], [labels[k] for k in kept])
        say(f"class {label}: largest period change {100 * change:.2f} %, {at}")
    failed = [r for r in records if r["edges"] or r["tap_edges"] or r["recovery"] > RECOVERY_MAX]
    for r in failed:
        say(f"failed: {describe(r)}: {r['edges']} clk_out and {r['tap_edges']} div_tap edges, "
            f"{r['recovery']} cycles")
    print(f"strikes = {len(records)}")
    print(f"failed_strikes = {len(failed)}")
    print(f"edges = {sum(r['edges'] for r in records)}")
    print(f"tap_edges = {sum(r['tap_edges'] for r in records)}")
    print(f"recovery_cycles = {max(r['recovery'] for r in records)}")
    print(f"swing_pct = {100 * max(r['swing'] for r in records):.1f}")
    print(f"period_change_pct = {100 * max(r['deviation'] for r in records):.2f}", flush=True)


def main():
    spice.give_way()  # the loop bench's runs first
    parser = argparse.ArgumentParser(description="strikes on the outbuf alone, by node class")
    parser.add_argument("--every", action="store_true", help="strike every outbuf node polarity")
    parser.add_argument("--list", default=str(WORST_LIST), help="the struck node polarities")
    parser.add_argument("--write-list", help="with --every: write each class's worst to this list")
    parser.add_argument("--per-class", type=int, default=1, help="node polarities a class in the written list")
    parser.add_argument("--workers", type=int, default=WORKERS)
    options = parser.parse_args()
    if options.write_list and not options.every:
        parser.error("--write-list needs --every")

    begun, start_cpu = clock.time(), spice.simulator_cpu()
    corner = spice.Corner.from_environment()
    folder = spice.workdir("outbuf_strike")
    cells = outbufdeck.netlist()
    steps = spice.Steps(STEPS, FIRST_STEP.get(corner.process))
    say(f"corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C; "
        f"runs from a {steps.first * 1e12:g} ps step")

    # Check each target against the flattened circuit
    every = outbufdeck.every_target(cells)
    targets = every if options.every else outbufdeck.read_list(options.list, every)
    strikedeck.check_nodes(outbufdeck.circuit(corner, cells), [Strike(t.node, 1e-9, t.polarity) for t in targets])
    for group in ("ring", "reference"):
        count = sum(t.clock == group for t in targets)
        say(f"{count} {group}-clocked node polarities at {INSTANTS} instants")

    # Run the settling run, then the strike runs side by side
    try:
        lead = lead_in(corner, cells, folder / "lead_in", steps)
        first, period = lead["clk_out"]
        say(f"lead: clk_out {1e-9 / period:.4f} GHz, reference rising at {lead['ref_rise'] * 1e9:.3f} ns")
        runs = plan(targets, lead, options.workers)
        with ThreadPoolExecutor(options.workers) as pool:
            jobs = [pool.submit(strike_run, corner, cells, folder, steps, name, group, entries)
                    for name, group, entries in runs]
            records = [r for job in jobs for r in job.result()]
    except (spice.SimulationError, ValueError) as error:
        print(f"outbuf_strike: {error}", file=sys.stderr)
        return 1

    # Print the figures and write the list
    report(records)
    if options.write_list:
        write_list(options.write_list, corner,
                   worst_by_class(records, options.per_class, outbufdeck.driving_nodes(cells)))
    say(f"bench: {clock.time() - begun:.0f} s")
    spice.print_cpu(start_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
