"""Model bench: the blocks measured at the corner, then the phase model and the logic co-simulation."""

import json
import os
import sys
import time as clock
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import linear, noise as budget, params as parameters, strike  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from tb import cosim  # noqa: E402
from wtr import decks, loopblocks, noise as noise_runs, osctable, pumpstrike, spice  # noqa: E402
from wtr.icptab import ICPTAB, ICPTAB_UPPER, icp_for  # noqa: E402

STRIKES = spice.load_bench("pfd_strike")
STRIKE_GROUPS = ("pump", "bias")

N_RANGE = range(10, 17)
F_REF = 250e6
TEMPS = (-40.0, 25.0, 125.0)
WORKERS = int(os.environ.get("WTR_WORKERS", "3"))
COMPARATOR_OFFSET_V = 0.015
TWIN_BOUND_V = 0.020
RAMP_S = 100e-6
RAMP_NS = (10, 16)
NOISE_N = 16
# The ring is at most this much slower at the other temperatures than at the corner's own
TEMPERATURE_MARGIN = 1.5


def say(text):
    print(f"# {text}", flush=True)


class Pieces:
    """Wall time of each piece of the bench, printed as it ends."""

    def __init__(self):
        self.seconds = {}

    def run(self, name, function, *args, **kwargs):
        started = clock.time()
        result = function(*args, **kwargs)
        self.seconds[name] = clock.time() - started
        say(f"{name}: {self.seconds[name]:.1f} s")
        return result


# Band choice

def lock_bands(f_mid, f_ref=F_REF, ns=N_RANGE):
    """The code whose f at the preset level is nearest N f_ref, for each N."""
    if len(f_mid) != 16:
        raise ValueError(f"{len(f_mid)} codes of f_mid, 16 needed")
    return {n: min(range(16), key=lambda code: abs(f_mid[code] - n * f_ref)) for n in ns}


def swept_codes(bands):
    """The lock bands and their neighbours."""
    codes = set()
    for code in bands.values():
        codes |= {c for c in (code - 1, code, code + 1) if 0 <= c <= 15}
    return sorted(codes)


# Landing margin of a band step

def window_frequency(v_grid, row, v):
    return float(np.interp(v, v_grid, row))


def landing_margin(osc, window, temps=None):
    """(margin V, overlap share, temperature, code) of the least overlapping adjacent pair: the
    overlap share times the window, less both comparators' offsets and the twin bound."""
    grid = osc["v_grid"]
    low, high = window["vlo_v"], window["vhi_v"]
    width = high - low
    temps = temps or [min(osc["temps_c"]), max(osc["temps_c"])]
    worst = None
    for temp in temps:
        rows = osc["f_hz"][osc["temps_c"].index(temp)]
        for code in range(15):
            if rows[code] is None or rows[code + 1] is None:
                continue
            fast, slow = rows[code], rows[code + 1]
            span = min(window_frequency(grid, fast, high) - window_frequency(grid, fast, low),
                       window_frequency(grid, slow, high) - window_frequency(grid, slow, low))
            if not span > 0:
                raise ValueError(f"code {code} or {code + 1} at {temp:g} C does not rise across the window")
            share = (window_frequency(grid, slow, high) - window_frequency(grid, fast, low)) / span
            margin = share * width - 2 * window["comparator_offset_v"] - TWIN_BOUND_V
            if worst is None or margin < worst[0]:
                worst = (margin, share, temp, code)
    if worst is None:
        raise ValueError("no adjacent pair of measured codes at the temperature extremes")
    return worst


# Measurements

def split_codes(bands):
    """Split pairs (c + 1, c) that every temperature's steps either way from its lock bands use."""
    steps = [{c for code in table.values() for c in (code - 1, code) if 0 <= c < 15} for table in bands.values()]
    return set.intersection(*steps)


def submit_sweeps(submit, corner, folder, mids, bands, v_preset):
    """A sweep of every lock band and neighbour at each temperature."""
    splits = split_codes(bands)
    say(f"split pairs (c + 1, c) at c = {sorted(splits)}")
    for temp, table in bands.items():
        for code in swept_codes(table):
            single = code in (table[min(N_RANGE)], table[max(N_RANGE)])
            submit(("sweep", temp, code), f"sweep of code {code} at {temp:g} C", osctable.sweep,
                   corner, folder / f"sweep_{temp:g}_{code:02d}", code, temp,
                   (v_preset, mids[temp][code]), split=code in splits, single=single)


