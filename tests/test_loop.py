"""Loop bench: its measurements, stimulus, time-step retry and model parameters, without ngspice."""

import importlib.util
import json
import re
from pathlib import Path

import numpy as np
import pytest

from model.params import check
from wtr import measure, spice

ROOT = Path(__file__).resolve().parent.parent


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = bench("loop")
plot_lock = bench("plot_lock")
T = loop.T_REF


# Phase-error figures

def test_drift_of_a_known_ramp_in_both_directions():
    rising = 20e-12 + 1.5e-12 * np.arange(10)
    assert measure.drift(rising, 5) == pytest.approx(1.5e-12, rel=1e-9)
    assert measure.drift(rising[::-1], 5) == pytest.approx(1.5e-12, rel=1e-9)
    assert measure.drift(2 * rising, 5) == pytest.approx(3e-12, rel=1e-9)


def test_drift_takes_a_line_through_every_cycle_before_the_step():
    errors = np.array([10, 13, 16, 19, 22, 80, -40], dtype=float) * 1e-12
    assert measure.drift(errors, loop.STEP_CYCLE) == pytest.approx(3e-12, rel=1e-9)


def test_drift_sees_a_dip_and_climb():
    # Cycles 1 to 4 of a run whose ring ran below the fit, and the same with the cycle before them,
    # where the end points of the first three cycles read 1.25 ps
    climb = np.array([-35.7, -22.1, -7.1, 7.2]) * 1e-12
    assert measure.drift(climb, 4) == pytest.approx(14.37e-12, rel=1e-3)
    dip = np.array([-10.84, -35.7, -22.1, -7.1, 7.2, 49.8]) * 1e-12
    assert abs(dip[3] - dip[0]) / 3 < 2e-12
    assert measure.drift(dip, loop.STEP_CYCLE) == pytest.approx(6.468e-12, rel=1e-3)


def test_drift_of_a_flat_run_is_zero():
    assert measure.drift(np.full(5, 12e-12), 5) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("errors, cycles", [([1e-12, 2e-12, 3e-12], 5), ([1e-12, np.nan, 0, 0, 0], 5),
                                            ([1e-12, 2e-12], 2), ([], 3), ([1e-12] * 5, 2.0),
                                            ([[1e-12] * 5], 5), ("garbled", 3), (None, 3)])
def test_drift_rejects_short_or_garbled_input(errors, cycles):
    with pytest.raises(ValueError):
        measure.drift(errors, cycles)


@pytest.mark.parametrize("errors, worst", [([-50e-12, 30e-12], 50e-12), ([30e-12, -50e-12], 50e-12),
                                           ([12e-12, 70e-12, 5e-12], 70e-12)])
def test_largest_error_in_either_order(errors, worst):
    assert measure.largest(errors) == pytest.approx(worst)


def square(high_width, period, cycles=5, step=1e-12):
    t = np.arange(0, cycles * period, step)
    return t, np.where((t % period) < high_width, 0.7, 0.0) * 1.0


def test_pulse_widths_high_and_low():
    t, v = square(100e-12, 400e-12)
    v = np.roll(v, 50)
    starts, widths = measure.pulse_widths(t, v, 0.35, high=True)
    np.testing.assert_allclose(widths, 100e-12, atol=2e-12)
    assert np.all(np.diff(starts) == pytest.approx(400e-12, abs=2e-12))
    _, low = measure.pulse_widths(t, v, 0.35, high=False)
    np.testing.assert_allclose(low, 300e-12, atol=2e-12)


def test_pulse_widths_need_a_whole_pulse():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.pulse_widths(t, np.zeros_like(t), 0.35)
    with pytest.raises(ValueError):
        measure.pulse_widths(t, np.where(t > 0.5e-9, 0.7, 0.0), 0.35)


# Time-step retry

def collapsing_run(fail_at, calls):
    def run(deck, folder, name="run", timeout=3600):
        calls.append(deck)
        if deck in fail_at:
            raise spice.SimulationError("run.sp: ['Timestep too small']; see run.log")
        return "log"
    return run


