"""Static phase error over mismatch seeds"""

import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wtr import decks, measure, spice  # noqa: E402
from wtr import staticphase as sp  # noqa: E402
from wtr.icptab import icp_for  # noqa: E402

SEEDS = range(1, 11)
WORST = 3
WORKERS = int(os.environ.get("WTR_WORKERS", "4"))

# Each run steps down on its own when its time step collapses, so that a seed's figure does not
# depend on which worker's run failed first.
STEPS = (6e-12, 5e-12, 4e-12, 2.5e-12)

# First offset of each search at mid: the nominal one is zero, for the on-time
SEED_FIRST = 30e-12

# Lock bands for 4.0 GHz by process, as the loop bench finds them
LOCK_BAND = {"tt": 2, "ss": 0, "ff": 7}

# Nodes that the window point sets, left out where an end's search starts from its seed's mid run
POINT_NODES = ("vctrl_a", "vctrl_b", "c1node_a", "c1node_b")


def say(text):
    print(f"# {text}", flush=True)


def run_offset(corner, code, point, seed, offset, nodesets=None):
    """One deck at a fixed offset: the offset at the detector inputs, each pump's charge, the on-times, the operating point."""
    name = f"{point}_{f'seed{seed:02d}' if seed else 'nominal'}_{offset * 1e12:+.1f}ps"
    folder = spice.workdir(f"pfdcp_{corner.name}/{name}")
    cells = sp.netlist(seed)
    started = clock.time()
    steps = []

    def make_deck(step):
        steps.append(step)
        return sp.deck(corner, cells, code, sp.POINTS[point], offset, step, seed, nodesets=nodesets)
    log = spice.run_stepped(make_deck, STEPS, folder, "pfdcp", timeout=3600)
    t, w = sp.read_run(folder / "pfdcp.txt")
    try:
        nodes = sp.operating_point(log)
    except ValueError as error:
        raise spice.SimulationError(f"{folder}: {error}") from None

    # Pair the edges at the detector inputs, from a cleared detector
    level = corner.vdd / 2
    try:
        sp.check_cleared(t, w["up_bp"], w["dn_n"], level)
    except ValueError as error:
        raise spice.SimulationError(f"{folder}: {error}") from None
    ref_edges, div_edges = measure.phase_pairs(measure.crossings(t, w["refp"], level),
                                               measure.crossings(t, w["divp"], level))
    if len(ref_edges) != sp.CYCLES:
        raise spice.SimulationError(f"{folder}: {len(ref_edges)} edge pairs for {sp.CYCLES} cycles")
    last = slice(sp.CYCLES - sp.AVERAGED, sp.CYCLES)

    # Charge of each pump in each averaged cycle
    r1, _, c2 = decks.filter_values(cells)
    c_out = c2 * corner.cspread + sp.RING_LOAD
    bounds = sp.cycle_bounds(offset)
    charge_a = sp.net_charges(t, w["ihold_a"], w["vctrl_a"], c_out, bounds)
    charge_b = sp.net_charges(t, w["ihold_b"], w["vctrl_b"], c_out, bounds)

    # Pump pulses in each measured cycle, and the on-times of the nominal deck
    starts = ref_edges - sp.T_REF / 4
    pulses = max(np.count_nonzero((edges > start) & (edges < start + sp.T_REF / 2))
                 for start in starts[last]
                 for edges in (measure.crossings(t, w["up_bp"], level, rising=False),
                               measure.crossings(t, w["dn_n"], level)))
    up = dn = float("nan")
    if seed is None:
        up = float(np.mean(sp.pulse_widths(t, w["up_bp"], level, True, starts)[last]))
        dn = float(np.mean(sp.pulse_widths(t, w["dn_n"], level, False, starts)[last]))

    hold = sp.POINTS[point] * corner.vdd
    drift = max(np.max(np.abs(np.interp(bounds, t, w[name]) - hold)) for name in ("vctrl_a", "vctrl_b"))

    total = charge_a + charge_b
    return {"offset": float(np.mean((div_edges - ref_edges)[last])), "charge": float(np.mean(total)),
            "charge_a": float(np.mean(charge_a)), "charge_b": float(np.mean(charge_b)),
            "swing": float(np.ptp(total)), "pulses": pulses, "up": up, "dn": dn, "drift": drift,
            "r1": r1 * corner.rspread, "step": steps[-1], "seconds": clock.time() - started, "nodes": nodes}


def end_start(nodes):
    """A mid run's node voltages, less those that the window point sets."""
    kept = {name: value for name, value in nodes.items() if name not in POINT_NODES}
    if len(kept) == len(nodes) or not kept:
        raise ValueError("the mid run's operating point does not hold the controls and pump nodes")
    return kept