def calibration_job(corner, folder, cells, code, detector):
    """(key, name, function, arguments...) that sets the pump deck's sources to the detector's pulses."""
    wanted = pumpstrike.target(detector)
    return (("calibration",), "pump deck calibration", pumpstrike.calibrate, corner, folder / "calibration", cells,
            code, detector["lock_offset_s"], wanted, spice.Steps(pumpstrike.pfdstrike.STEPS))


def strike_jobs(corner, folder, cells, code, detector, drive):
    """(key, name, function, arguments...) of each packed run of the pump-node and bias strikes."""
    runs = pumpstrike.plan(cells)
    offset = detector["lock_offset_s"]
    wanted = pumpstrike.target(detector)
    steps = spice.Steps(pumpstrike.pfdstrike.STEPS)
    say(f"pump-node and bias strikes: {sum(len(run.strikes) for run in runs)} in {len(runs)} runs on the pump "
        f"deck at {offset * 1e12:.2f} ps, icp code {code}")
    return [(("strike", k), f"strike run {k}, {len(run.strikes)} strikes", pumpstrike.run, corner,
             folder / f"strike_{k:02d}", cells, code, offset, drive, wanted, run, steps) for k, run in enumerate(runs)]


def measure_blocks(corner, folder, pieces):
    """Every figure that the parameter file needs, from runs at this corner, and the pump-node and
    bias strikes' added charges, all in the bench's workers. A strike run that fails leaves its
    error in "strike_errors"."""
    vdd = corner.vdd
    netlist = decks.netlist("wettwinring")
    macro = (spice.ROOT / "spice" / "wettwinring.sp").read_text()

    # Levels first: the oscillator's preset level comes from them
    level = pieces.run("window and preset levels", loopblocks.levels, corner, folder / "levels")
    v_preset = level["preset_v"]
    say(f"vlo {level['vlo_v']:.4f} V, vhi {level['vhi_v']:.4f} V, preset {v_preset:.4f} V "
        f"through {level['preset_ohm']:.0f} Ohm")
    others = [temp for temp in TEMPS if temp != corner.temp]

    mids, sweeps, other, bands, struck, errors = {}, {}, {}, {}, {}, []
    pending = {}
    cells = pumpstrike.netlist()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        def submit(key, name, function, *args, **kwargs):
            pending[pool.submit(pieces.run, name, function, *args, **kwargs)] = key

        def submit_mid(temp, periods=None):
            submit(("mid", temp), f"oscillator at the preset level, {temp:g} C", osctable.mid_frequencies,
                   corner, folder / f"mid_{temp:g}", temp, v_preset, periods)

        # The corner's own temperature first: its periods size the holds at the other two
        submit_mid(corner.temp)
        submit(("load",), "ring gate load", osctable.control_load, corner, folder / "control_load", v_preset)
        submit(("settling",), "preset settling", loopblocks.preset_settling, corner, folder / "settling",
               loopblocks.r_tie(macro))

        while pending:
            done, _ = wait(list(pending), return_when=FIRST_COMPLETED)
            for future in done:
                key = pending.pop(future)

                # The strike runs start once the calibration has set the sources; a failed run
                # is kept, so the other figures still come
                if key[0] in ("calibration", "strike"):
                    try:
                        value = future.result()
                    except (spice.SimulationError, ValueError) as error:
                        errors.append(f"{' '.join(str(k) for k in key)}: {error}")
                        continue
                    if key[0] == "strike":
                        struck[key[1]] = value
                    else:
                        drive, edges = value
                        say("pump deck: pulse edges " + " ".join(f"{x * 1e12:.2f}" for x in edges)
                            + " ps at the pump gates (UP start, end, DN start, end), sources at "
                            + " ".join(f"{x * 1e12:.2f}" for x in drive) + " ps")
                        for job in strike_jobs(corner, folder / "strikes", cells, code, other[("detector",)],
                                               drive):
                            submit(*job)
                    continue

                value = future.result()
                if key[0] == "sweep":
                    sweeps[key[1:]] = value
                    continue
                if key[0] != "mid":
                    other[key] = value

                    # The pump deck needs only the detector's pulses and the pump code
                    if key[0] == "detector":
                        submit(*calibration_job(corner, folder / "strikes", cells, code, value))
                    continue
                temp = key[1]
                mids[temp] = value
                bands[temp] = lock_bands(value)
                say(f"{temp:g} C: lock bands " + ", ".join(f"N {n}: {c}" for n, c in bands[temp].items()))

                # The other temperatures and the detector follow the corner's own
                if temp == corner.temp:
                    for other_temp in others:
                        submit_mid(other_temp, [TEMPERATURE_MARGIN / f for f in value])
                    code = ICPTAB[bands[temp][max(N_RANGE)]]
                    submit(("detector",), "detector lock offset", loopblocks.detector, corner,
                           folder / "detector", code, v_preset)

                # Sweeps and pumps once every temperature's lock bands are known
                if len(mids) == len(TEMPS):
                    submit_sweeps(submit, corner, folder, mids, bands, v_preset)
                    # Both columns at every lock band and neighbour: drift can hold either
                    bands_held = {c for table in bands.values() for c in swept_codes(table)}
                    codes = sorted({column[c] for column in (ICPTAB, ICPTAB_UPPER) for c in bands_held})
                    say(f"pump codes {codes}")
                    for mode in loopblocks.PUMP_PULSE:
                        submit(("pump", mode), f"pump currents, {mode}", loopblocks.pump_mode, corner,
                               folder / f"pump_{mode}", codes, mode, v_preset)

    # Oscillator section
    grid = osctable.grid(vdd)
    f_hz = [[None] * 16 for _ in TEMPS]
    for (temp, code), result in sweeps.items():
        f_hz[TEMPS.index(temp)][code] = [float(f) for f in result["up"]]
    split_keys = sorted(split_codes(bands))
    f_split = {str(code): [[float(f) for f in sweeps[(temp, code)]["split"]] for temp in TEMPS]
               for code in split_keys}
    shares = [r["share_a"] for r in sweeps.values() if "share_a" in r]
    shifts = [r["shift_s"] for r in sweeps.values()]
    say(f"share_a {min(shares):.4f} to {max(shares):.4f} over {len(shares)} bands; cycle alignment "
        f"{min(shifts) * 1e12:.1f} to {max(shifts) * 1e12:.1f} ps")
    osc = {"temps_c": list(TEMPS), "v_grid": grid, "f_hz": f_hz, "f_split_hz": f_split,
           "share_a": float(np.mean(shares)),
           "f_mid_hz": [[float(f) for f in mids[temp]] for temp in TEMPS],
           "c_ctrl_f": other[("load",)]}

    # Pump and detector sections
    pump = loopblocks.pump_table(sorted(other[("pump", "up")]), other[("pump", "up")],
                                 other[("pump", "dn")], other[("pump", "both")])
    detector = other[("detector",)]
    say("detector offsets (ps) " + " ".join(f"{x * 1e12:.1f}" for x in detector["offsets_s"])
        + ", net charge (fC) " + " ".join(f"{q * 1e15:.3f}" for q in detector["charges_c"]))
    return {
        "osc": osc, "bands": bands, "sweeps": sweeps,
        "pfd": {key: detector[key] for key in ("on_up_s", "on_dn_s", "lock_offset_s", "up_delay_s", "dn_delay_s")},
        "pump": {key: pump[key] for key in ("i_up_a", "i_dn_a", "measured_codes", "mismatch_ab")},
        "filter": loopblocks.filter_section(corner, netlist, macro),
        "window": {"vlo_v": level["vlo_v"], "vhi_v": level["vhi_v"], "vmid_v": level["vmid_v"], "preset_v": v_preset,
                   "preset_ohm": level["preset_ohm"], "comparator_offset_v": COMPARATOR_OFFSET_V},
        "preset_settling_s": other[("settling",)],
        "struck": [hit for k in sorted(struck) for hit in struck[k]],
        "strike_errors": errors,
    }


