"""Strike on a pump output"""

import numpy as np

from model import linear
from model.oscillator import Oscillator
from model.phase import Loop
from wtr.icptab import icp_for

CHARGE_C = 10e-15
TAU_A_S = 150e-12
TAU_B_S = 38e-12
SETTLE_CYCLES = 200
AFTER_S = 1e-6

# An added charge's excursion peaks within about 10 to 20 ns of the strike at every N; its
# conversion follows the loop this long, and fails where the peak falls past half of it
CHARGE_SPAN_S = 200e-9


def current(t, charge=CHARGE_C, tau_a=TAU_A_S, tau_b=TAU_B_S):
    """i(t) = Q / (tau_a - tau_b) (e^(-t/tau_a) - e^(-t/tau_b)) for t >= 0."""
    t = np.asarray(t, dtype=float)
    shape = np.exp(-np.maximum(t, 0) / tau_a) - np.exp(-np.maximum(t, 0) / tau_b)
    return np.where(t >= 0, charge / (tau_a - tau_b) * shape, 0.0)


def sample_times(t_strike, t_ref, span=AFTER_S):
    """Dense just after the strike, then every reference period, to `span` after it."""
    times = np.concatenate([
        t_strike + np.arange(1, 400) * 25e-12,
        t_strike + 10e-9 + np.arange(0, 760) * 250e-12,
        t_strike + 200e-9 + np.arange(0, round(0.8e-6 / t_ref) + 1) * t_ref])
    kept = times[times < t_strike + span * (1 - 1e-9)]
    return np.append(kept, t_strike + span)


def lock_row(params, n, oscillator, band=None):
    """Band, lock control and pump code at N: the model's own choice, or the given band."""
    if band is None:
        return linear.loop_at(params, n, oscillator=oscillator)
    target = n * params["f_ref_hz"]
    v = oscillator.lock_control(target, band, band, params["temp_c"])
    if v is None:
        raise ValueError(f"band {band} does not reach {target / 1e9:g} GHz on the control grid")
    upper = v > params["window"]["vmid_v"]
    return {"band": band, "vctrl_v": float(v), "icp_code": icp_for(band, band, upper=upper)}


def locked_pair(params, n, oscillator, band=None):
    """Two identical loops in lock at N: one to strike, one to compare against."""
    row = lock_row(params, n, oscillator, band)
    v = row["vctrl_v"]
    loops = []
    for _ in range(2):
        loop = Loop(params, n=n, band_a=row["band"], band_b=row["band"], icp=row["icp_code"],
                    t0=-1e-12, controls=(v, v), oscillator=oscillator)

        # Start the ring so that its first divider edge falls at the lock offset
        offset = params["pfd"]["lock_offset_s"]
        loop.phase = n - loop._cycles(offset + 1e-12, np.zeros(4), ())
        loop.advance(SETTLE_CYCLES / params["f_ref_hz"])
        loops.append(loop)
    return loops, row


def landing(node, sign, charge):
    """{pump: signed charge} for a strike on pump output a, b or both ("ab").

    charge is one value for every pump named, or one value a pump in the order named.
    """
    pumps = list(node)
    if not pumps or len(set(pumps)) != len(pumps) or any(pump not in "ab" for pump in pumps):
        raise ValueError(f"a strike lands on pump 'a', 'b' or 'ab', not {node!r}")
    if sign not in (1, -1):
        raise ValueError(f"the sign of a strike is 1 or -1, not {sign!r}")
    values = np.broadcast_to(np.asarray(charge, dtype=float), (len(pumps),)) \
        if np.ndim(charge) == 0 else np.asarray(charge, dtype=float)
    if values.shape != (len(pumps),) or not np.all(np.isfinite(values)):
        raise ValueError(f"{charge!r} is not one finite charge for each pump of {node!r}")
    return {pump: sign * float(q) for pump, q in zip(pumps, values)}


