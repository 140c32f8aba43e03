"""Linear loop analysis"""

import numpy as np

from model.oscillator import Oscillator
from wtr.icptab import icp_for

N_RANGE = range(10, 17)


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
    """Complex L(j 2 pi f), with the PFD's half-period delay when tref is given.

        L(s) = Icp Kvco Z(s) / (N s) e^(-s Tref / 2)
        Z(s) = (1 + s R1 C1) / (s (C1 + C2 + s R1 C1 C2))

    The 2 pi of the detector's Icp / 2 pi and the oscillator's 2 pi Kvco cancel. Both pumps fire
    together and both controls move together, so Icp is one pump's current, Z one filter's
    impedance and Kvco the gain of both controls together.
    """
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


# Loop at each division ratio

def band_for(params, n, temp_c=None, oscillator=None):
    """The code whose f at preset_v, both controls equal, is nearest N f_ref."""
    oscillator = oscillator or Oscillator(params)
    temp_c = params["temp_c"] if temp_c is None else temp_c
    preset = params["window"]["preset_v"]
    target = n * params["f_ref_hz"]
    return min(range(16), key=lambda code: abs(float(oscillator.f(preset, preset, code, code, temp_c)) - target))


def loop_at(params, n, temp_c=None, oscillator=None):
    """Band, lock control, gains, pump current and margins of the loop at N."""
    oscillator = oscillator or Oscillator(params)
    temp_c = params["temp_c"] if temp_c is None else temp_c
    band = band_for(params, n, temp_c, oscillator)
    target = n * params["f_ref_hz"]
    v = oscillator.lock_control(target, band, band, temp_c)
    if v is None:
        raise ValueError(f"band {band} does not reach {target / 1e9:g} GHz on the control grid")

    # Take the pump code of the control's column
    code = icp_for(band, band, upper=v > params["window"]["vmid_v"])
    return loop_point(params, n, band, band, temp_c, v, code, oscillator)


def sweep(params, ns=N_RANGE, temp_c=None):
    oscillator = Oscillator(params)
    return [loop_at(params, n, temp_c, oscillator) for n in ns]


def worst(rows):
    """Least and greatest bandwidth and least phase margin over the rows, each with its N and row."""
    if not rows:
        raise ValueError("no loop to judge")
    low = min(rows, key=lambda row: row["bw_hz"])
    high = max(rows, key=lambda row: row["bw_hz"])
    margin = min(rows, key=lambda row: row["pm_deg"])
    return {"bw_min_mhz": low["bw_hz"] / 1e6, "bw_min_n": low["n"],
            "bw_max_mhz": high["bw_hz"] / 1e6, "bw_max_n": high["n"],
            "pm_min_deg": margin["pm_deg"], "pm_min_n": margin["n"],
            "rows": {"bw_min": low, "bw_max": high, "pm_min": margin}}


# Loop over the whole window (DR-33)

# Temperatures along which a held band's lock control is followed, besides the window's ends
WINDOW_TEMPS = tuple(float(t) for t in np.linspace(-40.0, 125.0, 12))


def _temperature_at(curve, v, target, temps):
    """The temperature in [temps[0], temps[-1]] at which the curve runs at target at control v, or None.

    f falls as the ring warms; the model's line between tabled temperatures is searched by bisection.
    """
    low, high = temps[0], temps[-1]
    f_low, f_high = float(curve.f(v, low)), float(curve.f(v, high))
    if not min(f_low, f_high) <= target <= max(f_low, f_high):
        return None
    rising = f_high > f_low
    for _ in range(60):
        mid = 0.5 * (low + high)
        if (float(curve.f(v, mid)) >= target) == rising:
            high = mid
        else:
            low = mid
    return 0.5 * (low + high)


