"""Known answers for the waveform measurements, and garbled inputs that must raise."""

import numpy as np
import pytest

from wtr import measure as m

FREF = 250e6
TREF = 1 / FREF


# crossings

def sine(cycles=10, points=1000, f=FREF, phase=0.3):
    t = np.arange(cycles * points + 1) / (points * f)
    return t, np.sin(2 * np.pi * f * t + phase)


def test_crossings_of_a_sine_rising_and_falling():
    t, v = sine()
    k = np.arange(1, 11)
    rising = (k - 0.3 / (2 * np.pi)) * TREF
    falling = (k - 0.5 - 0.3 / (2 * np.pi)) * TREF
    np.testing.assert_allclose(m.crossings(t, v, 0.0), rising, rtol=0, atol=1e-15)
    np.testing.assert_allclose(m.crossings(t, v, 0.0, rising=False), falling, rtol=0, atol=1e-15)


def test_crossings_off_centre_level():
    t, v = sine()
    up = m.crossings(t, v, 0.5)
    down = m.crossings(t, v, 0.5, rising=False)
    # sin = 0.5 rising at pi/6, falling at 5 pi/6
    assert up[0] == pytest.approx((np.pi / 6 - 0.3) / (2 * np.pi) * TREF, abs=5e-14)
    assert down[0] == pytest.approx((5 * np.pi / 6 - 0.3) / (2 * np.pi) * TREF, abs=5e-14)
    assert up.size == down.size == 10
    np.testing.assert_allclose(np.diff(up), TREF, atol=5e-14)


def test_crossings_interpolate_and_touch_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    np.testing.assert_allclose(m.crossings(t, v, 0.25), [0.25, 2.5 + 0.0])
    np.testing.assert_allclose(m.crossings(t, v, 0.25, rising=False), [1.75])
    # a sample exactly at the level is one rising edge, not two
    np.testing.assert_allclose(m.crossings(t, v, 0.5), [0.5, 3.0])
    assert m.crossings(t, v, 2.0).size == 0


def test_crossings_touching_the_level_are_no_edges():
    t = np.arange(7.0)
    v = np.array([0.0, 0.5, 0.0, 0.5, 1.0, 0.5, 1.0])
    np.testing.assert_allclose(m.crossings(t, v, 0.5), [3.0])
    assert m.crossings(t, v, 0.5, rising=False).size == 0
    np.testing.assert_allclose(m.crossings(t, 1 - v, 0.5, rising=False), [3.0])
    assert m.crossings(t, 1 - v, 0.5).size == 0
    assert m.crossings(t, np.full(7, 0.5), 0.5).size == 0


# periods and frequency

def test_periods_and_frequency_after_skip():
    edges = np.array([0.0, 3.0, 5.0, 9.0, 13.0, 17.0]) * 1e-9
    np.testing.assert_allclose(m.periods(edges), [3e-9, 2e-9, 4e-9, 4e-9, 4e-9])
    assert m.frequency(edges, skip=2) == pytest.approx(250e6, rel=1e-12)
    assert m.frequency(edges) == pytest.approx(5 / 17e-9, rel=1e-12)


def test_frequency_of_a_sine():
    t, v = sine(cycles=20, points=200, f=3.25e9)
    assert m.frequency(m.crossings(t, v, 0.0)) == pytest.approx(3.25e9, rel=1e-9)


# phase errors

def test_phase_errors_lag_and_lead():
    ref = np.arange(12) * TREF + 1e-9
    np.testing.assert_allclose(m.phase_errors(ref, ref + 30e-12), 30e-12, rtol=1e-9)
    np.testing.assert_allclose(m.phase_errors(ref, ref - 30e-12), -30e-12, rtol=1e-9)


def test_phase_errors_pick_the_nearest_edge():
    ref = np.arange(12) * TREF
    # a divider 2.5 ns late is 1.5 ns early for the next reference edge
    err = m.phase_errors(ref, ref[:-1] + 2.5e-9)
    assert err.size == 11
    np.testing.assert_allclose(err, -1.5e-9, rtol=1e-9)


def test_phase_errors_drop_edges_beyond_the_divider_record():
    ref = np.arange(12) * TREF
    div = ref[3:8] + np.array([10, -20, 30, -40, 50]) * 1e-12
    ref_kept, div_kept = m.phase_pairs(ref, div)
    np.testing.assert_allclose(ref_kept, ref[3:8])
    np.testing.assert_allclose(m.phase_errors(ref, div), [10e-12, -20e-12, 30e-12, -40e-12, 50e-12],
                               rtol=1e-9)


