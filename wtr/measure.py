"""Waveform measurements for the loop benches: edges, phase, counts, charge, power and spur.

Every function checks its inputs and raises ValueError on a missing, empty, NaN-containing,
unsorted or mismatched input, and on a result it can't compute; none returns 0 or NaN for
"could not". Times are in seconds, currents in amperes, voltages in volts.
"""

import numpy as np


# Input checks

def _array(x, name):
    """A 1-D array of finite floats, or ValueError."""
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from error
    if a.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, has shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return a


def _number(x, name, positive=False, nonnegative=False):
    """One finite float, or ValueError."""
    try:
        value = float(x)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {x!r}") from error
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite: {x!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, is {value}")
    if nonnegative and value < 0:
        raise ValueError(f"{name} must not be negative, is {value}")
    return value


def _count(x, name, least=0):
    """One integer no smaller than least, or ValueError."""
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, is {x!r}")
    if x < least:
        raise ValueError(f"{name} must be at least {least}, is {x}")
    return int(x)


def _increasing(a, name):
    """Raise unless a strictly increases."""
    if a.size > 1 and not np.all(np.diff(a) > 0):
        raise ValueError(f"{name} does not strictly increase")
    return a


def charge_curve(offsets, charges):
    """Offsets and net charges of separate runs, sorted by offset, and the order that sorts them.

    Each offset must appear once, and both lists must be of one length of two or more.
    """
    x = _array(offsets, "offsets")
    q = _array(charges, "charges")
    if x.size != q.size:
        raise ValueError(f"{x.size} offsets against {q.size} charges")
    if x.size < 2:
        raise ValueError("at least two offsets are needed")
    order = np.argsort(x)
    x, q = x[order], q[order]
    _increasing(x, "offsets")
    return x, q, order


def _series(t, y, names=("t", "v")):
    """A waveform: strictly increasing time of at least two samples and values of the same length."""
    t = _increasing(_array(t, names[0]), names[0])
    y = _array(y, names[1])
    if t.size != y.size:
        raise ValueError(f"{names[0]} has {t.size} samples, {names[1]} has {y.size}")
    if t.size < 2:
        raise ValueError(f"{names[0]} needs at least two samples")
    return t, y


def _edges(edges, name, least):
    """Edge times: strictly increasing, at least `least` of them."""
    e = _increasing(_array(edges, name), name)
    if e.size < least:
        raise ValueError(f"{name} has {e.size} edges, {least} needed")
    return e


def _window(t, t0, t1):
    """A window [t0, t1] inside the data, t0 < t1."""
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if not t0 < t1:
        raise ValueError(f"window [{t0}, {t1}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] lies outside the data [{t[0]}, {t[-1]}]")
    return t0, t1


# Integration of sampled data

def _integral_at(t, y, x):
    """Integral of the linear interpolant of y from t[0] to each x (trapezoid, exact ends)."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    yx = np.interp(x, t, y)
    return cumulative[k] + (x - t[k]) * (y[k] + yx) / 2


# Edges and frequency

def crossings(t, v, level, rising=True):
    """Times where v crosses level upward (rising) or downward, linearly interpolated."""
    t, v = _series(t, v)
    level = _number(level, "level")
    # A sample exactly at the level keeps the side of the one before: a touch is no edge.
    side = np.sign(v - level)
    side = side[np.maximum.accumulate(np.where(side != 0, np.arange(side.size), 0))]
    before, after = (-1, 1) if rising else (1, -1)
    k = np.flatnonzero((side[:-1] == before) & (side[1:] == after))
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def periods(edges):
    """Intervals between consecutive edges."""
    return np.diff(_edges(edges, "edges", 2))


def frequency(edges, skip=0):
    """Mean frequency of the edges left after skipping the first `skip`."""
    skip = _count(skip, "skip")
    e = _edges(edges, "edges", 1)
    kept = e[skip:]
    if kept.size < 2:
        raise ValueError(f"{e.size} edges less {skip} skipped leave fewer than two")
    return (kept.size - 1) / (kept[-1] - kept[0])


# Phase

def phase_pairs(ref_edges, div_edges, strict=True):
    """(reference edges, their divider edges) for each pair within half a reference period."""
    # Reference edges beyond the divider record are dropped; one inside it with no partner is a
    # missing or slipped edge: ValueError when strict, dropped otherwise.
    ref = _edges(ref_edges, "ref_edges", 2)
    div = _edges(div_edges, "div_edges", 1)
    half = np.median(np.diff(ref)) / 2
    k = np.clip(np.searchsorted(div, ref), 1, max(div.size - 1, 1))
    if div.size == 1:
        nearest = np.zeros(ref.size, dtype=int)
    else:
        nearest = np.where(np.abs(div[k - 1] - ref) <= np.abs(div[k] - ref), k - 1, k)
    partnered = np.abs(div[nearest] - ref) < half
    inside = (ref > div[0] - half) & (ref < div[-1] + half)
    lost = inside & ~partnered
    if strict and np.any(lost):
        raise ValueError(f"reference edges at {ref[lost][:3]} have no divider edge within "
                         f"{half:.4g} s")
    if not np.any(partnered):
        raise ValueError("no reference edge has a divider edge within half a reference period")
    used = nearest[partnered]
    if np.unique(used).size != used.size:
        raise ValueError("one divider edge is nearest to two reference edges")
    return ref[partnered], div[used]


def phase_errors(ref_edges, div_edges, strict=True):
    """t_div - t_ref for each reference edge that has a partner (positive: the divider lags)."""
    ref, div = phase_pairs(ref_edges, div_edges, strict)
    return div - ref


def largest(errors):
    """Largest magnitude of the phase errors."""
    return float(np.max(np.abs(_array(errors, "errors"))))


def drift(errors, cycles):
    """Phase drift per reference cycle, abs: the slope of a least-squares line through the first `cycles` errors.

    A line through every cycle sees a dip and climb that two end points can miss.
    """
    cycles = _count(cycles, "cycles", 3)
    e = _array(errors, "errors")
    if e.size < cycles:
        raise ValueError(f"{e.size} phase errors, {cycles} needed")
    x = np.arange(cycles) - (cycles - 1) / 2
    return float(abs(np.dot(x, e[:cycles]) / np.dot(x, x)))


def lock_figures(errors, last=20):
    """(largest abs error, peak-to-peak) over the last `last` phase errors."""
    last = _count(last, "last", 1)
    e = _array(errors, "errors")
    if e.size < last:
        raise ValueError(f"{e.size} phase errors, {last} needed")
    tail = e[-last:]
    return float(np.max(np.abs(tail))), float(np.ptp(tail))


# Pulses

def pulse_widths(t, v, level, high=True):
    """(start times, widths) of the whole pulses above level (high) or below it."""
    t, v = _series(t, v)
    starts = crossings(t, v, level, rising=high)
    ends = crossings(t, v, level, rising=not high)
    if starts.size == 0:
        raise ValueError("no pulse starts in the data")
    k = np.searchsorted(ends, starts, side="right")
    whole = k < ends.size
    if not np.any(whole):
        raise ValueError("no pulse ends in the data")
    return starts[whole], ends[k[whole]] - starts[whole]


# Counts

def counts_between(div_edges, clk_edges):
    """Clock edges in [t_k, t_k+1) for each pair of consecutive divider edges."""
    div = _edges(div_edges, "div_edges", 2)
    clk = _edges(clk_edges, "clk_edges", 1)
    return np.diff(np.searchsorted(clk, div, side="left"))


def count_errors(counts, n):
    """How many counts differ from n."""
    c = _array(counts, "counts")
    if not np.all(c == np.round(c)):
        raise ValueError("counts are not whole numbers")
    n = _count(n, "n", 1)
    return int(np.count_nonzero(c != n))


# Charge, sign and power

def cycle_charge(t, i, edges):
    """Integral of i over each interval between consecutive edges (trapezoid, interpolated ends)."""
    t, i = _series(t, i, ("t", "i"))
    e = _edges(edges, "edges", 2)
    if e[0] < t[0] or e[-1] > t[-1]:
        raise ValueError(f"edges [{e[0]}, {e[-1]}] reach outside the data [{t[0]}, {t[-1]}]")
    return np.diff(_integral_at(t, i, e))


def sign_errors(phase_errors, charges, deadband=0.0):
    """Cycles whose net charge has the wrong sign for the phase error, outside the deadband."""
    # A lagging divider (error > 0) needs charge > 0 into the filter, error < 0 needs charge < 0;
    # zero charge for an error outside the deadband is wrong.
    e = _array(phase_errors, "phase_errors")
    q = _array(charges, "charges")
    if e.size != q.size:
        raise ValueError(f"{e.size} phase errors against {q.size} charges")
    deadband = _number(deadband, "deadband", nonnegative=True)
    judged = np.abs(e) > deadband
    return int(np.count_nonzero(judged & (np.sign(q) != np.sign(e))))


def average_power(t, v, i, t0, t1):
    """Mean of v*i over [t0, t1] (trapezoid, interpolated ends); i is the current drawn, positive."""
    t, v = _series(t, v, ("t", "v"))
    t, i = _series(t, i, ("t", "i"))
    t0, t1 = _window(t, t0, t1)
    energy = np.diff(_integral_at(t, v * i, np.array([t0, t1])))[0]
    return float(energy / (t1 - t0))


# Spur

def spur_dbc(t, vctrl, t0, t1, fref, kvco_hz_per_v):
    """Reference spur in dBc from the control ripple at fref, narrowband FM: 20 log10(Kvco A / 2 fref)."""
    t, v = _series(t, vctrl, ("t", "vctrl"))
    t0, t1 = _window(t, t0, t1)
    fref = _number(fref, "fref", positive=True)
    kvco = _number(kvco_hz_per_v, "kvco_hz_per_v", positive=True)
    cycles = int(np.floor((t1 - t0) * fref * (1 + 1e-12)))
    if cycles < 1:
        raise ValueError(f"window of {t1 - t0:.4g} s holds no whole reference period")
    span = cycles / fref
    inside = (t > t0) & (t < t0 + span)
    tw = np.concatenate(([t0], t[inside], [t0 + span]))
    vw = np.interp(tw, t, v)
    turn = np.exp(-2j * np.pi * fref * (tw - t0))
    y = vw * turn
    coefficient = 2 / span * np.sum(np.diff(tw) * (y[1:] + y[:-1]) / 2)
    amplitude = abs(coefficient)
    # Below the data's own resolution a spur figure would only be rounding noise.
    if not amplitude > 1e-9 * np.max(np.abs(vw)):
        raise ValueError("no ripple at fref above the data's resolution: the spur can't be computed")
    return float(20 * np.log10(kvco * amplitude / (2 * fref)))


# Worst of

def worst(values, key=max):
    """The worst value: key=max the largest, min the smallest, abs the largest magnitude (signed)."""
    a = _array(values, "values")
    if key is max:
        return float(np.max(a))
    if key is min:
        return float(np.min(a))
    if key is abs:
        return float(a[np.argmax(np.abs(a))])
    raise ValueError(f"key must be max, min or abs, is {key!r}")