def window_points(params, ns=N_RANGE, oscillator=None, temps=WINDOW_TEMPS):
    """Every (n, band_a, band_b, temp_c, vctrl_v) at which the drift logic can leave the loop in lock.

    A band (or a twin pair one code apart, while band_b follows band_a) holds N while its lock
    control lies in [vlo, vhi]; as the temperature moves from -40 to 125 C the control follows
    the ring, so the points are the lock controls along the temperature grid and the temperatures
    at which the lock control stands at vlo and at vhi.
    """
    oscillator = oscillator or Oscillator(params)
    window = params["window"]
    vlo, vhi = float(window["vlo_v"]), float(window["vhi_v"])
    span = (float(min(temps)), float(max(temps)))
    pairs = [(c, c) for c in range(16)] + [(c + 1, c) for c in range(15)] + [(c, c + 1) for c in range(15)]
    points = []
    for n in ns:
        target = n * params["f_ref_hz"]
        for band_a, band_b in pairs:
            curve = oscillator.curve(band_a, band_b)
            found = []
            for temp in temps:
                v = oscillator.lock_control(target, band_a, band_b, temp)
                if v is not None and vlo <= v <= vhi:
                    found.append((float(temp), float(v)))
            for end in (vlo, vhi):
                temp = _temperature_at(curve, end, target, span)
                if temp is not None:
                    found.append((temp, end))
            points.extend((n, band_a, band_b, temp, v) for temp, v in sorted(found))
    return points


def icp_column(vctrl_v, params, offset_v=None):
    """Columns of the pump table that the logic can hold at this control: the upper one (True)
    above the mid comparator's level, the lower one below it, and both within its offset of it,
    since a column changes only after four samples on the other side."""
    mid = float(params["window"]["vmid_v"])
    offset = float(params["window"]["comparator_offset_v"] if offset_v is None else offset_v)
    if vctrl_v > mid + offset:
        return (True,)
    if vctrl_v < mid - offset:
        return (False,)
    return (False, True)


def loop_point(params, n, band_a, band_b, temp_c, v, code, oscillator):
    """Margins of the loop locked at control v in the band pair at temp_c with pump code: the mean
    of the code's UP and DN currents, and the ring's gate load on C2."""
    ka, kb = (float(k) for k in oscillator.kvco(v, v, band_a, band_b, temp_c))
    icp = 0.5 * (params["pump"]["i_up_a"][code] + params["pump"]["i_dn_a"][code])
    loop_filter = params["filter"]
    c2 = loop_filter["c2_f"] + params["osc"]["c_ctrl_f"]
    fc, pm, bw = margins(icp, ka + kb, n, loop_filter["r1_ohm"], loop_filter["c1_f"], c2,
                         tref=1 / params["f_ref_hz"])
    return {"n": n, "band": band_a, "band_b": band_b, "temp_c": temp_c, "vctrl_v": v,
            "kvco_a_hz_per_v": ka, "kvco_b_hz_per_v": kb, "icp_code": code, "icp_a": icp,
            "crossover_hz": fc, "pm_deg": pm, "bw_hz": bw}


def window_sweep(params, ns=N_RANGE, table=None, oscillator=None, temps=WINDOW_TEMPS):
    """The loop at every window point, with each pump column that the logic can hold there.

    table(band_a, band_b, upper) gives the pump code; by default the logic's ICPTAB columns.
    """
    from wtr.icptab import icp_for as logic_table
    table = table or (lambda band_a, band_b, upper: logic_table(band_a, band_b, upper=upper))
    oscillator = oscillator or Oscillator(params)
    rows = []
    for n, band_a, band_b, temp, v in window_points(params, ns, oscillator, temps):
        for upper in icp_column(v, params):
            row = loop_point(params, n, band_a, band_b, temp, v, table(band_a, band_b, upper), oscillator)
            row["upper"] = upper
            rows.append(row)
    return rows


def where(row):
    """Where a window point lies, in words."""
    pair = f"band {row['band']}" if row["band"] == row["band_b"] else f"bands {row['band']}/{row['band_b']}"
    return (f"N {row['n']}, {pair}, {row['temp_c']:.1f} C, vctrl {row['vctrl_v']:.4f} V, "
            f"icp {row['icp_code']} ({'upper' if row.get('upper') else 'lower'} column)")