def strike_case(params, n, node, sign, oscillator=None, charge=CHARGE_C, span=AFTER_S, band=None,
                trace=False):
    """Largest output phase excursion within `span` of a strike and the error left at its end, in seconds.

    The strike lands on pump output a, b or both ("ab"), with `charge` on each (see landing). A
    charge of zero on every pump is no strike and moves nothing.
    """
    charges = landing(node, sign, charge)
    if not span > 0:
        raise ValueError(f"the span after a strike must be positive, is {span!r}")
    oscillator = oscillator or Oscillator(params)
    (struck, clean), row = locked_pair(params, n, oscillator, band)
    t_ref = 1 / params["f_ref_hz"]
    t_strike = struck.t + 0.5 * t_ref
    for pump, q in charges.items():
        if q != 0:
            struck.add_strike(t_strike, pump, q, TAU_A_S, TAU_B_S)
    f0 = n * params["f_ref_hz"]

    # Follow both loops and take the ring phase difference as time at the output
    times = sample_times(t_strike, t_ref, span)
    shifts = []
    for t in times:
        struck.advance(t)
        clean.advance(t)
        shifts.append((struck.phase - clean.phase) / f0)
    shifts = np.array(shifts)
    case = {"n": n, "band": row["band"], "node": node, "sign": sign, "charge_c": charges,
            "excursion_s": float(np.abs(shifts).max()), "residual_s": float(abs(shifts[-1])),
            "peak_shift_s": float(shifts[np.argmax(np.abs(shifts))])}
    if trace:
        case |= {"t_s": times - t_strike, "shift_s": shifts}
    return case


def worst(cases):
    if not cases:
        raise ValueError("no strike case to judge")
    peak = max(cases, key=lambda case: case["excursion_s"])
    left = max(cases, key=lambda case: case["residual_s"])
    return {"pump_strike_ps": peak["excursion_s"] * 1e12, "pump_strike_case": peak,
            "pump_strike_residual_ps": left["residual_s"] * 1e12, "pump_strike_residual_case": left}


def pump_strikes(params, ns=(16,), report=print):
    """Every pump output and sign at each N; the worst of them."""
    oscillator = Oscillator(params)
    cases = []
    for n in ns:
        for node in ("a", "b"):
            for sign in (1, -1):
                case = strike_case(params, n, node, sign, oscillator)
                report(f"# strike N {n} pump {node} {'+' if sign > 0 else '-'}{CHARGE_C * 1e15:g} fC: "
                       f"excursion {case['excursion_s'] * 1e12:.2f} ps, after 1 us "
                       f"{case['residual_s'] * 1e12:.3f} ps")
                cases.append(case)
    return worst(cases)


def largest_charges(charges, count=3):
    """Indices of the added charge pairs (on pump a, on pump b) worth converting: the `count` of
    largest sum and the `count` of largest single charge."""
    pairs = [tuple(float(q) for q in pair) for pair in charges]
    if not pairs or any(len(pair) != 2 or not np.all(np.isfinite(pair)) for pair in pairs):
        raise ValueError("added charges must be finite pairs, at least one")
    by_sum = sorted(range(len(pairs)), key=lambda k: -abs(sum(pairs[k])))[:count]
    by_single = sorted(range(len(pairs)), key=lambda k: -max(abs(q) for q in pairs[k]))[:count]
    return sorted(set(by_sum) | set(by_single))


def charge_strikes(params, charges, n, oscillator=None, span=CHARGE_SPAN_S):
    """The strike case of each added charge pair (on pump a, on pump b) at N, followed for `span`."""
    oscillator = oscillator or Oscillator(params)
    cases = []
    for pair in charges:
        case = strike_case(params, n, "ab", 1, oscillator, charge=pair, span=span, trace=True)
        peak = case.pop("t_s")[np.argmax(np.abs(case.pop("shift_s")))]
        if peak > span / 2:
            raise ValueError(f"the excursion of {pair} C at N {n} peaks {peak * 1e9:.1f} ns after the strike, "
                             f"past half of the {span * 1e9:g} ns followed")
        cases.append(case)
    return cases
