"""Known answers for the static phase error measurements, and inputs that must fail."""

from pathlib import Path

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


@pytest.mark.parametrize("root, first", [(47 * PS, 30 * PS), (-21 * PS, 0.0), (18 * PS, 30 * PS)])
def test_search_aims_its_second_run_past_the_zero(root, first):
    # with the true slope the second run lands past the zero by 3 ps or 15 % of the distance
    evaluate, calls = rising_curve(root)
    found, outside, runs = sp.find_zero(evaluate, first, 0.05 * FC / PS)
    assert found == pytest.approx(root, abs=1e-3 * PS)
    assert not outside and len(calls) == 2
    distance = abs(root - (first + 1.5 * PS))
    second = [run for run in runs if run["requested"] != first][0]
    past = (second["offset"] - root) * np.sign(root - (first + 1.5 * PS))
    assert past == pytest.approx(max(3 * PS, 0.15 * distance), abs=1e-3 * PS)
    assert [run["requested"] for run in runs] == sorted(calls)


@pytest.mark.parametrize("root, first, step", [(31 * PS, 30 * PS, 10 * PS), (29 * PS, 30 * PS, -10 * PS),
                                               (330 * PS, 30 * PS, 100 * PS), (-270 * PS, 30 * PS, -100 * PS)])
def test_search_keeps_its_second_run_within_the_spacing(root, first, step):
    evaluate, calls = rising_curve(root, skew=0.0)
    sp.find_zero(evaluate, first, 0.05 * FC / PS)
    assert calls[1] - calls[0] == pytest.approx(step, abs=1e-6 * PS)


@pytest.mark.parametrize("expected, count", [(0.025, 3), (0.1, 4)])
def test_search_recovers_from_a_wrong_slope(expected, count):
    # half or twice the true slope: the second run lands far past the zero, or falls short of it
    evaluate, calls = rising_curve(80 * PS)
    found, outside, runs = sp.find_zero(evaluate, 30 * PS, expected * FC / PS)
    assert found == pytest.approx(80 * PS, abs=1e-3 * PS)
    assert not outside and len(calls) == count


def test_search_stops_after_its_tries():
    # a curve that rises toward zero and never reaches it
    def evaluate(request):
        return {"offset": request, "charge": -1 * FC * np.exp(-request / (20 * PS))}
    found, outside, runs = sp.find_zero(evaluate, 10 * PS, 0.05 * FC / PS, tries=2)
    assert outside and len(runs) == 4


def test_search_fails_on_a_falling_curve_or_a_bad_slope():
    evaluate, _ = rising_curve(20 * PS, slope=-0.05 * FC / PS)
    with pytest.raises(ValueError):
        sp.find_zero(evaluate, 10 * PS, 0.05 * FC / PS)
    evaluate, calls = rising_curve(20 * PS)
    for slope in (0.0, -0.05 * FC / PS, np.nan):
        with pytest.raises(ValueError):
            sp.find_zero(evaluate, 10 * PS, slope)
    assert not calls


@pytest.mark.parametrize("charge", [np.nan, None, "0.1 fC"])
def test_search_fails_on_a_garbled_first_run(charge):
    calls = []

    def evaluate(request):
        calls.append(request)
        return {"offset": request, "charge": charge}
    with pytest.raises(ValueError):
        sp.find_zero(evaluate, 30 * PS)
    assert len(calls) == 1


def test_search_narrows_a_wide_pair():
    # slope 0.01 fC/ps below 20 ps and 0.04 above, zero at -5 ps
    def evaluate(request):
        x = request / PS
        return {"offset": request, "charge": (0.01 * (x - 20) + 0.25 if x < 20 else 0.25 + 0.04 * (x - 20)) * FC}
    found, outside, runs = sp.find_zero(evaluate, 40 * PS, 0.04 * FC / PS)
    assert not outside and len(runs) == 4
    assert found == pytest.approx(-5 * PS, abs=1e-3 * PS)


def test_search_takes_a_zero_close_to_a_run_in_a_wide_pair():
    # a kinked curve; the expected slope sends the second run to 29.8 ps, 0.2 ps short of the zero
    def evaluate(request):
        x = request / PS
        return {"offset": request, "charge": (0.1 * (x - 30) if x < 30 else 0.02 * (x - 30)) * FC}
    found, outside, runs = sp.find_zero(evaluate, 90 * PS, 1.2 / (60.2 / 1.15) * FC / PS)
    assert len(runs) == 2 and not outside
    assert runs[0]["offset"] == pytest.approx(29.8 * PS, abs=1e-6 * PS)
    assert found == pytest.approx(30 * PS, abs=1 * PS)

    # 3 ps short, a third run narrows the pair to 27 to 39.6 ps, where the kink inside it would
    # read 34.7 ps; the line through the runs above the pair puts a fourth run on the zero
    found, outside, runs = sp.find_zero(evaluate, 90 * PS, 1.2 / (63 / 1.15) * FC / PS)
    assert len(runs) == 4
    assert found == pytest.approx(30 * PS, abs=0.01 * PS)