def test_shared_steps_start_later_runs_below_a_collapse(monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", collapsing_run({4e-12}, calls))
    steps = spice.Steps((4e-12, 2.5e-12, 1.5e-12))
    spice.run_stepped(lambda step: step, steps, "folder", "first")
    spice.run_stepped(lambda step: step, steps, "folder", "second")
    assert calls == [4e-12, 2.5e-12, 2.5e-12]
    assert steps.first == 2.5e-12


def test_plain_step_sequence_keeps_its_old_behaviour(monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", collapsing_run({4e-12}, calls))
    steps = (4e-12, 2.5e-12, 1.5e-12)
    spice.run_stepped(lambda step: step, steps, "folder")
    spice.run_stepped(lambda step: step, steps, "folder")
    assert calls == [4e-12, 2.5e-12, 4e-12, 2.5e-12]


def test_steps_start_at_the_corner_first_step(monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", collapsing_run(set(), calls))
    steps = spice.Steps((4e-12, 2.5e-12, 1.5e-12), loop.MACRO_FIRST_STEP["ff"])
    spice.run_stepped(lambda step: step, steps, "folder")
    assert calls == [2.5e-12]
    assert spice.Steps((4e-12, 2.5e-12), None).first == 4e-12


def test_other_failures_and_the_last_step_raise(monkeypatch):
    def broken(deck, folder, name="run", timeout=3600):
        raise spice.SimulationError("run.sp: ['Error: unknown subckt']")
    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run_stepped(lambda step: step, spice.Steps((4e-12, 2.5e-12)), "folder")
    calls = []
    monkeypatch.setattr(spice, "run", collapsing_run({4e-12, 2.5e-12}, calls))
    steps = spice.Steps((4e-12, 2.5e-12))
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run_stepped(lambda step: step, steps, "folder")
    assert steps.first == 2.5e-12
    with pytest.raises(spice.SimulationError):
        spice.Steps((4e-12, 2.5e-12), 1e-12)


# Stimulus of the transistor run

def pwl_edges(text):
    values = re.search(r"pwl\(([^)]*)\)", text)[1].split()
    times = np.array([float(x) for x in values[0::2]])
    levels = values[1::2]
    return times[:-1][[a == "0" and b == "{vdd}" for a, b in zip(levels[:-1], levels[1:])]]


def test_reference_edges_rise_at_the_given_times():
    edges = np.array([3e-9, 3e-9 + T, 3e-9 + 2 * T])
    text = loop.reference_edges(edges)
    rising = pwl_edges(text)
    np.testing.assert_allclose(rising + 15e-12, edges, atol=1e-18)
    assert "Rref ref_src ref_in 50" in text


def test_transistor_edges_start_in_lock_and_step_earlier():
    record = {"lock_offset": 12e-12, "ref_delay": 9e-12}
    edges = loop.transistor_edges(5e-9, record)
    assert edges.size == loop.TRANSISTOR_CYCLES + 1
    # refp reaches the detector the lock offset ahead of the divider
    assert edges[0] + record["ref_delay"] == pytest.approx(5e-9 - 12e-12, abs=1e-18)
    periods = np.diff(edges)
    np.testing.assert_allclose(np.delete(periods, loop.STEP_CYCLE - 1), T, atol=1e-18)
    # the divider then lags by the step more: the reference comes earlier
    assert periods[loop.STEP_CYCLE - 1] == pytest.approx(T - loop.STEP_ERROR, abs=1e-18)


def test_first_edge_moves_with_the_ring_speed():
    fit = {"v0": 0.30, "f0": 4.0e9, "k": 6e9, "first_edge": 5.13e-9, "ring_start": 0.13e-9}
    assert loop.first_edge_at(fit, 0.30) == pytest.approx(5.13e-9, rel=1e-12)
    # 0.15 % faster: the 5 ns from the ring's start shrink by 0.15 %
    faster = loop.first_edge_at(fit, 0.301)
    assert 5.13e-9 - faster == pytest.approx(5e-9 * (1 - 1 / 1.0015), rel=1e-6)
    assert loop.first_edge_at(fit, 0.299) > 5.13e-9


def test_settle_deck_holds_its_step_around_every_edge_only():
    ring = {"v0": 0.33, "f0": 4e9, "ka": 3e9, "kb": 3e9}
    corner = spice.Corner("tt_x", "tt", 0.7, 25, 1, 1)
    deck = loop.settle_deck(corner, "", 2, 4, ring, (2e-14, 2e-14), 10e3, "settle.txt", 6e-12, "/x/stepbound.osdi")
    assert "pre_osdi /x/stepbound.osdi\nrun" in deck
    assert ".model bound_model stepbound unit=1e-12" in deck
    # 6 ps around the reference edges, 4 ps where the comparators decide
    assert f"{1e-12:.6e} 4 " in deck
    assert f"{loop.SETTLE_FIRST_REF + T - loop.EDGE_BEFORE:.6e} 6 " in deck
    assert f"{loop.SETTLE_FIRST_REF + 2 * T - loop.EDGE_BEFORE:.6e} 4 " in deck
    assert f"{loop.SETTLE_FIRST_REF + 3 * T - loop.EDGE_BEFORE:.6e} 6 " in deck
    assert re.search(r"(?m)^\.tran 2p \S+ 0 5\.000e-11$", deck)

    # One span around each rising and each falling reference edge; the first also holds the
    # release of vwin_clk, and those after a vwin_clk rise reach past the evaluation pulse
    spans = loop.settle_spans()
    assert len(spans) == 2 * (loop.SETTLE_CYCLES + 1)
    first = loop.SETTLE_FIRST_REF
    assert spans[0] == pytest.approx((1e-12, first + loop.EDGE_AFTER), abs=1e-18)
    assert spans[1] == pytest.approx((first + T / 2 - loop.EDGE_BEFORE, first + T / 2 + loop.FALL_AFTER), abs=1e-18)
    assert spans[2][0] == pytest.approx(first + T - loop.EDGE_BEFORE, abs=1e-18)
    assert all(a[1] < b[0] for a, b in zip(spans, spans[1:]))
    rises = loop.vwin_rises(first, loop.SETTLE_CYCLES)
    for rise in rises:
        k = int(round((rise - loop.VWIN_DELAY - first) / T))
        assert spans[2 * k] == pytest.approx((first + k * T - loop.EDGE_BEFORE, rise + loop.VWIN_AFTER), abs=1e-18)
    assert spans[2 * 3][1] == pytest.approx(first + 3 * T + loop.EDGE_AFTER, abs=1e-18)


def test_vwin_clock_is_high_one_reference_cycle_in_sixteen():
    first = 0.9e-9
    text = loop.vwin_clock(first, 70)
    values = re.search(r"pwl\(([^)]*)\)", text)[1].split()
    times = np.array([float(x) for x in values[0::2]])
    levels = values[1::2]
    assert levels[0] == "{vdd}" and times[2] == pytest.approx(loop.VWIN_RELEASE + loop.VWIN_EDGE)
    rising = times[1:][[a == "0" and b == "{vdd}" for a, b in zip(levels[:-1], levels[1:])]]
    falling = times[1:][[a == "{vdd}" and b == "0" for a, b in zip(levels[:-1], levels[1:])]][1:]
    # after reference edges 2, 18, 34, 50 and 66, for exactly one period, the edges 30 ps long
    expected = first + T * np.array([2, 18, 34, 50, 66]) + loop.VWIN_DELAY + loop.VWIN_EDGE
    np.testing.assert_allclose(rising, expected, atol=1e-18)
    np.testing.assert_allclose(falling - rising, T, atol=1e-18)
    assert np.all(np.diff(times) > 0)
    assert "Xvwin_b vwin_mid vwin_clk vdd_bench 0 benchdrv" in text
    # the last 20 cycles of a 70-cycle run hold a whole high phase and ten cycles after it
    assert any(50 <= k and k + 11 <= 70 for k in (2, 18, 34, 50, 66))


def test_settle_deck_clocks_the_window_comparators():
    ring = {"v0": 0.33, "f0": 4e9, "ka": 3e9, "kb": 3e9}
    corner = spice.Corner("tt_x", "tt", 0.7, 25, 1, 1)
    deck = loop.settle_deck(corner, "", 2, 4, ring, (2e-14, 2e-14), 10e3, "settle.txt", 6e-12, "/x/stepbound.osdi")
    assert "Xvwin vctrl_a vctrl_b vwin_clk vhi_ref vmid_ref vlo_ref vhi vlo vmid vdd 0 vwin" in deck
    assert "Vvwin vwin_src 0 pwl(" in deck and "Rvwin" not in deck
    # every run starts with the comparators deciding, the pulse node held low for the operating point
    assert re.search(r"(?m)^\.ic v\(vctrl_a\).* v\(xvwin\.dly\)=0$", deck)
    assert re.search(r"(?m)^\.options chgtol=1e-17$", deck)
    # the transistor run holds vwin_clk high
    macro = "\n".join(loop.macro_circuit(corner, "", 2, 4, (0.33, 0.33)))
    assert "Rvwin vwin_clk vdd_bench 1k" in macro and "Vvwin" not in macro
    assert "xvwin.dly" not in macro
    # the rest state passes on vwin's nodes as .ic lines, every other as a .nodeset, the C1 nodes
    # and controls apart
    text = ".ic v(xdut.xvwin.dly) = 0.7\n.ic v(xdut.vctrl_a) = 0.3\n.ic v(xdut.xpump_a.x) = 0.2\n"
    assert loop.nodeset_lines(text, pinned=(loop.VWIN_INSTANCE,)) == \
        [".ic v(xdut.xvwin.dly)=0.7", ".nodeset v(xdut.xpump_a.x)=0.2"]
    assert loop.nodeset_lines(text) == [".nodeset v(xdut.xvwin.dly)=0.7", ".nodeset v(xdut.xpump_a.x)=0.2"]


def test_settle_deck_at_one_step_has_no_bound():
    ring = {"v0": 0.33, "f0": 4e9, "ka": 3e9, "kb": 3e9}
    corner = spice.Corner("tt_x", "tt", 0.7, 25, 1, 1)
    deck = loop.settle_deck(corner, "", 2, 4, ring, (2e-14, 2e-14), 10e3, "settle.txt", 6e-12, "/x/stepbound.osdi",
                            quiet=6e-12)
    assert "pre_osdi" not in deck and "Vbound" not in deck
    assert re.search(r"(?m)^\.tran 2p \S+ 0 6\.000e-12$", deck)


def test_a_collapse_in_the_quiet_time_reruns_the_settling_run_at_one_step(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name="run", timeout=3600):
        decks.append(deck)
        if "Vbound" in deck:
            raise spice.SimulationError(f"{name}.sp: ['Timestep too small']; see {name}.log")
        raise spice.SimulationError(f"{name}.sp: done")
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(loop.stepbound, "compile_model", lambda folder: "/x/stepbound.osdi")
    ring = {"v0": 0.33, "f0": 4e9, "ka": 3e9, "kb": 3e9}
    corner = spice.Corner("tt_x", "tt", 0.7, 25, 1, 1)
    with pytest.raises(spice.SimulationError, match="done"):
        loop.settle(corner, "", tmp_path, 2, 4, ring, (2e-14, 2e-14), 10e3)
    bounded = [deck for deck in decks if "Vbound" in deck]
    assert len(bounded) == len(loop.SETTLE_STEPS)
    assert "Vbound" not in decks[-1]


WRNODEV = """* Intermediate Transient Solution
* Circuit: * whole loop
* Recorded at simulation time: 1e-12
.ic v(vdd) = 0.7
.ic v(xdut.vctrl_a) = 0.35
.ic v(xdut.xvco.n1) = 0.123456789
.ic v(n.xdut.xvco.xb2.ncp#di) = 0.2
"""


def test_nodeset_keeps_named_nodes_and_drops_held_and_internal_ones():
    lines = loop.nodeset_lines(WRNODEV)
    assert lines == [".nodeset v(vdd)=0.7", ".nodeset v(xdut.xvco.n1)=0.123457"]


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".ic v(a) = x\n", "v(a) = 0.3\n"])
def test_nodeset_refuses_garbled_or_empty_input(text):
    with pytest.raises(spice.SimulationError):
        loop.nodeset_lines(text)


def test_tie_resistance_is_read_from_the_macro():
    assert loop.tie_resistance("Xvco a b vco\nRtie c1node_a c1node_b {10k*rspread}\n") == 10e3
    assert loop.tie_resistance(spice.cells(["wettwinring"])) > 0
    with pytest.raises(spice.SimulationError):
        loop.tie_resistance("Rother a b 1k\n")
    with pytest.raises(spice.SimulationError):
        loop.tie_resistance("Rtie a b {tenk*rspread}\n")


# Model parameters

VDD = 0.7
GRID = np.array(loop.osctable.grid(VDD))
V0 = 0.3266


def table(slope=6e9, share=0.48):
    """A swept band whose curve is a line through 4 GHz at V0."""
    return {"up": list(4.0e9 + slope * (GRID - V0)), "share_a": share}


def test_table_oscillator_moves_the_curve_to_the_macro_and_keeps_its_gain():
    osc, f_table = loop.table_oscillator(VDD, 2, table(), V0, 4.008e9, 0.35, (17e-15, 18e-15))
    assert f_table == pytest.approx(4.0e9, rel=1e-9)
    params = {"osc": osc, "window": {"preset_v": 0.35}}
    ring = loop.Oscillator(params)
    for temp in (-40.0, 25.0, 125.0):
        assert float(ring.f(V0, V0, 2, 2, temp)) == pytest.approx(4.008e9, rel=1e-9)
        assert sum(ring.kvco(0.33, 0.33, 2, 2, temp)) == pytest.approx(6e9, rel=1e-6)
    for rows in osc["f_hz"]:
        assert [code for code, row in enumerate(rows) if row is not None] == [2]
    assert osc["share_a"] == pytest.approx(0.48)
    assert osc["c_ctrl_f"] == pytest.approx(17.5e-15)
    assert osc["f_mid_hz"][1][0] == pytest.approx(4.008e9 + 6e9 * (0.35 - V0), rel=1e-9)


def test_table_oscillator_moves_the_curve_down_as_well():
    osc, f_table = loop.table_oscillator(VDD, 0, table(slope=3e9), V0, 3.99e9, 0.35, (2e-14, 2e-14))
    ring = loop.Oscillator({"osc": osc, "window": {"preset_v": 0.35}})
    assert float(ring.f(V0, V0, 0, 0, 25.0)) == pytest.approx(3.99e9, rel=1e-9)
    assert sum(ring.kvco(V0, V0, 0, 0, 25.0)) == pytest.approx(3e9, rel=1e-6)


@pytest.mark.parametrize("swept, f_macro", [({"up": [4e9] * 5, "share_a": 0.5}, 4e9),
                                             ({"up": [float("nan")] * GRID.size, "share_a": 0.5}, 4e9),
                                             (table(), float("nan")), (table(), -4e9)])
def test_table_oscillator_refuses_a_bad_measurement(swept, f_macro):
    with pytest.raises(spice.SimulationError):
        loop.table_oscillator(VDD, 2, swept, V0, f_macro, 0.35, (2e-14, 2e-14))


def parameters(icp=3, pump=(25e-6, 24e-6), moved_to=loop.MOVED_TO_FREE):
    corner = spice.Corner.named("tt_0v70_25C")
    osc, _ = loop.table_oscillator(corner.vdd, 2, table(), V0, 3.994e9, 0.35, (17e-15, 18e-15))
    record = {"on_up": 95e-12, "on_dn": 80e-12, "lock_offset": 12e-12, "detector_slope": 66e-6,
              "levels": {"vpre": 0.35, "vhi_ref": 0.455, "vmid_ref": 0.3815, "vlo_ref": 0.245}}
    netlist = ".subckt filter out c1node vdd vss r1=4.7k c1=30p c2=1p\n.ends"
    return loop.loop_parameters(corner, netlist, icp, osc, record, pump, 900.0, 10e3, moved_to)


def test_parameters_pass_the_model_checks_and_keep_the_measurements():
    params = check(json.loads(json.dumps(parameters())))
    assert params["pump"]["i_up_a"][3] == pytest.approx(33.67e-6, rel=1e-3)
    assert params["pump"]["i_dn_a"][3] == pytest.approx(32.33e-6, rel=1e-3)
    assert params["pump"]["i_up_a"][7] == pytest.approx(2 * 33.67e-6, rel=1e-3)
    assert params["pump"]["measured_codes"] == [3]
    assert params["pfd"]["lock_offset_s"] == pytest.approx(12e-12)
    assert params["filter"]["r_tie_ohm"] == pytest.approx(10e3)
    assert params["window"]["preset_ohm"] == pytest.approx(900.0)
    assert params["osc"]["share_a"] == pytest.approx(0.48)


def test_parameters_refuse_a_bad_measurement():
    with pytest.raises(ValueError):
        parameters(pump=(25e-6, float("nan")))
    with pytest.raises(ValueError):
        parameters(pump=(-25e-6, 24e-6))


# Ring fit after the start-up

def test_fit_leaves_out_the_start_up_period():
    # The first period runs 0.26 % fast, as at ss; the later ones at 3.992 GHz
    periods = loop.N / 3.992e9 * np.array([1 / 1.0026, 1, 1, 1, 1])
    edges = 1.6564e-9 + np.concatenate([[0], np.cumsum(periods)])
    assert loop.fit_frequency(edges) == pytest.approx(3.992e9, rel=1e-9)
    assert loop.fit_frequency(edges[:loop.STARTUP_PERIODS + loop.FIT_PERIODS + 1]) == pytest.approx(3.992e9, rel=1e-9)


@pytest.mark.parametrize("edges", [[1e-9, 5e-9, 9e-9], [1e-9, 5e-9, np.nan, 13e-9], [1e-9, 5e-9, 4e-9, 13e-9], []])
def test_fit_refuses_too_few_or_garbled_edges(edges):
    with pytest.raises(spice.SimulationError):
        loop.fit_frequency(edges)



# Ring frequency in the transistor run's lock cycles

def lock_cycles(f_ring, control, periods=loop.TRANSISTOR_CYCLES):
    """Divider edges of a ring at f_ring, the first period 0.2 % fast, with the control held."""
    widths = loop.N / f_ring * np.concatenate([[1 / 1.002], np.ones(periods - 1)])
    divider = 1.557e-9 + np.concatenate([[0], np.cumsum(widths)])
    t = np.linspace(0, divider[-1] + 1e-9, 40001)
    return t, np.full_like(t, control), divider


@pytest.mark.parametrize("f_ring", [4.002e9, 3.998e9])
def test_loop_frequency_of_a_known_ring_leaves_out_the_start_up(f_ring):
    t, control, divider = lock_cycles(f_ring, 0.3625)
    assert loop.loop_frequency(t, control, divider, 6.4e9, 0.3625) == pytest.approx(f_ring, rel=1e-9)


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_loop_frequency_is_moved_to_v0_along_the_gain(offset):
    # the run's control sits offset above v0: at v0 the ring runs k times that slower
    t, control, divider = lock_cycles(4.0e9, 0.3625 + offset)
    f = loop.loop_frequency(t, control, divider, 6.4e9, 0.3625)
    assert f == pytest.approx(4.0e9 - 6.4e9 * offset, rel=1e-9)


def test_loop_frequency_reads_only_the_cycles_ahead_of_the_step():
    t, control, divider = lock_cycles(4.0e9, 0.3625)
    # from the step's divider edge on, the ring runs 1 % faster
    stepped = divider.copy()
    stepped[loop.STEP_CYCLE:] = divider[loop.LOOP_LAST] + (divider[loop.STEP_CYCLE:] - divider[loop.LOOP_LAST]) / 1.01
    assert loop.loop_frequency(t, control, stepped, 6.4e9, 0.3625) == pytest.approx(4.0e9, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda d: d[:loop.LOOP_LAST], lambda d: np.where(np.arange(d.size) == 2, np.nan, d),
    lambda d: d[::-1], lambda d: np.array([]),
])
def test_loop_frequency_refuses_too_few_or_garbled_edges(change):
    t, control, divider = lock_cycles(4.0e9, 0.3625)
    with pytest.raises(spice.SimulationError):
        loop.loop_frequency(t, control, change(divider), 6.4e9, 0.3625)


