"""Comparator trip points from clocked decisions."""

import numpy as np


def trip_level(levels, decisions, rising=True):
    """Input level where a comparator's decision changes, from (level, decision) samples.

    The samples may come in any order (a slow ramp, a staircase or a bisection). With rising=True
    the decision is 1 above the trip and 0 below it, with rising=False the reverse. The trip is the
    midpoint between the nearest samples on either side. ValueError on a missing, garbled or
    contradictory input, or when every sample lies on one side.
    """
    if levels is None or decisions is None:
        raise ValueError("levels or decisions are missing")
    try:
        x = np.asarray(levels, dtype=float)
        d = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"levels or decisions are not numeric: {error}") from error
    if x.ndim != 1 or d.ndim != 1 or x.size != d.size:
        raise ValueError(f"{x.size} levels against {d.size} decisions")
    if x.size < 2:
        raise ValueError("a trip needs at least two samples")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(d))):
        raise ValueError("levels or decisions hold NaN or infinite values")
    if not np.all((d == 0) | (d == 1)):
        raise ValueError("decisions must be 0 or 1")

    # orient so that decision 1 lies above the trip
    high = d == (1 if rising else 0)
    if not np.any(high) or np.all(high):
        raise ValueError("every sample lies on one side of the trip: widen the range")
    below, above = np.max(x[~high]), np.min(x[high])
    if not below < above:
        raise ValueError(f"decisions overlap: {below:.6g} is below the trip and {above:.6g} above it")
    return float((below + above) / 2)


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign, from a dict {name: offset}."""
    if not offsets:
        raise ValueError("no offsets")
    values = np.asarray(list(offsets.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("offsets hold NaN or infinite values")
    name = list(offsets)[int(np.argmax(np.abs(values)))]
    return name, float(offsets[name])
