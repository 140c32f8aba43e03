"""Model agreement with a settling run"""

import copy

import numpy as np
import pytest

from model.compare import LinearOscillator, model_error_pct
from model.params import check, load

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


def test_closed_form_second_order_step_is_reproduced():
    params = second_order_params()
    ring = LinearOscillator(N * F_REF, V0, KV, KV)
    error, vc1 = closed_form()
    share = model_error_pct(params, error, vc1, vc1, vc1, vc1, N, 2, 2, 3, oscillator=ring)
    print(f"second-order loop: model error {share:.2f} %")
    assert share < 3


def test_wrong_pump_current_is_caught():
    params = second_order_params()
    params["pump"]["i_up_a"] = [2 * ICP] * 16
    params["pump"]["i_dn_a"] = [2 * ICP] * 16
    ring = LinearOscillator(N * F_REF, V0, KV, KV)
    error, vc1 = closed_form()
    share = model_error_pct(check(params), error, vc1, vc1, vc1, vc1, N, 2, 2, 3, oscillator=ring)
    print(f"twice the pump current: model error {share:.1f} %")
    assert share > 20


def test_halved_damping_resistor_is_caught():
    params = second_order_params()
    params["filter"]["r1_ohm"] = R1 / 2
    ring = LinearOscillator(N * F_REF, V0, KV, KV)
    error, vc1 = closed_form()
    share = model_error_pct(check(params), error, vc1, vc1, vc1, vc1, N, 2, 2, 3, oscillator=ring)
    print(f"half R1: model error {share:.1f} %")
    assert share > 20


@pytest.mark.parametrize("cut", [
    lambda e, v: (e[:3], v[:3]),
    lambda e, v: (e, v[:-1]),
    lambda e, v: (np.where(np.arange(e.size) == 5, np.nan, e), v),
    lambda e, v: (np.zeros_like(e), v),
])
def test_garbled_run_fails(cut):
    params = second_order_params()
    ring = LinearOscillator(N * F_REF, V0, KV, KV)
    error, vc1 = cut(*closed_form())
    with pytest.raises(ValueError):
        model_error_pct(params, error, vc1, vc1, vc1, vc1, N, 2, 2, 3, oscillator=ring)
