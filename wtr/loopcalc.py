"""Third-order charge-pump loop: filter sizing, open-loop gain and margins.

Filter: R1 in series with C1, C2 across both. Units: Icp in A, Kvco in Hz/V, R in ohm, C in F.
With the PFD's gain Icp/(2 pi) A/rad and the oscillator's 2 pi Kvco rad/s/V the 2 pi's cancel:

    L(s) = Icp Kvco Z(s) / (N s) * exp(-s Tref / 2)
    Z(s) = (1 + s R1 C1) / (s (C1 + C2 + s R1 C1 C2))

The twins act as one loop: both pumps fire together and both controls move together, so Icp is
one pump's current, Z one filter's impedance, and Kvco the whole oscillator gain (both controls).
"""

import numpy as np


def _positive(value, name):
    """One finite positive float, or ValueError."""
    try:
        x = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(x) or x <= 0:
        raise ValueError(f"{name} must be finite and positive, is {value!r}")
    return x


def _loop(icp, kvco_hz_per_v, n, r1, c1, c2, tref):
    """Checked loop parameters; C2 may be 0 (second-order loop), tref None or 0 for no delay."""
    values = [_positive(x, name) for x, name in
              ((icp, "icp"), (kvco_hz_per_v, "kvco_hz_per_v"), (n, "n"), (r1, "r1"), (c1, "c1"))]
    try:
        c2 = float(c2)
    except (TypeError, ValueError) as error:
        raise ValueError(f"c2 is not a number: {c2!r}") from error
    if not np.isfinite(c2) or c2 < 0:
        raise ValueError(f"c2 must be finite and not negative, is {c2!r}")
    if tref is None:
        tref = 0.0
    else:
        try:
            tref = float(tref)
        except (TypeError, ValueError) as error:
            raise ValueError(f"tref is not a number: {tref!r}") from error
        if not np.isfinite(tref) or tref < 0:
            raise ValueError(f"tref must be finite and not negative, is {tref!r}")
    return (*values, c2, tref)


def filter_for(icp, kvco_hz_per_v, n, f_cross, b):
    """(R1, C1, C2) for crossover f_cross with C1/C2 = b, the phase peak at the crossover."""
    icp, kvco, n = _positive(icp, "icp"), _positive(kvco_hz_per_v, "kvco_hz_per_v"), _positive(n, "n")
    wc = 2 * np.pi * _positive(f_cross, "f_cross")
    b = _positive(b, "b")
    c1 = (icp * kvco / n) * (b / np.sqrt(b + 1)) / wc**2
    r1 = np.sqrt(b + 1) / (wc * c1)
    return r1, c1, c1 / b


def open_loop(f, icp, kvco_hz_per_v, n, r1, c1, c2, tref=None):
    """Complex L(j 2 pi f), with the PFD's half-period delay when tref is given."""
    icp, kvco, n, r1, c1, c2, tref = _loop(icp, kvco_hz_per_v, n, r1, c1, c2, tref)
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("f must hold finite positive frequencies")
    s = 2j * np.pi * f
    z = (1 + s * r1 * c1) / (s * (c1 + c2 + s * r1 * c1 * c2))
    return icp * kvco * z / (n * s) * np.exp(-s * tref / 2)


def _phase_deg(f, icp, kvco, n, r1, c1, c2, tref):
    """Unwrapped phase of L in degrees: -180, plus the zero, less the pole and the delay."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    pole = r1 * c1 * c2 / (c1 + c2)
    return np.degrees(-np.pi + np.arctan(w * r1 * c1) - np.arctan(w * pole) - w * tref / 2)


def _root(g, lo, hi):
    """Bisection in log frequency for g(f) = 0 between lo and hi, where g changes sign."""
    glo = g(lo)
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        gmid = g(mid)
        if np.sign(gmid) == np.sign(glo):
            lo, glo = mid, gmid
        else:
            hi = mid
        if hi / lo - 1 < 1e-13:
            break
    return np.sqrt(lo * hi)


def margins(icp, kvco_hz_per_v, n, r1, c1, c2, tref=None):
    """(crossover Hz, phase margin deg, closed-loop -3 dB bandwidth Hz of H = L/(1+L))."""
    args = _loop(icp, kvco_hz_per_v, n, r1, c1, c2, tref)
    grid = np.logspace(0, 13, 13 * 50 + 1)

    def gain(f):
        return np.log(np.abs(open_loop(f, *args)))

    def closed(f):
        loop = open_loop(f, *args)
        return np.log(np.abs(loop / (1 + loop)) ** 2 * 2)

    g = gain(grid)
    down = np.flatnonzero((g[:-1] > 0) & (g[1:] <= 0))
    if down.size != 1 or np.any(g[down[0] + 1:] > 0):
        raise ValueError(f"no single gain crossover between {grid[0]:g} and {grid[-1]:g} Hz")
    fc = _root(gain, grid[down[0]], grid[down[0] + 1])
    pm = 180 + float(_phase_deg(fc, *args))

    h = closed(grid)
    if h[0] <= 0 or h[-1] >= 0:
        raise ValueError("closed loop does not fall through -3 dB on the grid")
    last = np.flatnonzero((h[:-1] > 0) & (h[1:] <= 0))[-1]
    f3 = _root(closed, grid[last], grid[last + 1])
    return float(fc), pm, float(f3)
