"""Divider deck check: lone strikes on the divider alone and on the full deck"""

import argparse
import concurrent.futures
import csv
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import decks, measure, spice, strikeplan  # noqa: E402
from wtr.strikeplan import Strike  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sweep = spice.load_bench("divider_sweep")

# Pairs that miscounted in the sweep's lone reruns on the full deck, at their worst instant, then
# pairs that counted right: the decodes, the merge into div_clk and the clock buffer
CASES = [
    Strike("xdiv.xf0.o1n", "fall", 2),
    Strike("xdiv.xf3.o2n", "fall", 3),
    Strike("xdiv.xz3.o2n", "fall", 3),
    Strike("xdiv.xf2.o4n", "fall", 2),
    Strike("xdiv.xf2.xn2.x1", "fall", 1),
    Strike("xdiv.xf0.xn3.x1", "fall", 0),
    Strike("xdiv.s3n", "fall", 2),
    Strike("xdiv.n0bp", "rise", 4),
    Strike("xdiv.c1", "rise", 1),
    Strike("div_clk", "fall", 3),
    Strike("xdiv.cn", "fall", 0),
    Strike("xdiv.kbp", "rise", 2),
]

FIELDS = ["deck", "node", "polarity", "instant", "phase", "ring_phase", "lost_divp", "added_divp", "lost_clk",
          "added_clk", "cycles", "source", "simulated_ns"]
COMPARED = ["lost_divp", "added_divp", "lost_clk", "added_clk", "cycles"]


def say(text):
    print(f"# {text}", flush=True)


def ring_phase(corner, timeline, at):
    """The strike's place in the ring cycle, from the last div_tap rising edge before it in the clean run."""
    rises = measure.crossings(timeline.t, timeline.waves["div_tap"], corner.vdd / 2)
    shift = np.floor((at - timeline.reference) / timeline.period) * timeline.period
    before = rises[rises <= at - shift]
    if before.size < 2:
        raise ValueError(f"no div_tap edge before {at:.4g} s in the clean run")
    ring = float(np.median(np.diff(rises[-10:])))
    return (at - shift - before[-1]) / ring


def lone(corner, deck, timeline, strike, folder, steps, ran):
    """One strike in a run of its own, then six clean cycles where the count is still wrong."""
    simulated = 0.0
    for spacing, source in ((sweep.SPACING, "lone"), (sweep.LONG_SPACING, "lone_long")):
        cycles = strikeplan.lone([strike], spacing)
        name = f"{strike.node}_{strike.polarity}_{strike.instant}_{source}".replace(".", "_")
        found, outputs, stop = sweep.struck_run(corner, deck, timeline, cycles, folder / name, source, steps, ran)
        simulated += stop
        (_, at, phase, _), = found
        divp, clk, cycles_right, open_end = sweep.lone_outcome(outputs, at, stop)
        if not open_end:
            break
    return dict(deck=deck.name, node=strike.node, polarity=strike.polarity, instant=strike.instant,
                phase=round(phase, 4), ring_phase=round(ring_phase(corner, timeline, at), 3),
                lost_divp=divp[0], added_divp=divp[1], lost_clk=clk[0], added_clk=clk[1], cycles=cycles_right,
                source=source + (" (still wrong)" if open_end else ""), simulated_ns=round(simulated * 1e9, 2))


def check(corner, deck_name, workers, out):
    """Every case on one deck; writes its results and its CPU seconds a simulated ns."""
    started, cpu = time.time(), spice.simulator_cpu()
    folder = out / deck_name
    folder.mkdir(parents=True, exist_ok=True)
    steps = spice.Steps(decks.MAX_STEPS)
    ran = []
    deck = sweep.build_deck(deck_name, corner, folder, workers)
    targets = sweep.divider_targets(deck)
    known = {pair for target in targets for pair in target.pairs}
    unknown = [case for case in CASES if case.pair not in known]
    if unknown:
        raise ValueError(f"cases that are no divider node polarity: {unknown}")
    timeline = sweep.clean_run(corner, deck, targets, folder / "clean", steps, ran)
    # The full deck's lock point search is counted with its clean run
    clean_cpu = spice.simulator_cpu() - cpu

    def job(strike):
        record = lone(corner, deck, timeline, strike, folder, steps, ran)
        say(f"{deck_name}: {strike.node} {strike.polarity} {strike.instant}: lost/added divp "
            f"{record['lost_divp']}/{record['added_divp']}, div_clk {record['lost_clk']}/{record['added_clk']}, "
            f"{record['cycles']} cycles, {time.time() - started:.0f} s")
        return record

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        records = list(pool.map(job, CASES))
    spent = spice.simulator_cpu() - cpu - clean_cpu
    simulated = sum(r["simulated_ns"] for r in records)
    with open(folder / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(records)
    summary = (f"{deck_name} deck at {corner.name}: {len(records)} lone runs, {simulated:.1f} simulated ns, "
               f"{spent:.0f} CPU s ({spent / simulated:.2f} CPU s a simulated ns); clean run {sweep.CLEAN_STOP * 1e9:.0f} ns, "
               f"{clean_cpu:.0f} CPU s with the lock point where the deck needs one; divider period {timeline.period * 1e12:.1f} ps; "
               f"{time.time() - started:.0f} s wall with {workers} workers")
    (folder / "summary.txt").write_text(summary + "\n")
    say(summary)


def read(path):
    if not path.exists():
        raise FileNotFoundError(f"no results in {path}: run that deck first")
    with open(path, newline="") as handle:
        return {(r["node"], r["polarity"], int(r["instant"])): r for r in csv.DictReader(handle)}


def compare(first, second):
    """Lines of a pair-by-pair table of two decks' results, and the pairs whose figures differ."""
    missing = sorted(set(first) ^ set(second))
    if missing:
        raise ValueError(f"cases run on one deck only: {missing}")
    order = {case.pair + (case.instant,): k for k, case in enumerate(CASES)}
    lines, differing = [], []
    for key in sorted(first, key=lambda k: (order.get(k, len(CASES)), k)):
        a, b = first[key], second[key]
        same = all(int(a[f]) == int(b[f]) for f in COMPARED)
        if not same:
            differing.append(key)
        figures = "  ".join(f"{a[f]}/{b[f]}" for f in COMPARED)
        lines.append(f"{key[0]} {key[1]} {key[2]}: {figures}  ring phase {a['ring_phase']}/{b['ring_phase']}"
                     f"  {'same' if same else 'DIFFERS'}")
    return lines, differing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=sweep.TYPICAL)
    parser.add_argument("--deck", choices=sweep.DECKS, help="run the cases on this deck")
    parser.add_argument("--compare", action="store_true", help="compare the two decks' results")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "divider_deck_check")
    args = parser.parse_args()
    corner = spice.Corner.named(args.corner)
    out = args.out / corner.name
    if args.deck:
        check(corner, args.deck, args.workers, out)
    if args.compare:
        first, second = (read(out / name / "results.csv") for name in sweep.DECKS)
        lines, differing = compare(first, second)
        print(f"# {' / '.join(sweep.DECKS)}: " + "  ".join(COMPARED))
        print("\n".join(lines))
        print(f"pairs_differing = {len(differing)}")
        return 1 if differing else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
