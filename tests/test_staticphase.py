"""Known answers for the static phase error measurements, and inputs that must fail."""

import numpy as np
import pytest

from wtr import spice
from wtr import staticphase as sp

PS = 1e-12
FC = 1e-15


# zero-charge offset

@pytest.mark.parametrize("root, offsets", [(23 * PS, (0, 30 * PS, 60 * PS)),
                                           (-17 * PS, (-40 * PS, 0, 40 * PS)),
                                           (41 * PS, (60 * PS, 0, 30 * PS))])
def test_zero_offset_of_a_linear_curve(root, offsets):
    x = np.array(offsets)
    q = 0.05 * FC / PS * (x - root)
    found, outside = sp.zero_offset(x, q)
    assert found == pytest.approx(root, abs=1e-3 * PS)
    assert not outside


def test_zero_offset_picks_the_bracketing_pair():
    # a kinked curve: slope 10 below 20 ps, slope 40 above
    x = np.array([0, 20, 40, 60]) * PS
    q = np.where(x < 20 * PS, 10 * (x - 20 * PS), 40 * (x - 20 * PS)) * FC / PS - 0.2 * FC
    found, _ = sp.zero_offset(x, q)
    assert found == pytest.approx(20 * PS + 0.2 / 40 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("root", [80 * PS, -25 * PS])
def test_zero_offset_outside_is_extrapolated_and_flagged(root):
    x = np.array([0, 30, 60]) * PS
    found, outside = sp.zero_offset(x, 0.03 * FC / PS * (x - root))
    assert found == pytest.approx(root, abs=1e-3 * PS)
    assert outside


@pytest.mark.parametrize("offsets, charges", [
    ((0, 30 * PS, 60 * PS), (1 * FC, 0, -1 * FC)),
    ((0, 30 * PS, 60 * PS), (-1 * FC, 0.5 * FC, 0.2 * FC)),
    ((0, 30 * PS), (-1 * FC,)),
    ((0,), (0,)),
    ((0, 0), (-1 * FC, 1 * FC)),
    ((0, np.nan), (-1 * FC, 1 * FC)),
    ((), ())])
def test_zero_offset_rejects_a_falling_or_garbled_curve(offsets, charges):
    with pytest.raises(ValueError):
        sp.zero_offset(offsets, charges)


# net charge per cycle

def pulse_wave(amplitude, start, width, stop=12e-9, step=1 * PS):
    """A trapezoid with 10 ps edges, `width` wide at half height."""
    t = np.arange(0, stop + step / 2, step)
    corners = [start - 5 * PS, start + 5 * PS, start + width - 5 * PS, start + width + 5 * PS]
    return t, np.interp(t, corners, [0, amplitude, amplitude, 0])


@pytest.mark.parametrize("amplitude", [25e-6, -40e-6])
def test_net_charge_of_a_pulse_is_its_area(amplitude):
    t, i = pulse_wave(amplitude, 5.0e-9, 100 * PS)
    v = np.full_like(t, 0.35)
    q = sp.net_charges(t, i, v, 1e-12, np.array([1e-9, 3e-9, 7e-9, 11e-9]))
    np.testing.assert_allclose(q, [0, amplitude * 100 * PS, 0], atol=1e-3 * FC)


def test_net_charge_adds_what_the_output_kept():
    t = np.linspace(0, 8e-9, 801)
    v = np.where(t < 4e-9, 0.35, 0.352)
    q = sp.net_charges(t, np.zeros_like(t), v, 1e-12, np.array([1e-9, 3.5e-9, 6e-9]))
    np.testing.assert_allclose(q, [0, 2 * FC], atol=1e-6 * FC)


def test_net_charge_needs_bounds_inside_the_data():
    t, i = pulse_wave(25e-6, 5e-9, 100 * PS)
    with pytest.raises(ValueError):
        sp.net_charges(t, i, np.zeros_like(t), 1e-12, np.array([1e-9, 13e-9]))
    with pytest.raises(ValueError):
        sp.net_charges(t, i, np.zeros(3), 1e-12, np.array([1e-9, 3e-9]))


# on-times

def test_pulse_widths_of_both_polarities():
    t = np.arange(0, 8e-9, 1 * PS)
    low = np.where(((t > 1e-9) & (t < 1.07e-9)) | ((t > 5e-9) & (t < 5.12e-9)), 0.1, 0.7)
    high = 0.8 - low
    np.testing.assert_allclose(sp.pulse_widths(t, low, 0.35, True, [0.5e-9, 4.5e-9]), [70 * PS, 120 * PS],
                               atol=1.5 * PS)
    np.testing.assert_allclose(sp.pulse_widths(t, high, 0.35, False, [0.5e-9, 4.5e-9]), [70 * PS, 120 * PS],
                               atol=1.5 * PS)
    with pytest.raises(ValueError):
        sp.pulse_widths(t, low, 0.35, True, [6e-9])
    with pytest.raises(ValueError):
        sp.pulse_widths(t, low, 0.35, False, [0.5e-9, 4.5e-9, 5.06e-9])


# twin difference

def test_twin_difference_through_both_r1_and_r_tie():
    # 1 fC apart each way at 250 MHz: 0.25 uA through 4.7 + 10 + 4.7 kOhm
    assert sp.twin_difference(1 * FC, -1 * FC, 4.7e3, 10e3) == pytest.approx(4.85e-3, rel=1e-9)
    assert sp.twin_difference(-1 * FC, 1 * FC, 4.7e3, 10e3) == pytest.approx(-4.85e-3, rel=1e-9)
    assert sp.twin_difference(0.3 * FC, 0.3 * FC, 4.7e3, 10e3) == 0
    with pytest.raises(ValueError):
        sp.twin_difference(1 * FC, -1 * FC, 0, 10e3)


# worst of

def test_worst_keys_in_both_orders():
    figures = {1: 10 * PS, 2: -40 * PS, 3: 25 * PS, 4: 5 * PS}
    assert sp.worst_keys(figures, 2) == [2, 3]
    assert sp.worst_keys(dict(reversed(list(figures.items()))), 2) == [2, 3]
    assert sp.worst_keys({"a": 1.0, "b": -3.0}, 1) == ["b"]
    assert sp.worst_keys({"b": -3.0, "a": 1.0}, 1) == ["b"]


def test_worst_keys_needs_enough_figures():
    with pytest.raises(ValueError):
        sp.worst_keys({1: 1.0}, 3)
    with pytest.raises(ValueError):
        sp.worst_keys({1: np.nan, 2: 1.0}, 1)


# search

def rising_curve(root, slope=0.05 * FC / PS, skew=1.5 * PS):
    """A deck stand-in: a linear charge curve seen through a fixed buffer skew, counting its runs."""
    calls = []

    def evaluate(request):
        calls.append(request)
        offset = request + skew
        return {"offset": offset, "charge": slope * (offset - root)}
    return evaluate, calls


@pytest.mark.parametrize("root", [18 * PS, -12 * PS])
def test_search_brackets_at_once(root):
    evaluate, calls = rising_curve(root)
    found, outside, runs = sp.find_zero(evaluate, root - 10 * PS, root + 10 * PS)
    assert found == pytest.approx(root, abs=1e-3 * PS)
    assert not outside and len(calls) == 2
    assert [run["requested"] for run in runs] == sorted(calls)


@pytest.mark.parametrize("root, count", [(47 * PS, 3), (-31 * PS, 4)])
def test_search_steps_past_a_zero_outside(root, count):
    # from -31 ps the pair around the zero is 46 ps wide, so one more run narrows it
    evaluate, calls = rising_curve(root)
    found, outside, runs = sp.find_zero(evaluate, 10 * PS, 30 * PS)
    assert found == pytest.approx(root, abs=1e-3 * PS)
    assert not outside and len(calls) == count
    # the third run lands past the zero by half its distance from the nearest first run
    nearest = 11.5 * PS if root < 0 else 31.5 * PS
    third = [run for run in runs if run["requested"] not in (10 * PS, 30 * PS)][0]
    assert abs(third["offset"] - root) == pytest.approx(abs(root - nearest) / 2, abs=1e-3 * PS)


def test_search_stops_after_its_tries():
    # a curve that rises toward zero and never reaches it
    def evaluate(request):
        return {"offset": request, "charge": -1 * FC * np.exp(-request / (20 * PS))}
    found, outside, runs = sp.find_zero(evaluate, 10 * PS, 30 * PS, tries=2)
    assert outside and len(runs) == 4


def test_search_fails_on_a_falling_curve():
    evaluate, _ = rising_curve(20 * PS, slope=-0.05 * FC / PS)
    with pytest.raises(ValueError):
        sp.find_zero(evaluate, 10 * PS, 30 * PS)


# schedule

def test_schedule_and_bounds():
    ref, div = sp.schedule(23 * PS)
    assert len(ref) == sp.CYCLES
    np.testing.assert_allclose(np.diff(ref), sp.T_REF)
    np.testing.assert_allclose(div - ref, 23 * PS)
    bounds = sp.cycle_bounds()
    assert bounds[0] > 0
    np.testing.assert_allclose(bounds[:-1], ref - sp.T_REF / 2)
    np.testing.assert_allclose(bounds[-1], ref[-1] + sp.T_REF / 2)


def test_clock_edges_cross_the_middle_at_the_given_times():
    text = sp.clock_pwl([1e-9, 5.02e-9], high=0.7)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    t, v = values[:, 0], values[:, 1]
    rising = [t[k] + (0.35 - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
              for k in range(len(t) - 1) if v[k] < 0.35 < v[k + 1]]
    np.testing.assert_allclose(rising, [1e-9, 5.02e-9], atol=1e-16)


# data file

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        sp.read_run(tmp_path / "pfdcp.txt")


@pytest.mark.parametrize("text", [
    "1e-9 0.1 2e-9\n",
    "time value\n1 2\n",
    "\n".join(" ".join(["0"] * 16) for _ in range(1)) + "\n",
    "\n".join(" ".join([f"{k}e-12"] + ["0.1"] * 14) for k in range(3)) + "\n",
    "\n".join(" ".join([f"{k}e-12", "nan"] + ["0.1"] * 14) for k in range(3)) + "\n"])
def test_garbled_data_file_fails(tmp_path, text):
    path = tmp_path / "pfdcp.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        sp.read_run(path)


def test_good_data_file_reads(tmp_path):
    rows = [" ".join(f"{k}e-12 {0.1 * j}" for j in range(8)) for k in range(4)]
    path = tmp_path / "pfdcp.txt"
    path.write_text("\n".join(rows) + "\n")
    t, waves = sp.read_run(path)
    np.testing.assert_allclose(t, [0, 1e-12, 2e-12, 3e-12])
    np.testing.assert_allclose(waves["ihold_b"], 0.7)


# deck

def test_deck_carries_its_own_seed_alone(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 \n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    corner = spice.Corner("tt_0v70_25C", "tt", 0.7, 25, 1, 1)
    text = sp.deck(corner, "* cells", 3, 0.5, 10 * PS, 6 * PS, seed=7)
    seeds = [line for line in text.splitlines() if "seed" in line.lower() and not line.startswith("*")]
    assert seeds == [".options seed=7"]
    assert "Vhold_a c1node_a 0 0.350000" in text
    assert not [line for line in sp.deck(corner, "* cells", 3, 0.5, 0.0, 6 * PS).splitlines()
                if "seed" in line.lower() and not line.startswith("*")]


def test_search_narrows_a_wide_pair():
    # slope 0.01 fC/ps below 20 ps and 0.04 above, zero at -5 ps
    def evaluate(request):
        x = request / PS
        return {"offset": request, "charge": (0.01 * (x - 20) + 0.25 if x < 20 else 0.25 + 0.04 * (x - 20)) * FC}
    found, outside, runs = sp.find_zero(evaluate, -40 * PS, 40 * PS)
    assert not outside and len(runs) == 4
    assert found == pytest.approx(-5 * PS, abs=1e-3 * PS)
    found, _, runs = sp.find_zero(evaluate, -33 * PS, 0.0)
    assert len(runs) == 3
    assert found == pytest.approx(-5 * PS, abs=1e-3 * PS)
