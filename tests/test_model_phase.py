"""Event-driven phase model"""

import copy

import numpy as np
import pytest
from scipy import signal

from model import linear
from model.params import check, load
from model.phase import HEAD_START_S, Filters, Loop, run_cycles

T_REF = 4e-9


@pytest.fixture(scope="module")
def typical():
    return load("tests/cases/design_tt.json")


@pytest.fixture(scope="module")
def lock16(typical):
    return linear.loop_at(typical, 16)


def changed(params, **pfd):
    data = copy.deepcopy(params)
    data["pfd"].update(pfd)
    return check(data)


def test_filters_keep_charge_and_share_it(typical):
    filters = Filters(typical, preset=False)
    c_out = 1e-12 + typical["osc"]["c_ctrl_f"]
    cap = np.array([c_out, 30e-12, c_out, 30e-12])
    x0 = np.array([0.30, 0.32, 0.40, 0.36])

    # A constant current adds exactly its charge
    current = np.array([25e-6, 0, 0, 0])
    x = filters.propagate(x0, [4e-9], current)[0]
    assert cap @ x - cap @ x0 == pytest.approx(25e-6 * 4e-9, rel=1e-9)

    # With no current every node ends at the charge-weighted mean
    x = filters.propagate(x0, [50e-6], np.zeros(4))[0]
    np.testing.assert_allclose(x, cap @ x0 / cap.sum(), atol=1e-9)

    # The slow differential mode is r_tie against the two filters in series, R1 nearly idle
    tau = 10e3 * (30e-12 + c_out) / 2
    assert 1 / sorted(filters.rates)[1] == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("preset", [False, True])
def test_one_offset_matches_the_vector_form(typical, preset):
    filters = Filters(typical, preset=preset)
    x0 = np.array([0.30, 0.32, 0.40, 0.36])
    current = np.array([25e-6, 0, -12e-6, 0])
    for tau in (0.0, 1e-15, 3e-12, 4e-9, 50e-6):
        np.testing.assert_allclose(filters.state_after(x0, tau, current),
                                   filters.propagate(x0, [tau], current)[0], rtol=1e-12, atol=1e-15)

    # A decaying term takes the vector form
    decays = [(np.array([1e-4, 0, 0, 0]), 1 / 50e-12)]
    np.testing.assert_array_equal(filters.state_after(x0, 1e-10, current, decays),
                                  filters.propagate(x0, [1e-10], current, decays)[0])


def test_controls_at_match_the_vector_form(typical):
    filters = Filters(typical, preset=False)
    x0 = np.array([0.30, 0.32, 0.40, 0.36])
    current = np.array([25e-6, 0, -12e-6, 0])
    taus = [0.0, 1e-12, 0.7e-9, 4e-9]
    states = filters.propagate(x0, taus, current)
    np.testing.assert_allclose(filters.controls_at(x0, taus, current), states[:, [0, 2]], rtol=1e-12)


def test_ring_cycles_match_the_quadrature_of_the_vector_form(typical):
    loop = Loop(typical, n=16, band_a=7, band_b=8, icp=3, controls=(0.33, 0.36), c1_voltages=(0.34, 0.35))
    current = np.array([30e-6, 0, 30e-6, 0])
    tau = 1.3e-9
    states = loop.filters[False].propagate(loop.x, 0.5 * tau * (np.polynomial.legendre.leggauss(6)[0] + 1),
                                           current)
    f = loop.oscillator.f(states[:, 0], states[:, 2], 7, 8, loop.temp_c)
    expected = 0.5 * tau * np.dot(np.polynomial.legendre.leggauss(6)[1], f)
    assert loop._cycles(tau, current, ()) == pytest.approx(expected, rel=1e-12)
    assert 0.9 * tau * f.min() < loop._cycles(tau, current, ()) < 1.1 * tau * f.max()


def test_preset_pulls_c1_to_its_level(typical):
    filters = Filters(typical, preset=True)
    x = filters.propagate(np.array([0.2, 0.2, 0.5, 0.5]), [2e-6], np.zeros(4))[0]
    np.testing.assert_allclose(x, typical["window"]["preset_v"], atol=1e-9)


@pytest.mark.parametrize("i_dn, on_up, on_dn, lock_offset, offset", [
    (30e-6, 100e-12, 100e-12, 0.0, 20e-12),         # DN stronger: div edge after ref
    (20e-6, 100e-12, 100e-12, 0.0, -25e-12),        # DN weaker: div edge first
    (25e-6, 90e-12, 110e-12, 0.0, 20e-12),          # DN on longer
    (25e-6, 130e-12, 100e-12, 30e-12, 0.0),         # UP width holds the lock offset
    (25e-6, 100e-12, 120e-12, -20e-12, 0.0),        # DN width holds it
])
def test_natural_offset_by_hand(typical, i_dn, on_up, on_dn, lock_offset, offset):
    data = changed(typical, on_up_s=on_up, on_dn_s=on_dn, lock_offset_s=lock_offset)
    data["pump"]["i_dn_a"][3] = i_dn
    loop = Loop(data, icp=3)
    assert loop.pump_currents() == (25e-6, i_dn)
    assert loop.natural_offset() == pytest.approx(offset, abs=1e-20)


