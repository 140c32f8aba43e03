"""Known answers for the loop equations: sized filter, delay, second-order loop, twin pumps."""

import numpy as np
import pytest

from model import linear as lc

ICP, KVCO, N = 50e-6, 1.85e9, 13
FC, B = 6.2e6, 30.0
TREF = 4e-9


def pm_of(b):
    return np.degrees(np.arctan(np.sqrt(b + 1)) - np.arctan(1 / np.sqrt(b + 1)))


def test_filter_values_of_the_first_cut():
    r1, c1, c2 = lc.filter_for(ICP, KVCO, N, FC, B)
    assert c1 == pytest.approx(25.26e-12, rel=1e-3)
    assert r1 == pytest.approx(5658, rel=1e-3)
    assert c2 == pytest.approx(c1 / 30, rel=1e-12)


def test_sized_filter_meets_crossover_and_phase_margin():
    fc, pm, f3 = lc.margins(ICP, KVCO, N, *lc.filter_for(ICP, KVCO, N, FC, B))
    assert fc == pytest.approx(FC, rel=1e-6)
    assert pm_of(B) == pytest.approx(69.64, abs=0.01)
    assert pm == pytest.approx(pm_of(B), abs=0.1)
    assert abs(lc.open_loop(FC, ICP, KVCO, N, *lc.filter_for(ICP, KVCO, N, FC, B))) == \
        pytest.approx(1.0, rel=1e-9)
    # the -3 dB point against a dense scan of H, above its peak
    f = np.linspace(FC, 3 * FC, 200001)
    loop = lc.open_loop(f, ICP, KVCO, N, *lc.filter_for(ICP, KVCO, N, FC, B))
    h = np.abs(loop / (1 + loop))
    assert f3 == pytest.approx(f[np.flatnonzero(h >= 1 / np.sqrt(2))[-1]], abs=2 * (f[1] - f[0]))


@pytest.mark.parametrize("b", [10.0, 30.0])
def test_phase_margin_holds_for_any_current_gain_and_ratio(b):
    for icp, f_cross in ((12.5e-6, 2e6), (100e-6, 15e6)):
        fc, pm, _ = lc.margins(icp, KVCO, 16, *lc.filter_for(icp, KVCO, 16, f_cross, b))
        assert fc == pytest.approx(f_cross, rel=1e-6)
        assert pm == pytest.approx(pm_of(b), abs=0.1)


def test_pfd_delay_costs_its_phase():
    filt = lc.filter_for(ICP, KVCO, N, FC, B)
    fc, pm, _ = lc.margins(ICP, KVCO, N, *filt, tref=TREF)
    drop = 360 * FC * TREF / 2
    assert drop == pytest.approx(4.46, abs=0.01)
    assert fc == pytest.approx(FC, rel=1e-6)
    assert pm == pytest.approx(pm_of(B) - drop, abs=0.1)
    # the delay moves the closed-loop bandwidth to about 1.55 times the crossover
    _, _, f3 = lc.margins(ICP, KVCO, N, *filt, tref=TREF)
    assert f3 / fc == pytest.approx(1.55, abs=0.01)
    plain = lc.open_loop(FC, ICP, KVCO, N, *filt)
    late = lc.open_loop(FC, ICP, KVCO, N, *filt, tref=TREF)
    assert abs(late) == pytest.approx(abs(plain), rel=1e-12)
    assert np.degrees(np.angle(late / plain)) == pytest.approx(-drop, abs=1e-9)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0])
def test_second_order_loop(zeta):
    # C2 = 0: H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    k = ICP * KVCO / N
    wn = 2 * np.pi * 5e6
    c1 = k / wn**2
    r1 = 2 * zeta * wn / k
    fc, pm, f3 = lc.margins(ICP, KVCO, N, r1, c1, 0.0)
    a = 1 + 2 * zeta**2
    assert f3 == pytest.approx(wn * np.sqrt(a + np.sqrt(a**2 + 1)) / (2 * np.pi), rel=1e-6)
    assert fc == pytest.approx(wn * np.sqrt(2 * zeta**2 + np.sqrt(4 * zeta**4 + 1)) / (2 * np.pi),
                               rel=1e-6)
    pm_known = np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))
    assert pm == pytest.approx(pm_known, abs=0.01)


def test_twin_pumps_equal_one_pump_into_the_halved_filter():
    # Two pumps of Icp into two filters with the controls tied: the filters in parallel are Z/2,
    # which is the filter (R1/2, 2 C1, 2 C2); the pumps' 2 Icp into Z/2 give the loop of one pump
    # into one filter with the whole Kvco.
    r1, c1, c2 = lc.filter_for(ICP, KVCO, N, FC, B)
    f = np.logspace(4, 9, 51)
    s = 2j * np.pi * f
    z = (r1 + 1 / (s * c1)) / (1 + s * c2 * (r1 + 1 / (s * c1)))
    twin = 2 * ICP * KVCO * (z / 2) / (N * s) * np.exp(-s * TREF / 2)
    halved = lc.open_loop(f, 2 * ICP, KVCO, N, r1 / 2, 2 * c1, 2 * c2, tref=TREF)
    single = lc.open_loop(f, ICP, KVCO, N, r1, c1, c2, tref=TREF)
    np.testing.assert_allclose(halved, twin, rtol=1e-12)
    np.testing.assert_allclose(single, twin, rtol=1e-12)
    # doubling only the current doubles the gain
    np.testing.assert_allclose(lc.open_loop(f, 2 * ICP, KVCO, N, r1, c1, c2, tref=TREF),
                               2 * twin, rtol=1e-12)
    assert lc.margins(2 * ICP, KVCO, N, r1 / 2, 2 * c1, 2 * c2, TREF) == \
        pytest.approx(lc.margins(ICP, KVCO, N, r1, c1, c2, TREF), rel=1e-9)


