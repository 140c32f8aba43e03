"""Clock pulse widths and the handover of a clock mux to its other input."""

import numpy as np

from . import measure


def _edges(edges, name):
    """Edge times as a strictly increasing 1-D array (may be empty), or ValueError."""
    if edges is not None and np.size(edges) == 0:
        return np.empty(0)
    return measure._edges(edges, name, 0)


def _time(x, name, positive=False):
    """One finite time in seconds, or ValueError."""
    try:
        value = float(x)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {x!r}") from error
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} time, is {x!r}")
    return value


def pulse_widths(t, v, level, t0=None, t1=None):
    """(high widths, low widths) of every pulse that starts and ends inside [t0, t1]."""
    rises = measure.crossings(t, v, level, rising=True)
    falls = measure.crossings(t, v, level, rising=False)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    if not t0 < t1:
        raise ValueError(f"window [{t0}, {t1}] is empty")
    rises = rises[(rises >= t0) & (rises <= t1)]
    falls = falls[(falls >= t0) & (falls <= t1)]
    highs = [f - r for r, f in _pairs(rises, falls)]
    lows = [r - f for f, r in _pairs(falls, rises)]
    return np.array(highs), np.array(lows)


def _pairs(starts, ends):
    """Each start with the first end after it, when no other start comes between."""
    pairs = []
    for k, start in enumerate(starts):
        j = np.searchsorted(ends, start, side="right")
        if j == ends.size:
            break
        if k + 1 < starts.size and starts[k + 1] < ends[j]:
            raise ValueError(f"two edges of one direction at {start:.6g} and {starts[k + 1]:.6g}")
        pairs.append((start, ends[j]))
    return pairs


def shortest_pulse(t, v, level, t0=None, t1=None):
    """The shortest high or low pulse inside [t0, t1]; ValueError if there is none."""
    highs, lows = pulse_widths(t, v, level, t0, t1)
    widths = np.concatenate([highs, lows])
    if widths.size == 0:
        raise ValueError("no whole pulse in the window")
    return float(np.min(widths))


def handover_cycles(t_switch, ref_rises, ref_falls, out_rises, out_falls, delay_max, t_end=None):
    """Reference cycles from t_switch until the output carries the reference.

    The output carries a reference pulse when it has one rising edge within delay_max after the
    reference's rising edge, one falling edge within delay_max after its falling edge, and no
    other edge between them. The count is the number of reference rising edges after t_switch up
    to and including the first carried one. ValueError when no pulse before t_end is carried.
    """
    ref_rises, ref_falls = _edges(ref_rises, "ref_rises"), _edges(ref_falls, "ref_falls")
    out_rises, out_falls = _edges(out_rises, "out_rises"), _edges(out_falls, "out_falls")
    t_switch = _time(t_switch, "t_switch")
    delay_max = _time(delay_max, "delay_max", positive=True)
    t_end = np.inf if t_end is None else _time(t_end, "t_end")
    out = np.sort(np.concatenate([out_rises, out_falls]))

    count = 0
    for rise in ref_rises[ref_rises > t_switch]:
        if rise > t_end:
            break
        count += 1
        later = ref_falls[ref_falls > rise]
        if later.size == 0:
            break
        fall = later[0]
        up = out_rises[(out_rises >= rise) & (out_rises <= rise + delay_max)]
        down = out_falls[(out_falls >= fall) & (out_falls <= fall + delay_max)]
        if up.size == 1 and down.size == 1:
            between = out[(out > up[0]) & (out < down[0])]
            if between.size == 0:
                return count
    raise ValueError(f"the output does not carry the reference after {t_switch:.6g} s")