def test_phase_errors_missing_divider_edge():
    ref = np.arange(12) * TREF
    div = np.delete(ref + 30e-12, 5)
    with pytest.raises(ValueError):
        m.phase_errors(ref, div)
    assert m.phase_errors(ref, div, strict=False).size == 11


def test_phase_errors_none_within_half_a_period():
    ref = np.arange(4) * TREF
    with pytest.raises(ValueError):
        m.phase_errors(ref, [20e-9, 24e-9])


# lock figures

def test_lock_figures_largest_first_and_last():
    tail = [-3e-12, 1e-12, 2e-12]
    early = [-500e-12] * 5
    first = early + [7e-12] + tail
    last = early + tail + [-7e-12]
    assert m.lock_figures(first, last=4) == pytest.approx((7e-12, 10e-12), rel=1e-12)
    assert m.lock_figures(last, last=4) == pytest.approx((7e-12, 9e-12), rel=1e-12)
    with pytest.raises(ValueError):
        m.lock_figures(tail, last=4)


# counts

def test_counts_between_divider_edges():
    clk = np.arange(200) * 0.25e-9
    div = clk[::16][:12] + 0.1e-9
    counts = m.counts_between(div, clk)
    assert counts.tolist() == [16] * 11
    assert m.count_errors(counts, 16) == 0
    assert m.count_errors(counts, 15) == 11


def test_counts_take_the_start_edge_not_the_end_edge():
    clk = np.arange(200) * 0.25e-9
    div = clk[::16][:12]
    assert m.counts_between(div, clk).tolist() == [16] * 11
    short = np.delete(clk, 40)
    extra = np.insert(clk, 100, clk[100] - 0.1e-9)
    assert m.counts_between(div, short).tolist() == [16, 16, 15] + [16] * 8
    counts = m.counts_between(div, extra)
    assert counts.tolist() == [16] * 6 + [17] + [16] * 4
    assert m.count_errors(counts, 16) == 1
    # a clock edge on the opening divider edge counts, one on the closing edge does not
    assert m.counts_between([0.0, 4.0], [0.0, 1.0, 2.0, 3.0, 4.0]).tolist() == [4]
    assert m.counts_between([0.0, 4.0], [1.0, 2.0, 3.0, 4.0]).tolist() == [3]


# charge and sign

def pulse_train(charges, on=100e-12, ramp=10e-12, period=TREF):
    """Trapezoid current pulses, one a period, of amplitude +-1 mA and area 1 mA * (on + ramp)."""
    t, i = [0.0], [0.0]
    for k, sign in enumerate(charges):
        start = k * period + 1e-9
        t += [start, start + ramp, start + ramp + on, start + 2 * ramp + on]
        i += [0.0, sign * 1e-3, sign * 1e-3, 0.0]
    t.append(len(charges) * period + 1e-9)
    i.append(0.0)
    return np.array(t), np.array(i)


def test_cycle_charge_of_a_pulse_train():
    signs = [1, -1, 1, 1, -1]
    t, i = pulse_train(signs)
    edges = np.arange(6) * TREF + 0.5e-9
    np.testing.assert_allclose(m.cycle_charge(t, i, edges), np.array(signs) * 1e-3 * 110e-12,
                               rtol=1e-9)


def test_cycle_charge_exact_at_interpolated_ends():
    t = np.linspace(0, 1, 11)
    np.testing.assert_allclose(m.cycle_charge(t, t, [0.13, 0.47, 0.91]),
                               [(0.47**2 - 0.13**2) / 2, (0.91**2 - 0.47**2) / 2], rtol=1e-12)
    np.testing.assert_allclose(m.cycle_charge(t, np.full(11, 2.0), [0.05, 0.3]), [0.5], rtol=1e-12)
    with pytest.raises(ValueError):
        m.cycle_charge(t, t, [0.5, 1.2])


def test_sign_errors_convention_and_deadband():
    errors = np.array([30e-12, -30e-12, 30e-12, -30e-12, 1e-12, 20e-12])
    right = np.array([1e-15, -1e-15, 2e-15, -2e-15, -1e-15, 0.0])
    assert m.sign_errors(errors[:4], right[:4]) == 0
    assert m.sign_errors(errors[:4], -right[:4]) == 4
    # the tiny error is judged without a deadband, the zero charge is always wrong
    assert m.sign_errors(errors, right) == 2
    assert m.sign_errors(errors, right, deadband=5e-12) == 1
    with pytest.raises(ValueError):
        m.sign_errors(errors, right[:5])


