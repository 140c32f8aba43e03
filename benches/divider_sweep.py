"""Divider strike sweep"""

import argparse
import concurrent.futures
import csv
import re
import subprocess
import sys
import threading
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import decks, dividerdeck, measure, nodes, spice, strikedeck, strikejudge, strikeplan  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt_0v70_25C", "ss_0v665_125C", "ff_0v735_m40C"]
TYPICAL = "tt_0v70_25C"
WORST_FILE = ROOT / "tests" / "cases" / "divider_worst.txt"
WORST = 20

N = strikedeck.N
INSTANTS = strikeplan.INSTANTS

# Decks: the divider alone behind a copy of the outbuf's tap driver, or the strike bench's own
DECKS = ("divider", "full")
DEFAULT_DECK = "divider"

# Clean run: the divider's first period opens at its first divp edge; struck cycles start one
# period later, and the period after that is the clean reference for each node's waveform.
CLEAN_STOP = 18e-9
FIRST = 1
REFERENCE = 2

# Screening packs 24 struck cycles into a run and adds two clean ones for the last strike's effect
SCREEN_CYCLES = 24
TAIL = 2

# Lone reruns: each strike in a run of its own, so a miscount moves no later strike's phase, with
# one clean cycle after it, or six where the count is still wrong at the end
SPACING = 1
LONG_SPACING = 6

# Judging window after a strike: its charge is 99 % in by then, and the next instant is 0.8 ns on
WINDOW = 0.75e-9
CLOSE = 0.3e-9

FIELDS = ["node", "polarity", "instant", "phase", "lost_divp", "added_divp", "lost_clk", "added_clk",
          "cycles", "disturbance", "source"]


def say(text):
    print(f"# {text}", flush=True)


class Timeline:
    """The clean run's divider grid: struck cycle p, instant j at first + p T + j T / INSTANTS."""

    def __init__(self, first, period, reference, t, waves):
        self.first, self.period, self.reference = first, period, reference
        self.t, self.waves = t, waves

    def time(self, cycle, instant):
        return self.first + cycle * self.period + instant * self.period / INSTANTS

    def stop(self, cycles):
        return self.first + cycles * self.period + CLOSE

    def clean_extreme(self, node, instant, polarity):
        """The node's highest (rise) or lowest (fall) level in the strike window of the clean period."""
        start = self.reference + instant * self.period / INSTANTS
        inside = (self.t >= start) & (self.t <= start + WINDOW)
        if np.count_nonzero(inside) < 2:
            raise spice.SimulationError(f"the clean run holds no window at {start:.4g} s")
        v = self.waves[node][inside]
        return float(v.max() if polarity == "rise" else v.min())


Deck = namedtuple("Deck", "name cells text make")


def build_deck(name, corner, folder, workers):
    """One of DECKS at a corner: its netlist, its circuit text and make(listed, stop, data, step, probes).

    The full deck needs the corner's lock point, which the loop bench's search finds; the divider
    alone runs from ring edges at 4.0 GHz.
    """
    if name == "full":
        lock = strikedeck.lock_point(corner, folder / "lock", workers)
        say(f"lock point: band {lock.band}, control {lock.control:.4f} V, {lock.frequency / 1e9:.4f} GHz")
        cells = strikedeck.netlist()
        return Deck(name, cells, strikedeck.circuit(corner, cells, lock),
                    lambda listed, stop, data, step, probes=(): strikedeck.deck(
                        corner, cells, lock, listed, stop, data, step, probes))
    if name == "divider":
        cells = dividerdeck.netlist()
        return Deck(name, cells, dividerdeck.circuit(corner, cells),
                    lambda listed, stop, data, step, probes=(): dividerdeck.deck(
                        corner, cells, listed, stop, data, step, probes))
    raise ValueError(f"no deck named {name}; the decks are {', '.join(DECKS)}")


