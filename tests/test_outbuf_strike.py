"""Outbuf strike deck and bench: targets, list, schedule and judging on made-up waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

from model.strike import current
from wtr import outbufdeck, spice, strikedeck

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import outbuf_strike as bench  # noqa: E402

PERIOD = outbufdeck.T_OUT
CELLS = outbufdeck.netlist()
EVERY = outbufdeck.every_target(CELLS)
CORNER = spice.Corner.named("tt_0v70_25C")


# Targets

def test_every_outbuf_node_is_classed_and_ports_keep_their_names():
    found = {(t.node, t.polarity): t for t in EVERY}
    assert found[("xout.qf", "rise")].clock == "reference"
    assert found[("xout.qf", "fall")].label == "reference select"
    assert found[("xout.qr", "fall")].clock == "ring"
    assert found[("clk_out", "rise")].label == "output"
    assert found[("div_tap", "fall")].label == "merge"
    assert not any(t.node in ("a0", "b0", "ref_in", "bypass", "vco_en") for t in EVERY)


def test_a_node_in_no_class_fails():
    extra = CELLS.replace("Nop1 o1 mx vdd vdd", "Nextra spare mx vdd vdd pmos_lvt nfin=1 l=21n\nNop1 o1 mx vdd vdd")
    with pytest.raises(ValueError, match="spare"):
        outbufdeck.every_target(extra)


def test_a_classed_node_that_is_gone_fails():
    fewer = CELLS.replace("Cw_div_tap div_tap vss {cwire}", "").replace("Ntp div_tap", "Ntp spare_tap") \
        .replace("Ntn div_tap", "Ntn spare_tap")
    with pytest.raises(ValueError):
        outbufdeck.every_target(fewer)


def test_the_deck_knows_every_target():
    strikedeck.check_nodes(outbufdeck.circuit(CORNER, CELLS), [strikedeck.Strike(t.node, 1e-9, t.polarity)
                                                               for t in EVERY])


def test_a_list_reads_in_order(tmp_path):
    path = tmp_path / "list.txt"
    path.write_text("made by hand\nxout.qf rise\n# a comment\nxout.mx fall\n")
    chosen = outbufdeck.read_list(path, EVERY)
    assert [(t.node, t.polarity) for t in chosen] == [("xout.qf", "rise"), ("xout.mx", "fall")]


@pytest.mark.parametrize("text", ["", "\nxout.qf rise\n", "gen\nxout.qf up\n", "gen\nxout.nothing rise\n",
                                  "gen\nxout.qf rise\nxout.qf rise\n", "gen\n# nothing\n", "gen\nxout.qf\n"])
def test_garbled_lists_fail(tmp_path, text):
    path = tmp_path / "list.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        outbufdeck.read_list(path, EVERY)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(OSError):
        outbufdeck.read_list(tmp_path / "none.txt", EVERY)


def test_the_committed_list_reads():
    chosen = outbufdeck.read_list(bench.WORST_LIST, EVERY)
    assert {t.label for t in chosen} == set(outbufdeck.CLASSES)


# Grid, windows and edges

def clock(first=1e-9, count=60, period=PERIOD):
    return first + period * np.arange(count)


def test_the_grid_finds_phase_and_period():
    first, period = outbufdeck.grid(clock(first=1.037e-9) + 1e-13 * np.sin(np.arange(60)), PERIOD, 2e-9, 8e-9)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert (first - 1.037e-9) / PERIOD == pytest.approx(round((first - 1.037e-9) / PERIOD), abs=1e-3)


@pytest.mark.parametrize("period", [2 * PERIOD, PERIOD / 2])
def test_a_clock_at_twice_or_half_the_period_fails(period):
    with pytest.raises(ValueError):
        outbufdeck.grid(clock(period=period), PERIOD, 2e-9, 8e-9)


@pytest.mark.parametrize("edges", [[], [1e-9, np.nan, 2e-9, 3e-9, 4e-9, 5e-9], None])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        outbufdeck.grid(edges, PERIOD, 0, 1e-8)


def errors_of(edges, strikes, stop=16e-9):
    starts, ends = outbufdeck.window_bounds(strikes, 1e-9, PERIOD, stop)
    return list(outbufdeck.edge_errors(np.sort(edges), 1e-9, PERIOD, starts, ends))


def test_a_clean_clock_has_no_error():
    assert errors_of(clock(), [4.03e-9, 8.1e-9, 12.2e-9]) == [0, 0, 0]


def test_a_lost_edge_is_charged_to_its_window_only():
    edges = np.delete(clock(), 30)  # 8.5 ns, after the second strike
    assert errors_of(edges, [4.03e-9, 8.1e-9, 12.2e-9]) == [0, -1, 0]


def test_an_added_pulse_counts_plus_one():
    edges = np.append(clock(), 4.2e-9)
    assert errors_of(edges, [4.03e-9, 8.1e-9, 12.2e-9]) == [1, 0, 0]


def test_a_late_edge_is_no_loss():
    edges = clock()
    edges[30] += 0.7 * PERIOD
    assert errors_of(edges, [4.03e-9, 8.1e-9, 12.2e-9]) == [0, 0, 0]


def test_a_loss_and_a_later_pulse_are_each_charged():
    edges = np.append(np.delete(clock(), 27), 8.3e-9)  # 7.75 ns lost, a pulse at 8.3 ns
    assert errors_of(np.sort(edges), [4.03e-9, 7.9e-9, 12.2e-9]) == [-1, 1, 0]


def test_windows_of_two_strikes_in_one_period_fail():
    with pytest.raises(ValueError):
        outbufdeck.window_bounds([4.03e-9, 4.1e-9], 1e-9, PERIOD, 6e-9)


def test_unsorted_edges_fail():
    with pytest.raises(ValueError):
        outbufdeck.edge_errors(clock()[::-1], 1e-9, PERIOD, [2e-9], [4e-9])


# Schedule

def test_plan_strikes_each_target_at_its_instants_of_its_own_clock():
    chosen = [t for t in EVERY if t.node in ("xout.qf", "xout.mx", "xout.m")]
    lead = {"clk_out": (1.012e-9, PERIOD), "div_tap": (0.98e-9, PERIOD), "ref_rise": 2.33e-9}
    runs = bench.plan(chosen, lead, 2)
    seen = {}
    for _name, group, entries in runs:
        times = np.array([e.time for e in entries])
        assert times[0] >= outbufdeck.LEAD
        assert np.all(np.diff(times) >= bench.SPACING[group] - 1e-15)
        for e in entries:
            reference = lead["clk_out"][0] if group == "ring" else lead["ref_rise"]
            period = bench.PERIOD[group]
            seen.setdefault((e.target.node, e.target.polarity), []).append(((e.time - reference) / period) % 1)
    assert len(seen) == len(chosen)
    for phases in seen.values():
        assert len(phases) == bench.INSTANTS
        assert np.diff(sorted(phases)) == pytest.approx([0.1] * 9, abs=1e-6)


# One run judged on made-up waveforms

def square(edges, t, vdd=0.7, width=0.5 * PERIOD, rise=10e-12):
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e + rise / 2) / rise, 0, 1) - np.clip((t - e - width + rise / 2) / rise, 0, 1)
    return v * vdd


def made_run(lost=None, added=None, slow_from=None, dip=None):
    """clk_out and div_tap every PERIOD, a reference every 4 ns, three strikes on qr.

    qr, held high, dips by `dip` volts for 200 ps after the second strike.
    """
    t = np.arange(0, 9e-9, 1e-12)
    ring = 0.6e-9 + PERIOD * np.arange(34)
    out = ring.copy()
    if slow_from is not None:
        out[slow_from:slow_from + 4] += 0.1 * PERIOD * np.arange(1, 5)
        out[slow_from + 4:] += 0.4 * PERIOD
    if lost is not None:
        out = np.delete(out, lost)
    target = outbufdeck.Target("ring select", "ring", "xout.qr", "fall")
    entries = [bench.Entry(target, k, when) for k, when in enumerate([3.23e-9, 4.76e-9, 6.29e-9])]
    listed = [strikedeck.Strike(e.target.node, e.time, e.target.polarity) for e in entries]
    clk = square(out, t)
    if added is not None:
        clk = np.maximum(clk, square([added], t, width=50e-12))
    waves = {"clk_out": clk, "div_tap": square(ring - 0.1e-9, t),
             "ref_in": square([0.3e-9, 4.3e-9, 8.3e-9], t, width=2e-9), "ck": square(ring, t),
             "strike": sum(current(t - s.time) for s in listed)}
    qr = np.full_like(t, 0.7)
    if dip is not None:
        qr[(t > 4.8e-9) & (t < 5.0e-9)] -= dip
    waves["xout.qr"] = qr
    return entries, listed, t, waves


def judged(**kwargs):
    entries, listed, t, waves = made_run(**kwargs)
    return bench.judge(CORNER, "made", "ring", entries, listed, t, waves, 8.1e-9)


def test_a_clean_run_loses_no_edge_and_needs_no_cycle():
    records = judged()
    assert [(r["edges"], r["tap_edges"], r["recovery"]) for r in records] == [(0, 0, 0)] * 3


def test_a_lost_pulse_after_the_second_strike_is_its_edge():
    records = judged(lost=18)  # 5.1 ns
    assert [r["edges"] for r in records] == [0, 1, 0]
    assert [r["recovery"] for r in records] == [0, 2, 0]


def test_an_added_pulse_after_the_third_strike_is_its_edge():
    records = judged(added=6.49e-9)
    assert [r["edges"] for r in records] == [0, 0, 1]
    assert records[2]["recovery"] > 0


def test_a_drifting_clock_after_the_first_strike_needs_its_cycles():
    # four periods 10 % long from the edge before the strike, then back: four cycles, no edge lost
    records = judged(slow_from=11)
    assert [r["recovery"] for r in records] == [4, 0, 0]
    assert [r["edges"] for r in records] == [0, 0, 0]


def test_a_strike_missing_from_the_waveform_fails():
    entries, listed, t, waves = made_run()
    waves["strike"] = sum(current(t - s.time) for s in listed[:2])
    with pytest.raises(ValueError):
        bench.judge(CORNER, "made", "ring", entries, listed, t, waves, 8.1e-9)


def test_a_clock_that_misbehaves_before_the_strikes_fails():
    entries, listed, t, waves = made_run(lost=9)  # 2.85 ns, in the settling run's grid
    with pytest.raises((ValueError, spice.SimulationError)):
        bench.judge(CORNER, "made", "ring", entries, listed, t, waves, 8.1e-9)


def test_a_dip_on_the_struck_node_is_its_swing():
    records = judged(dip=0.35)
    assert [round(r["swing"], 3) for r in records] == [0, 0.5, 0]


def test_a_missing_node_waveform_fails():
    entries, listed, t, waves = made_run()
    del waves["xout.qr"]
    with pytest.raises(ValueError):
        bench.judge(CORNER, "made", "ring", entries, listed, t, waves, 8.1e-9)


def test_the_swing_compares_whole_cycles_back():
    t = np.arange(0, 4e-9, 1e-12)
    clock_wave = 0.35 + 0.35 * np.sin(2 * np.pi * t / PERIOD)
    assert outbufdeck.excursion(t, clock_wave, 2e-9, 0.75e-9, 3 * PERIOD) == pytest.approx(0, abs=1e-3)
    assert outbufdeck.excursion(t, clock_wave, 2e-9, 0.75e-9, 2.5 * PERIOD) == pytest.approx(0.7, rel=1e-3)
    with pytest.raises(ValueError):
        outbufdeck.excursion(t, clock_wave, 0.5e-9, 0.75e-9, 3 * PERIOD)


def test_driving_nodes_leave_out_the_stack_nodes():
    driving = outbufdeck.driving_nodes(CELLS)
    assert {"xout.qf", "xout.qr", "xout.ren", "xout.fck", "xout.mx", "clk_out", "div_tap"} <= driving
    assert not {"xout.fa1", "xout.lb1", "xout.grx", "xout.mxx", "a0", "ref_in"} & driving


def test_worst_by_class_keeps_to_the_candidates():
    stack = outbufdeck.Target("output", "ring", "xout.mxx", "fall")
    gate = outbufdeck.Target("output", "ring", "xout.mx", "fall")
    records = [record(stack, swing=1.0), record(gate, swing=0.2)]
    assert [r["entry"].target for r in bench.worst_by_class(records, 1)] == [stack]
    assert [r["entry"].target for r in bench.worst_by_class(records, 1, {"xout.mx"})] == [gate]


def record(target, edges=0, recovery=0, swing=0.0, deviation=0.0):
    return {"entry": bench.Entry(target, 0, 1e-9), "edges": edges, "tap_edges": 0, "recovery": recovery,
            "swing": swing, "deviation": deviation}


def test_worst_by_class_picks_the_worst_in_both_orders():
    a = outbufdeck.Target("output", "ring", "xout.mx", "fall")
    b = outbufdeck.Target("output", "ring", "xout.o1", "rise")
    cases = [(record(a, recovery=1, swing=0.9, deviation=0.2), record(b, edges=1, deviation=0.01)),
             (record(a, swing=0.1, deviation=0.2), record(b, swing=0.3, deviation=0.01))]
    for low, high in cases:
        for records in ([low, high], [high, low]):
            assert [r["entry"].target for r in bench.worst_by_class(records, 1)] == [b]
