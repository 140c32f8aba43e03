"""Strike judging: divider counts and clock recovery from edge lists"""

import numpy as np

from . import measure

TOLERANCE = 0.05


def _edges(edges, name, least=1):
    return measure._edges(edges, name, least)


def _time(value, name):
    return measure._number(value, name)


def period_counts(out_edges, tap_edges):
    """(start, end, count) of each divider period: the tap edges in [start, end)."""
    out = _edges(out_edges, "out_edges", 2)
    taps = _edges(tap_edges, "tap_edges")
    # The last divider edge may follow the last tap edge by the divider's delay, so only the start is checked
    if taps[0] > out[0]:
        raise ValueError("the tap edges start after the first divider edge")
    return out[:-1], out[1:], measure.counts_between(out, taps)


def edge_errors(counts, n):
    """Count less N for each period: negative where edges were lost, positive where added."""
    c = measure._array(counts, "counts")
    if not np.all(c == np.round(c)):
        raise ValueError("counts are not whole numbers")
    n = measure._count(n, "n", 1)
    return (c - n).astype(int)


def missed_edges(counts, n):
    """Edges lost or added over the periods, each counted once."""
    return int(np.sum(np.abs(edge_errors(counts, n))))


def suspects(starts, ends, strike_times):
    """For each period, the indices of the strikes that can have set its count.

    A strike reaches the period that it falls in, and through the divider's state the period after
    it. Strikes 2 ns apart share a 4 ns period, so a wrong count is charged to every suspect.
    """
    starts = _edges(starts, "starts")
    ends = _edges(ends, "ends")
    if starts.size != ends.size or np.any(ends <= starts):
        raise ValueError("periods need one end after each start")
    times = measure._array(strike_times, "strike_times")
    previous = np.concatenate([[-np.inf], starts[:-1]])
    return [np.flatnonzero((times >= before) & (times < end)) for before, end in zip(previous, ends)]


def charged_edges(starts, ends, counts, n, strike_times, tap_edges):
    """Edges lost or added charged to each strike: each run of wrong periods to the strike that began it.

    A short period went wrong at its end, where an edge came early. A long one went wrong when its
    edge failed to come, before the tap edge after its Nth. A counter left wrong by a strike can
    miscount the next period too, so wrong periods that follow one another are charged together.
    The charges add up to the edges lost or added over the periods.
    """
    starts = _edges(starts, "starts")
    ends = _edges(ends, "ends")
    errors = edge_errors(counts, n)
    if not starts.size == ends.size == errors.size:
        raise ValueError(f"{errors.size} counts for {starts.size} periods")
    taps = _edges(tap_edges, "tap_edges")
    times = measure._array(strike_times, "strike_times")
    order = np.argsort(times, kind="stable")
    charged = np.zeros(times.size, dtype=int)
    culprit = None
    for error, start, end in zip(errors, starts, ends):
        if error == 0:
            culprit = None
            continue
        if culprit is None:
            wrong = end if error < 0 else taps[np.searchsorted(taps, start) + n]
            before = np.searchsorted(times[order], wrong) - 1
            if before < 0:
                raise ValueError(f"the period from {start:.4g} s went wrong before any strike")
            culprit = order[before]
        charged[culprit] += abs(error)
    return charged


def count_recovery(starts, ends, counts, n, strike, until=None):
    """Divider periods from the one holding the strike until the count is N again and stays N.

    Periods that end after `until` (the next strike) are left out. 0 when no period is wrong.
    """
    starts = _edges(starts, "starts")
    ends = _edges(ends, "ends")
    errors = edge_errors(counts, n)
    if not starts.size == ends.size == errors.size:
        raise ValueError("starts, ends and counts differ in length")
    strike = _time(strike, "strike")
    until = np.inf if until is None else _time(until, "until")
    if not strike < until:
        raise ValueError("the window after the strike is empty")
    kept = (ends > strike) & (ends <= until)
    if not np.any(kept):
        raise ValueError(f"no divider period ends between {strike:.4g} and {until:.4g} s")
    wrong = np.flatnonzero(errors[kept] != 0)
    return int(wrong[-1] + 1) if wrong.size else 0


