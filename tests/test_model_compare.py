"""Model agreement with the settling and transistor runs"""

import copy

import numpy as np
import pytest

from model.compare import LinearOscillator, model_error_pct, settle_error_pct, step_error_pct, step_run
from model.oscillator import Oscillator
from model.params import check, load
from model.phase import run_cycles

F_REF = 250e6
N = 16
ICP = 25e-6
KV = 2.5e9
V0 = 0.35
STEP = 100e-12
CYCLES = 400

# Second-order loop: natural frequency 1 MHz, damping 0.7
WN = 2 * np.pi * 1e6
ZETA = 0.7
C1 = ICP * 2 * KV / N / WN**2
R1 = 2 * ZETA / np.sqrt(ICP * 2 * KV / N * C1)


def second_order_params():
    data = copy.deepcopy(load("tests/cases/design_tt.json"))
    data["pfd"] = {"on_up_s": 0.0, "on_dn_s": 0.0, "lock_offset_s": 0.0}
    data["pump"]["i_up_a"] = [ICP] * 16
    data["pump"]["i_dn_a"] = [ICP] * 16
    data["filter"] = {"r1_ohm": R1, "c1_f": C1, "c2_f": C1 / 2000, "r_tie_ohm": 10e3}
    data["osc"]["c_ctrl_f"] = 0.0
    return check(data)


def closed_form():
    """Divider error after a reference step, and the C1 voltage, at each reference edge."""
    t = np.arange(CYCLES) / F_REF
    wd = WN * np.sqrt(1 - ZETA**2)
    decay = np.exp(-ZETA * WN * t)
    error = STEP * decay * (np.cos(wd * t) - ZETA / np.sqrt(1 - ZETA**2) * np.sin(wd * t))
    integral = STEP * decay * np.sin(wd * t) / wd
    vc1 = V0 + ICP * F_REF / C1 * integral
    return error, vc1


# Settling comparison against a closed form

def test_closed_form_second_order_step_is_reproduced():
    params = second_order_params()
    ring = LinearOscillator(N * F_REF, V0, KV, KV)
    error, vc1 = closed_form()
    share = settle_error_pct(params, error, vc1, vc1, vc1, vc1, N, 2, 2, 3, oscillator=ring)
    print(f"second-order loop: settling comparison {share:.2f} %")
    assert share < 3


def test_twice_the_pump_current_is_caught_on_settling():
    params = second_order_params()
    params["pump"]["i_up_a"] = [2 * ICP] * 16
    params["pump"]["i_dn_a"] = [2 * ICP] * 16
    ring = LinearOscillator(N * F_REF, V0, KV, KV)
    error, vc1 = closed_form()
    share = settle_error_pct(check(params), error, vc1, vc1, vc1, vc1, N, 2, 2, 3, oscillator=ring)
    print(f"twice the pump current: settling comparison {share:.1f} %")
    assert share > 20


def test_halved_damping_resistor_is_caught_on_settling():
    params = second_order_params()
    params["filter"]["r1_ohm"] = R1 / 2
    ring = LinearOscillator(N * F_REF, V0, KV, KV)
    error, vc1 = closed_form()
    share = settle_error_pct(check(params), error, vc1, vc1, vc1, vc1, N, 2, 2, 3, oscillator=ring)
    print(f"half R1: settling comparison {share:.1f} %")
    assert share > 20


@pytest.mark.parametrize("cut", [
    lambda e, v: (e[:3], v[:3]),
    lambda e, v: (e, v[:-1]),
    lambda e, v: (np.where(np.arange(e.size) == 5, np.nan, e), v),
    lambda e, v: (np.zeros_like(e), v),
])
def test_garbled_settling_run_fails(cut):
    params = second_order_params()
    ring = LinearOscillator(N * F_REF, V0, KV, KV)
    error, vc1 = cut(*closed_form())
    with pytest.raises(ValueError):
        settle_error_pct(params, error, vc1, vc1, vc1, vc1, N, 2, 2, 3, oscillator=ring)


# Both comparisons against reference runs of the table model

DESIGN = load("tests/cases/design_tt.json")
BAND, ICP_CODE = 1, 5
F_LOCK = N * F_REF
STEP_CYCLE = 5
REFERENCE_STEP = 30e-12


def scaled(params, pump=1.0, gain=1.0):
    """A copy with the pump currents, and the oscillator's gain about the lock frequency, scaled."""
    data = copy.deepcopy(params)
    for key in ("i_up_a", "i_dn_a"):
        data["pump"][key] = [i * pump for i in data["pump"][key]]
    osc = data["osc"]
    osc["f_hz"] = [[None if row is None else [F_LOCK + gain * (f - F_LOCK) for f in row] for row in rows]
                   for rows in osc["f_hz"]]
    osc["f_mid_hz"] = [[F_LOCK + gain * (f - F_LOCK) for f in row] for row in osc["f_mid_hz"]]
    return check(data)