def test_phase_and_charge_chain():
    ref = np.arange(6) * TREF + 0.5e-9
    div = ref + np.array([30, -30, 30, 30, -30, 30]) * 1e-12
    t, i = pulse_train([1, -1, 1, 1, -1])
    errors = m.phase_errors(ref, div)[:-1]
    charges = m.cycle_charge(t, i, ref)
    assert m.sign_errors(errors, charges) == 0
    assert m.sign_errors(-errors, charges) == 5


# power

def test_average_power_of_a_constant():
    t = np.linspace(0, 10e-9, 101)
    assert m.average_power(t, np.full(101, 0.7), np.full(101, 1e-3), 1.234e-9, 7.89e-9) == \
        pytest.approx(0.7e-3, rel=1e-12)


def test_average_power_of_a_square_wave():
    # 2 mA on [k, k + 0.5] ns, edges 1 ps wide centred on the switching times
    period, edge = 1e-9, 1e-12
    t, i = [], []
    for k in range(6):
        for at, level in ((k * period - edge / 2, 0), (k * period + edge / 2, 2e-3),
                          ((k + 0.5) * period - edge / 2, 2e-3), ((k + 0.5) * period + edge / 2, 0)):
            t.append(at + edge)
            i.append(level)
    t, i = np.array(t), np.array(i)
    v = np.full(t.size, 0.7)
    shift = edge
    assert m.average_power(t, v, i, 1e-9 + shift, 4e-9 + shift) == pytest.approx(0.7e-3, rel=1e-9)
    assert m.average_power(t, v, i, 1.1e-9 + shift, 1.6e-9 + shift) == \
        pytest.approx(0.7 * 2e-3 * 0.8, rel=1e-9)
    with pytest.raises(ValueError):
        m.average_power(t, v, i, 1e-9, 10e-9)
    with pytest.raises(ValueError):
        m.average_power(t, v, i, 3e-9, 2e-9)


# spur

def test_spur_of_a_known_ripple():
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 15e-12, 6000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    amplitude, kvco = 2e-3, 1.85e9
    v = 0.35 + amplitude * np.cos(2 * np.pi * FREF * t + 1.1) + 3e-3 * np.sin(4 * np.pi * FREF * t)
    expected = 20 * np.log10(kvco * amplitude / (2 * FREF))
    assert expected == pytest.approx(-42.62, abs=0.01)
    # 10.6 reference periods: the window keeps 10
    got = m.spur_dbc(t, v, 3e-9, 3e-9 + 10.6 * TREF, FREF, kvco)
    assert got == pytest.approx(expected, abs=0.02)
    assert m.spur_dbc(t, v * 2 - 0.35, 3e-9, 3e-9 + 10.6 * TREF, FREF, kvco) == \
        pytest.approx(expected + 20 * np.log10(2), abs=0.02)


def test_spur_needs_a_whole_period_and_some_ripple():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(ValueError):
        m.spur_dbc(t, np.sin(2 * np.pi * FREF * t), 1e-9, 1e-9 + 0.9 * TREF, FREF, 1e9)
    with pytest.raises(ValueError):
        m.spur_dbc(t, np.full(t.size, 0.35), 1e-9, 30e-9, FREF, 1e9)
    with pytest.raises(ValueError):
        m.spur_dbc(t, np.sin(2 * np.pi * FREF * t), 1e-9, 50e-9, FREF, 1e9)


# worst of

def test_worst_in_both_orders():
    assert m.worst([1.0, 3.0, 2.0]) == 3.0
    assert m.worst([3.0, 1.0, 2.0]) == 3.0
    assert m.worst([2.0, 1.0, 3.0], key=min) == 1.0
    assert m.worst([1.0, 3.0, 2.0], key=min) == 1.0
    assert m.worst([-5.0, 3.0], key=abs) == -5.0
    assert m.worst([3.0, -5.0], key=abs) == -5.0
    with pytest.raises(ValueError):
        m.worst([1.0], key=sorted)


# garbled inputs

T = np.linspace(0, 10e-9, 101)
V = np.sin(2 * np.pi * FREF * T)
E = np.arange(10) * TREF