def divider_targets(deck):
    """Strike targets inside xdiv, with the deck's own nets on its ports."""
    lines = [line.split() for line in deck.text.splitlines() if line.lower().startswith("xdiv ")]
    if len(lines) != 1:
        raise spice.SimulationError(f"{len(lines)} xdiv instances in the {deck.name} deck")
    targets = nodes.walk(deck.cells, top="divider", path="xdiv", nets=lines[0][1:-1])
    probes = [strikedeck.Strike(target.path, 1e-9, polarity) for target in targets for polarity in target.polarities]
    strikedeck.check_nodes(deck.text, probes)
    return targets


def edges(corner, t, waves):
    """Rising edges at the tap, at div_clk, and at the split pair as the detector's flip-flop takes them."""
    level = corner.vdd / 2
    found = {name: measure.crossings(t, waves[name], level) for name in ("div_tap", "div_clk")}
    found["divp"] = strikejudge.pair_edges(t, waves["divp"], waves["divn"], level)
    return found


def periods(found, output, since):
    """(starts, ends, counts) of the periods at an output from its edge before `since`."""
    out = found[output]
    out = out[out >= since - strikedeck.T_REF / 2]
    return strikejudge.period_counts(out, found["div_tap"])


def finished(folder, name, make):
    """The log of a finished run of the deck that make(step) gives, left in folder by an earlier sweep, or None.

    The decks are compared at the saved run's own step, leaving out the wrdata line, which only
    chooses what is written.
    """
    deck, log, data = (folder / f"{name}{ext}" for ext in (".sp", ".log", ".txt"))
    if not (deck.exists() and log.exists() and data.exists()):
        return None
    saved, text = deck.read_text(), log.read_text()
    step = re.search(r"(?m)^\.tran\s+\S+\s+\S+\s+\S+\s+(\S+)", saved)
    if not step or spice.FATAL.search(text):
        return None

    def kept(deck_text):
        return [line for line in deck_text.splitlines() if not line.startswith("wrdata ")]
    return text if kept(saved) == kept(make(spice.number(step[1]))) else None


def simulate(make, folder, name, steps, simulated):
    """Log, time and waveforms of a run: an earlier sweep's finished run of the same deck, or a new one.

    Waveforms are named as the run's own wrdata line names them, the strike current as "strike".
    """
    log = finished(folder, name, make)
    if log is None:
        started = time.time()
        log = spice.run_stepped(make, steps, folder, name, timeout=7200)
        (folder / f"{name}.wall").write_text(f"{time.time() - started:.0f}\n")
        simulated.append(str(folder))
    else:
        say(f"{folder.name}: a finished run of the same deck is read again")
    line = re.search(r"(?m)^wrdata\s+\S+\s+(.*)$", (folder / f"{name}.sp").read_text())
    names = ["strike" if word.lower() == f"i({strikedeck.SENSE})" else word[2:-1] for word in line[1].split()]
    t, waves = spice.read_wrdata(folder / f"{name}.txt", names)
    return log, t, waves


def clean_run(corner, deck, targets, folder, steps, simulated):
    """Divider grid and each node's clean waveform, from a run without strikes."""
    probes = [target.path for target in targets]
    _, t, waves = simulate(lambda step: deck.make([], CLEAN_STOP, "clean.txt", step, probes),
                           folder, "clean", steps, simulated)

    # Every period N at both outputs, and enough of them for the grid
    found = edges(corner, t, waves)
    for output in ("divp", "div_clk"):
        if found[output].size < REFERENCE + 2:
            raise spice.SimulationError(f"clean run: {found[output].size} {output} edges")
        _, _, counts = periods(found, output, found[output][0])
        if strikejudge.missed_edges(counts, N):
            raise spice.SimulationError(f"clean run: {output} counts {list(counts)}, not {N}")
    divp = found["divp"]
    timeline = Timeline(divp[FIRST], divp[REFERENCE + 1] - divp[REFERENCE], divp[REFERENCE], t, waves)
    say(f"clean run: divider period {timeline.period * 1e12:.1f} ps, first struck cycle at {timeline.first * 1e9:.3f} ns")
    return timeline