def test_open_loop_slopes():
    r1, c1, c2 = lc.filter_for(ICP, KVCO, N, FC, B)
    low = lc.open_loop([1e3, 1e4], ICP, KVCO, N, r1, c1, c2)
    high = lc.open_loop([1e9, 1e10], ICP, KVCO, N, r1, c1, c2)
    assert 20 * np.log10(abs(low[0] / low[1])) == pytest.approx(40, abs=0.1)
    assert 20 * np.log10(abs(high[0] / high[1])) == pytest.approx(40, abs=0.1)
    # at DC the loop is two integrators: L = Icp Kvco / (N s^2 (C1 + C2))
    s = 2j * np.pi * 1.0
    assert lc.open_loop(1.0, ICP, KVCO, N, r1, c1, c2) == \
        pytest.approx(ICP * KVCO / (N * s**2 * (c1 + c2)), rel=1e-5)


@pytest.mark.parametrize("call", [
    lambda: lc.filter_for(0.0, KVCO, N, FC, B),
    lambda: lc.filter_for(ICP, KVCO, N, FC, 0.0),
    lambda: lc.filter_for(ICP, np.nan, N, FC, B),
    lambda: lc.filter_for(ICP, KVCO, N, None, B),
    lambda: lc.open_loop([], ICP, KVCO, N, 5e3, 25e-12, 1e-12),
    lambda: lc.open_loop([0.0, 1e6], ICP, KVCO, N, 5e3, 25e-12, 1e-12),
    lambda: lc.open_loop([np.nan], ICP, KVCO, N, 5e3, 25e-12, 1e-12),
    lambda: lc.open_loop(1e6, ICP, KVCO, N, 5e3, 25e-12, -1e-12),
    lambda: lc.margins(ICP, KVCO, N, 0.0, 25e-12, 1e-12),
    lambda: lc.margins(ICP, KVCO, N, 5e3, 25e-12, 1e-12, tref=-4e-9),
    lambda: lc.margins(ICP, KVCO, N, 5e3, "25p", 1e-12),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


# Loop at each division ratio, from the typical parameters

def typical():
    from model.params import load
    return load("tests/cases/design_tt.json")


def test_loop_at_n16_uses_band_2_and_its_table_code():
    from wtr.icptab import ICPTAB
    params = typical()
    row = lc.loop_at(params, 16)
    print("N = 16:", row["band"], f"{row['bw_hz'] / 1e6:.2f} MHz", f"{row['pm_deg']:.1f} deg")
    assert row["band"] == 2
    assert row["icp_code"] == ICPTAB[2]
    pump = params["pump"]
    assert row["icp_a"] == pytest.approx(0.5 * (pump["i_up_a"][ICPTAB[2]] + pump["i_dn_a"][ICPTAB[2]]), rel=1e-12)

    # The margins are those of the equations at the lock point's gain
    c2 = params["filter"]["c2_f"] + params["osc"]["c_ctrl_f"]
    fc, pm, bw = lc.margins(row["icp_a"], row["kvco_a_hz_per_v"] + row["kvco_b_hz_per_v"], 16,
                           4.7e3, 30e-12, c2, tref=4e-9)
    assert (row["crossover_hz"], row["pm_deg"], row["bw_hz"]) == (fc, pm, bw)
    assert 5e6 < bw < 20e6


def test_band_for_each_n_is_the_nearest_at_preset():
    from model.oscillator import Oscillator
    params = typical()
    osc = Oscillator(params)
    for n in lc.N_RANGE:
        band = lc.band_for(params, n)
        f = [float(osc.f(0.35, 0.35, code, code, 25.0)) for code in range(16)]
        assert abs(f[band] - n * 250e6) == min(abs(x - n * 250e6) for x in f)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_n_in_both_orders(order):
    rows = [{"n": 10, "bw_hz": 15e6, "pm_deg": 61.0},
            {"n": 13, "bw_hz": 11e6, "pm_deg": 66.0},
            {"n": 16, "bw_hz": 7e6, "pm_deg": 64.0}][::order]
    worst = lc.worst(rows)
    assert {key: value for key, value in worst.items() if key != "rows"} == {
        "bw_min_mhz": 7.0, "bw_min_n": 16, "bw_max_mhz": 15.0, "bw_max_n": 10, "pm_min_deg": 61.0, "pm_min_n": 10}
    assert worst["rows"]["bw_min"]["n"] == 16 and worst["rows"]["pm_min"]["n"] == 10
    with pytest.raises(ValueError):
        lc.worst([])
