"""Strike bench: its targets, its schedule and the judgement of one run on made-up waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

from model.strike import current
from wtr import decks, spice, strikedeck, strikes

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import strike as bench  # noqa: E402

PERIOD = 250e-12
CELLS = strikedeck.netlist()


# Targets

def test_ring_classes_at_band_2():
    targets = bench.ring_targets(CELLS, 2)
    found = {(t.label, t.node, t.polarity) for t in targets}
    assert found == {("out fall", "a0", "fall"), ("out rise", "a0", "rise"), ("x fall", "xvco.xa0.x", "fall"),
                     ("tail fall", "xvco.xa0.tail", "fall"), ("c on (c1) fall", "xvco.xa0.c1", "fall"),
                     ("c off (c3) fall", "xvco.xa0.c3", "fall")}


@pytest.mark.parametrize("band, on, off", [(0, None, "c3"), (15, "c3", None), (7, "c2", "c3"), (8, "c3", "c2")])
def test_band_nodes_follow_the_code(band, on, off):
    labels = [t.label for t in bench.ring_targets(CELLS, band)]
    assert any(label.startswith(f"c on ({on})") for label in labels) == (on is not None)
    assert any(label.startswith(f"c off ({off})") for label in labels) == (off is not None)
    assert len(labels) == 4 + (on is not None) + (off is not None)


def test_outbuf_targets_name_the_ports_at_the_top():
    targets = bench.outbuf_targets(CELLS)
    nodes = {t.node for t in targets}
    assert {"clk_out", "div_tap", "xout.m", "xout.qr", "xout.qf", "xout.mx"} <= nodes
    assert "xout.clk_out" not in nodes
    assert len(targets) == 65
    text = strikedeck.circuit(spice.Corner.named("tt_0v70_25C"), CELLS, strikedeck.LockPoint(2, 0.327, 4e9))
    strikedeck.check_nodes(text, [strikedeck.Strike(t.node, 1e-9, t.polarity) for t in targets])


# Schedule

LEAD = {"period": PERIOD, "divider_period": 16 * PERIOD, "divider_edge": 1.6e-9, "clk_edge": 1.55e-9}


GROUPS = {"ring": bench.ring_targets(CELLS, 2),
          "divider": [bench.Target("divider", "divider", f"n{k}", "fall") for k in range(20)]}


def test_plan_strikes_each_target_at_its_instants_spaced_as_its_group():
    runs = bench.plan(GROUPS, LEAD, 3)
    assert len(runs) == 3
    seen = {}
    for name, entries, spacing in runs:
        times = np.array([e.time for e in entries])
        assert times[0] >= LEAD["divider_edge"] + bench.FIRST_AFTER
        least = np.array([bench.SPACING[e.target.group] * PERIOD for e in entries[:-1]])
        assert np.all(np.diff(times) >= least * (1 - 1e-6))
        assert spacing == bench.SPACING[entries[-1].target.group] * PERIOD
        for e in entries:
            group = e.target.group
            reference, period = (LEAD["divider_edge"], 16 * PERIOD) if group == "divider" else \
                (LEAD["clk_edge"], PERIOD)
            seen.setdefault((e.target.label, e.target.node, e.target.polarity), []).append(
                ((e.time - reference) / period) % 1)
    assert len(seen) == 6 + 20
    for key, phases in seen.items():
        instants = 5 if key[0] == "divider" else 10
        assert len(phases) == instants
        assert np.diff(sorted(phases)) == pytest.approx([1 / instants] * (instants - 1), abs=1e-6)


def test_runs_share_the_strikes_in_like_spans():
    spans = []
    for runs in (1, 2, 3):
        planned = bench.plan(GROUPS, LEAD, runs)
        assert sum(len(entries) for _, entries, _ in planned) == 6 * 10 + 20 * 5
        spans.append([entries[-1].time - entries[0].time for _, entries, _ in planned])
    whole = spans[0][0]
    # ring strikes 1.5 ns apart and divider strikes 1.04 ns apart, laid end to end
    assert whole == pytest.approx(60 * 1.504e-9 + 100 * 1.04e-9, rel=0.05)
    assert max(spans[2]) < 0.4 * whole and min(spans[2]) > 0.25 * whole


def test_the_bench_plans_its_runs_whatever_the_workers():
    assert [len(entries) for _, entries, _ in bench.plan(GROUPS, LEAD)] == \
        [len(entries) for _, entries, _ in bench.plan(GROUPS, LEAD, 3)]


def test_a_run_ends_two_reference_cycles_and_its_spacing_after_its_last_strike():
    # a divider period moved by half a cycle must still close inside the run
    assert bench.stop_time(LEAD, 10.0e-9, 1.5e-9) == pytest.approx(19.5e-9)
    assert bench.stop_time(LEAD, 9.5e-9, 1.0e-9) == pytest.approx(18.5e-9)


# One run judged on made-up waveforms

def square(edges, t, vdd=0.7, width=0.5 * PERIOD, rise=10e-12):
    """A train of pulses rising at the given edges."""
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e + rise / 2) / rise, 0, 1) - np.clip((t - e - width + rise / 2) / rise, 0, 1)
    return v * vdd


def made_run(long_cycle=None, lost_tap=None, extra=None, alone=False):
    """Ring edges every PERIOD, a divider edge every 16.

    Optionally one long clock cycle, one lost count, or an extra divider pulse at `extra`, on divp
    alone or on both nodes of the pair.
    """
    t = np.arange(0, 30e-9, 1e-12)
    ring = 1.0e-9 + PERIOD * np.arange(116)
    if long_cycle is not None:
        ring[long_cycle:] += 0.2 * PERIOD
    taps = ring.copy()
    counted = np.delete(ring, lost_tap) if lost_tap is not None else ring
    divider = counted[1::16] + 100e-12
    entries = [bench.Entry(bench.Target("ring", "out fall", "a0", "fall"), 0, 4.03e-9),
               bench.Entry(bench.Target("ring", "out fall", "a0", "fall"), 1, 12.07e-9),
               bench.Entry(bench.Target("ring", "out fall", "a0", "fall"), 2, 18.1e-9)]
    listed = [strikedeck.Strike(e.target.node, e.time, e.target.polarity) for e in entries]
    strike = sum(current(t - s.time) for s in listed)
    waves = {"clk_out": square(ring, t), "div_tap": square(taps, t), "divp": square(divider, t, width=8 * PERIOD),
             "divn": square(divider + 2e-12, t, width=8 * PERIOD), "div_clk": square(divider + 3e-12, t, width=8 * PERIOD),
             "strike": strike}
    if extra is not None:
        nodes = ["divp"] if alone else ["divp", "divn"]
        for node in nodes:
            waves[node] = np.maximum(waves[node], square([extra], t, width=300e-12))
    return entries, listed, t, waves


def judged(**kwargs):
    entries, listed, t, waves = made_run(**kwargs)
    lead = dict(LEAD, divider_edge=1.35e-9)
    return bench.judge(spice.Corner.named("tt_0v70_25C"), lead, "made", entries, listed, t, waves, 6 * PERIOD)


def test_a_clean_run_loses_no_edge_and_needs_no_cycle():
    records, missed = judged()
    assert missed == 0
    assert [r["edges"] for r in records] == [0, 0, 0]
    assert [r["recovery"] for r in records] == [0, 0, 0]


def test_a_long_cycle_after_the_second_strike_is_its_one_cycle():
    records, missed = judged(long_cycle=45)
    assert [r["recovery"] for r in records] == [0, 1, 0]
    assert missed == 0


def test_a_lost_count_is_charged_to_the_last_strike_before_the_wrong_period_ends():
    # ring edge 44 (12.0 ns) is not counted: the period holding the second strike reads 17
    records, missed = judged(lost_tap=44)
    assert missed == 1
    assert [r["edges"] for r in records] == [0, 1, 0]


def test_a_pulse_on_divp_alone_is_no_edge_for_the_detector():
    records, missed = judged(extra=20.0e-9, alone=True)
    assert missed == 0


def test_a_pulse_on_both_nodes_adds_an_edge():
    # the added edge splits a period in two, 16 ring edges out of place, charged to the third strike
    records, missed = judged(extra=20.0e-9)
    assert missed == 16
    assert [r["edges"] for r in records] == [0, 0, 16]


def test_a_strike_missing_from_the_waveform_fails():
    entries, listed, t, waves = made_run()
    waves["strike"] = sum(current(t - s.time) for s in listed[:2])
    with pytest.raises(ValueError):
        bench.judge(spice.Corner.named("tt_0v70_25C"), LEAD, "made", entries, listed, t, waves, 6 * PERIOD)


def test_the_detector_takes_no_edge_from_a_strike_on_divp_alone(tmp_path):
    # divp is driven to 0.6 V by the strike while divn stays low: DN must stay off until the real edge
    corner = spice.Corner.named("tt_0v70_25C")
    deck = "\n".join([
        "* detector against a strike on divp alone", spice.header(corner),
        spice.cells(["hinv", "hnand2", "hnor2", "hdff", "pfd"]), decks.DRIVER,
        "Vdd vdd 0 {vdd}", "Vdd_bench vdd_bench 0 {vdd}", "Ven en 0 {vdd}", "Rrp refp 0 1k", "Rrn refn 0 1k",
        "Vd d_src 0 pwl(0 {vdd} 2.5n {vdd} 2.53n 0)", "Xd d_src d_mid vdd_bench 0 benchdrv",
        "Xo2 d_mid d_mid divp divn vdd 0 hinv",
        "Xpfd refp refn divp divn en up_bp dn_n up_p up_n dn_p vdd 0 pfd",
        strikes.source("s", "divp", 0.8e-9, "rise"),
        decks.SOLVER, ".tran 2p 3.5n 0 2e-12", ".control", "run",
        "meas tran divp_peak max v(divp) from=0.8n to=1.4n",
        "meas tran dn_before max v(dn_n) from=0.5n to=2.4n",
        "meas tran dn_after find v(dn_n) at=3.4n", ".endc", ".end", ""])
    found = spice.measures(spice.run(deck, tmp_path, "pfd"))
    assert found["divp_peak"] > 0.5 * corner.vdd
    assert found["dn_before"] < 0.1 * corner.vdd
    assert found["dn_after"] > 0.9 * corner.vdd


def test_a_cell_given_twice_reads_once_and_differing_copies_fail():
    ring = (Path(__file__).resolve().parent.parent / "spice" / "ringstage.sp").read_text()
    assert bench.cell_polarities(ring + ring, "ringstage")["out"] == {"fall", "rise"}
    with pytest.raises(ValueError):
        bench.cell_polarities(ring + ring.replace("nfin=64", "nfin=32"), "ringstage")


def test_a_list_of_its_own_may_hold_any_number_of_divider_nodes():
    path = Path(__file__).resolve().parent / "cases" / "divider_flipflop_nodes.txt"
    targets = bench.divider_targets(path)
    assert len(targets) == 96 and {t.polarity for t in targets} == {"fall"}
    text = strikedeck.circuit(spice.Corner.named("tt_0v70_25C"), CELLS, strikedeck.LockPoint(2, 0.327, 4e9))
    strikedeck.check_nodes(text, [strikedeck.Strike(t.node, 1e-9, t.polarity) for t in targets])


def test_the_sign_off_list_still_holds_twenty_nodes(tmp_path):
    assert len(bench.divider_targets(bench.DIVIDER_LIST)) == bench.DIVIDER_NODES