def struck_run(corner, deck, timeline, cycles, folder, name, steps, simulated):
    """Run struck cycles (lists of strikeplan.Strike, empty for a clean cycle).

    Returns the listed strikes with their times, the periods at each output, the phase and
    largest level of each struck node in its window, and the simulated time.
    """
    listed, planned = [], []
    for cycle, strikes in enumerate(cycles):
        for strike in strikes:
            at = timeline.time(cycle, strike.instant)
            listed.append(strikedeck.Strike(strike.node, at, strike.polarity))
            planned.append(strike)
    stop = timeline.stop(len(cycles))

    # The struck node's extreme in its window, measured in the run to keep the data small
    measures = [f"meas tran s{k} {'max' if s.polarity == 'rise' else 'min'} v({s.node}) "
                f"from={s.time:.6e} to={s.time + WINDOW:.6e}" for k, s in enumerate(listed)]

    def make(step):
        text = deck.make(listed, stop, f"{name}.txt", step)
        head, tail = text.rsplit(".endc", 1)
        return head + "\n".join(measures) + "\n.endc" + tail

    log, t, waves = simulate(make, Path(folder), name, steps, simulated)
    strikedeck.check_strikes(t, waves["strike"], listed, WINDOW)
    found_measures = spice.measures(log)
    missing = [k for k in range(len(listed)) if f"s{k}" not in found_measures]
    if missing:
        raise spice.SimulationError(f"{name}: {len(missing)} window measures failed, first s{missing[0]}")

    found = edges(corner, t, waves)
    outputs = {output: periods(found, output, timeline.first - timeline.period) for output in ("divp", "div_clk")}
    for output, (starts, _, counts) in outputs.items():
        if starts[0] > timeline.first - timeline.period / 2 or counts[0] != N:
            raise spice.SimulationError(f"{name}: the clean period before the strikes is missing or wrong at {output}")
    results = []
    for k, (strike, plan) in enumerate(zip(listed, planned)):
        level = found_measures[f"s{k}"]
        clean = timeline.clean_extreme(strike.node, plan.instant, strike.polarity)
        disturbance = level - clean if strike.polarity == "rise" else clean - level
        phase = strikejudge.phase(found["divp"], strike.time, timeline.period)
        results.append((plan, strike.time, phase, max(disturbance, 0.0)))
    return results, outputs, stop


def wrong_suspects(outputs, times, period):
    """{strike index: place} of the strikes that a wrong period at either output is charged to.

    The place counts back from the period's end: 0 for the last strike before it. A wrong period
    with no strike in it or the one before (a late effect in the clean tail) is charged to every
    strike of the two periods before it.
    """
    times = np.asarray(times)
    chosen = {}
    for starts, ends, counts in outputs.values():
        errors = strikejudge.edge_errors(counts, N)
        for error, start, end, suspects in zip(errors, starts, ends, strikejudge.suspects(starts, ends, times)):
            if not error:
                continue
            if not suspects.size:
                suspects = np.flatnonzero((times >= start - 2 * period) & (times < end))
                if not suspects.size:
                    raise spice.SimulationError(f"the period from {start * 1e9:.3f} ns went wrong with no strike before it")
            for place, k in enumerate(sorted(suspects, key=lambda k: -times[k])):
                chosen[int(k)] = min(place, chosen.get(int(k), place))
    return chosen