GARBLED = [
    ("crossings empty", lambda: m.crossings([], [], 0.0)),
    ("crossings missing", lambda: m.crossings(None, V, 0.0)),
    ("crossings NaN", lambda: m.crossings(T, np.where(T > 5e-9, np.nan, V), 0.0)),
    ("crossings unsorted", lambda: m.crossings(T[::-1], V, 0.0)),
    ("crossings repeated time", lambda: m.crossings(np.r_[T[:50], T[49], T[51:]], V, 0.0)),
    ("crossings lengths", lambda: m.crossings(T, V[:-1], 0.0)),
    ("crossings one sample", lambda: m.crossings(T[:1], V[:1], 0.0)),
    ("crossings 2-D", lambda: m.crossings(T, np.vstack([V, V]), 0.0)),
    ("crossings text", lambda: m.crossings(T, ["a"] * T.size, 0.0)),
    ("crossings NaN level", lambda: m.crossings(T, V, np.nan)),
    ("periods one edge", lambda: m.periods(E[:1])),
    ("periods unsorted", lambda: m.periods(E[::-1])),
    ("frequency skip all", lambda: m.frequency(E, skip=9)),
    ("frequency negative skip", lambda: m.frequency(E, skip=-1)),
    ("frequency empty", lambda: m.frequency([])),
    ("phase one reference edge", lambda: m.phase_errors(E[:1], E)),
    ("phase empty divider", lambda: m.phase_errors(E, [])),
    ("phase NaN", lambda: m.phase_errors(E, np.r_[E[:-1], np.nan])),
    ("phase unsorted", lambda: m.phase_errors(E, E[::-1])),
    ("lock too few", lambda: m.lock_figures(np.zeros(19))),
    ("lock NaN", lambda: m.lock_figures(np.r_[np.zeros(19), np.nan])),
    ("lock last zero", lambda: m.lock_figures(np.zeros(20), last=0)),
    ("counts one divider edge", lambda: m.counts_between(E[:1], E)),
    ("counts no clock", lambda: m.counts_between(E, [])),
    ("counts unsorted clock", lambda: m.counts_between(E, E[::-1])),
    ("count errors fractional", lambda: m.count_errors([16, 15.5], 16)),
    ("count errors empty", lambda: m.count_errors([], 16)),
    ("count errors n", lambda: m.count_errors([16], 0)),
    ("charge lengths", lambda: m.cycle_charge(T, V[:-1], [1e-9, 2e-9])),
    ("charge one edge", lambda: m.cycle_charge(T, V, [1e-9])),
    ("charge before data", lambda: m.cycle_charge(T, V, [-1e-9, 2e-9])),
    ("sign empty", lambda: m.sign_errors([], [])),
    ("sign NaN", lambda: m.sign_errors([1.0, np.nan], [1.0, 1.0])),
    ("sign negative deadband", lambda: m.sign_errors([1.0], [1.0], deadband=-1.0)),
    ("power lengths", lambda: m.average_power(T, V, V[:-1], 1e-9, 2e-9)),
    ("power NaN", lambda: m.average_power(T, V, np.r_[V[:-1], np.nan], 1e-9, 2e-9)),
    ("power before data", lambda: m.average_power(T, V, V, -1e-9, 2e-9)),
    ("spur unsorted", lambda: m.spur_dbc(T[::-1], V, 1e-9, 9e-9, FREF, 1e9)),
    ("spur fref zero", lambda: m.spur_dbc(T, V, 1e-9, 9e-9, 0.0, 1e9)),
    ("spur kvco negative", lambda: m.spur_dbc(T, V, 1e-9, 9e-9, FREF, -1e9)),
    ("worst empty", lambda: m.worst([])),
    ("worst NaN", lambda: m.worst([1.0, np.nan])),
]


@pytest.mark.parametrize("call", [c for _, c in GARBLED], ids=[n for n, _ in GARBLED])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_charge_curve_sorts_runs_by_offset():
    x, q, order = m.charge_curve([30e-12, -10e-12, 5e-12], [2e-15, -1e-15, 0.5e-15])
    assert list(x) == [-10e-12, 5e-12, 30e-12]
    assert list(q) == [-1e-15, 0.5e-15, 2e-15]
    assert list(order) == [1, 2, 0]


@pytest.mark.parametrize("offsets, charges", [
    ([1e-12, 2e-12], [1e-15]),
    ([1e-12], [1e-15]),
    ([1e-12, 1e-12], [1e-15, 2e-15]),
    ([1e-12, float("nan")], [1e-15, 2e-15]),
])
def test_charge_curve_refuses_bad_runs(offsets, charges):
    with pytest.raises(ValueError):
        m.charge_curve(offsets, charges)
