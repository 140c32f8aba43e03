"""Known answers for clk_out pulse widths and the bypass handover count."""

import numpy as np
import pytest

from wtr import measure, pulses

PERIOD = 250e-12
REF = 4e-9


def square(edges, stop, step=1e-12, vdd=0.7):
    """A clock that is high between each pair of (rise, fall) times, sampled every step."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in edges:
        v[(t >= rise) & (t < fall)] = vdd
    return t, v


def ring_with_one_short_pulse(short):
    """Twenty 125 ps pulses at 4 GHz, the eleventh cut to `short`."""
    edges = [(k * PERIOD + 50e-12, k * PERIOD + 175e-12) for k in range(20)]
    edges[10] = (edges[10][0], edges[10][0] + short)
    return square(edges, 20 * PERIOD + 100e-12)


def test_pulse_widths_of_a_clean_clock():
    t, v = ring_with_one_short_pulse(125e-12)
    highs, lows = pulses.pulse_widths(t, v, 0.35)
    assert highs.size == 20 and lows.size == 19
    np.testing.assert_allclose(highs, 125e-12, atol=1.5e-12)
    np.testing.assert_allclose(lows, 125e-12, atol=1.5e-12)


@pytest.mark.parametrize("short", [38e-12, 60e-12])
def test_shortest_pulse_finds_the_cut_one(short):
    t, v = ring_with_one_short_pulse(short)
    assert pulses.shortest_pulse(t, v, 0.35) == pytest.approx(short, abs=1.5e-12)


def test_a_short_low_pulse_is_found_too():
    edges = [(k * PERIOD + 50e-12, k * PERIOD + 175e-12) for k in range(20)]
    edges[5] = (edges[5][0], edges[6][0] - 45e-12)
    t, v = square(edges, 20 * PERIOD + 100e-12)
    assert pulses.shortest_pulse(t, v, 0.35) == pytest.approx(45e-12, abs=1.5e-12)


def test_pulses_cut_by_the_window_are_left_out():
    t, v = ring_with_one_short_pulse(38e-12)
    cut = 10 * PERIOD + 50e-12 + 20e-12
    assert pulses.shortest_pulse(t, v, 0.35, t0=cut) == pytest.approx(125e-12, abs=1.5e-12)


@pytest.mark.parametrize("t, v", [
    (np.arange(10.0), np.zeros(10)),
    (np.arange(10.0), np.full(10, np.nan)),
    (np.arange(10.0), np.zeros(9)),
    (None, np.zeros(10))])
def test_no_pulse_or_a_garbled_wave_fails(t, v):
    with pytest.raises(ValueError):
        pulses.shortest_pulse(t, v, 0.35)


# handover: edges in seconds, the reference at 250 MHz rising at 1 ns + k 4 ns

def reference(cycles=6):
    rises = 1e-9 + REF * np.arange(cycles)
    return rises, rises + REF / 2


def carried(rises, falls, first, delay=40e-12, ring_until=None):
    """Output edges: ring pulses until ring_until, then the reference from pulse `first` on."""
    out_rises, out_falls = [], []
    if ring_until is not None:
        ring = np.arange(0.0, ring_until, PERIOD)
        out_rises += list(ring + 10e-12)
        out_falls += list(ring + 135e-12)
    out_rises += list(rises[first:] + delay)
    out_falls += list(falls[first:] + delay)
    return np.sort(out_rises), np.sort(out_falls)


@pytest.mark.parametrize("switch, first, expected", [
    (1.5e-9, 2, 2),     # bypass in the reference's high phase, taken on the second rise
    (3.5e-9, 1, 1),     # bypass in the low phase, taken on the next rise
    (3.5e-9, 2, 2)])
def test_handover_counts_reference_rises_to_the_first_carried_pulse(switch, first, expected):
    rises, falls = reference()
    out_rises, out_falls = carried(rises, falls, first, ring_until=switch + 200e-12)
    assert pulses.handover_cycles(switch, rises, falls, out_rises, out_falls, 200e-12) == expected


def test_a_ring_pulse_inside_the_reference_pulse_is_not_carrying():
    rises, falls = reference()
    out_rises, out_falls = carried(rises, falls, 3)
    # a stray pulse inside reference pulse 2 spoils that pulse
    out_rises = np.sort(np.append(out_rises, [rises[2] + 40e-12, rises[2] + 1e-9]))
    out_falls = np.sort(np.append(out_falls, [rises[2] + 500e-12, falls[2] + 40e-12]))
    assert pulses.handover_cycles(5.5e-9, rises, falls, out_rises, out_falls, 200e-12) == 2


@pytest.mark.parametrize("order", [((3.5e-9, 1), (1.5e-9, 2)), ((1.5e-9, 2), (3.5e-9, 1))])
def test_worst_of_two_handovers_in_either_order(order):
    rises, falls = reference()
    counts = []
    for switch, first in order:
        out_rises, out_falls = carried(rises, falls, first, ring_until=switch + 200e-12)
        counts.append(pulses.handover_cycles(switch, rises, falls, out_rises, out_falls, 200e-12))
    assert sorted(counts) == [1, 2]
    assert measure.worst(counts, max) == 2


def test_an_output_that_never_carries_the_reference_fails():
    rises, falls = reference()
    ring = np.arange(0.0, 24e-9, PERIOD)
    with pytest.raises(ValueError):
        pulses.handover_cycles(1.5e-9, rises, falls, ring + 10e-12, ring + 135e-12, 200e-12)


def test_a_late_carried_pulse_beyond_the_end_fails():
    rises, falls = reference()
    out_rises, out_falls = carried(rises, falls, 4)
    with pytest.raises(ValueError):
        pulses.handover_cycles(1.5e-9, rises, falls, out_rises, out_falls, 200e-12, t_end=12e-9)


@pytest.mark.parametrize("bad", [None, [3e-9, 2e-9, 5e-9], [1e-9, np.nan], [[1e-9, 2e-9]], ["x"]])
def test_garbled_edge_lists_fail(bad):
    rises, falls = reference()
    with pytest.raises(ValueError):
        pulses.handover_cycles(1.5e-9, rises, falls, bad, falls, 200e-12)


@pytest.mark.parametrize("switch, delay", [(np.nan, 200e-12), ("x", 200e-12), (1.5e-9, 0.0), (1.5e-9, None)])
def test_garbled_times_fail(switch, delay):
    rises, falls = reference()
    out_rises, out_falls = carried(rises, falls, 1)
    with pytest.raises(ValueError):
        pulses.handover_cycles(switch, rises, falls, out_rises, out_falls, delay)
