"""Strike judging: divider counts, edges lost or added, and clock recovery on known edge lists"""

import numpy as np
import pytest

from wtr import strikejudge as judge

PERIOD = 250e-12
LATENCY = 120e-12


def taps(cycles=120, start=1e-9):
    return start + PERIOD * np.arange(cycles)


def divided(tap_edges, lengths):
    """Divider edges after the tap edges that end each period of the given lengths."""
    return tap_edges[np.cumsum([0] + list(lengths))] + LATENCY


def counts_of(lengths):
    edges = taps()
    return judge.period_counts(divided(edges, lengths), edges)


# Counts and edges lost or added

def test_right_counts():
    starts, ends, counts = counts_of([16] * 6)
    assert list(counts) == [16] * 6
    assert ends[0] - starts[0] == pytest.approx(16 * PERIOD)
    assert judge.missed_edges(counts, 16) == 0


def test_lost_and_added_edges_have_their_signs():
    _, _, counts = counts_of([16, 15, 16, 17, 16])
    assert list(judge.edge_errors(counts, 16)) == [0, -1, 0, 1, 0]
    assert judge.missed_edges(counts, 16) == 2


def test_two_lost_edges_count_two():
    _, _, counts = counts_of([16, 14, 16])
    assert judge.missed_edges(counts, 16) == 2


def test_an_added_divider_edge_splits_a_period():
    # an extra output pulse seven edges into a period, as a strike on div_clk's merge would give
    _, _, counts = counts_of([16, 7, 9, 16])
    assert judge.missed_edges(counts, 16) == 9 + 7


def test_taps_that_do_not_span_the_periods_fail():
    edges = taps()
    with pytest.raises(ValueError):
        judge.period_counts(divided(edges, [16, 16]), edges[5:])


@pytest.mark.parametrize("counts", [[], [16, np.nan], [16, 15.5], None])
def test_garbled_counts_fail(counts):
    with pytest.raises(ValueError):
        judge.missed_edges(counts, 16)


# Strikes charged with the periods that went wrong

def charged(lengths, times_at):
    """Charges for strikes placed at (period, share of the period) of the made-up counts."""
    starts, ends, counts = counts_of(lengths)
    times = [starts[k] + share * 16 * PERIOD for k, share in times_at]
    return list(judge.charged_edges(starts, ends, counts, 16, times, taps()))


def test_a_short_period_is_charged_to_the_last_strike_before_its_end():
    assert charged([16, 16, 15, 16, 16, 16], [(0, 0.5), (2, 0.3), (4, 0.5)]) == [0, 1, 0]
    # a strike late in the period before is charged when none follows it
    assert charged([16, 16, 15, 16, 16, 16], [(1, 0.9), (3, 0.5), (4, 0.5)]) == [1, 0, 0]


def test_a_long_period_is_charged_to_the_last_strike_before_its_edge_failed():
    # the 17-edge period's own edge was due after its 16th tap: a strike after that is innocent
    assert charged([16, 16, 17, 16, 16], [(2, 0.5), (2, 1.045), (4, 0.5)]) == [1, 0, 0]
    assert charged([16, 16, 17, 16, 16], [(2, 0.5), (2, 0.9), (4, 0.5)]) == [0, 1, 0]


def test_wrong_periods_in_a_row_are_charged_to_the_strike_that_began_them():
    # the second strike falls inside the second wrong period, yet the counter was already wrong
    assert charged([16, 9, 10, 16, 16], [(1, 0.3), (2, 0.4), (4, 0.5)]) == [13, 0, 0]


def test_charges_in_both_orders_of_the_errors():
    assert charged([16, 15, 16, 18, 14, 16], [(1, 0.5), (3, 0.5)]) == [1, 4]
    assert charged([16, 18, 14, 16, 15, 16], [(1, 0.5), (4, 0.5)]) == [4, 1]


def test_a_wrong_period_before_any_strike_fails():
    with pytest.raises(ValueError):
        charged([15, 16, 16], [(1, 0.1)])


def test_count_recovery_in_divider_periods():
    starts, ends, counts = counts_of([16, 15, 17, 16, 16, 16])
    strike = starts[1] + 1e-9
    assert judge.count_recovery(starts, ends, counts, 16, strike) == 2
    starts, ends, counts = counts_of([16] * 6)
    assert judge.count_recovery(starts, ends, counts, 16, starts[1] + 1e-9) == 0


def test_count_recovery_with_no_period_after_the_strike_fails():
    starts, ends, counts = counts_of([16] * 3)
    with pytest.raises(ValueError):
        judge.count_recovery(starts, ends, counts, 16, ends[-1] + 1e-9)


# Clock recovery

def clock(periods, start=1e-9):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


STRIKE = 1e-9 + 4.4 * PERIOD


def recovery(periods, until=None):
    edges = clock(periods)
    return judge.recovery_cycles(edges, STRIKE, PERIOD, until or edges[-1])


