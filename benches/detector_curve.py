"""Detector gain against phase offset"""

import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wtr import loopblocks, measure, spice  # noqa: E402
from wtr.icptab import icp_for  # noqa: E402

# Source offsets of the divider behind the reference
OFFSETS = (-100e-12, -60e-12, -30e-12, -10e-12, 0.0, 10e-12, 30e-12, 60e-12, 100e-12)
WORKERS = 2

# Lock band for 4.0 GHz and its control there, from the model bench's tables
LOCK_BAND = {"tt": 2, "ss": 0, "ff": 7}
CONTROL_V = {"tt": 0.327, "ss": 0.323, "ff": 0.364}

# A warm-up cycle, then two cycles that must give the same charge within REPEAT. The first cycle
# after the detector is enabled is left out of the comparison, since the detector's own pulses
# are then 2 to 3 ps shorter. Every segment's slope must lie within SHARE of the DC current.
CYCLES = 3
SHARE = (0.75, 1.25)
REPEAT = 0.1e-15


def say(text):
    print(f"# {text}", flush=True)


# Measurements

def segment_shares(offsets, charges, current):
    """Midpoints, slopes (C/s) and slopes as a share of `current` for each pair of neighbouring runs."""
    current = measure._number(current, "current", positive=True)
    x, q, _ = measure.charge_curve(offsets, charges)
    slopes = np.diff(q) / np.diff(x)
    return 0.5 * (x[1:] + x[:-1]), slopes, slopes / current


def largest_departure(shares):
    """The largest abs(share - 1), and the share that gives it."""
    s = measure._array(shares, "shares")
    k = int(np.argmax(np.abs(s - 1)))
    return float(abs(s[k] - 1)), float(s[k])


def dc_current(up, dn):
    """Mean of the UP and DN currents of both pumps (A), from {code: (pump a, pump b)} of one code,
    UP positive into the output and DN negative."""
    if len(up) != 1 or set(up) != set(dn):
        raise ValueError(f"one code wanted in both runs, got {sorted(up)} and {sorted(dn)}")
    code = next(iter(up))
    i_up = measure._array(up[code], "UP currents")
    i_dn = -measure._array(dn[code], "DN currents")
    if i_up.size != 2 or i_dn.size != 2:
        raise ValueError("two pumps wanted")
    if not (np.all(i_up > 0) and np.all(i_dn > 0)):
        raise ValueError(f"UP {i_up} A and DN {-i_dn} A: both must flow, DN out of the output")
    return float(0.5 * (i_up.sum() + i_dn.sum())), float(i_up.sum()), float(i_dn.sum())


def cycle_charges(folder, level, cycles=CYCLES):
    """Net charge of both pumps in each whole cycle of a detector run, from its data file."""
    t, w = spice.read_wrdata(Path(folder) / "detector.txt", ["refp", "divp", "up_bp", "dn_n", "i_a", "i_b"])
    ref = measure.crossings(t, w["refp"], level)
    if ref.size != cycles:
        raise spice.SimulationError(f"{folder}: {ref.size} reference edges, {cycles} wanted")
    bounds = np.append(ref - loopblocks.T_REF / 4, t[-1])
    try:
        return measure.cycle_charge(t, w["i_a"] + w["i_b"], bounds)
    except ValueError as error:
        raise spice.SimulationError(f"{folder}: {error}") from None


def offset_tag(offset):
    """A figure name's form of an offset: m060ps for -60 ps, p000ps for zero."""
    ps = round(measure._number(offset, "offset") * 1e12)
    return f"{'m' if ps < 0 else 'p'}{abs(ps):03d}ps"


# Runs

def run_offset(corner, code, v_out, source):
    folder = spice.workdir(f"detector_curve_{corner.name}/offset_{source * 1e12:+04.0f}ps")
    started = clock.time()
    offset, charge, on_up, on_dn, _, _ = loopblocks.detector_cycle(corner, folder, code, v_out, source, CYCLES)
    before, last = cycle_charges(folder, corner.vdd / 2)[[-2, -1]]
    if abs(last - charge) > 1e-18:
        raise spice.SimulationError(f"{folder}: last cycle read {last:.4g} C here, {charge:.4g} C by the detector")
    say(f"source {source * 1e12:+.0f} ps: {offset * 1e12:+.1f} ps at the detector, {charge * 1e15:+.3f} fC "
        f"(cycle before {before * 1e15:+.3f} fC), UP {on_up * 1e12:.1f} ps, DN {on_dn * 1e12:.1f} ps, "
        f"{clock.time() - started:.0f} s")
    return {"offset": offset, "charge": charge, "before": before}


def main():
    corner = spice.Corner.from_environment()
    short = corner.process
    band = LOCK_BAND[short]
    code = icp_for(band, band)
    v_out = CONTROL_V[short]
    say(f"corner {corner.name}: band {band}, icp code {code}, outputs held at {v_out} V, {WORKERS} workers")
    started = clock.time()
    start_cpu = spice.simulator_cpu()

    # DC currents of both pumps into the held outputs
    folder = spice.workdir(f"detector_curve_{corner.name}/dc")
    up = loopblocks.pump_mode(corner, folder, [code], "up", v_out)
    dn = loopblocks.pump_mode(corner, folder, [code], "dn", v_out)
    current, i_up, i_dn = dc_current(up, dn)
    say(f"DC: UP {i_up * 1e6:.2f} uA, DN {i_dn * 1e6:.2f} uA for both pumps")

    # One detector run at each offset
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda source: run_offset(corner, code, v_out, source), OFFSETS))

    # Figures
    offsets = [run["offset"] for run in runs]
    charges = [run["charge"] for run in runs]
    middle, slopes, shares = segment_shares(offsets, charges, current)
    for x, slope, share in zip(middle, slopes, shares):
        say(f"segment about {x * 1e12:+.1f} ps: {slope * 1e3:.4f} fC/ps, {share:.3f} of DC")
    departure, worst = largest_departure(shares)
    repeat = max(abs(run["charge"] - run["before"]) for run in runs)
    met = SHARE[0] <= min(shares) and max(shares) <= SHARE[1] and repeat <= REPEAT
    say(f"{'within' if met else 'NOT within'} {SHARE[0]} to {SHARE[1]} of DC and {REPEAT * 1e15:.1f} fC "
        f"from cycle to cycle; {clock.time() - started:.0f} s")
    print(f"detector_dc_ua = {current * 1e6:.3f}")
    for source, run in zip(OFFSETS, runs):
        print(f"detector_q_{offset_tag(source)}_fc = {run['charge'] * 1e15:.4f}")
    print(f"detector_share_min = {min(shares):.4f}")
    print(f"detector_share_max = {max(shares):.4f}")
    print(f"detector_departure_pct = {100 * departure:.2f}")
    print(f"detector_repeat_fc = {repeat * 1e15:.4f}")
    print(f"icp_code = {code}")
    spice.print_cpu(start_cpu)


if __name__ == "__main__":
    main()
