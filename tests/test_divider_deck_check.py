"""Divider deck check: the ring phase of a strike and the pair-by-pair comparison of two decks"""

import csv

import numpy as np
import pytest

from wtr import spice

check = spice.load_bench("divider_deck_check")
sweep = check.sweep

CORNER = spice.Corner.named("tt_0v70_25C")


def square(t, first, period, vdd=0.7, edge=5e-12):
    phase = np.mod(t - first, period)
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(t >= first, v, 0.0) * vdd


# ring phase

@pytest.mark.parametrize("offset, expected", [(0.05e-9, 0.2), (0.2e-9, 0.8)])
def test_ring_phase_reads_the_clean_tap(offset, expected):
    t = np.arange(0, 18e-9, 1e-12)
    waves = {"div_tap": square(t, 0.1e-9, 0.25e-9)}
    timeline = sweep.Timeline(5e-9, 4e-9, 9.1e-9, t, waves)
    # three periods on from the reference, past a rising edge of the tap by `offset`
    at = 9.1e-9 + 3 * 4e-9 + 0.75e-9 + 0.0025e-9 + offset
    assert check.ring_phase(CORNER, timeline, at) == pytest.approx(expected, abs=0.02)


def test_ring_phase_without_a_tap_edge_fails():
    t = np.arange(0, 18e-9, 1e-12)
    timeline = sweep.Timeline(5e-9, 4e-9, 9.1e-9, t, {"div_tap": np.zeros_like(t)})
    with pytest.raises(ValueError):
        check.ring_phase(CORNER, timeline, 10e-9)


# comparison

def row(deck, strike, lost=0, added=0, cycles=0, phase=0.3):
    return {"deck": deck, "node": strike.node, "polarity": strike.polarity, "instant": str(strike.instant),
            "lost_divp": str(lost), "added_divp": str(added), "lost_clk": str(lost), "added_clk": str(added),
            "cycles": str(cycles), "ring_phase": str(phase)}


def table(deck, rows):
    return {(r["node"], r["polarity"], int(r["instant"])): r for r in rows}


def test_equal_figures_compare_the_same():
    first = table("divider", [row("divider", check.CASES[0], lost=11, cycles=2), row("divider", check.CASES[6])])
    second = table("full", [row("full", check.CASES[0], lost=11, cycles=2), row("full", check.CASES[6])])
    lines, differing = check.compare(first, second)
    assert not differing and len(lines) == 2
    assert lines[0].startswith("xdiv.xf0.o1n fall 2: 11/11  0/0  11/11  0/0  2/2")


@pytest.mark.parametrize("change", [dict(lost=10), dict(added=1), dict(cycles=1)])
def test_a_differing_figure_is_named_in_both_orders(change):
    base = dict(lost=11, cycles=2)
    one = table("divider", [row("divider", check.CASES[0], **base)])
    other = table("full", [row("full", check.CASES[0], **{**base, **change})])
    for first, second in ((one, other), (other, one)):
        lines, differing = check.compare(first, second)
        assert differing == [("xdiv.xf0.o1n", "fall", 2)] and lines[0].endswith("DIFFERS")


def test_a_case_run_on_one_deck_only_fails():
    first = table("divider", [row("divider", check.CASES[0]), row("divider", check.CASES[1])])
    second = table("full", [row("full", check.CASES[0])])
    with pytest.raises(ValueError, match="one deck only"):
        check.compare(first, second)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        check.read(tmp_path / "none.csv")
    path = tmp_path / "results.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["deck", "node", "polarity", "instant"])
        writer.writeheader()
        writer.writerow({"deck": "full", "node": "xdiv.c1", "polarity": "rise", "instant": "one"})
    with pytest.raises(ValueError):
        check.read(path)


def test_the_cases_hold_the_six_miscounting_pairs_and_right_ones():
    pairs = [case.pair for case in check.CASES]
    assert len(set(pairs)) == len(pairs)
    assert ("xdiv.xf0.o1n", "fall") in pairs[:6] and ("xdiv.xf0.xn3.x1", "fall") in pairs[:6]
    assert {"xdiv.s3n", "xdiv.c1", "div_clk", "xdiv.cn"} <= {node for node, _ in pairs[6:]}
