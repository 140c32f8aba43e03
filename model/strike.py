"""Strike on a pump output"""

import numpy as np

from model import linear
from model.oscillator import Oscillator
from model.phase import Loop

CHARGE_C = 10e-15
TAU_A_S = 150e-12
TAU_B_S = 38e-12
SETTLE_CYCLES = 200
AFTER_S = 1e-6


def current(t, charge=CHARGE_C, tau_a=TAU_A_S, tau_b=TAU_B_S):
    """i(t) = Q / (tau_a - tau_b) (e^(-t/tau_a) - e^(-t/tau_b)) for t >= 0."""
    t = np.asarray(t, dtype=float)
    shape = np.exp(-np.maximum(t, 0) / tau_a) - np.exp(-np.maximum(t, 0) / tau_b)
    return np.where(t >= 0, charge / (tau_a - tau_b) * shape, 0.0)


def sample_times(t_strike, t_ref):
    """Dense just after the strike, then every reference period to 1 us."""
    return np.concatenate([
        t_strike + np.arange(1, 400) * 25e-12,
        t_strike + 10e-9 + np.arange(0, 760) * 250e-12,
        t_strike + 200e-9 + np.arange(0, round(0.8e-6 / t_ref) + 1) * t_ref])


def locked_pair(params, n, oscillator):
    """Two identical loops in lock at N: one to strike, one to compare against."""
    row = linear.loop_at(params, n, oscillator=oscillator)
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


def strike_case(params, n, node, sign, oscillator=None):
    """Largest output phase excursion and the error left 1 us on, both in seconds at the output."""
    oscillator = oscillator or Oscillator(params)
    (struck, clean), row = locked_pair(params, n, oscillator)
    t_ref = 1 / params["f_ref_hz"]
    t_strike = struck.t + 0.5 * t_ref
    struck.add_strike(t_strike, node, sign * CHARGE_C, TAU_A_S, TAU_B_S)
    f0 = n * params["f_ref_hz"]

    # Follow both loops and take the ring phase difference as time at the output
    shifts = []
    for t in sample_times(t_strike, t_ref):
        struck.advance(t)
        clean.advance(t)
        shifts.append((struck.phase - clean.phase) / f0)
    shifts = np.array(shifts)
    return {"n": n, "band": row["band"], "node": node, "sign": sign,
            "excursion_s": float(np.abs(shifts).max()), "residual_s": float(abs(shifts[-1])),
            "peak_shift_s": float(shifts[np.argmax(np.abs(shifts))])}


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