def parameter_file(corner, measured, noise=None, generator=None):
    params = {
        "generator": generator or f"benches/model.py at {corner.name} (schematic)",
        "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp_c": corner.temp,
        "rspread": corner.rspread, "cspread": corner.cspread, "f_ref_hz": F_REF,
        "pfd": measured["pfd"], "pump": measured["pump"], "filter": measured["filter"],
        "window": measured["window"], "osc": measured["osc"]}
    if noise is not None:
        params["noise"] = noise
    return params


# Model and co-simulation

def model_runs(params, path, folder, conversions):
    """Pump strikes at every N, cold lock at every N, the temperature ramps and the conversion of
    the pump-node and bias strikes' added charges {(group, n): pairs}, in parallel workers.

    A run that raises is kept as its error, so that the other runs still give their figures.
    """
    jobs = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        for (group, n), pairs in conversions.items():
            jobs[pool.submit(strike.charge_strikes, params, pairs, n)] = ("added", group, n)
        for n in N_RANGE:
            jobs[pool.submit(cosim.cold_lock, str(path), n, str(folder / f"cold_{n}"))] = ("cold", n)
        for n in RAMP_NS:
            for start, end in ((-40.0, 125.0), (125.0, -40.0)):
                jobs[pool.submit(cosim.ramp, str(path), n, start, end, RAMP_S,
                                 str(folder / f"ramp_{n}_{start:g}_{end:g}"))] = ("ramp", n, start, end)
        for n in N_RANGE:
            jobs[pool.submit(strike.pump_strikes, params, ns=(n,), report=print)] = ("strike", n)
        results = {}
        for future, key in jobs.items():
            try:
                results[key] = future.result()
            except (RuntimeError, ValueError) as error:
                results[key] = error
            if key[0] not in ("strike", "added"):
                say(f"{' '.join(f'{k:g}' if isinstance(k, float) else str(k) for k in key)}: {results[key]}")
    return results


