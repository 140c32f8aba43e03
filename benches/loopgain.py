"""Loop gain at the N = 16 lock point"""

import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import linear  # noqa: E402
from wtr import decks, loopblocks, osctable, spice  # noqa: E402
from wtr.icptab import ICPTAB, ICPTAB_UPPER  # noqa: E402

MODEL = spice.load_bench("model")
N = 16
WORKERS = int(os.environ.get("WTR_WORKERS", "2"))


def say(text):
    print(f"# {text}", flush=True)


def loop_section(corner, preset_v, f_mid, band, sweep, c_ctrl, pump, loop_filter, vmid_v):
    """The parts of a parameter file that the model's linear analysis reads, from this bench's runs.

    Only the corner's own temperature is measured, so its rows stand at every tabled temperature.
    Every code but the lock band is known by its frequency at the preset level alone.
    """
    if len(f_mid) != 16:
        raise ValueError(f"{len(f_mid)} codes of f_mid, 16 needed")
    grid = osctable.grid(corner.vdd)
    row = [float(f) for f in sweep["up"]]
    if len(row) != len(grid):
        raise ValueError(f"the sweep of band {band} holds {len(row)} points for a grid of {len(grid)}")
    share = sweep.get("share_a")
    if share is None or not 0 < share < 1:
        raise ValueError(f"the sweep of band {band} gives vctrl_a's share of the gain as {share!r}")
    rows = [row if code == band else None for code in range(16)]
    temps = list(MODEL.TEMPS)
    return {
        "temp_c": corner.temp, "f_ref_hz": MODEL.F_REF,
        "window": {"preset_v": preset_v, "vmid_v": vmid_v},
        "pump": {key: pump[key] for key in ("i_up_a", "i_dn_a")},
        "filter": loop_filter,
        "osc": {"temps_c": temps, "v_grid": grid, "f_hz": [rows] * len(temps), "f_split_hz": {},
                "share_a": float(share), "f_mid_hz": [[float(f) for f in f_mid]] * len(temps),
                "c_ctrl_f": c_ctrl},
    }


def analyse(loop, band):
    """The model's loop at N, which must sit on the band that was swept."""
    row = linear.loop_at(loop, N)
    if row["band"] != band:
        raise ValueError(f"the analysis takes band {row['band']} for N = {N}, the bench swept band {band}")
    return row


def pump_section(corner, folder, codes, v_out):
    """One pump's UP and DN at both columns' codes, scaled to every code as the model bench does."""
    codes = sorted(set(codes))
    runs = {mode: loopblocks.pump_mode(corner, folder / f"pump_{mode}", codes, mode, v_out)
            for mode in loopblocks.PUMP_PULSE}
    return loopblocks.pump_table(codes, runs["up"], runs["dn"], runs["both"])


def measure(corner, folder):
    """Levels, the lock band and its sweep, the ring's gate load, the pump at the band's code and the filter."""
    level = loopblocks.levels(corner, folder / "levels")
    preset = level["preset_v"]
    say(f"preset {preset:.4f} V")

    with ThreadPoolExecutor(WORKERS) as pool:
        # Find the lock band from every code at the preset level
        mids = pool.submit(osctable.mid_frequencies, corner, folder / "mid", corner.temp, preset)
        load = pool.submit(osctable.control_load, corner, folder / "control_load", preset)
        f_mid = mids.result()
        band = MODEL.lock_bands(f_mid, ns=(N,))[N]
        codes = [ICPTAB[band], ICPTAB_UPPER[band]]
        say(f"N {N}: band {band} ({f_mid[band] / 1e9:.4f} GHz at the preset level), icp codes {codes}")

        # Sweep that band and measure the pump at its code
        sweep = pool.submit(osctable.sweep, corner, folder / f"sweep_{band:02d}", band, corner.temp,
                            (preset, f_mid[band]), split=False, single=True)
        pump = pool.submit(pump_section, corner, folder, codes, preset)
        measured = {"f_mid": f_mid, "band": band, "sweep": sweep.result(), "c_ctrl": load.result(),
                    "pump": pump.result()}

    # Read the filter from the netlist
    macro = (spice.ROOT / "spice" / "wettwinring.sp").read_text()
    loop_filter = loopblocks.filter_section(corner, decks.netlist("wettwinring"), macro)
    measured["vmid_v"] = level["vmid_v"]
    return preset, measured, loop_filter


def main():
    spice.give_way()  # the loop bench's runs first
    corner = spice.Corner.from_environment()
    folder = spice.workdir("loopgain")
    started, start_cpu = clock.time(), spice.simulator_cpu()
    say(f"corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp:g} C, {WORKERS} workers")

    try:
        preset, measured, loop_filter = measure(corner, folder)
        loop = loop_section(corner, preset, measured["f_mid"], measured["band"], measured["sweep"],
                            measured["c_ctrl"], measured["pump"], loop_filter, measured["vmid_v"])
        row = analyse(loop, measured["band"])
    except (spice.SimulationError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    say(f"filter R1 {loop_filter['r1_ohm']:.0f} Ohm, C1 {loop_filter['c1_f'] * 1e12:.3f} pF, "
        f"C2 {loop_filter['c2_f'] * 1e12:.3f} pF; {clock.time() - started:.0f} s wall")
    print(f"band = {row['band']}")
    print(f"icp_code = {row['icp_code']}")
    print(f"icp_ua = {row['icp_a'] * 1e6:.3f}")
    print(f"vctrl_v = {row['vctrl_v']:.4f}")
    print(f"kvco_ghz_per_v = {(row['kvco_a_hz_per_v'] + row['kvco_b_hz_per_v']) / 1e9:.4f}")
    print(f"share_a = {loop['osc']['share_a']:.4f}")
    print(f"c_ctrl_ff = {loop['osc']['c_ctrl_f'] * 1e15:.2f}")
    print(f"crossover_mhz = {row['crossover_hz'] / 1e6:.3f}")
    print(f"bw_mhz = {row['bw_hz'] / 1e6:.3f}")
    print(f"pm_deg = {row['pm_deg']:.2f}")
    spice.print_cpu(start_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