def pair_edges(t, high, low, level):
    """Rising edges of a split pair as a hardened input sees them: once both nodes have crossed.

    The pair rises when both nodes are above level after both were below it, at the later of the two
    crossings, and falls back only when both are below. One node alone moving is no edge.
    """
    t, p = measure._series(t, high, ("t", "high"))
    t, q = measure._series(t, low, ("t", "low"))
    level = measure._number(level, "level")
    up = (p > level) & (q > level)
    down = (p <= level) & (q <= level)
    decided = np.flatnonzero(up | down)
    if decided.size == 0:
        raise ValueError("the pair never has both nodes on one side of the level")
    rises = decided[1:][up[decided[1:]] & down[decided[:-1]]]
    edges = []
    for k in rises:
        crossed = []
        for v in (p, q):
            j = np.flatnonzero(v[:k] <= level)[-1] + 1
            crossed.append(t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))
        edges.append(max(crossed))
    return np.array(edges)


def largest_deviation(edges, strike, nominal, until):
    """Largest period change, as a share of nominal, from the period holding the strike to `until`."""
    e = _edges(edges, "edges", 2)
    strike, until = _time(strike, "strike"), _time(until, "until")
    nominal = measure._number(nominal, "nominal", positive=True)
    before = np.flatnonzero(e <= strike)
    if before.size == 0:
        raise ValueError(f"no edge at or before the strike at {strike:.4g} s")
    window = e[before[-1]:]
    window = window[window <= until]
    if window.size < 2:
        raise ValueError(f"no whole period between {strike:.4g} and {until:.4g} s")
    return float(np.max(np.abs(np.diff(window) / nominal - 1)))


def nominal_period(edges, t0, t1):
    """Median period of the rising edges inside [t0, t1]."""
    e = _edges(edges, "edges")
    t0, t1 = _time(t0, "t0"), _time(t1, "t1")
    inside = e[(e >= t0) & (e <= t1)]
    if inside.size < 5:
        raise ValueError(f"{inside.size} edges in [{t0:.4g}, {t1:.4g}] s, at least 5 needed")
    return float(np.median(np.diff(inside)))


def recovery_cycles(edges, strike, nominal, until, tolerance=TOLERANCE):
    """Output cycles after a strike until the period is within tolerance of nominal and stays so.

    The first period is the one that holds the strike. Periods are followed up to `until` (the next
    strike). A clock still out of tolerance at the window's end, or stopped, gives one more cycle
    than the window holds, so the strike never reads as recovered.
    """
    e = _edges(edges, "edges", 2)
    strike = _time(strike, "strike")
    until = _time(until, "until")
    nominal = measure._number(nominal, "nominal", positive=True)
    tolerance = measure._number(tolerance, "tolerance", positive=True)
    if not strike < until:
        raise ValueError("the window after the strike is empty")
    before = np.flatnonzero(e <= strike)
    if before.size == 0:
        raise ValueError(f"no edge at or before the strike at {strike:.4g} s")
    window = e[before[-1]:]
    window = window[window <= until]
    never = int(np.ceil((until - window[0]) / nominal)) + 1
    periods = np.diff(window)

    # A clock that stops, or is still out at the window's end, never recovered
    if until - window[-1] > nominal * (1 + tolerance):
        return never
    wrong = np.flatnonzero(np.abs(periods / nominal - 1) > tolerance)
    if wrong.size == 0:
        return 0
    if wrong[-1] == periods.size - 1:
        return never
    return int(wrong[-1] + 1)


def phase(edges, at, period):
    """Phase of an instant after the last rising edge at or before it, as a share of the period."""
    e = _edges(edges, "edges")
    at = _time(at, "at")
    period = measure._number(period, "period", positive=True)
    before = e[e <= at]
    if before.size == 0:
        raise ValueError(f"no edge at or before {at:.4g} s")
    return float((at - before[-1]) / period)


def worst(values, labels):
    """(largest value, its label); the first label on a tie."""
    v = measure._array(values, "values")
    if len(labels) != v.size:
        raise ValueError(f"{v.size} values for {len(labels)} labels")
    k = int(np.argmax(v))
    return list(values)[k], labels[k]