@pytest.mark.parametrize("k", [0.0, -6.4e9, float("nan")])
def test_loop_frequency_refuses_a_gain_that_cannot_move_it(k):
    t, control, divider = lock_cycles(4.0e9, 0.3625)
    with pytest.raises(spice.SimulationError):
        loop.loop_frequency(t, control, divider, k, 0.3625)


def test_parameters_name_the_frequency_the_ring_was_moved_to():
    assert "free-running" in parameters()["generator"]
    assert "lock cycles ahead of the step" in parameters(moved_to=loop.MOVED_TO_LOOP)["generator"]


# Lock plot input

def cycles_record(folder, **changes):
    record = {"corner": "tt_0v70_25C",
              "settle": {"t_ref_s": [0.0] * 6, "error_s": [100e-12, 50e-12, 30e-12, 20e-12, 15e-12, 12e-12],
                         "model_start": 2, "model_error_s": [30e-12, 21e-12, 15e-12, 12e-12]},
              "transistor": {"error_s": [12e-12] * 5 + [42e-12, 35e-12], "step_cycle": 5,
                             "step_error_s": 30e-12, "model_error_s": [42e-12, 36e-12]}}
    for key, value in changes.items():
        section, name = key.split("__")
        record[section][name] = value
    (folder / "cycles.json").write_text(json.dumps(record))