def main():
    spice.give_way()  # the loop bench's runs first
    corner = spice.Corner.from_environment()
    folder = spice.workdir("model")
    pieces = Pieces()
    started, start_cpu = clock.time(), spice.simulator_cpu()
    say(f"corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp:g} C, {WORKERS} workers")

    try:
        measured = measure_blocks(corner, folder, pieces)
    except (spice.SimulationError, ValueError) as error:
        print(f"model: measurement failed: {error}", file=sys.stderr)
        return 1
    measuring = clock.time() - started
    say(f"measurements: {measuring:.0f} s wall, {spice.simulator_cpu():.0f} s of simulator CPU")

    # Noise section at the lock point of N = 16, from its own runs
    plain = parameter_file(corner, measured)
    parameters.check(plain)
    band = linear.band_for(plain, NOISE_N)
    vctrl = Oscillator(plain).lock_control(NOISE_N * F_REF, band, band, corner.temp)
    if vctrl is None:
        print(f"model: band {band} does not reach N = {NOISE_N} on the control grid", file=sys.stderr)
        return 1
    on_time = 0.5 * (plain["pfd"]["on_up_s"] + plain["pfd"]["on_dn_s"])
    try:
        noise = pieces.run("noise", noise_runs.measure, corner, folder / "noise", band, float(vctrl),
                           icp_for(band, band, upper=vctrl > plain["window"]["vmid_v"]), on_time, WORKERS)
    except (spice.SimulationError, ValueError) as error:
        print(f"model: noise measurement failed: {error}", file=sys.stderr)
        return 1

    # Parameter file, checked as the model loads it
    path = folder / "params.json"
    parameters.dump(parameter_file(corner, measured, noise), path)
    params = parameters.load(path)
    say(f"parameter file {path}")

    # Figures of the measurements
    print(f"lock_offset_ps = {params['pfd']['lock_offset_s'] * 1e12:.2f}")
    print(f"on_up_ps = {params['pfd']['on_up_s'] * 1e12:.2f}")
    print(f"on_dn_ps = {params['pfd']['on_dn_s'] * 1e12:.2f}")
    print(f"share_a = {params['osc']['share_a']:.4f}")
    print(f"c_ctrl_ff = {params['osc']['c_ctrl_f'] * 1e15:.2f}")
    print(f"preset_ohm = {params['window']['preset_ohm']:.0f}")
    print(f"preset_settle_ns = {measured['preset_settling_s'] * 1e9:.1f}")
    margin, share, temp, code = landing_margin(params["osc"], params["window"])
    say(f"least overlap {100 * share:.1f} % between codes {code} and {code + 1} at {temp:g} C")
    print(f"landing_margin_mv = {margin * 1e3:.2f}")

    # Loop dynamics at the cold-lock point of every N, then over the whole window
    for row in pieces.run("linear analysis", linear.sweep, params):
        say(f"N {row['n']}: band {row['band']}, icp {row['icp_code']}, vctrl {row['vctrl_v']:.4f} V, "
            f"bandwidth {row['bw_hz'] / 1e6:.2f} MHz, margin {row['pm_deg']:.1f} deg")
    rows = pieces.run("linear analysis over the window", linear.window_sweep, params)
    worst = linear.worst(rows)
    say(f"window: {len(rows)} lock points (band pairs, controls from vlo to vhi, -40 to 125 C, N 10 to 16)")
    for name, row in worst["rows"].items():
        say(f"{name}: {row['bw_hz'] / 1e6:.2f} MHz, {row['pm_deg']:.1f} deg at {linear.where(row)}")
    print(f"bw_min_mhz = {worst['bw_min_mhz']:.3f}")
    print(f"bw_max_mhz = {worst['bw_max_mhz']:.3f}")
    print(f"pm_min_deg = {worst['pm_min_deg']:.2f}")

    # Jitter estimate
    jitter = pieces.run("jitter budget", budget.budget, params)
    say("jitter by source (ps): " + ", ".join(f"{k} {v:.3f}" for k, v in jitter["by_source_ps"].items())
        + f"; {jitter['label']}")
    print(f"jitter_rms_ps = {jitter['jitter_rms_ps']:.3f}")

    # Pump strikes, cold lock and temperature ramps with the logic, and the pump-node and bias
    # strikes' added charges into output phase; a strike run that failed leaves both rows unmeasured
    struck = measured["struck"]
    conversions = {}
    if not measured["strike_errors"]:
        STRIKES.report_struck(struck)
        try:
            conversions = STRIKES.conversions(struck, STRIKE_GROUPS)
        except ValueError as error:
            measured["strike_errors"].append(str(error))
    for error in measured["strike_errors"]:
        print(f"model: pump deck {error}", file=sys.stderr)
    results = pieces.run("strikes and co-simulation", model_runs, params, path, folder, conversions)
    # A loop that never locks is a result: its figure is left out and its row fails unmeasured
    failed = {key: value for key, value in results.items() if isinstance(value, Exception)}
    for key, error in failed.items():
        print(f"model: {' '.join(str(k) for k in key)} failed: {error}", file=sys.stderr)
    crashed = [key for key, error in failed.items() if key[0] == "added" or not str(error).startswith("no lock")]
    if not any(key[0] == "strike" for key in failed):
        strikes = [results[("strike", n)] for n in N_RANGE]
        print(f"pump_strike_ps = {max(s['pump_strike_ps'] for s in strikes):.2f}")
        print(f"pump_strike_residual_ps = {max(s['pump_strike_residual_ps'] for s in strikes):.3g}")
    if not any(key[0] == "cold" for key in failed):
        cold = max((results[("cold", n)], n) for n in N_RANGE)
        say(f"slowest cold lock at N {cold[1]}")
        print(f"cold_lock_us = {cold[0] * 1e6:.3f}")
    if not any(key[0] == "ramp" for key in failed):
        print(f"ramp_slips = {sum(results[key]['slips'] for key in results if key[0] == 'ramp')}")
    if conversions and not any(key[0] == "added" for key in failed):
        STRIKES.print_figures(struck, {key[1:]: value for key, value in results.items() if key[0] == "added"},
                              STRIKE_GROUPS)

    say(f"whole bench: {clock.time() - started:.0f} s wall")
    # The co-simulation workers have ended by now, so their CPU time is in the figure too
    spice.print_cpu(start_cpu)
    return 1 if crashed or measured["strike_errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