def reference_runs():
    """A settling run from 100 ps, and a run in lock with a 30 ps reference step at STEP_CYCLE."""
    v = Oscillator(DESIGN).lock_control(F_LOCK, BAND, BAND, 25.0)
    offset = DESIGN["pfd"]["lock_offset_s"]
    settle = run_cycles(DESIGN, 70, N, BAND, BAND, ICP_CODE, (v, v), (v, v), offset + 100e-12)
    lock = run_cycles(DESIGN, 40, N, BAND, BAND, ICP_CODE, (v, v), (v, v), offset)
    state = [lock[name][-1] for name in ("vctrl_a", "vctrl_b", "vc1_a", "vc1_b")]
    after = run_cycles(DESIGN, 6, N, BAND, BAND, ICP_CODE, state[:2], state[2:],
                       lock["error_s"][-1] + REFERENCE_STEP)
    before = lock["error_s"][-STEP_CYCLE:]
    step = {"error_s": np.concatenate([before, after["error_s"]])}
    for name in ("vctrl_a", "vctrl_b", "vc1_a", "vc1_b"):
        step[name] = np.concatenate([lock[name][-STEP_CYCLE:], after[name]])
    return settle, step


SETTLE, STEP_RUN = reference_runs()


def comparisons(params):
    settle = settle_error_pct(params, SETTLE["error_s"], SETTLE["vctrl_a"], SETTLE["vctrl_b"], SETTLE["vc1_a"],
                              SETTLE["vc1_b"], N, BAND, BAND, ICP_CODE)
    step = step_error_pct(params, STEP_RUN["error_s"], STEP_CYCLE, REFERENCE_STEP, STEP_RUN["vctrl_a"],
                          STEP_RUN["vctrl_b"], STEP_RUN["vc1_a"], STEP_RUN["vc1_b"], N, BAND, BAND, ICP_CODE)
    return settle, step, model_error_pct(settle, step)


def test_the_right_model_stays_under_the_limit():
    settle, step, share = comparisons(DESIGN)
    print(f"right model: settling {settle:.2f} %, step {step:.2f} %")
    assert share < 1


@pytest.mark.parametrize("pump, gain", [(1.5, 1.0), (1.0, 1.5), (1 / 1.5, 1.0), (1.0, 1 / 1.5)])
def test_a_gain_error_of_one_and_a_half_is_caught(pump, gain):
    settle, step, share = comparisons(scaled(DESIGN, pump, gain))
    print(f"pump x{pump:.2f}, oscillator gain x{gain:.2f}: settling {settle:.1f} %, step {step:.1f} %")
    assert share > 20


def test_step_comparison_reads_a_known_difference():
    params = DESIGN
    arguments = (STEP_RUN["vctrl_a"], STEP_RUN["vctrl_b"], STEP_RUN["vc1_a"], STEP_RUN["vc1_b"], N, BAND, BAND,
                 ICP_CODE)
    model = step_run(params, STEP_RUN["error_s"], STEP_CYCLE, *arguments)["error_s"]
    ramp = np.linspace(0, 6e-12, model.size)
    for sign in (1, -1):
        measured = np.concatenate([STEP_RUN["error_s"][:STEP_CYCLE], model + sign * ramp])
        assert step_error_pct(params, measured, STEP_CYCLE, REFERENCE_STEP, *arguments) == pytest.approx(20, abs=0.1)
        assert step_error_pct(params, measured, STEP_CYCLE, 15e-12, *arguments) == pytest.approx(40, abs=0.2)


@pytest.mark.parametrize("settle, step", [(12.0, 31.0), (31.0, 12.0)])
def test_model_error_is_the_larger_part_in_either_order(settle, step):
    assert model_error_pct(settle, step) == pytest.approx(31.0)


@pytest.mark.parametrize("settle, step", [(float("nan"), 5.0), (5.0, float("inf")), (-1.0, 5.0), (5.0, None)])
def test_model_error_refuses_a_missing_part(settle, step):
    with pytest.raises((ValueError, TypeError)):
        model_error_pct(settle, step)


@pytest.mark.parametrize("change", [
    {"step_cycle": 10}, {"step_cycle": -1}, {"step_cycle": 2.0}, {"step_s": 0.0}, {"step_s": float("nan")},
    {"error_s": lambda e: np.where(np.arange(e.size) == 7, np.nan, e)},
    {"vctrl_a": lambda v: v[:-1]},
    {"error_s": lambda e: e[:2]},
])
def test_garbled_step_run_fails(change):
    run = {name: STEP_RUN[name] for name in ("error_s", "vctrl_a", "vctrl_b", "vc1_a", "vc1_b")}
    step_cycle, step_s = change.get("step_cycle", STEP_CYCLE), change.get("step_s", REFERENCE_STEP)
    for name, cut in change.items():
        if name in run:
            run[name] = cut(run[name])
    with pytest.raises(ValueError):
        step_error_pct(DESIGN, run["error_s"], step_cycle, step_s, run["vctrl_a"], run["vctrl_b"], run["vc1_a"],
                       run["vc1_b"], N, BAND, BAND, ICP_CODE)
