"""Divider counts, first periods and path arrivals from edge lists."""

import numpy as np

from . import measure


def _edges(edges, name):
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise ValueError(f"{name} is not a list of finite times")
    if e.size > 1 and not np.all(np.diff(e) > 0):
        raise ValueError(f"{name} does not strictly increase")
    return e


class Segment:
    """One release of div_rst: the periods counted at an output, judged against N."""

    def __init__(self, n, release, end, tap_edges, out_edges, expected=2):
        if not isinstance(n, (int, np.integer)) or n < 1:
            raise ValueError(f"n must be a positive integer, is {n!r}")
        if not release < end:
            raise ValueError(f"segment [{release}, {end}] is empty")
        taps = _edges(tap_edges, "tap_edges")
        outs = _edges(out_edges, "out_edges")
        taps = taps[(taps > release) & (taps < end)]
        outs = outs[(outs > release) & (outs < end)]
        if taps.size < 1:
            raise ValueError(f"no input edge between {release} and {end}")
        self.n, self.expected = int(n), int(expected)

        # Count input edges up to the first output edge, then between output edges
        self.lead = int(np.searchsorted(taps, outs[0])) if outs.size else None
        self.periods = [int(c) for c in measure.counts_between(outs, taps)] if outs.size > 1 else []

    @property
    def first(self):
        """The first period after release, or None when the output gave fewer than two edges."""
        return self.periods[0] if self.periods else None

    @property
    def first_error(self):
        return self.first != self.n

    @property
    def miscounts(self):
        """Periods other than N, and each expected period that is missing."""
        wrong = sum(1 for c in self.periods if c != self.n)
        return wrong + max(0, self.expected - len(self.periods))


def separate(edges, gap):
    """The first edge of each cluster: an edge within gap of the one before it is dropped."""
    e = _edges(edges, "edges")
    if e.size < 2:
        return e
    return e[np.concatenate([[True], np.diff(e) > gap])]


def arrivals(clock_edges, data_edges, least_cycle):
    """Latest data edge after each clock edge, in every cycle at least least_cycle long.

    A cycle with no data edge gives no figure. ValueError when no cycle has one.
    """
    clock = _edges(clock_edges, "clock_edges")
    data = np.sort(np.asarray(data_edges, dtype=float))
    if not np.all(np.isfinite(data)):
        raise ValueError("data_edges holds NaN or infinite values")
    if clock.size < 2:
        raise ValueError(f"{clock.size} clock edges, at least two needed")
    found = []
    for a, b in zip(clock[:-1], clock[1:]):
        if b - a < least_cycle:
            continue
        inside = data[(data > a) & (data < b)]
        if inside.size:
            found.append(inside[-1] - a)
    if not found:
        raise ValueError("no data edge inside any full cycle")
    return np.array(found)


def latency(tap_edges, out_edges):
    """Delay from each output edge's launching input edge, the last one before it."""
    taps = _edges(tap_edges, "tap_edges")
    outs = _edges(out_edges, "out_edges")
    outs = outs[outs > taps[0]] if taps.size else outs
    if taps.size < 1 or outs.size < 1:
        raise ValueError("no output edge after an input edge")
    k = np.searchsorted(taps, outs) - 1
    return outs - taps[k]