def lone_outcome(outputs, strike_time, until):
    """Lost and added edges at each output and the cycles until right, after one lone strike.

    The last flag is set where a count is still wrong in the last period before `until`.
    """
    figures, cycles, open_end = {}, 0, False
    for output, (starts, ends, counts) in outputs.items():
        errors = strikejudge.edge_errors(counts, N)
        kept = (ends > strike_time) & (ends <= until)
        if not np.any(kept):
            raise ValueError(f"no {output} period ends between {strike_time:.4g} and {until:.4g} s")
        inside = errors[kept]
        figures[output] = (int(-inside[inside < 0].sum()), int(inside[inside > 0].sum()))
        cycles = max(cycles, strikejudge.count_recovery(starts, ends, counts, N, strike_time, until))
        open_end = open_end or bool(inside[-1])
    return figures["divp"], figures["div_clk"], cycles, open_end


def record(plan, phase, disturbance, divp=(0, 0), clk=(0, 0), cycles=0, source="screen"):
    return dict(node=plan.node, polarity=plan.polarity, instant=plan.instant, phase=round(phase, 4),
                lost_divp=divp[0], added_divp=divp[1], lost_clk=clk[0], added_clk=clk[1], cycles=cycles,
                disturbance=round(disturbance, 4), source=source)


def worst_lines(records, command, commit):
    """The worst node-polarity pairs as text, worst first, with its generator on the first line."""
    ranked = strikeplan.rank(records)[:WORST]
    if len(ranked) < WORST:
        raise ValueError(f"{len(ranked)} struck pairs, {WORST} needed")
    lines = [f"# generated by {command} (benches/divider_sweep.py) on commit {commit}, ranked by edges lost or "
             "added at divp or div_clk, then cycles until right, then the struck node's excursion beyond its "
             "clean waveform, each the worst of five instants"]
    lines += [f"{node} {polarity}" for node, polarity, _ in ranked]
    return "\n".join(lines) + "\n"


