"""Static phase error over mismatch seeds"""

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
WORKERS = 4
STEPS = (6e-12, 4e-12, 2.5e-12)

# First offsets of each search: the nominal one includes zero for the on-time
NOMINAL_SECOND = 30e-12
SPAN = 20e-12
SEED_FIRST = (10e-12, 30e-12)

# Lock bands for 4.0 GHz by process, as the loop bench finds them
LOCK_BAND = {"tt": 2, "ss": 0, "ff": 7}


def say(text):
    print(f"# {text}", flush=True)


def run_offset(corner, code, point, seed, offset):
    """One deck at a fixed offset: the offset at the detector inputs, each pump's charge, the on-times."""
    name = f"{point}_{f'seed{seed:02d}' if seed else 'nominal'}_{offset * 1e12:+.1f}ps"
    folder = spice.workdir(f"pfdcp_{corner.name}/{name}")
    cells = sp.netlist(seed)
    started = clock.time()
    spice.run_stepped(lambda step: sp.deck(corner, cells, code, sp.POINTS[point], offset, step, seed),
                      STEPS, folder, "pfdcp", timeout=3600)
    t, w = sp.read_run(folder / "pfdcp.txt")

    # Pair the edges at the detector inputs
    level = corner.vdd / 2
    ref_edges, div_edges = measure.phase_pairs(measure.crossings(t, w["refp"], level),
                                               measure.crossings(t, w["divp"], level))
    if len(ref_edges) != sp.CYCLES:
        raise spice.SimulationError(f"{folder}: {len(ref_edges)} edge pairs for {sp.CYCLES} cycles")
    last = slice(sp.CYCLES - sp.AVERAGED, sp.CYCLES)

    # Charge of each pump in each cycle
    r1, _, c2 = decks.filter_values(cells)
    c_out = c2 * corner.cspread + sp.RING_LOAD
    bounds = sp.cycle_bounds()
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
    return {"offset": float(np.mean((div_edges - ref_edges)[last])), "charge": float(np.mean(total[last])),
            "charge_a": float(np.mean(charge_a[last])), "charge_b": float(np.mean(charge_b[last])),
            "swing": float(np.ptp(total[last])), "pulses": pulses, "up": up, "dn": dn, "drift": drift,
            "r1": r1 * corner.rspread, "seconds": clock.time() - started}


def search(corner, code, point, seed, first, second):
    """Zero-charge offset of one seed (None: no mismatch) at one window point."""
    root, outside, runs = sp.find_zero(lambda offset: run_offset(corner, code, point, seed, offset), first, second)
    offsets = [run["offset"] for run in runs]
    charge_a = np.interp(root, offsets, [run["charge_a"] for run in runs])
    charge_b = np.interp(root, offsets, [run["charge_b"] for run in runs])
    vdiff = sp.twin_difference(charge_a, charge_b, runs[0]["r1"], sp.R_TIE * corner.rspread)
    say(f"{f'seed {seed}' if seed else 'nominal'} at {point}: zero-charge offset {root * 1e12:.1f} ps"
        f"{' (extrapolated)' if outside else ''}, vctrl difference {vdiff * 1e3:.2f} mV; net charge "
        + ", ".join(f"{run['charge'] * 1e15:.3f} fC at {run['offset'] * 1e12:.1f} ps" for run in runs)
        + f"; largest cycle swing {max(run['swing'] for run in runs) * 1e15:.3f} fC; "
        f"at most {max(run['pulses'] for run in runs)} UP or DN pulse a cycle; "
        f"controls within {max(run['drift'] for run in runs) * 1e3:.1f} mV of the point; "
        f"{sum(run['seconds'] for run in runs):.0f} s")
    return {"spe": root, "outside": outside, "vdiff": vdiff, "runs": runs}


def main():
    corner = spice.Corner.from_environment()
    band = LOCK_BAND[corner.process]
    code = icp_for(band, band)
    say(f"corner {corner.name}: band {band}, icp code {code}, {WORKERS} workers")
    started = clock.time()

    # Nominal and every seed at mid window
    with ThreadPoolExecutor(WORKERS) as pool:
        nominal = pool.submit(search, corner, code, "mid", None, 0.0, NOMINAL_SECOND)
        mid = {seed: pool.submit(search, corner, code, "mid", seed, *SEED_FIRST) for seed in SEEDS}
        nominal = nominal.result()
        results = {("mid", seed): job.result() for seed, job in mid.items()}

    # The worst seeds again at both window ends, starting either side of their zero at mid
    worst = sp.worst_keys({seed: results[("mid", seed)]["spe"] for seed in SEEDS}, WORST)
    say("worst seeds at mid: " + ", ".join(str(seed) for seed in worst))
    with ThreadPoolExecutor(WORKERS) as pool:
        ends = {(point, seed): pool.submit(search, corner, code, point, seed,
                                           results[("mid", seed)]["spe"] - SPAN / 2,
                                           results[("mid", seed)]["spe"] + SPAN / 2)
                for point in ("vlo", "vhi") for seed in worst}
        results.update({key: job.result() for key, job in ends.items()})

    # Figures
    spe = {key: r["spe"] for key, r in results.items()}
    worst_run = sp.worst_keys(spe, 1)[0]
    vdiff = {key: r["vdiff"] for key, r in results.items()}
    zero = next(run for run in nominal["runs"] if run["requested"] == 0.0)
    runs = sum(len(r["runs"]) for r in results.values()) + len(nominal["runs"])
    say(f"worst run: seed {worst_run[1]} at {worst_run[0]}; "
        f"{sum(r['outside'] for r in results.values())} zeros extrapolated; {runs} runs, {clock.time() - started:.0f} s")
    print(f"spe_max_ps = {abs(spe[worst_run]) * 1e12:.2f}")
    print(f"on_time_ps = {max(zero['up'], zero['dn']) * 1e12:.2f}")
    print(f"vctrl_diff_mv = {abs(vdiff[sp.worst_keys(vdiff, 1)[0]]) * 1e3:.3f}")
    print(f"on_up_ps = {zero['up'] * 1e12:.2f}")
    print(f"on_dn_ps = {zero['dn'] * 1e12:.2f}")
    print(f"spe_nominal_ps = {nominal['spe'] * 1e12:.2f}")
    for point in sp.POINTS:
        print(f"spe_{point}_max_ps = {max(abs(v) for (p, _), v in spe.items() if p == point) * 1e12:.2f}")
    print(f"icp_code = {code}")


if __name__ == "__main__":
    main()