# bend around the pair

def kinked(x, kink, low, high, at_kink):
    return np.where(x < kink, at_kink + low * (x - kink), at_kink + high * (x - kink))


@pytest.mark.parametrize("at_kink, zero", [(-0.3, 3.0), (0.2, -10.0)])
def test_bend_zero_takes_the_side_of_the_kink_that_holds_the_zero(at_kink, zero):
    # slope 0.02 below a kink at 0 ps and 0.1 above it, runs either side of a 40 ps pair
    x = np.array([-40, -30, 10, 20]) * PS
    q = kinked(x, 0, 0.02 * FC / PS, 0.1 * FC / PS, at_kink * FC)
    assert sp.bend_zero(x, q, 2) == pytest.approx(zero * PS, abs=1e-6 * PS)


def test_bend_zero_with_one_neighbour_and_without_a_bend():
    x = np.array([-30, 10, 20]) * PS
    q = kinked(x, 0, 0.02 * FC / PS, 0.1 * FC / PS, -0.3 * FC)
    assert sp.bend_zero(x, q, 1) == pytest.approx(3 * PS, abs=1e-6 * PS)
    straight = 0.05 * FC / PS * (x - 5 * PS)
    assert sp.bend_zero(x, straight, 1) is None
    assert sp.bend_zero(x[:2], q[:2], 1) is None
    # a kink at 10 ps of 1.4 times stays under the threshold; 1.6 times does not
    assert sp.bend_zero(x, kinked(x, 10 * PS, 0.05 * FC / PS, 0.07 * FC / PS, 0.3 * FC), 1) is None
    assert sp.bend_zero(x, kinked(x, 10 * PS, 0.05 * FC / PS, 0.08 * FC / PS, 0.3 * FC), 1) == pytest.approx(
        6.25 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("offsets, charges, k", [
    ((-30, 10, 20), (-0.9, 0.7, 2.0), 0),
    ((-30, 10, 20), (-0.9, 0.7, 2.0), 3),
    ((10, -30, 20), (0.7, -0.9, 2.0), 1),
    ((-30, 10, 20), (-0.9, 0.7, 0.5), 1),
    ((-30, 10, 20), (-0.9, np.nan, 2.0), 1),
    ((-30, 10), (-0.9, 0.7, 2.0), 1)])
def test_bend_zero_rejects_a_garbled_pair(offsets, charges, k):
    with pytest.raises(ValueError):
        sp.bend_zero(np.array(offsets) * PS, np.array(charges) * FC, k)


@pytest.mark.parametrize("low, high, expected", [(0.05, 0.05, False), (0.07, 0.05, False), (0.08, 0.05, True),
                                                  (0.05, 0.07, False), (0.05, 0.08, True), (0.05, 0.03, True),
                                                  (0.03, 0.05, True), (0.036, 0.05, False)])
def test_bends_on_either_side_and_either_way(low, high, expected):
    # the pair (1, 2) has slope 0.05 fC/ps, the pairs below and above it `low` and `high`
    x = np.array([-20, -10, 10, 20]) * PS
    q = np.array([-0.5 - 10 * low, -0.5, 0.5, 0.5 + 10 * high]) * FC
    assert sp.bends(x, q, 2) is expected


def test_search_splits_a_pair_where_the_curve_bends_both_ways():
    # flat, steep from 0 to 24 ps, flat again: neither outer line reaches the zero at 6.5 ps
    def evaluate(request):
        x = request / PS
        q = np.interp(x, [-100, 0, 24, 100], [-3.78, -0.78, 2.1, 6.66])
        return {"offset": request, "charge": float(q) * FC}
    found, outside, runs = sp.find_zero(evaluate, 30 * PS)
    assert len(runs) == 5 and found == pytest.approx(6.5 * PS, abs=0.01 * PS)
    found, outside, runs = sp.find_zero(evaluate, 30 * PS, bend=1e9)
    assert len(runs) == 3 and found == pytest.approx(7.04 * PS, abs=0.01 * PS)


def test_search_aims_no_run_within_2_ps_of_another():
    # a curve through a tt seed's runs: the secant of the two runs nearest the zero falls 0.8 ps
    # from a run, so the run goes to the pair's own zero instead
    x = np.array([-27.9, -17.4, -2.4, 2.1, 9.5, 30.3])
    q = np.array([-0.749, -0.544, -0.149, 0.085, 0.916, 3.518])

    def evaluate(request):
        return {"offset": request, "charge": float(np.interp(request / PS, x, q)) * FC}
    found, outside, runs = sp.find_zero(evaluate, 30 * PS)
    offsets = np.array([run["offset"] for run in runs])
    assert len(runs) == 6 and np.min(np.diff(offsets)) > 2 * PS
    assert found == pytest.approx((-2.4 + 0.149 * 4.5 / 0.234) * PS, abs=0.1 * PS)


# slope at the zero

def test_local_slope_of_the_pair_around_the_zero():
    runs = [{"offset": x * PS, "charge": q * FC} for x, q in [(0, -2.0), (20, -0.5), (30, 0.5), (60, 1.0)]]
    assert sp.local_slope(runs, 25 * PS) == pytest.approx(0.1 * FC / PS, rel=1e-9)
    assert sp.local_slope(runs, 10 * PS) == pytest.approx(0.075 * FC / PS, rel=1e-9)
    assert sp.local_slope(runs, 80 * PS) == pytest.approx(1 / 60 * FC / PS, rel=1e-9)
    assert sp.local_slope(runs, -5 * PS) == pytest.approx(0.075 * FC / PS, rel=1e-9)


@pytest.mark.parametrize("pairs", [[(0, -1.0)], [(20, -0.5), (0, -2.0)], [(0, 1.0), (20, -1.0)],
                                   [(0, -1.0), (20, np.nan)]])
def test_local_slope_rejects_an_unordered_falling_or_short_list(pairs):
    with pytest.raises(ValueError):
        sp.local_slope([{"offset": x * PS, "charge": q * FC} for x, q in pairs], 10 * PS)


# cleared detector at the operating point

def test_cleared_detector_passes_and_a_conducting_pump_fails():
    t = np.linspace(0, 1e-9, 101)
    high, low = np.full_like(t, 0.7), np.zeros_like(t)
    sp.check_cleared(t, high, low, 0.35, 0.5e-9)

    # UP from 0.3 ns, then DN from 0.3 ns; a pulse after the first edge is the measurement's
    up = np.where(t > 0.3e-9, 0.0, 0.7)
    dn = np.where(t > 0.3e-9, 0.7, 0.0)
    for up_bp, dn_n in ((up, low), (high, dn)):
        with pytest.raises(ValueError, match="3e-10"):
            sp.check_cleared(t, up_bp, dn_n, 0.35, 0.5e-9)
        sp.check_cleared(t, up_bp, dn_n, 0.35, 0.25e-9)

    # data that end before the first edge, or are garbled
    with pytest.raises(ValueError):
        sp.check_cleared(t, high, low, 0.35, 2e-9)
    with pytest.raises(ValueError):
        sp.check_cleared(t, high[:5], low, 0.35)
    with pytest.raises(ValueError):
        sp.check_cleared(t, np.full_like(t, np.nan), low, 0.35)


# schedule

@pytest.mark.parametrize("offset", [23 * PS, -40 * PS, 0.0])
def test_schedule_and_bounds(offset):
    ref, div = sp.schedule(offset)
    assert len(ref) == sp.CYCLES
    np.testing.assert_allclose(np.diff(ref), sp.T_REF)
    np.testing.assert_allclose(div - ref, offset)
    assert min(ref[0], div[0]) == pytest.approx(sp.FIRST_EDGE)
    bounds = sp.cycle_bounds(offset)
    assert len(bounds) == sp.AVERAGED + 1
    np.testing.assert_allclose(np.diff(bounds), sp.T_REF)
    np.testing.assert_allclose(bounds, np.maximum(ref, div) + sp.QUIET)


@pytest.mark.parametrize("offset", [sp.T_REF / 4, -1.5e-9, np.nan])
def test_schedule_rejects_an_offset_beyond_a_quarter_period(offset):
    with pytest.raises(ValueError):
        sp.schedule(offset)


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


# operating point

CASES = Path(__file__).resolve().parent / "cases"


def test_operating_point_from_a_log():
    text = (CASES / "pfdcp_initial_solution.txt").read_text()
    voltages = sp.operating_point(text)
    assert len(voltages) == 19
    assert voltages["icp2"] == pytest.approx(0.699999)
    assert voltages["xpump_b.ng3"] == pytest.approx(1.08923e-06)
    assert voltages["c1node_b"] == pytest.approx(0.35)
    assert not [name for name in voltages if "#" in name]


@pytest.mark.parametrize("damage", ["no table", "garbled row", "empty table"])
def test_operating_point_of_a_damaged_log_fails(damage):
    text = (CASES / "pfdcp_initial_solution.txt").read_text()
    if damage == "no table":
        text = text.replace("Initial Transient Solution", "Initial Solution")
    elif damage == "garbled row":
        text = text.replace("icp1                               9.60877e-10", "icp1 9.60877e-10 V")
    else:
        head, _, tail = text.partition("----                                   -------\n")
        text = head + "----                                   -------\n\n" + tail
    with pytest.raises(ValueError):
        sp.operating_point(text)


def test_nodeset_lines_eight_a_line():
    lines = sp.nodeset_lines({f"n{k}": 0.1 * k for k in range(10)}).splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(".nodeset v(n0)=0 v(n1)=0.1 ") and lines[0].count("v(") == 8
    assert lines[1] == ".nodeset v(n8)=0.8 v(n9)=0.9"
    assert sp.nodeset_lines({}) == ""
    with pytest.raises(ValueError):
        sp.nodeset_lines({"n0": float("nan")})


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


@pytest.mark.parametrize("offset", [30 * PS, -60 * PS])
def test_deck_starts_cleared_and_stops_after_the_last_cut(tmp_path, monkeypatch, offset):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    corner = spice.Corner("tt_0v70_25C", "tt", 0.7, 25, 1, 1)
    lines = sp.deck(corner, "* cells", 3, 0.65, offset, 6 * PS).splitlines()
    assert "Vpfd_en pfd_en_src 0 pwl(0 0 1.000000e-10 0 1.300000e-10 {vdd})" in lines
    assert "Rpfd_en pfd_en_src pfd_en 1000" in lines
    tran = [line.split() for line in lines if line.startswith(".tran")]
    assert len(tran) == 1
    assert float(tran[0][2]) == pytest.approx(sp.cycle_bounds(offset)[-1] + 50 * PS, abs=1e-15)
    assert float(tran[0][4]) == pytest.approx(sp.QUIET_STEPS * 6 * PS)
    assert float(tran[0][2]) < 9.2e-9
    assert not [line for line in lines if line.startswith(".nodeset")]
    seeded = sp.deck(corner, "* cells", 3, 0.65, offset, 6 * PS, nodesets={"vctrl_a": 0.455}).splitlines()
    assert seeded.index(".nodeset v(vctrl_a)=0.455") < seeded.index(tran_line(seeded))


def test_breakpoints_span_the_enable_and_each_window_at_the_spacing(tmp_path, monkeypatch):
    print("breakpoints across the enable and two windows")
    line = sp.breakpoints(6 * PS, [(3e-9, 3.1e-9), (3.05e-9, 3.2e-9)]).splitlines()[0]
    values = line[line.index("pwl(") + 4:-1].split()
    times = np.array([float(t) for t in values[2::2]])
    assert times[-1] == pytest.approx(3.05e-9 + 9 * 15 * PS)
    assert np.all(np.diff(times) > 7.5 * PS)
    assert np.count_nonzero((times >= 3e-9) & (times < 3.2e-9)) >= 13
    with pytest.raises(ValueError):
        sp.breakpoints(6 * PS, [(3e-9, 2e-9)])
    line = sp.breakpoints(6 * PS).splitlines()[0]
    values = line[line.index("pwl(") + 4:-1].split()
    times = np.array([float(t) for t in values[2::2]])
    assert times[0] == pytest.approx(sp.ENABLE + sp.ENABLE_WINDOW[0])
    assert times[-1] < sp.ENABLE + sp.ENABLE_WINDOW[1] <= times[-1] + sp.BREAK_STEPS * 6 * PS
    assert np.diff(times) == pytest.approx(sp.BREAK_STEPS * 6 * PS)
    assert len(set(values[3::2])) == 2
    with pytest.raises(ValueError):
        sp.breakpoints(0.0)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    corner = spice.Corner("tt_0v70_25C", "tt", 0.7, 25, 1, 1)
    lines = sp.deck(corner, "* cells", 3, 0.5, 0.0, 6 * PS).splitlines()
    assert line in lines and any(option.startswith(".options") and "klu" in option for option in lines)


def tran_line(lines):
    return next(line for line in lines if line.startswith(".tran"))


def test_marks_add_single_breakpoints_and_a_mark_before_the_start_fails():
    print("single breakpoints beside the enable's window")
    line = sp.breakpoints(6 * PS, marks=[5e-9, 4e-9, 5e-9 + 100 * PS]).splitlines()[0]
    values = line[line.index("pwl(") + 4:-1].split()
    times = np.array([float(t) for t in values[2::2]])
    assert np.all(np.diff(times) > 0)
    assert times[-3:] == pytest.approx([4e-9, 5e-9, 5.1e-9])
    assert np.count_nonzero(times > sp.ENABLE + sp.ENABLE_WINDOW[1]) == 3
    with pytest.raises(ValueError):
        sp.breakpoints(6 * PS, marks=[-1e-9])
    with pytest.raises(ValueError):
        sp.breakpoints(6 * PS, marks=[float("nan")])
