"""PFD strikes on the static phase deck at one corner, from a model parameter file of that corner"""

import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as parameters, strike  # noqa: E402
from wtr import pfdstrike, spice, staticphase  # noqa: E402
from wtr.icptab import ICPTAB  # noqa: E402

# Struck cycles a packed run at most. A strike in a quiet half is judged up to the next edge's
# reset, so its figure takes in the next cycle's edge strike, and the packing sets which that is:
# larger runs moved single strikes' charges by up to 19 fC, though not the largest
MOST = 12
# Slow strikes a run: their added charge runs on past their window, into a later strike's
SLOW_MOST = 1
# Added charges converted by the model at every N: the largest sums and single charges
CONVERTED = 3
# A strike that follows one adding more than this carries some of its tail
UPSET_C = 5e-15
# Figure of each group
FIGURES = {"pfd": "pfd_strike_ps", "pump": "pump_node_strike_ps", "bias": "bias_strike_ps"}
N_RANGE = range(10, 17)


def say(text):
    print(f"# {text}", flush=True)


def report_struck(struck):
    for hit in struck:
        after = (f" (within {pfdstrike.TRIM_SETTLE * 1e9:g} ns of one of {hit['after_c'] * 1e15:.1f} fC)"
                 if hit["after_c"] > UPSET_C else "")
        say(f"{hit['group']} strike {hit['node']} {hit['polarity']} {hit['instant_s'] * 1e9:+.2f} ns from the "
            f"reference edge: added {hit['charge_a'] * 1e15:+.4f} fC on pump a, {hit['charge_b'] * 1e15:+.4f} fC "
            f"on pump b at most; {hit['net_a'] * 1e15:+.4f} and {hit['net_b'] * 1e15:+.4f} fC over the window, "
            f"{hit['last_a'] * 1e15:+.4f} and {hit['last_b'] * 1e15:+.4f} fC in its last cycle{after}")


def converted(struck, group):
    """The strikes of a group whose added charges the model converts."""
    hits = [hit for hit in struck if hit["group"] == group]
    if not hits:
        raise ValueError(f"no {group} strike was run")
    chosen = strike.largest_charges([(hit["charge_a"], hit["charge_b"]) for hit in hits], CONVERTED)
    return [hits[k] for k in chosen]


def strike_figure(group, chosen, cases):
    """Print the worst excursion of a group's converted strikes, cases[n] holding them in order at N."""
    pairs = [(case, hit) for n in sorted(cases) for case, hit in zip(cases[n], chosen, strict=True)]
    case, hit = max(pairs, key=lambda pair: pair[0]["excursion_s"])
    say(f"worst {group} strike: {hit['node']} {hit['polarity']} {hit['instant_s'] * 1e9:+.2f} ns from the "
        f"reference edge, {hit['charge_a'] * 1e15:+.4f} fC on pump a and {hit['charge_b'] * 1e15:+.4f} fC on "
        f"pump b, at N {case['n']}: excursion {case['excursion_s'] * 1e12:.2f} ps")
    print(f"{FIGURES[group]} = {case['excursion_s'] * 1e12:.2f}")


def pump_code(model_bench, params, temp):
    """The pump code of the highest N's lock band at the corner's temperature, as the detector run takes it."""
    osc = params["osc"]
    mids = osc["f_mid_hz"][osc["temps_c"].index(temp)]
    return ICPTAB[model_bench.lock_bands(mids)[max(N_RANGE)]]


def strike_runs(cells, groups=tuple(FIGURES)):
    """The packed runs of every strike of the groups named."""
    unknown = set(groups) - set(FIGURES)
    if not groups or unknown:
        raise ValueError(f"no strike group {sorted(unknown) or 'named'}; the groups are {', '.join(FIGURES)}")
    return [run for run in pfdstrike.plan(cells, MOST, SLOW_MOST) if run.strikes[0].group in groups]


def run_strikes(corner, folder, cells, code, offset, runs, workers, steps=None):
    """Every packed run side by side; the strikes with the charges they add."""
    steps = steps or spice.Steps(pfdstrike.STEPS)
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda item: pfdstrike.run(corner, folder / f"strike_{item[0]:02d}", cells, code,
                                                         offset, item[1], steps), enumerate(runs)))
    return [hit for run in found for hit in run]


def conversions(struck, groups=tuple(FIGURES)):
    """{(group, n): added charge pairs} that the model turns into output phase."""
    return {(group, n): [(hit["charge_a"], hit["charge_b"]) for hit in converted(struck, group)]
            for group in groups for n in N_RANGE}


def print_figures(struck, cases, groups=tuple(FIGURES)):
    """Each group's worst excursion, cases[(group, n)] holding its converted strikes in order at N."""
    for group in groups:
        strike_figure(group, converted(struck, group), {n: cases[(group, n)] for n in N_RANGE})


def strike_rows(corner, params, code, folder, workers, groups=("pfd",)):
    """Strike the nodes of the groups named (the PFD's, pump a's, the bias cell's) on the static
    phase deck at the detector's lock offset and the pump code, turn each group's largest added
    charges into output phase at every N and print the figures. Returns False when a run failed."""
    begun = clock.time()
    start_cpu = spice.simulator_cpu()
    offset = params["pfd"]["lock_offset_s"]

    # Packed runs side by side
    cells = staticphase.netlist()
    runs = strike_runs(cells, groups)
    say(f"strikes at {corner.name}: {sum(len(run.strikes) for run in runs)} in {len(runs)} runs at "
        f"{offset * 1e12:.2f} ps, icp code {code}, {workers} workers")
    try:
        struck = run_strikes(corner, folder, cells, code, offset, runs, workers)
    except (spice.SimulationError, ValueError) as error:
        print(f"pfd_strike: {error}", file=sys.stderr)
        return False
    report_struck(struck)
    say(f"struck runs: {(spice.simulator_cpu() - start_cpu) / 60:.1f} CPU minutes of the simulator, "
        f"{clock.time() - begun:.0f} s")

    # Added charges into output phase at every N
    with ProcessPoolExecutor(workers) as pool:
        jobs = {key: pool.submit(strike.charge_strikes, params, pairs, key[1])
                for key, pairs in conversions(struck, groups).items()}
        cases = {key: job.result() for key, job in jobs.items()}
    print_figures(struck, cases, groups)
    say(f"strikes and their conversion: {clock.time() - begun:.0f} s")
    return True


def main(argv):
    if len(argv) < 2 or not set(argv[2:]) <= set(FIGURES):
        print("usage: pfd_strike.py PARAMS.json [GROUP ...] (the model bench's parameter file of the corner; "
              f"groups {', '.join(FIGURES)}, pfd alone by default)", file=sys.stderr)
        return 2
    groups = tuple(dict.fromkeys(argv[2:])) or ("pfd",)
    corner = spice.Corner.from_environment()
    params = parameters.load(argv[1])
    if params["corner"] != corner.name:
        print(f"pfd_strike: the parameter file is of {params['corner']}, not {corner.name}", file=sys.stderr)
        return 2
    start_cpu = spice.simulator_cpu()

    # Pump code as the model bench's detector run took it
    model_bench = spice.load_bench("model")
    code = pump_code(model_bench, params, corner.temp)
    done = strike_rows(corner, params, code, spice.workdir("pfd_strike"), model_bench.WORKERS, groups)
    spice.print_cpu(start_cpu)
    return 0 if done else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