@pytest.mark.parametrize("lock_offset", [12e-12, -30e-12])
def test_lock_lands_where_net_charge_is_zero(typical, lock16, lock_offset):
    print(f"lock offset {lock_offset * 1e12:g} ps with DN 20 % strong")
    data = changed(typical, lock_offset_s=lock_offset)
    data["pump"]["i_dn_a"][3] = 30e-6
    v = lock16["vctrl_v"]
    run = run_cycles(data, 400, 16, 2, 2, 3, (v, v), (v, v), 200e-12)
    assert run["error_s"][-1] == pytest.approx(lock_offset, abs=0.05e-12)

    # Settled: the controls no longer move from cycle to cycle
    assert abs(run["vc1_a"][-1] - run["vc1_a"][-2]) < 1e-8
    assert run["vc1_a"][-1] == pytest.approx(v, abs=1e-3)


@pytest.mark.parametrize("on_up, on_dn", [
    (68.4e-12, 71.1e-12),   # reference seen 2.7 ps early, as at N = 10 and 13 at tt
    (71.1e-12, 68.4e-12),   # seen 2.7 ps late
    (60e-12, 75e-12),       # 15 ps early
    (75e-12, 60e-12),       # 15 ps late
])
def test_a_run_in_lock_keeps_its_first_edges_whatever_the_shift(typical, lock16, on_up, on_dn):
    data = changed(typical, on_up_s=on_up, on_dn_s=on_dn)
    icp = lock16["icp_code"]
    shift = Loop(data, icp=icp).ref_shift()
    print(f"on-times {on_up * 1e12:g} / {on_dn * 1e12:g} ps: reference shift {shift * 1e12:+.2f} ps")
    assert abs(shift) > 2 * HEAD_START_S

    # Started in lock, every cycle pairs its own edges from the first
    v = lock16["vctrl_v"]
    offset = data["pfd"]["lock_offset_s"]
    run = run_cycles(data, 8, 16, 2, 2, icp, (v, v), (v, v), offset)
    assert np.all(np.isfinite(run["error_s"]))
    np.testing.assert_allclose(run["error_s"], offset, atol=0.1e-12)


def test_pump_mismatch_sets_the_twin_difference(typical, lock16):
    data = copy.deepcopy(typical)
    data["pump"]["mismatch_ab"] = 0.2
    v = lock16["vctrl_v"]
    run = run_cycles(check(data), 600, 16, 2, 2, 3, (v, v), (v, v), 12e-12)

    # Pump A's extra tenth of UP charge flows to B through r_tie; UP is on for its measured width
    expected = 0.1 * 25e-6 * typical["pfd"]["on_up_s"] / T_REF * 10e3
    assert run["vc1_a"][-1] - run["vc1_b"][-1] == pytest.approx(expected, rel=0.05)


def linear_step(params, row, times):
    """Error response to a unit reference phase step, 1 / (1 + L), delay by a (2, 2) Pade form."""
    k = (row["kvco_a_hz_per_v"] + row["kvco_b_hz_per_v"]) * row["icp_a"] / row["n"]
    r1, c1 = params["filter"]["r1_ohm"], params["filter"]["c1_f"]
    c2 = params["filter"]["c2_f"] + params["osc"]["c_ctrl_f"]
    d = 0.5 / params["f_ref_hz"]
    delay_num, delay_den = np.poly1d([d * d / 12, -d / 2, 1]), np.poly1d([d * d / 12, d / 2, 1])
    plant = np.poly1d([1, 0, 0]) * np.poly1d([r1 * c1 * c2 / (c1 + c2), 1]) * delay_den
    gain = k / (c1 + c2) * np.poly1d([r1 * c1, 1]) * delay_num
    return signal.step(signal.lti(plant.coeffs, (plant + gain).coeffs), T=times)[1]


@pytest.mark.parametrize("step", [100e-12, -300e-12])
def test_step_response_against_the_linear_loop(typical, lock16, step):
    v = lock16["vctrl_v"]
    offset = typical["pfd"]["lock_offset_s"]
    run = run_cycles(typical, 150, 16, 2, 2, lock16["icp_code"], (v, v), (v, v), offset + step)
    response = (run["error_s"] - run["error_s"][-1]) / (run["error_s"][0] - run["error_s"][-1])
    known = linear_step(typical, lock16, np.arange(150) * T_REF)
    print(f"overshoot: model {-response.min():.3f}, linear {-known.min():.3f}")

    # Overshoot, its cycle and the first zero crossing agree with the continuous loop
    assert -response.min() == pytest.approx(-known.min(), rel=0.15)
    assert abs(int(np.argmin(response)) - int(np.argmin(known))) <= 2
    assert abs(int(np.argmax(response < 0)) - int(np.argmax(known < 0))) <= 1
    assert np.abs(response[30:] - known[30:]).max() < 0.03