def test_a_clean_clock_needs_no_cycle():
    assert recovery([PERIOD] * 16) == 0


def test_one_long_period_is_one_cycle():
    assert recovery([PERIOD] * 4 + [300e-12] + [PERIOD] * 11) == 1


def test_two_periods_out_are_two_cycles():
    assert recovery([PERIOD] * 4 + [270e-12, 235e-12] + [PERIOD] * 10) == 2


def test_a_period_back_in_and_out_again_counts_to_the_last():
    assert recovery([PERIOD] * 4 + [270e-12, PERIOD, PERIOD, 230e-12] + [PERIOD] * 8) == 4


def test_the_limit_is_five_percent():
    assert recovery([PERIOD] * 4 + [261e-12] + [PERIOD] * 11) == 0
    assert recovery([PERIOD] * 4 + [264e-12] + [PERIOD] * 11) == 1
    assert recovery([PERIOD] * 4 + [236e-12] + [PERIOD] * 11) == 1
    assert recovery([PERIOD] * 4 + [239e-12] + [PERIOD] * 11) == 0


def test_periods_before_the_strike_are_not_judged():
    assert recovery([PERIOD, 300e-12, PERIOD, PERIOD] + [PERIOD] * 12) == 0


def test_a_clock_that_stops_never_recovers():
    edges = clock([PERIOD] * 6)
    assert judge.recovery_cycles(edges, STRIKE, PERIOD, edges[-1] + 8 * PERIOD) > 4


def test_a_clock_still_out_at_the_window_end_never_recovers():
    assert recovery([PERIOD] * 4 + [PERIOD * 1.2] * 12) > 4


def test_the_largest_period_change_keeps_its_size():
    edges = clock([PERIOD] * 4 + [270e-12, 240e-12] + [PERIOD] * 10)
    assert judge.largest_deviation(edges, STRIKE, PERIOD, edges[-1]) == pytest.approx(0.08)
    edges = clock([PERIOD] * 4 + [260e-12, 220e-12] + [PERIOD] * 10)
    assert judge.largest_deviation(edges, STRIKE, PERIOD, edges[-1]) == pytest.approx(0.12)


# Split pairs

T = np.arange(0, 10e-9, 1e-12)


def pulses(edges, width=1e-9):
    v = np.zeros_like(T)
    for e in edges:
        v += np.clip((T - e + 5e-12) / 10e-12, 0, 1) - np.clip((T - e - width + 5e-12) / 10e-12, 0, 1)
    return 0.7 * v


def test_a_pair_rises_at_the_later_node():
    high, low = pulses([1e-9, 4e-9]), pulses([1.02e-9, 3.97e-9])
    assert judge.pair_edges(T, high, low, 0.35) == pytest.approx([1.02e-9, 4e-9], abs=1e-13)
    assert judge.pair_edges(T, low, high, 0.35) == pytest.approx([1.02e-9, 4e-9], abs=1e-13)


def test_one_node_alone_is_no_edge():
    high = pulses([1e-9, 4e-9]) + pulses([2.5e-9], 0.3e-9)
    low = pulses([1e-9, 4e-9, 6e-9])
    assert judge.pair_edges(T, high, low, 0.35) == pytest.approx([1e-9, 4e-9], abs=1e-13)


def test_a_node_that_dips_alone_does_not_end_the_pulse():
    high = pulses([1e-9]) - pulses([1.4e-9], 0.1e-9)
    assert judge.pair_edges(T, high, pulses([1e-9]), 0.35) == pytest.approx([1e-9], abs=1e-13)


def test_garbled_pairs_fail():
    with pytest.raises(ValueError):
        judge.pair_edges(T, pulses([1e-9]), pulses([1e-9])[:-1], 0.35)
    with pytest.raises(ValueError):
        judge.pair_edges(T, np.full_like(T, 0.7), np.zeros_like(T), 0.35)


def test_nominal_period_and_phase():
    edges = clock([PERIOD] * 10)
    assert judge.nominal_period(edges, edges[0], edges[-1]) == pytest.approx(PERIOD)
    assert judge.phase(edges, edges[3] + 0.3 * PERIOD, PERIOD) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        judge.phase(edges, edges[0] - 1e-12, PERIOD)
    with pytest.raises(ValueError):
        judge.nominal_period(edges, edges[0], edges[2])


@pytest.mark.parametrize("edges", [[], [1e-9, 1.5e-9, 1.2e-9, 2e-9], [1e-9, np.nan, 2e-9], None])
def test_garbled_clock_fails(edges):
    with pytest.raises(ValueError):
        judge.recovery_cycles(edges, 1.1e-9, PERIOD, 3e-9)


def test_worst_in_both_orders():
    assert judge.worst([1, 3], ["a", "b"]) == (3, "b")
    assert judge.worst([3, 1], ["a", "b"]) == (3, "a")
    with pytest.raises(ValueError):
        judge.worst([1, 2], ["a"])