def search(corner, code, point, seed, first, slope=sp.SLOPE, nodes=None):
    """Zero-charge offset of one seed (None: no mismatch) at one window point; nodes: node
    voltages to start the first run from."""
    start = {}

    # Start every later run from the first run's operating point
    def evaluate(offset):
        run = run_offset(corner, code, point, seed, offset, start.get("nodes", nodes))
        start.setdefault("nodes", run["nodes"])
        return run

    root, outside, runs = sp.find_zero(evaluate, first, slope)
    offsets = [run["offset"] for run in runs]
    charge_a = np.interp(root, offsets, [run["charge_a"] for run in runs])
    charge_b = np.interp(root, offsets, [run["charge_b"] for run in runs])
    vdiff = sp.twin_difference(charge_a, charge_b, runs[0]["r1"], sp.R_TIE * corner.rspread)
    steps = sorted({run["step"] for run in runs}, reverse=True)
    say(f"{f'seed {seed}' if seed else 'nominal'} at {point}: zero-charge offset {root * 1e12:.1f} ps"
        f"{' (extrapolated)' if outside else ''}, vctrl difference {vdiff * 1e3:.2f} mV; net charge "
        + ", ".join(f"{run['charge'] * 1e15:.3f} fC at {run['offset'] * 1e12:.1f} ps" for run in runs)
        + f"; largest cycle swing {max(run['swing'] for run in runs) * 1e15:.3f} fC; "
        f"at most {max(run['pulses'] for run in runs)} UP or DN pulse a cycle; "
        f"controls within {max(run['drift'] for run in runs) * 1e3:.1f} mV of the point; "
        f"{'/'.join(f'{step * 1e12:g}' for step in steps)} ps step; "
        f"{sum(run['seconds'] for run in runs):.0f} s")
    return {"spe": root, "outside": outside, "vdiff": vdiff, "runs": runs,
            "slope": sp.local_slope(runs, root)}


def main():
    spice.give_way()  # the loop bench's runs first
    corner = spice.Corner.from_environment()
    band = LOCK_BAND[corner.process]
    code = icp_for(band, band)
    say(f"corner {corner.name}: band {band}, icp code {code}, {WORKERS} workers")
    started = clock.time()
    start_cpu = spice.simulator_cpu()

    # Nominal and every seed at mid window
    with ThreadPoolExecutor(WORKERS) as pool:
        nominal = pool.submit(search, corner, code, "mid", None, 0.0)
        mid = {seed: pool.submit(search, corner, code, "mid", seed, SEED_FIRST) for seed in SEEDS}
        nominal = nominal.result()
        results = {("mid", seed): job.result() for seed, job in mid.items()}

    # The worst seeds again at both window ends, from their zero, slope and operating point at mid.
    # From scratch, the end's operating point of seed 8 at ff -40 C with R and C at 1.2 failed
    # to converge, with the trim amplifier's tail near vdd at vhi.
    worst = sp.worst_keys({seed: results[("mid", seed)]["spe"] for seed in SEEDS}, WORST)
    say("worst seeds at mid: " + ", ".join(str(seed) for seed in worst))
    with ThreadPoolExecutor(WORKERS) as pool:
        ends = {(point, seed): pool.submit(search, corner, code, point, seed, results[("mid", seed)]["spe"],
                                           results[("mid", seed)]["slope"],
                                           end_start(results[("mid", seed)]["runs"][0]["nodes"]))
                for point in ("vlo", "vhi") for seed in worst}
        results.update({key: job.result() for key, job in ends.items()})

    # Figures
    spe = {key: r["spe"] for key, r in results.items()}
    worst_run = sp.worst_keys(spe, 1)[0]
    vdiff = {key: r["vdiff"] for key, r in results.items()}
    zero = next(run for run in nominal["runs"] if run["requested"] == 0.0)
    every = [run for r in list(results.values()) + [nominal] for run in r["runs"]]
    say(f"worst run: seed {worst_run[1]} at {worst_run[0]}; "
        f"{sum(r['outside'] for r in results.values())} zeros extrapolated; {len(every)} runs, "
        f"{spice.simulator_cpu():.0f} s of ngspice CPU time, {clock.time() - started:.0f} s")
    print(f"spe_max_ps = {abs(spe[worst_run]) * 1e12:.2f}")
    print(f"on_time_ps = {max(zero['up'], zero['dn']) * 1e12:.2f}")
    print(f"vctrl_diff_mv = {abs(vdiff[sp.worst_keys(vdiff, 1)[0]]) * 1e3:.3f}")
    print(f"on_up_ps = {zero['up'] * 1e12:.2f}")
    print(f"on_dn_ps = {zero['dn'] * 1e12:.2f}")
    print(f"spe_nominal_ps = {nominal['spe'] * 1e12:.2f}")
    for point in sp.POINTS:
        print(f"spe_{point}_max_ps = {max(abs(v) for (p, _), v in spe.items() if p == point) * 1e12:.2f}")
    print(f"icp_code = {code}")
    spice.print_cpu(start_cpu)


if __name__ == "__main__":
    main()
