"""Macro model at its pins"""

import numpy as np
import pytest

from model.macro import Macro
from model.oscillator import Oscillator
from model.params import load, with_scaled_osc

T_REF = 4e-9


@pytest.fixture(scope="module")
def typical():
    return load("tests/cases/design_tt.json")


def cold_lock(macro, band=2, n=16, cycles=300):
    """Preset, free-running ring, then the loop closed on a reference edge."""
    macro.set_pins(n=n, band_a=band, band_b=band, icp=3, bias_en=1, vco_en=1, pre=1,
                   pfd_en=0, div_rst=1, bypass=1)
    macro.run_until(100 * T_REF)
    macro.set_pins(pre=0, div_rst=0, pfd_en=1)
    errors = []
    for k in range(101, 101 + cycles):
        macro.run_until(k * T_REF)
        errors.append(macro.phase_error_s)
    return np.array(errors, dtype=float)


def test_stopped_ring_gives_no_edges(typical):
    macro = Macro(typical)
    assert macro.run_until(50 * T_REF) == []
    macro.set_pins(bias_en=1, vco_en=1, div_rst=1, pre=1)
    assert macro.run_until(100 * T_REF) == []
    assert macro.f_ring_hz > 1e9
    macro.set_pins(vco_en=0, div_rst=0)
    assert macro.run_until(150 * T_REF) == []
    assert macro.f_ring_hz == 0.0


def test_first_edge_comes_n_ring_cycles_after_release(typical):
    print("divider release at N = 13")
    macro = Macro(typical)
    macro.set_pins(n=13, band_a=4, band_b=4, bias_en=1, vco_en=1, pre=1, div_rst=0)
    f = macro.f_ring_hz
    edges = np.array(macro.run_until(60 * T_REF))
    assert edges[0] == pytest.approx(13 / f, rel=1e-9)
    np.testing.assert_allclose(np.diff(edges), 13 / f, rtol=1e-9)
    macro.set_pins(n=10)
    later = np.array(macro.run_until(120 * T_REF))
    assert later[0] - edges[-1] == pytest.approx(13 / f, rel=1e-9)
    np.testing.assert_allclose(np.diff(later), 10 / f, rtol=1e-9)


def test_preset_holds_both_c1_nodes(typical):
    macro = Macro(typical)
    preset = typical["window"]["preset_v"]
    macro.set_pins(bias_en=1, vco_en=1, pre=1)
    macro.run_until(1e-6)
    assert macro.vctrl_a == pytest.approx(preset, abs=1e-9)
    assert macro.vc1_b == pytest.approx(preset, abs=1e-9)


def test_cold_lock_settles_at_the_lock_offset(typical):
    print("cold lock at band 2, N = 16")
    macro = Macro(typical)
    errors = cold_lock(macro)
    assert errors[-1] == pytest.approx(typical["pfd"]["lock_offset_s"], abs=0.2e-12)
    assert np.ptp(errors[-50:]) < 0.5e-12
    edges = np.array(macro.run_until(macro.time + 50 * T_REF))
    assert np.mean(np.diff(edges)) == pytest.approx(T_REF, rel=1e-9)
    assert macro.f_ring_hz == pytest.approx(4.0e9, rel=2e-5)
    lock = Oscillator(typical).lock_control(4.0e9, 2, 2, 25.0)
    assert macro.vctrl_a == pytest.approx(lock, abs=1e-4)
    assert macro.window()[:2] == (0, 0)
    assert macro.window()[2] == int(lock > typical["window"]["vmid_v"])
    assert macro.slips == 0


def test_window_flags_follow_the_controls(typical):
    # A ring 15 % slow for its band drives the controls to the top; 15 % fast, to the bottom
    for factor, flags in ((0.85, (1, 0, 1)), (1.15, (0, 1, 0))):
        macro = Macro(with_scaled_osc(typical, factor))
        cold_lock(macro, cycles=400)
        print(f"oscillator x{factor}: controls {macro.vctrl_a:.3f} V, flags {macro.window()}")
        assert macro.window() == flags


@pytest.mark.parametrize("late", [0.3, 0.7])
def test_missing_and_extra_edge_each_count_one_slip(typical, late):
    macro = Macro(typical)
    cold_lock(macro, cycles=150)
    assert macro.slips == 0
    macro.drop_div_edge()
    macro.run_until(macro.time + 300 * T_REF)
    assert macro.slips == 1
    macro.add_div_edge(macro.time + (1 + late) * T_REF)
    macro.run_until(macro.time + 300 * T_REF)
    assert macro.slips == 2


def test_stopped_ring_in_lock_counts_one_slip(typical):
    macro = Macro(typical)
    cold_lock(macro, cycles=150)
    macro.set_pins(vco_en=0)
    macro.run_until(macro.time + 40 * T_REF)
    assert macro.slips == 1


def test_temperature_moves_the_ring(typical):
    macro = Macro(typical)
    macro.set_pins(bias_en=1, vco_en=1, pre=1)
    warm = macro.f_ring_hz
    macro.temp_c = 125.0
    assert macro.f_ring_hz == pytest.approx(warm * (1 - 1.272e-3 * 100), rel=1e-9)


@pytest.mark.parametrize("pins", [{"band_a": 16}, {"icp": -1}, {"pre": 2}, {"n": 1},
                                  {"vco": 1}, {"band_b": 2.5}, {"n": "16"}])
def test_bad_pin_fails(typical, pins):
    with pytest.raises(ValueError):
        Macro(typical).set_pins(**pins)


def test_time_runs_forward(typical):
    macro = Macro(typical)
    macro.run_until(1e-6)
    with pytest.raises(ValueError):
        macro.run_until(0.5e-6)


@pytest.mark.parametrize("bands, slips", [((3, 2), 0), ((3, 3), 1)])
def test_band_step_in_lock(typical, bands, slips):
    # A one-code step of one ring stays paired; both rings at once slip, far outside the window
    macro = Macro(typical)
    cold_lock(macro, cycles=150)
    macro.set_pins(band_a=bands[0], band_b=bands[1])
    worst = 0.0
    for k in range(300):
        macro.run_until(macro.time + T_REF)
        worst = max(worst, abs(macro.phase_error_s))
    print(f"bands {bands}: worst phase error {worst * 1e12:.0f} ps, slips {macro.slips}")
    assert macro.slips == slips
    assert worst > 0.1 * T_REF
    assert macro.phase_error_s == pytest.approx(typical["pfd"]["lock_offset_s"], abs=1e-12)


def test_closing_on_a_reference_edge_pairs_the_first_divider_edge_with_the_next(typical):
    macro = Macro(typical)
    macro.set_pins(n=16, band_a=2, band_b=2, icp=3, bias_en=1, vco_en=1, pre=1, div_rst=1)
    macro.run_until(100 * T_REF)
    f = macro.f_ring_hz

    # The divider counts whole ring cycles, the first from the ring edge after the release
    cycles = 16 - macro.loop.phase % 1
    macro.set_pins(pre=0, div_rst=0, pfd_en=1)
    edges = macro.run_until(101.5 * T_REF)
    assert edges[0] == pytest.approx(100 * T_REF + cycles / f, rel=1e-12)
    assert macro.phase_error_s == pytest.approx(cycles / f - T_REF, abs=1e-15)


def test_bench_rounding_below_the_present_time_is_allowed(typical):
    macro = Macro(typical)
    macro.run_until(1e-6)
    assert macro.run_until(1e-6 - 1e-16) == []