def test_plot_input_is_read(tmp_path):
    cycles_record(tmp_path)
    corner, runs, starts, step = plot_lock.load(tmp_path)
    assert corner == "tt_0v70_25C" and starts == {"settle_model": 2, "transistor_model": 5}
    assert runs["transistor"].size == 7 and step == pytest.approx(30e-12)


@pytest.mark.parametrize("changes", [{"settle__model_start": 3}, {"transistor__error_s": []},
                                     {"settle__error_s": [1e-12, None, 1e-12, 1e-12, 1e-12, 1e-12]}])
def test_plot_input_garbled_fails(tmp_path, changes):
    cycles_record(tmp_path, **changes)
    with pytest.raises(SystemExit):
        plot_lock.load(tmp_path)


def test_plot_input_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_lock.load(tmp_path)


# Detector slope from the settling run

def settling_cycles(slope=88e-6, offset=5e-12):
    errors = offset + 100e-12 * 0.75 ** np.arange(40)
    charges = slope * (errors - offset) + 0.02e-15 * np.sin(np.arange(40))
    return errors, charges


@pytest.mark.parametrize("slope", [44e-6, 88e-6])
def test_detector_slope_of_a_known_line(slope):
    errors, charges = settling_cycles(slope)
    assert loop.detector_slope(errors, charges, 5e-12) == pytest.approx(slope, rel=0.01)


