"""Pump strike in the phase model"""

import numpy as np
import pytest

from model import strike
from model.params import load
from model.phase import Loop


@pytest.fixture(scope="module")
def typical():
    return load("tests/cases/design_tt.json")


def test_strike_current_carries_q():
    t = np.linspace(0, 5e-9, 500001)
    i = strike.current(t)
    assert np.trapezoid(i, t) == pytest.approx(10e-15, rel=1e-4)
    assert i.min() >= 0
    peak = np.log(150 / 38) * 150e-12 * 38e-12 / (150e-12 - 38e-12)
    assert t[np.argmax(i)] == pytest.approx(peak, abs=2e-14)
    assert float(strike.current(-1e-12)) == 0.0


def test_strike_adds_q_to_the_filters(typical):
    loop = Loop(typical, icp=3)
    loop.pfd_en = 0
    loop.vco_en = 0
    c_out = 1e-12 + typical["osc"]["c_ctrl_f"]
    cap = np.array([c_out, 30e-12, c_out, 30e-12])
    before = cap @ loop.x
    loop.add_strike(1e-9, "b", -10e-15, 150e-12, 38e-12)
    loop.advance(1.1e-9)
    assert loop.x[2] < loop.x[0]
    loop.advance(20e-9)
    assert cap @ loop.x - before == pytest.approx(-10e-15, rel=1e-6)


def test_strike_moves_the_output_the_right_way(typical):
    print("strikes at N = 16")
    up = strike.strike_case(typical, 16, "a", 1)
    down = strike.strike_case(typical, 16, "a", -1)
    assert up["peak_shift_s"] > 0 > down["peak_shift_s"]
    assert up["excursion_s"] == pytest.approx(down["excursion_s"], rel=0.05)

    # Below the open-loop figure of the charge on C2 through R1, the loop correcting within it
    ka = 2.78e9
    c_out = 1e-12 + typical["osc"]["c_ctrl_f"]
    tau = 4.7e3 * c_out * 30e-12 / (30e-12 + c_out)
    open_loop = ka * 10e-15 / c_out * tau / 4e9
    assert 0.6 * open_loop < up["excursion_s"] < open_loop
    assert up["residual_s"] < 0.1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_strike_in_both_orders(order):
    cases = [{"excursion_s": 30e-12, "residual_s": 1e-12}, {"excursion_s": 20e-12, "residual_s": 3e-12}]
    result = strike.worst(cases[::order])
    assert result["pump_strike_ps"] == pytest.approx(30.0)
    assert result["pump_strike_residual_ps"] == pytest.approx(3.0)
    with pytest.raises(ValueError):
        strike.worst([])


def test_added_charge_turns_into_phase_in_proportion(typical):
    print("added charges of 3, 6, -3 and 0 fC on both pumps at N = 16")
    one = strike.strike_case(typical, 16, "ab", 1, charge=(3e-15, 3e-15), span=100e-9)
    two = strike.strike_case(typical, 16, "ab", 1, charge=(6e-15, 6e-15), span=100e-9)
    back = strike.strike_case(typical, 16, "ab", 1, charge=(-3e-15, -3e-15), span=100e-9)
    none = strike.strike_case(typical, 16, "ab", 1, charge=(0.0, 0.0), span=100e-9)
    assert one["peak_shift_s"] > 0 > back["peak_shift_s"]
    assert two["excursion_s"] == pytest.approx(2 * one["excursion_s"], rel=0.02)
    assert back["excursion_s"] == pytest.approx(one["excursion_s"], rel=0.05)
    assert none["excursion_s"] == 0.0 and none["residual_s"] == 0.0

    # 3 fC on each pump moves the ring as 6 fC on one, within the twins' difference
    single = strike.strike_case(typical, 16, "a", 1, charge=6e-15, span=100e-9)
    assert one["excursion_s"] == pytest.approx(single["excursion_s"], rel=0.05)


def test_a_charge_on_one_pump_is_the_strike_of_that_size(typical):
    lone = strike.strike_case(typical, 16, "b", -1, charge=4e-15, span=20e-9)
    pair = strike.strike_case(typical, 16, "ab", 1, charge=(0.0, -4e-15), span=20e-9)
    assert pair["charge_c"] == {"a": 0.0, "b": -4e-15}
    assert pair["excursion_s"] == pytest.approx(lone["excursion_s"], rel=1e-9)


@pytest.mark.parametrize("node, charge", [("c", 1e-15), ("aa", 1e-15), ("ab", (1e-15,)), ("ab", (1e-15, np.nan))])
def test_a_strike_on_no_pump_or_a_garbled_charge_fails(node, charge):
    with pytest.raises(ValueError):
        strike.landing(node, 1, charge)


def test_span_must_be_positive(typical):
    with pytest.raises(ValueError):
        strike.strike_case(typical, 16, "a", 1, span=0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_charges_in_both_orders(order):
    charges = [(1e-15, 1e-15), (-3e-15, 0.0), (0.5e-15, 0.4e-15), (2e-15, -2.1e-15)][::order]
    chosen = {charges[k] for k in strike.largest_charges(charges, count=1)}
    assert chosen == {(-3e-15, 0.0)}
    chosen = {charges[k] for k in strike.largest_charges(charges, count=2)}
    assert chosen == {(-3e-15, 0.0), (1e-15, 1e-15), (2e-15, -2.1e-15)}
    with pytest.raises(ValueError):
        strike.largest_charges([])
    with pytest.raises(ValueError):
        strike.largest_charges([(1e-15,)])


def test_charge_strikes_match_the_whole_span_and_refuse_a_late_peak(typical):
    print("added charges converted over the shorter span")
    cases = strike.charge_strikes(typical, [(6e-15, 0.0), (0.0, -2e-15)], 16)
    whole = [strike.strike_case(typical, 16, "ab", 1, charge=pair) for pair in [(6e-15, 0.0), (0.0, -2e-15)]]
    assert [case["excursion_s"] for case in cases] == [case["excursion_s"] for case in whole]
    assert cases[0]["excursion_s"] > 2.5 * cases[1]["excursion_s"]
    assert "t_s" not in cases[0]
    with pytest.raises(ValueError):
        strike.charge_strikes(typical, [(6e-15, 0.0)], 16, span=15e-9)
    with pytest.raises(ValueError):
        strike.charge_strikes(typical, [(6e-15, float("nan"))], 16)