def commit_name():
    """The checkout's commit, marked dirty where a file that the sweep runs differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise RuntimeError("no git commit to name the run by")
    used = ["benches/divider_sweep.py", "spice"] + [f"wtr/{name}.py" for name in (
        "decks", "dividerdeck", "lockpoint", "measure", "nodes", "outbufdeck", "spice", "strikedeck", "strikejudge",
        "strikeplan", "strikes")]
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *used],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("-dirty" if dirty else "")


class Results:
    """Strike records as they come in, written out after each run so a stopped sweep leaves its state."""

    def __init__(self, folder, corner, total_strikes, command, commit, worst=None):
        self.folder, self.corner, self.worst = folder, corner, worst
        self.total, self.command, self.commit = total_strikes, command, commit
        self.screen, self.lone, self.pending = {}, {}, set()
        self.runs = {"screen": [0, 0], "lone": [0, 0]}
        self.notes = []
        self.lock = threading.Lock()

    def key(self, plan):
        return (plan.node, plan.polarity, plan.instant)

    def final(self):
        merged = {**{k: v for k, v in self.screen.items() if k not in self.pending}, **self.lone}
        return [merged[k] for k in sorted(merged)]

    def write(self, status):
        with self.lock:
            rows = self.final()
            with open(self.folder / "results.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=FIELDS)
                writer.writeheader()
                writer.writerows(rows)
            (self.folder / "summary.txt").write_text(self.summary(rows, status))

            # The worst list once every strike has a screening figure, again after each lone run
            judged_pairs = {(r["node"], r["polarity"]) for r in rows}
            if self.worst and self.runs["screen"][0] == self.runs["screen"][1] and len(judged_pairs) >= WORST:
                waiting = len(self.pending - set(self.lone))
                state = "complete" if len(rows) == self.total else (
                    f"{len(self.pending) - waiting} of {len(self.pending)} strikes charged to a wrong cycle rerun alone")
                text = worst_lines(rows, f"`{self.command}`", f"{self.commit} ({state})")
                self.worst.write_text(text)
                (self.folder / "worst.txt").write_text(text)

    def summary(self, rows, status):
        divp = sorted({(r["node"], r["polarity"]) for r in rows if r["lost_divp"] + r["added_divp"]})
        clk = sorted({(r["node"], r["polarity"]) for r in rows if r["lost_clk"] + r["added_clk"]})
        worst = max((r["cycles"] for r in rows), default=0)
        lines = [
            f"corner {self.corner}: {status}",
            f"run by {self.command} on commit {self.commit}",
            f"strikes judged {len(rows)} of {self.total}, waiting for a lone rerun {len(self.pending - set(self.lone))}",
            f"screening runs {self.runs['screen'][0]} of {self.runs['screen'][1]}, "
            f"lone reruns {self.runs['lone'][0]} of {self.runs['lone'][1]}",
            "figures of struck cycles that counted right come from the packed screening runs, "
            "those of every strike that a wrong cycle was charged to from its lone rerun",
            f"pairs that miscount at divp: {len(divp)}",
            *[f"  {node} {polarity}" for node, polarity in divp],
            f"pairs that miscount at div_clk: {len(clk)}",
            *[f"  {node} {polarity}" for node, polarity in clk],
            f"worst cycles until right: {worst}",
            *self.notes]
        return "\n".join(lines) + "\n"


def sweep(corner, deck_name, workers, out, command, commit):
    started, cpu = time.time(), spice.simulator_cpu()
    folder = out / corner.name
    runs = folder / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    steps = spice.Steps(decks.MAX_STEPS)
    ran, spans = [], {}
    say(f"corner {corner.name}, {deck_name} deck, {workers} workers, commit {commit}")

    # Deck and targets
    deck = build_deck(deck_name, corner, runs, workers)
    targets = divider_targets(deck)
    pairs = nodes.strike_pairs(targets)
    say(f"{len(targets)} divider nodes, {len(pairs)} node-polarity pairs, {len(pairs) * INSTANTS} strikes")

    timeline = clean_run(corner, deck, targets, runs / "clean", steps, ran)
    spans[str(runs / "clean")] = CLEAN_STOP
    worst = WORST_FILE if corner.name == TYPICAL else None
    results = Results(folder, corner.name, len(pairs) * INSTANTS, command, commit, worst)
    results.notes.append(f"divider period {timeline.period * 1e12:.1f} ps in the clean run")

    def guarded(job, label):
        """Run one job; a failed run is noted and its strikes stay unjudged, so the sweep fails at its end."""
        def call(item):
            try:
                return job(item)
            except (spice.SimulationError, ValueError) as error:
                with results.lock:
                    results.notes.append(f"failed: {label} {item if isinstance(item, int) else item[0]}: {error}")
                results.write("running, with a failed run")
                say(f"{label} failed: {error}")
                return {}
        return call

    # Screening: five strikes a cycle on different pairs
    batches = strikeplan.chunks(strikeplan.pack(pairs), SCREEN_CYCLES)
    results.runs["screen"][1] = len(batches)
    results.write("screening")
    say(f"screening: {len(batches)} runs of up to {SCREEN_CYCLES} struck cycles")

    def screen(index):
        cycles = batches[index] + [[] for _ in range(TAIL)]
        name = f"screen{index:02d}"
        found, outputs, stop = struck_run(corner, deck, timeline, cycles, runs / name, "screen", steps, ran)
        suspects = wrong_suspects(outputs, [at for _, at, _, _ in found], timeline.period)
        with results.lock:
            for k, (plan, _, phase, disturbance) in enumerate(found):
                results.screen[results.key(plan)] = record(plan, phase, disturbance)
                if k in suspects:
                    results.pending.add(results.key(plan))
            results.runs["screen"][0] += 1
            spans[str(runs / name)] = stop
        results.write("screening")
        say(f"screen {index}: {len(found)} strikes, {len(suspects)} charged to a wrong cycle, "
            f"{time.time() - started:.0f} s")
        return {found[k][0]: position for k, position in suspects.items()}

    suspected = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for found in pool.map(guarded(screen, "screen"), range(len(batches))):
            suspected.update(found)

    # Lone reruns: the strike nearest before each wrong period's end first, then the next nearest,
    # pairs suspected at more instants ahead within each round
    multiplicity = {}
    for strike in suspected:
        multiplicity[strike.pair] = multiplicity.get(strike.pair, 0) + 1
    rerun = sorted(suspected, key=lambda s: (suspected[s], -multiplicity[s.pair], s.node, s.polarity, s.instant))

    def lone(job):
        index, strikes, spacing, source = job
        cycles = strikeplan.lone(strikes, spacing)
        name = f"{source}{index:02d}"
        found, outputs, stop = struck_run(corner, deck, timeline, cycles, runs / name, source, steps, ran)
        times = [at for _, at, _, _ in found] + [stop]
        longer = {}
        with results.lock:
            for k, (plan, at, phase, disturbance) in enumerate(found):
                divp, clk, cycles_right, open_end = lone_outcome(outputs, at, times[k + 1])
                results.lone[results.key(plan)] = record(plan, phase, disturbance, divp, clk, cycles_right, source)
                if open_end and spacing < LONG_SPACING:
                    longer[plan] = 0
            results.runs["lone"][0] += 1
            spans[str(runs / name)] = stop
        results.write("lone reruns")
        say(f"{source} {index}: {len(found)} strikes, {len(longer)} still wrong at the next strike, "
            f"{time.time() - started:.0f} s")
        return longer

    def rerun_alone(queue, spacing, source, size):
        groups = strikeplan.chunks(queue, size)
        with results.lock:
            results.runs["lone"][1] += len(groups)
        say(f"{source}: {len(queue)} strikes in {len(groups)} runs")
        jobs = [(k, group, spacing, source) for k, group in enumerate(groups)]
        longer = []
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            for found in pool.map(guarded(lone, source), jobs):
                longer += list(found)
        return longer

    longer = rerun_alone(rerun, SPACING, "lone", 1) if rerun else []
    still = rerun_alone(longer, LONG_SPACING, "lone_long", 1) if longer else []
    if still:
        results.notes.append(f"{len(still)} strikes still miscount {LONG_SPACING} cycles on: their cycles are a floor")

    spent = spice.simulator_cpu() - cpu
    simulated = sum(spans.get(run, 0.0) for run in ran)
    results.notes.append(f"{len(ran)} runs simulated here, {simulated * 1e9:.0f} simulated ns, {spent:.0f} CPU s"
                         + (f" ({spent / (simulated * 1e9):.2f} CPU s a simulated ns)" if simulated else "")
                         + f", {time.time() - started:.0f} s wall with {workers} workers")
    rows = results.final()
    results.write("complete" if len(rows) == results.total else f"incomplete, {results.total - len(rows)} strikes unjudged")
    if len(rows) != results.total:
        raise spice.SimulationError(f"{len(rows)} strikes judged of {results.total}; see {folder / 'summary.txt'}")
    print((folder / "summary.txt").read_text(), end="", flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=TYPICAL, help="a corner name, or all")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--deck", choices=DECKS, default=DEFAULT_DECK,
                        help="the divider alone behind the outbuf's tap driver, or the strike bench's full deck")
    parser.add_argument("--out", type=Path, help="results folder, build/divider_sweep/DECK by default")
    args = parser.parse_args()
    names = CORNERS if args.corner == "all" else [args.corner]
    out = args.out or ROOT / "build" / "divider_sweep" / args.deck
    command = f"make divider-sweep CORNER={args.corner} WORKERS={args.workers} DECK={args.deck}"
    commit = commit_name()

    for name in names:
        corner = spice.Corner.named(name)
        rows = sweep(corner, args.deck, args.workers, out, command, commit)
        miscounts = [r for r in rows if r["lost_divp"] + r["added_divp"] + r["lost_clk"] + r["added_clk"]]
        print(f"{name}: miscounting_strikes = {len(miscounts)}")
        print(f"{name}: worst_cycles_until_right = {max(r['cycles'] for r in rows)}")

    return 0


if __name__ == "__main__":
    sys.exit(main())