def test_detector_slope_reads_only_the_cycles_near_lock():
    errors, charges = settling_cycles()
    # far from lock the charge per ps falls, as the pulses' widths stop following the error
    far = errors - 5e-12 > loop.STEP_ERROR
    charges = np.where(far, charges * 0.5, charges)
    assert loop.detector_slope(errors, charges, 5e-12) == pytest.approx(88e-6, rel=0.01)


@pytest.mark.parametrize("change", [
    lambda e, q: (e, -q), lambda e, q: (e[:-1], q), lambda e, q: (np.where(np.arange(e.size) == 9, np.nan, e), q),
    lambda e, q: (np.full(e.size, 5e-12), q), lambda e, q: (e[:3], q[:3]),
])
def test_detector_slope_refuses_garbled_or_flat_runs(change):
    with pytest.raises(spice.SimulationError):
        loop.detector_slope(*change(*settling_cycles()), 5e-12)


def test_model_pumps_follow_the_detector_slope():
    params = parameters(pump=(25e-6, 24e-6))
    assert params["pump"]["i_up_a"][3] + params["pump"]["i_dn_a"][3] == pytest.approx(66e-6)
    assert params["pump"]["i_up_a"][3] / params["pump"]["i_dn_a"][3] == pytest.approx(25 / 24)


