"""Jitter budget"""

import copy

import numpy as np
import pytest

from model import linear, noise
from model.params import check, load


@pytest.fixture(scope="module")
def typical():
    return load("tests/cases/design_tt.json")


def with_noise(params, vco_dbc=-300.0, pump=0.0, r1=0.0, pfd=0.0, ref=-400.0):
    data = copy.deepcopy(params)
    offsets = [1e3, 1e6, 1e9]
    data["noise"] = {
        "vco": {"f_carrier_hz": 4e9, "offset_hz": offsets, "l_dbc_hz": [vco_dbc] * 3},
        "pump": {"offset_hz": offsets, "i_a2_per_hz": [pump] * 3},
        "r1": {"offset_hz": offsets, "v2_per_hz": [r1] * 3},
        "pfd_div": {"offset_hz": offsets, "s_rad2_per_hz": [pfd] * 3},
        "ref_floor_dbc_hz": ref, "note": noise.LABEL}
    return check(data)


def test_flat_psd_integrates_to_its_closed_form():
    f = np.logspace(4, np.log10(125e6), 2001)
    assert noise.integrate(f, np.full(f.shape, 3e-14)) == pytest.approx(3e-14 * (125e6 - 1e4), rel=1e-9)
    expected = np.sqrt(3e-14 * (125e6 - 1e4)) / (2 * np.pi * 4e9)
    assert noise.jitter_s(f, np.full(f.shape, 3e-14), 4e9) == pytest.approx(expected, rel=1e-9)


def test_spectrum_follows_and_extends_a_power_law():
    offsets = np.array([1e4, 1e5, 1e6])
    f = np.array([1e3, 3e4, 3e5, 1e7])
    np.testing.assert_allclose(noise.spectrum(offsets, 1e-8 / offsets**2, f), 1e-8 / f**2, rtol=1e-9)
    np.testing.assert_allclose(noise.spectrum(offsets, [-80.0, -100.0, -120.0], f, log_values=False),
                               -80 - 20 * np.log10(f / 1e4), atol=1e-9)


def test_network_loop_gain_is_the_linear_loop(typical):
    row = linear.loop_at(typical, 16)
    f = np.logspace(4, 8, 9)
    transfers = noise.Transfers(typical, row["kvco_a_hz_per_v"], row["kvco_b_hz_per_v"], row["icp_a"], 16)
    c2 = typical["filter"]["c2_f"] + typical["osc"]["c_ctrl_f"]
    known = linear.open_loop(f, row["icp_a"], row["kvco_a_hz_per_v"] + row["kvco_b_hz_per_v"], 16,
                             4.7e3, 30e-12, c2, tref=4e-9)
    np.testing.assert_allclose(transfers.responses(f)["loop"], known, rtol=1e-9)


def test_one_pump_drives_its_own_filter(typical):
    data = copy.deepcopy(typical)
    data["filter"]["r_tie_ohm"] = 1e15
    row = linear.loop_at(typical, 16)
    ka, icp = row["kvco_a_hz_per_v"], row["icp_a"]
    f = np.logspace(4, 8, 9)
    s = 2j * np.pi * f
    c2 = 1e-12 + typical["osc"]["c_ctrl_f"]
    z = (1 + s * 4.7e3 * 30e-12) / (s * (30e-12 + c2 + s * 4.7e3 * 30e-12 * c2))
    h = noise.Transfers(check(data), ka, row["kvco_b_hz_per_v"], icp, 16).responses(f)
    known = 2 * np.pi * ka * z / s / (1 + h["loop"])
    np.testing.assert_allclose(h["pump"][0], known, rtol=1e-6)


def test_sources_take_their_shaping(typical):
    row = linear.loop_at(typical, 16)
    h = noise.Transfers(typical, row["kvco_a_hz_per_v"], row["kvco_b_hz_per_v"], row["icp_a"], 16) \
        .responses(np.array([1e4, 1e9]))
    assert abs(h["vco"][0]) < 1e-3 and abs(h["vco"][1]) == pytest.approx(1, abs=0.01)
    assert abs(h["input"][0]) == pytest.approx(16, rel=1e-3) and abs(h["input"][1]) < 0.1


def test_flat_vco_noise_against_the_linear_loop(typical):
    params = with_noise(typical, vco_dbc=-100.0)
    row = linear.loop_at(params, 16)
    result = noise.budget_at(params, row)
    f = np.logspace(4, np.log10(125e6), 20001)
    loop = linear.open_loop(f, row["icp_a"], row["kvco_a_hz_per_v"] + row["kvco_b_hz_per_v"], 16,
                            4.7e3, 30e-12, 1e-12 + typical["osc"]["c_ctrl_f"], tref=4e-9)
    expected = np.sqrt(np.trapezoid(2e-10 / np.abs(1 + loop) ** 2, f)) / (2 * np.pi * 4e9) * 1e12
    print(f"flat -100 dBc/Hz ring: {result['by_source_ps']['vco']:.3f} ps")
    assert result["by_source_ps"]["vco"] == pytest.approx(expected, rel=1e-3)
    assert result["total_ps"] == pytest.approx(expected, rel=1e-3)


def test_reference_floor_passes_the_loop_times_n(typical):
    params = with_noise(typical, ref=-150.0)
    result = noise.budget(params, ns=(10, 16))
    print("reference floor:", {row["n"]: round(row["by_source_ps"]["reference"], 4) for row in result["rows"]})
    assert 0.005 < result["by_source_ps"]["reference"] < 0.5
    assert result["label"] == "model estimate"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_n_in_both_orders(order):
    rows = [{"n": 10, "total_ps": 2.0}, {"n": 16, "total_ps": 3.5}, {"n": 13, "total_ps": 1.0}][::order]
    assert noise.worst(rows)["n"] == 16
    with pytest.raises(ValueError):
        noise.worst([])


def test_missing_noise_figures_fail(typical):
    with pytest.raises(ValueError):
        noise.budget(typical)
