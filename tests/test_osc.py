"""Oscillator bench: run planning, step retry and the measured figures."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from wtr import spice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)

VDD = 0.7


def square(rises, stop, step=1e-12, vdd=VDD):
    """A clk_out record that rises at the given times and falls halfway to the next rise."""
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for start, end in zip(rises[:-1], rises[1:]):
        wave[(time >= start) & (time < (start + end) / 2)] = vdd
    return time, wave


# Period planning

def test_averaged_period_from_rise_five_to_ten():
    edges = np.array([1, 2, 4, 7, 11, 16, 22, 29, 37, 46, 56], dtype=float)
    assert osc.averaged_period(edges) == pytest.approx((46 - 11) / 5)
    assert osc.averaged_period(edges, *osc.PROBE_RISES) == pytest.approx((11 - 4) / 2)


def test_averaged_period_of_a_short_record_is_none():
    assert osc.averaged_period(np.arange(9.0)) is None
    assert osc.averaged_period(np.array([])) is None


def test_stop_time_covers_the_cycles_with_margin():
    assert osc.stop_time(0.4e-9) == pytest.approx(30e-12 + 1.25 * 11.5 * 0.4e-9)
    assert osc.stop_time(0.2e-9) < osc.stop_time(0.4e-9)


@pytest.mark.parametrize("period", [0.0, -1e-10, None, float("nan")])
def test_stop_time_rejects_a_missing_period(period):
    with pytest.raises((ValueError, TypeError)):
        osc.stop_time(period)


def test_max_step_is_fifty_a_cycle_within_the_corner_step():
    assert osc.max_step(100e-12, 4e-12) == pytest.approx(2e-12)
    assert osc.max_step(400e-12, 4e-12) == pytest.approx(4e-12)
    assert osc.max_step(400e-12, 2.5e-12) == pytest.approx(2.5e-12)
    assert osc.max_step(100e-12, 1.5e-12) == pytest.approx(1.5e-12)


def test_first_step_by_process_and_temperature():
    ff = spice.Corner("ff_0v735_m40C", "ff", 0.735, -40, 0.8, 0.8)
    ss = spice.Corner("ss_0v665_125C", "ss", 0.665, 125, 1.2, 1.2)
    assert osc.first_step(ff, -40) == 3e-12
    assert osc.first_step(ff, 125) == 4e-12
    assert osc.first_step(ss, -40) == 4e-12


def test_chains_of_the_window_and_the_sweeps():
    window, sweeps = osc.chains([0.35, 0.65], sweep=True)
    assert [chain[0] for chain in window] == [(0.35, 0), (0.65, 0)]
    assert [code for _, code in window[0]] == list(range(16))
    assert len(sweeps) == 3
    assert sweeps[0][0] == (0.30, 0)
    assert [share for share, _ in sweeps[1]] == [0.30, 0.40, 0.45, 0.50, 0.55, 0.60, 0.70]
    assert osc.chains([0.35, 0.65], sweep=False)[1] == []


# Deck

def test_deck_sets_control_and_band_bits():
    text = osc.deck("* header", "* cells", VDD, 0.35, 5, 5e-9, 4e-12, "point.txt")
    assert re.search(r"(?m)^Vctrl vsrc 0 0\.245$", text)
    # bits 0 and 2 set: their inverter inputs low
    assert re.search(r"(?m)^Vba0 ba0_in 0 0$", text)
    assert re.search(r"(?m)^Vba1 ba1_in 0 0\.7$", text)
    assert re.search(r"(?m)^Vba2 ba2_in 0 0$", text)
    assert re.search(r"(?m)^Vba3 ba3_in 0 0\.7$", text)
    assert "tran 4.000000e-12 5.000000e-09 0 4.000000e-12" in text
    assert "wrdata point.txt clk_out vdd#branch" in text
    assert not re.search(r"VCTRL|BIT\d", text)


# Figures

def test_frequency_skips_the_start_and_averages_the_rest():
    start = [0.1e-9 + 0.4e-9 * k for k in range(6)]
    rises = start + [start[-1] + 0.25e-9 * k for k in range(1, 8)]
    time, wave = square(rises, rises[-1] + 0.2e-9)
    assert osc.frequency(time, wave, VDD) == pytest.approx(4e9, rel=1e-3)


def test_frequency_leaves_out_a_rise_before_en():
    start = [0.1e-9 + 0.4e-9 * k for k in range(6)]
    rises = [0.01e-9] + start + [start[-1] + 0.25e-9 * k for k in range(1, 8)]
    time, wave = square(rises, rises[-1] + 0.2e-9)
    assert osc.frequency(time, wave, VDD) == pytest.approx(4e9, rel=1e-3)


def test_frequency_of_too_few_cycles_or_a_garbled_record_is_none():
    rises = [0.1e-9 + 0.25e-9 * k for k in range(10)]
    time, wave = square(rises, rises[-1] + 0.2e-9)
    assert osc.frequency(time, wave, VDD) is None
    assert osc.frequency(time, wave[:-5], VDD) is None
    assert osc.frequency(time, np.full_like(time, np.nan), VDD) is None


def test_overlap_takes_the_narrower_span_in_either_order():
    freq = {(0.35, code): 4.0 - 0.5 * code for code in osc.CODES}
    freq.update({(0.65, code): 5.0 - 0.5 * code for code in osc.CODES})
    assert min(osc.overlap_pct(freq, 0.35, 0.65)) == pytest.approx(50.0)
    freq[(0.65, 3)] = 4.0
    overlaps = osc.overlap_pct(freq, 0.35, 0.65)
    # band 3 spans 1.5 GHz, band 2 and 4 span 1 GHz: the narrower span divides
    assert overlaps[2] == pytest.approx(100 * (4.0 - 3.0) / 1.0)
    assert overlaps[3] == pytest.approx(100 * (3.0 - 2.5) / 1.0)


def test_power_from_the_second_half():
    time = np.linspace(0, 2e-9, 201)
    idd = np.where(time < 1e-9, -10e-3, -2e-3)
    assert osc.power_mw(time, idd, VDD) == pytest.approx(1.4, rel=1e-2)


# Runs and step retry

def fake_runs(monkeypatch, collapse, period_of, calls):
    """spice.run that writes a square clk_out at period_of(share, code), or collapses at the listed
    (name, max step) pairs."""
    def run(deck, folder, name="run", timeout=3600):
        tmax, stop = (float(x) for x in re.search(r"(?m)^tran (\S+) (\S+) 0", deck).groups())
        share = float(re.search(r"(?m)^Vctrl vsrc 0 (\S+)$", deck)[1]) / VDD
        code = sum(1 << bit for bit in range(4)
                   if re.search(rf"(?m)^Vba{bit} ba{bit}_in 0 0$", deck))
        step = min(s for s in osc.MAX_STEPS if s >= tmax * (1 - 1e-9))
        calls.append((name, step, stop))
        if (name, step) in collapse:
            raise spice.SimulationError(f"{name}.sp: ['Timestep too small']; see {name}.log")
        period = period_of(round(share, 2), code)
        rises = np.arange(0.1e-9, stop, period)
        time, wave = square(rises, stop, step=period / 100)
        data = np.column_stack([time, wave, time, np.full_like(time, -1e-3)])
        np.savetxt(Path(folder) / re.search(r"(?m)^wrdata (\S+)", deck)[1], data)
        return "log"
    monkeypatch.setattr(spice, "run", run)


def make_bench(tmp_path, first=osc.MAX_STEPS[0]):
    corner = spice.Corner("tt_0v70_25C", "tt", VDD, 25, 1, 1)
    return osc.Bench(corner, "* header", "* cells", tmp_path, first)


def test_chain_plans_each_point_from_the_ones_before(monkeypatch, tmp_path):
    calls = []
    fake_runs(monkeypatch, set(), lambda share, code: 0.2e-9 * (1 + 0.1 * code), calls)
    bench = make_bench(tmp_path)
    bench.run_chain([(0.35, code) for code in range(4)])
    assert [name for name, *_ in calls] == ["probe_35", "point_35_00", "point_35_01", "point_35_02", "point_35_03"]
    assert calls[1][2] == pytest.approx(osc.stop_time(0.2e-9), rel=1e-3)
    assert calls[2][2] == pytest.approx(osc.stop_time(0.2e-9), rel=1e-3)
    assert calls[3][2] == pytest.approx(30e-12 + 12.5 * 0.24e-9, rel=1e-3)
    assert calls[4][2] == pytest.approx(30e-12 + 12.5 * 0.26e-9, rel=1e-3)
    time, waves = bench.records[(0.35, 2)]
    assert osc.frequency(time, waves["clk_out"], VDD) == pytest.approx(1 / 0.24e-9, rel=1e-3)
    assert bench.periods[(0.35, 3)] == pytest.approx(0.26e-9, rel=1e-3)


def test_a_short_planned_record_runs_again_with_the_one_period_stop(monkeypatch, tmp_path):
    calls = []
    periods = {0: 0.2e-9, 1: 0.21e-9, 2: 0.25e-9}
    fake_runs(monkeypatch, set(), lambda share, code: periods[code], calls)
    bench = make_bench(tmp_path)
    bench.run_chain([(0.35, code) for code in range(3)])
    assert [name for name, *_ in calls][-2:] == ["point_35_02", "point_35_02"]
    assert calls[-2][2] == pytest.approx(30e-12 + 12.5 * 0.22e-9, rel=1e-3)
    assert calls[-1][2] == pytest.approx(osc.stop_time(0.21e-9), rel=1e-3)
    assert bench.periods[(0.35, 2)] == pytest.approx(0.25e-9, rel=1e-3)


def test_planned_stop_extrapolates_the_last_two_periods():
    assert osc.planned_stop([0.3e-9]) == pytest.approx(osc.stop_time(0.3e-9))
    assert osc.planned_stop([0.1e-9, 0.3e-9, 0.32e-9]) == pytest.approx(30e-12 + 12.5 * 0.34e-9)
    # a falling period never plans below half the latest
    assert osc.planned_stop([0.5e-9, 0.2e-9]) == pytest.approx(30e-12 + 12.5 * 0.1e-9)


@pytest.mark.parametrize("periods", [[0.2e-9, -0.3e-9], [0.0, 0.3e-9], [float("nan"), 0.3e-9]])
def test_planned_stop_rejects_garbled_periods(periods):
    with pytest.raises(ValueError):
        osc.planned_stop(periods)


def test_a_collapse_drops_the_step_for_the_later_points(monkeypatch, tmp_path):
    calls = []
    fake_runs(monkeypatch, {("point_35_00", 4e-12)}, lambda share, code: 0.3e-9, calls)
    bench = make_bench(tmp_path)
    bench.run_chain([(0.35, 0), (0.35, 1)])
    assert [(name, step) for name, step, _ in calls] == [
        ("probe_35", 4e-12), ("point_35_00", 4e-12), ("point_35_00", 3.5e-12), ("point_35_01", 3.5e-12)]
    assert bench.last_steps[(0.35, 0)] == 3.5e-12
    assert bench.decks == ["probe_35", "point_35_00", "point_35_00", "point_35_01"]


def test_the_corner_first_step_starts_every_run(monkeypatch, tmp_path):
    calls = []
    fake_runs(monkeypatch, set(), lambda share, code: 0.3e-9, calls)
    bench = make_bench(tmp_path, 3e-12)
    bench.run_chain([(0.65, 0)])
    assert {step for _, step, _ in calls} == {3e-12}


def test_a_collapse_at_the_last_step_fails(monkeypatch, tmp_path):
    calls = []
    collapse = {("point_35_00", step) for step in osc.MAX_STEPS}
    fake_runs(monkeypatch, collapse, lambda share, code: 0.3e-9, calls)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        make_bench(tmp_path).run_chain([(0.35, 0)])


def test_a_point_with_too_few_cycles_fails(monkeypatch, tmp_path):
    calls = []
    # the probe sees a fast ring, the point a slow one: its record stops short
    fake_runs(monkeypatch, set(), lambda share, code: 0.15e-9 if not calls[1:] else 0.6e-9, calls)
    with pytest.raises(spice.SimulationError, match="fewer than"):
        make_bench(tmp_path).run_chain([(0.35, 0)])


def test_a_garbled_data_file_fails(monkeypatch, tmp_path):
    def run(deck, folder, name="run", timeout=3600):
        (Path(folder) / f"{name}.txt").write_text("1e-12 0.1\n2e-12 0.2\n")
        return "log"
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="columns"):
        make_bench(tmp_path).run_chain([(0.35, 0)])


def test_each_chain_keeps_its_own_steps(monkeypatch, tmp_path):
    calls = []
    fake_runs(monkeypatch, {("point_35_00", 4e-12)}, lambda share, code: 0.3e-9, calls)
    bench = make_bench(tmp_path)
    bench.run_chain([(0.35, 0), (0.35, 1)])
    bench.run_chain([(0.65, 0)])
    assert [(name, step) for name, step, _ in calls[-2:]] == [("probe_65", 4e-12), ("point_65_00", 4e-12)]
    assert bench.last_steps == {(0.35, 0): 3.5e-12, (0.65, 0): 4e-12}


def test_a_sweep_starts_from_its_code_at_the_low_end(monkeypatch, tmp_path):
    calls = []
    fake_runs(monkeypatch, set(), lambda share, code: 0.3e-9 if share == 0.35 else 0.36e-9, calls)
    bench = make_bench(tmp_path)
    bench.run_chain([(0.35, 7)])
    bench.run_sweep([(0.30, 7), (0.40, 7)])
    assert [name for name, *_ in calls[-2:]] == ["point_30_07", "point_40_07"]
    assert calls[-2][2] == pytest.approx(osc.stop_time(osc.SWEEP_START * 0.3e-9), rel=1e-3)
    assert calls[-1][2] == pytest.approx(osc.stop_time(0.36e-9), rel=1e-3)


def test_a_failed_simulation_is_retried_only_for_a_collapse(monkeypatch, tmp_path):
    calls = []

    def broken(deck, folder, name="run", timeout=3600):
        calls.append(name)
        raise spice.SimulationError(f"{name}.sp: ['Error: unknown subckt']")
    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        make_bench(tmp_path).run_chain([(0.35, 0)])
    assert calls == ["probe_35"]


def test_the_bench_exits_non_zero_when_a_run_fails(monkeypatch, tmp_path, capsys):
    def broken(deck, folder, name="run", timeout=3600):
        raise spice.SimulationError(f"{name}.sp: exit code 127")
    monkeypatch.setattr(spice, "run", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("WTR_CORNER", "tt_0v70_25C")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["osc.py", "--workers", "2"])
    assert osc.main() == 1
    assert "simulation failed" in capsys.readouterr().err


def test_each_chain_runs_in_a_folder_of_its_own(monkeypatch, tmp_path):
    folders = {}
    calls = []
    fake_runs(monkeypatch, set(), lambda share, code: 0.3e-9, calls)
    recorded = spice.run

    def run(deck, folder, name="run", timeout=3600):
        folders.setdefault(Path(folder).name, set()).add(name)
        return recorded(deck, folder, name, timeout)
    monkeypatch.setattr(spice, "run", run)
    bench = make_bench(tmp_path)
    bench.run_chain([(0.35, 0)])
    bench.run_chain([(0.65, 0)])
    bench.run_sweep([(0.30, 0)])
    assert folders == {"share_35": {"probe_35", "point_35_00"}, "share_65": {"probe_65", "point_65_00"},
                       "sweep_00": {"point_30_00"}}


# Stepped chains

def test_code_periods_lie_on_the_line_between_the_probes():
    periods = osc.code_periods(0.2e-9, 0.5e-9, list(range(16)))
    assert periods[0] == 0.2e-9 and periods[15] == pytest.approx(0.5e-9, rel=1e-12)
    assert periods[5] == pytest.approx(0.3e-9, rel=1e-12)
    assert osc.code_periods(0.2e-9, 0.5e-9, [7]) == {7: 0.2e-9}


@pytest.mark.parametrize("first, last", [(0.0, 1e-10), (1e-10, -1e-10), (float("nan"), 1e-10)])
def test_code_periods_reject_missing_periods(first, last):
    with pytest.raises(ValueError):
        osc.code_periods(first, last, list(range(16)))


def test_stepped_plan_spans_follow_each_other_and_grow_with_the_code():
    periods = osc.code_periods(0.2e-9, 0.56e-9, list(range(16)))
    plan = osc.stepped_plan(periods, range(16))
    assert [code for code, _, _ in plan] == list(range(16))
    assert plan[0][1] == osc.EN_RISE
    for (_, _, end), (_, start, _) in zip(plan[:-1], plan[1:]):
        assert start == end
    first = plan[0][2] - plan[0][1]
    assert first == pytest.approx((osc.SKIP + osc.AVERAGE + 1.5) * osc.BOUND_SLACK * 0.2e-9, rel=1e-12)
    last = plan[-1][2] - plan[-1][1]
    assert last == pytest.approx((osc.SETTLE + osc.AVERAGE + 1.5) * osc.BOUND_SLACK * 0.56e-9, rel=1e-12)


def test_stepped_bits_hold_each_code_through_its_span():
    codes = [0, 5, 10, 15]
    plan = osc.stepped_plan(osc.code_periods(0.2e-9, 0.5e-9, codes), codes)
    sources = osc.stepped_bits(plan, VDD)
    for code, start, end in plan:
        for bit, source in enumerate(sources):
            values = source[4:-1].split()
            times = np.array([float(x) for x in values[0::2]])
            levels = np.array([float(x) for x in values[1::2]])
            # the drivers invert: a set bit is driven from 0 V
            assert np.interp(0.5 * (start + end), times, levels) == pytest.approx(osc.bit_level(code, bit, VDD))
            assert np.interp(start + osc.STEP_EDGE, times, levels) == pytest.approx(osc.bit_level(code, bit, VDD))


def test_stepped_profile_takes_the_code_befores_period_within_the_corner_step():
    codes = [0, 1, 15]
    periods = osc.code_periods(0.1e-9, 0.4e-9, codes)
    plan = osc.stepped_plan(periods, codes)
    profile = osc.stepped_profile(plan, periods, 4e-12)
    assert profile[0] == (0.0, pytest.approx(2e-12))
    assert profile[1] == (plan[1][1], pytest.approx(2e-12))
    assert profile[2] == (plan[2][1], pytest.approx(2.4e-12))


def stepped_record(spans, vdd=VDD, step=1e-12):
    """clk_out rising every period within each (start, end, period) span, from its start."""
    rises = np.concatenate([np.arange(start, end, period) for start, end, period in spans])
    return square(rises, spans[-1][1], step=step, vdd=vdd)


def test_span_figures_measure_each_code_after_its_settling_rises():
    # the ring's first rise at the new code comes a little after the step
    spans = [(0.03e-9, 3.0e-9, 0.25e-9), (3.05e-9, 6.0e-9, 0.30e-9), (6.1e-9, 7.0e-9, 0.2e-9)]
    time, wave = stepped_record(spans)
    waves = {"clk_out": wave, "idd": np.full_like(time, -2e-3)}
    f0, p0 = osc.span_figures(time, waves, VDD, 0.03e-9, 3.0e-9, osc.SKIP)
    f1, p1 = osc.span_figures(time, waves, VDD, 3.0e-9, 6.0e-9, osc.SETTLE)
    assert osc.span_figures(time, waves, VDD, 3.0e-9, 6.0e-9, osc.SETTLE + 1)[0] == pytest.approx(f1, rel=1e-3)
    assert f0 == pytest.approx(4e9, rel=1e-3)
    assert f1 == pytest.approx(1 / 0.3e-9, rel=1e-3)
    assert p0 == pytest.approx(1.4, rel=1e-6) and p1 == pytest.approx(1.4, rel=1e-6)

    # a span with fewer rises than the settling and averaged ones has no figure
    assert osc.span_figures(time, waves, VDD, 3.0e-9, 5.0e-9, osc.SETTLE) is None


def test_a_stepped_chain_falls_back_to_a_point_for_a_short_span(monkeypatch, tmp_path):
    """Code 2 runs slower than its bound: it alone runs on its own, the others come from the span."""
    true = {0: 0.2e-9, 1: 0.22e-9, 2: 0.38e-9}
    # the probe of code 2 sees it at 0.7 of its period, as a start-up might show it
    calls = []
    fake_runs(monkeypatch, set(), lambda share, code: true[code] * (0.7 if calls[-1][0] == "probe_35_02" else 1), calls)
    fake = spice.run

    def run(deck, folder, name="run", timeout=3600):
        if not name.startswith("stepped"):
            return fake(deck, folder, name, timeout)
        calls.append((name,))
        plan = osc.stepped_plan(osc.code_periods(true[0], true[2] * 0.7, [0, 1, 2]), [0, 1, 2])
        assert re.search(rf"(?m)^tran \S+ {plan[-1][2]:.6e} ", deck)
        spans = [(start + 0.05e-9, end, true[code]) for code, start, end in plan]
        time, wave = stepped_record(spans + [(plan[-1][2] + 0.05e-9, plan[-1][2] + 1e-9, 0.2e-9)])
        data = np.column_stack([time, wave, time, np.full_like(time, -1e-3)])
        np.savetxt(Path(folder) / re.search(r"(?m)^wrdata (\S+)", deck)[1], data)
        return "log"
    monkeypatch.setattr(spice, "run", run)
    bench = make_bench(tmp_path)
    bench.osdi = tmp_path / "stepbound.osdi"
    bench.run_stepped([(0.35, code) for code in range(3)])
    assert [call[0] for call in calls] == ["probe_35", "probe_35_02", "stepped_35", "point_35_02"]
    for code in range(3):
        assert bench.results[(0.35, code)][0] == pytest.approx(1 / true[code], rel=2e-3)


def test_a_cold_share_that_collapses_starts_at_its_own_step():
    tt = spice.Corner("tt_0v70_25C", "tt", 0.7, 25, 1, 1)
    ss = spice.Corner("ss_0v665_125C", "ss", 0.665, 125, 1.2, 1.2)
    assert osc.first_step(tt, -40, 0.65) == 2.5e-12
    assert osc.first_step(tt, -40, 0.35) == 3e-12
    assert osc.first_step(tt, 125, 0.65) == 4e-12
    assert osc.first_step(ss, -40, 0.65) == 3e-12
    assert osc.first_step(ss, -40, 0.35) == 4e-12
    assert osc.first_step(tt, -40) == 3.5e-12