# Ring fit referred to the controls that the ring saw

def test_mean_between_a_known_ramp_and_outside_the_run():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.3 + 1e6 * t
    assert loop.mean_between(t, v, 2e-9, 6e-9) == pytest.approx(0.3 + 4e-3, rel=1e-12)
    with pytest.raises(spice.SimulationError):
        loop.mean_between(t, v, 2e-9, 11e-9)
    with pytest.raises(spice.SimulationError):
        loop.mean_between(t, v, 6e-9, 2e-9)


def fake_free_run(f_steady, k, sag):
    """free_run for a ring at f_steady + k (control - v), whose controls sit `sag` below C1."""
    def run(corner, netlist, folder, name, band, icp, v, steps, stop, nodeset=()):
        t = np.linspace(0, stop, 20001)
        control = np.full_like(t, v - sag)
        f = f_steady + k * (v - 0.3231 - sag)
        taps = 0.13e-9 + np.arange(1, int((stop - 0.13e-9) * f)) / f
        divider = taps[6::loop.N]
        return {"taps": taps, "divider": divider, "t": t, "control": control}
    return run



@pytest.mark.parametrize("sag", [0.2e-3, -0.2e-3])
def test_ring_fit_refers_the_frequency_to_c1(monkeypatch, sag):
    monkeypatch.setattr(loop, "free_run", fake_free_run(3.992e9, 4.6e9, sag))
    corner = spice.Corner.named("ss_0v665_125C")
    fit = loop.ring_fit(corner, "", Path("unused"), 0, 5, 0.3231, (2.5e-12,))
    assert fit["k"] == pytest.approx(4.6e9, rel=1e-3)
    assert fit["control_sag"] == pytest.approx(-sag, rel=1e-6)
    # the ring at C1 runs k times the sag faster than the ring that the free run saw
    assert fit["f0"] == pytest.approx(3.992e9, rel=2e-6)
