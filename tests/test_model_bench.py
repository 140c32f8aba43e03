"""Known answers for the model bench's measurements, and inputs that must fail."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wtr import loopblocks, osctable, spice

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# Synthetic oscillator: frequency rising linearly in time with the control

def chirp(f0=3e9, rate=0.2e9 / 1e-9, v0=0.2, dv_dt=0.05 / 1e-9, stop=4e-9, points=40001):
    """Edges of an oscillator whose frequency is f0 + rate t, and a control v0 + dv_dt t."""
    t = np.linspace(0, stop, points)
    phase = f0 * t + 0.5 * rate * t ** 2
    cycles = np.arange(1, int(phase[-1]))
    # solve f0 t + rate t^2 / 2 = k for t
    edges = (-f0 + np.sqrt(f0 ** 2 + 2 * rate * cycles)) / rate
    return t, v0 + dv_dt * t, edges


def test_cycle_points_of_a_chirp():
    t, v, edges = chirp()
    average, f = osctable.cycle_points(t, v, edges)
    middle = 0.5 * (edges[:-1] + edges[1:])
    # a linear chirp's cycle frequency is its value at the cycle's middle, to second order
    np.testing.assert_allclose(f, 3e9 + 0.2e9 / 1e-9 * middle, rtol=2e-5)
    np.testing.assert_allclose(average, 0.2 + 0.05 / 1e-9 * middle, rtol=1e-9)


def test_cycle_points_move_back_by_the_delay():
    t, v, edges = chirp()
    delay = 50e-12
    average, _ = osctable.cycle_points(t, v, edges + delay, delay)
    direct, _ = osctable.cycle_points(t, v, edges)
    np.testing.assert_allclose(average, direct[:average.size], rtol=1e-9)
    shifted, _ = osctable.cycle_points(t, v, edges + delay)
    assert np.all(shifted > average[:shifted.size] + 0.05 / 1e-9 * delay * 0.99)


def test_cycle_points_reject_bad_input():
    t, v, edges = chirp()
    with pytest.raises(ValueError):
        osctable.cycle_points(t, v[:-1], edges)
    with pytest.raises(ValueError):
        osctable.cycle_points(t, v, edges[::-1])
    with pytest.raises(ValueError):
        osctable.cycle_points(t, v, [t[-1] + 1e-9, t[-1] + 2e-9])


def test_resample_returns_a_known_curve():
    rng = np.random.default_rng(1)
    v = np.sort(rng.uniform(0.20, 0.50, 30))
    v[0], v[-1] = 0.20, 0.50
    f = 2e9 + 6e9 * v - 3e9 * v ** 2
    grid = np.linspace(0.21, 0.49, 17)
    np.testing.assert_allclose(osctable.resample(v, f, grid), 2e9 + 6e9 * grid - 3e9 * grid ** 2, rtol=1e-9)
    # twice the frequency gives twice the table
    np.testing.assert_allclose(osctable.resample(v, 2 * f, grid), 2 * osctable.resample(v, f, grid), rtol=1e-12)


def test_resample_does_not_reach_past_its_cycles():
    v = np.linspace(0.25, 0.45, 20)
    with pytest.raises(ValueError):
        osctable.resample(v, 1e9 * v, [0.20, 0.30])
    with pytest.raises(ValueError):
        osctable.resample(v, 1e9 * v[:-1], [0.30])
    with pytest.raises(ValueError):
        osctable.resample(v[:5], 1e9 * v[:5], [0.30])


def test_single_gain_takes_out_the_other_control():
    rng = np.random.default_rng(2)
    centre, ka, kb = 0.35, 2.6e9, 3.0e9
    va = centre + np.linspace(-0.05, 0.05, 12)
    vb = centre + 0.002 * rng.standard_normal(12)
    f = 4e9 + ka * (va - centre) + kb * (vb - centre) + 5e9 * (va - centre) ** 2
    assert osctable.single_gain(va, vb, f, centre, ka + kb) == pytest.approx(ka, rel=1e-9)
    # the same cycles read as control b moving alone give b's gain
    g = 4e9 + kb * (va - centre) + ka * (vb - centre) + 5e9 * (va - centre) ** 2
    assert osctable.single_gain(va, vb, g, centre, ka + kb) == pytest.approx(kb, rel=1e-9)
    with pytest.raises(ValueError):
        osctable.single_gain(va[:3], vb[:3], f[:3], centre, ka + kb)


def test_derivative_of_a_quadratic():
    v = np.linspace(0.2, 0.5, 25)
    f = 1e9 + 8e9 * v - 4e9 * v ** 2
    assert osctable.derivative(v, f, 0.35) == pytest.approx(8e9 - 8e9 * 0.35, rel=1e-9)


def test_aligned_finds_a_known_lag():
    # the ring responds to the control 30 ps late: the cycles must be moved back by that
    lag = 30e-12
    t = np.linspace(0, 6e-9, 60001)
    v = 0.2 + 0.05e9 * t
    f_of_v = lambda x: 1e9 + 8e9 * x  # noqa: E731
    phase = np.cumsum(f_of_v(0.2 + 0.05e9 * np.clip(t - lag, 0, None))) * (t[1] - t[0])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, t)
    anchor_v = 0.3
    shift = osctable.aligned(t, v, edges, 40e-12, anchor_v, f_of_v(anchor_v))
    assert shift == pytest.approx(lag, abs=1e-12)
    with pytest.raises(ValueError):
        osctable.aligned(t, v, edges, 40e-12, anchor_v, 2 * f_of_v(anchor_v))


def test_buffer_delay_of_an_inverting_buffer():
    period, delay = 250e-12, 40e-12
    t = np.linspace(0, 3e-9, 30001)
    ring = 0.7 * (np.sin(2 * np.pi * t / period) > 0)
    out_edges = np.arange(1, 12) * period - period / 2 + delay
    assert osctable.buffer_delay(t, ring, out_edges, 0.35) == pytest.approx(delay, abs=2e-13)
    out_edges = np.arange(1, 12) * period + delay
    assert osctable.buffer_delay(t, ring, out_edges, 0.35) == pytest.approx(delay, abs=2e-13)


def test_sweep_plan_and_the_band_steps():
    va, vb, bits_a, bits_b, segments, stop = osctable.sweep_plan(0.7, 3, 0.25e-9, split=True, single=True)
    assert [name for name, *_ in segments] == ["up", "split", "single_a"]
    assert bits_a == [(0.0, 3), (pytest.approx(segments[0][2]), 4), (pytest.approx(segments[1][2]), 3)]
    assert bits_b == [(0.0, 3)]
    times = [t for t, _ in va]
    assert times == sorted(times) and stop > times[-1]
    # 3 to 4 and 4 to 3 both open a switch, so each segment waits for the floating nodes
    assert segments[1][1] == pytest.approx(segments[0][2] + osctable.FLOAT_SETTLE)
    assert va[4][0] - va[3][0] == pytest.approx(osctable.TURN + osctable.FLOAT_SETTLE)
    assert segments[2][1] == pytest.approx(segments[1][2] + osctable.FLOAT_SETTLE + osctable.TURN)
    # 4 to 5 opens none, 5 to 4 opens one
    _, _, _, _, segments, _ = osctable.sweep_plan(0.7, 4, 0.25e-9, split=True, single=True)
    assert segments[1][1] == pytest.approx(segments[0][2])
    assert segments[2][1] == pytest.approx(segments[1][2] + osctable.FLOAT_SETTLE + osctable.TURN)
    _, _, bits_a, _, segments, _ = osctable.sweep_plan(0.7, 15, 0.25e-9, split=True)
    assert [name for name, *_ in segments] == ["up"] and bits_a == [(0.0, 15)]


def test_source_leads_the_node_by_the_time_constant():
    node = [(0.0, 0.2), (1e-9, 0.2), (5e-9, 0.5)]
    points = [float(x) for x in osctable.source_points(node).split()]
    pairs = list(zip(points[::2], points[1::2]))
    lead = osctable.CONTROL_TAU * 0.3 / 4e-9
    assert pairs[-2] == (pytest.approx(5e-9), pytest.approx(0.5 + lead))
    assert pairs[-1][1] == pytest.approx(0.5)


def test_gray_order_and_opening_switches():
    codes = osctable.gray_order()
    assert sorted(codes) == list(range(16))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes[:-1], codes[1:]))
    assert osctable.opens(3, 4) and not osctable.opens(4, 5) and not osctable.opens(0, 15)
    holds = osctable.mid_holds([0, 1, 3, 2], osctable.generous_periods())
    assert holds[3] - holds[2] == pytest.approx(osctable.FLOAT_SETTLE - 0.045e-9 * 3.2)


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        osctable._read(tmp_path, "sweep.txt", 0.7)
    (tmp_path / "detector.txt").write_text("1 2 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "detector.txt", ["refp", "divp"])


# Detector: zero of the net charge

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1], [1, 2, 0]])
def test_zero_offset_of_a_linear_charge_in_any_order(order):
    offsets = np.array([-10e-12, 30e-12, 70e-12])
    charges = 0.04e-15 / 1e-12 * (offsets - 17e-12)
    on_up = 100e-12 + offsets
    assert loopblocks.zero_offset(offsets[order], charges[order]) == pytest.approx(17e-12, abs=1e-16)
    assert loopblocks.at_offset(offsets[order], charges[order], on_up[order], 17e-12) == \
        pytest.approx(117e-12, abs=1e-16)


def test_zero_offset_uses_the_bracketing_pair():
    offsets = np.array([-10e-12, 30e-12, 70e-12])
    charges = np.array([-2.0, -0.4, 1.2]) * 1e-15
    assert loopblocks.zero_offset(offsets, charges) == pytest.approx(30e-12 + 0.4 / 1.6 * 40e-12)


@pytest.mark.parametrize("charges", [
    [2.0, 0.4, -1.2],          # falling: the pumps' sign is swapped
    [0.2, 0.4, 1.2],           # never negative: the offsets miss the lock point
    [-2.0, 0.4, -1.2]])
def test_zero_offset_fails_on_a_wrong_sign_or_a_miss(charges):
    with pytest.raises(ValueError):
        loopblocks.zero_offset([-10e-12, 30e-12, 70e-12], np.array(charges) * 1e-15)


def test_zero_offset_rejects_garbled_input():
    with pytest.raises(ValueError):
        loopblocks.zero_offset([0.0], [1.0])
    with pytest.raises(ValueError):
        loopblocks.zero_offset([0.0, 1e-11], [1.0])
    with pytest.raises(ValueError):
        loopblocks.zero_offset([0.0, np.nan], [-1.0, 1.0])


def test_pulse_width_low_and_high():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t > 1e-9) & (t < 1.1e-9), 0.15, 0.7)
    assert loopblocks.pulse_width(t, v, 0, 4e-9, high=False) == pytest.approx(100e-12, abs=2e-12)
    with pytest.raises(ValueError):
        loopblocks.pulse_width(t, v, 0, 4e-9, high=True)


# Pumps, preset and filter

def test_pump_table_scales_from_the_nearest_code():
    up = {3: (25e-6, 25.5e-6), 7: (50e-6, 50e-6)}
    dn = {3: (-26e-6, -26e-6), 7: (-49e-6, -49e-6)}
    both = {3: (-1.0e-6, -1.2e-6), 7: (1.0e-6, 1.0e-6)}
    table = loopblocks.pump_table([7, 3], up, dn, both)
    assert table["measured_codes"] == [3, 7]
    assert table["i_up_a"][3] == 25e-6 and table["i_dn_a"][7] == 49e-6
    assert table["i_up_a"][0] == pytest.approx(25e-6 / 4)
    assert table["i_up_a"][5] == pytest.approx(25e-6 * 6 / 4)
    assert table["i_up_a"][6] == pytest.approx(50e-6 * 7 / 8)
    assert table["i_dn_a"][15] == pytest.approx(49e-6 * 2)
    assert table["mismatch_ab"] == pytest.approx(0.5 * (0.2e-6 / 25.5e-6 + 0))
    with pytest.raises(ValueError):
        loopblocks.pump_table([3], {3: (25e-6, 25e-6)}, {3: (26e-6, 26e-6)}, both)
    with pytest.raises(ValueError):
        loopblocks.pump_table([], up, dn, both)


def test_preset_level_and_resistance():
    level, ohms = 0.35, 1500.0
    low, high = 0.343, 0.357
    # current into the holding source: (level - v) / R
    currents = lambda v: ((level - v) / ohms, (level - v) / (2 * ohms))  # noqa: E731
    found = loopblocks.preset_from(low, high, currents(low), currents(high))
    assert found["preset_v"] == pytest.approx(level, abs=1e-12)
    assert found["preset_ohm"] == pytest.approx(1.5 * ohms)
    with pytest.raises(ValueError):
        loopblocks.preset_from(low, high, currents(high), currents(low))


def test_r_tie_of_the_macro_and_a_missing_one():
    assert loopblocks.r_tie((ROOT / "spice" / "wettwinring.sp").read_text()) == pytest.approx(10e3)
    assert loopblocks.r_tie("Rtie c1node_a c1node_b {22k*rspread}\n") == pytest.approx(22e3)
    with pytest.raises(spice.SimulationError):
        loopblocks.r_tie("Rtie c1node_a c1node_b 10k\n")


# Band choice and landing margin

def test_lock_bands_take_the_nearest_code():
    f_mid = [5.0e9 * 0.91 ** code for code in range(16)]
    bands = bench.lock_bands(f_mid)
    assert bands[16] == 2 and bands[10] == 7
    assert bench.swept_codes({16: 0, 15: 1}) == [0, 1, 2]
    with pytest.raises(ValueError):
        bench.lock_bands(f_mid[:15])


def window_table(overlaps):
    """Two temperatures of three codes whose adjacent overlaps are the given shares."""
    grid = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
    rows = []
    for shares in overlaps:
        codes, top = [], 5e9
        for code in range(16):
            if code < len(shares) + 1:
                # each band spans 1 GHz across the window, 0.245 to 0.455 V
                bottom = top - 1e9
                codes.append([bottom + (v - 0.245) / 0.21 * 1e9 for v in grid])
                if code < len(shares):
                    top = bottom + shares[code] * 1e9
            else:
                codes.append(None)
        rows.append(codes)
    return {"temps_c": [-40.0, 25.0, 125.0], "v_grid": grid, "f_hz": [rows[0], rows[0], rows[1]]}


@pytest.mark.parametrize("overlaps, worst", [
    ([[0.5, 0.4], [0.6, 0.7]], (0.4, -40.0, 1)),
    ([[0.6, 0.7], [0.5, 0.4]], (0.4, 125.0, 1)),
    ([[0.3, 0.7], [0.6, 0.5]], (0.3, -40.0, 0))])
def test_landing_margin_finds_the_least_overlap(overlaps, worst):
    window = {"vlo_v": 0.245, "vhi_v": 0.455, "comparator_offset_v": 0.025}
    margin, share, temp, code = bench.landing_margin(window_table(overlaps), window)
    assert (share, temp, code) == (pytest.approx(worst[0]), worst[1], worst[2])
    assert margin == pytest.approx(worst[0] * 0.21 - 0.05 - 0.02)


def test_landing_margin_needs_a_measured_pair():
    table = window_table([[0.5, 0.4], [0.6, 0.7]])
    for rows in table["f_hz"]:
        rows[1] = None
    with pytest.raises(ValueError):
        bench.landing_margin(table, {"vlo_v": 0.245, "vhi_v": 0.455, "comparator_offset_v": 0.025})


def test_detector_offsets_close_in_on_zero_charge():
    # a known charge curve, zero at 17 ps: the runs must bracket it within five runs, either side
    for zero in (17e-12, -31e-12, 64e-12):
        curve = lambda x: 0.05e-15 / 1e-12 * (x - zero) + 0.0004e-15 / 1e-24 * (x - zero) ** 2  # noqa: E731
        offsets, charges = [loopblocks.FIRST_OFFSET], [curve(loopblocks.FIRST_OFFSET)]
        while (step := loopblocks.next_offset(offsets, charges)) is not None:
            offsets.append(step)
            charges.append(curve(step))
            assert len(offsets) <= loopblocks.DETECTOR_RUNS
        assert loopblocks.zero_offset(offsets, charges) == pytest.approx(zero, abs=1.5e-12)
    # the first step goes toward zero: positive charge means the divider lags too far
    assert loopblocks.next_offset([15e-12], [1e-15]) == pytest.approx(15e-12 - loopblocks.OFFSET_STEP)
    assert loopblocks.next_offset([15e-12], [-1e-15]) == pytest.approx(15e-12 + loopblocks.OFFSET_STEP)


# Pump-node and bias strikes on the pump deck

DETECTOR = {"lock_offset_s": 4e-12, "on_up_s": 84e-12, "on_dn_s": 75e-12, "up_delay_s": 97e-12,
            "dn_delay_s": 116e-12}


def test_strike_jobs_run_every_planned_strike_on_the_pump_deck(tmp_path):
    print("strike jobs of the model bench")
    from wtr import pumpstrike
    corner = spice.Corner.named("tt_0v70_25C")
    cells = pumpstrike.netlist()
    drive = pumpstrike.target(DETECTOR) - 30e-12
    jobs = bench.strike_jobs(corner, tmp_path, cells, 4, DETECTOR, drive)
    runs = pumpstrike.plan(cells)
    assert [job[0] for job in jobs] == [("strike", k) for k in range(len(runs))]
    for job, run in zip(jobs, runs):
        key, name, function, *arguments = job
        assert function is pumpstrike.run
        assert arguments[3:8] == [4, 4e-12, drive, pytest.approx(pumpstrike.target(DETECTOR)), run]
    assert {strike.group for run in runs for strike in run.strikes} == set(bench.STRIKE_GROUPS)


def test_calibration_job_refuses_a_detector_without_its_pulses(tmp_path):
    corner = spice.Corner.named("tt_0v70_25C")
    key, _, _, *arguments = bench.calibration_job(corner, tmp_path, "", 4, DETECTOR)
    assert key == ("calibration",) and arguments[4] == 4e-12
    with pytest.raises(ValueError):
        bench.calibration_job(corner, tmp_path, "", 4, {k: v for k, v in DETECTOR.items() if k != "up_delay_s"})


def test_detector_deck_crosses_the_quiet_time_at_a_large_step_and_the_enable_at_small_ones(monkeypatch):
    from wtr import staticphase
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    deck = loopblocks.detector_deck(spice.Corner.named("tt_0v70_25C"), 4, 0.35, 15e-12, 4e-12)
    assert f".tran 4.000e-12 {loopblocks.FIRST_EDGE + loopblocks.T_REF * 1.75:.6e} 0 6.400e-11" in deck
    assert staticphase.TRAN_OPTIONS in deck
    points = np.array(deck.split("Vbreak breaks 0 pwl(")[1].split(")")[0].replace("u", "e-6").split(), dtype=float)
    breaks = points[2::2]
    enable = (breaks > loopblocks.PFD_ENABLE) & (breaks < loopblocks.PFD_ENABLE + 0.3e-9)
    assert np.count_nonzero(enable) >= 25 and np.diff(breaks[enable]).max() <= 10.01e-12
