"""Parameter file and oscillator table"""

import copy
import json

import numpy as np
import pytest

from model import params as parameters
from model.oscillator import Oscillator

TYPICAL = "tests/cases/design_tt.json"


@pytest.fixture(scope="module")
def typical():
    return parameters.load(TYPICAL)


def write(tmp_path, data, text=None):
    path = tmp_path / "params.json"
    path.write_text(text if text is not None else json.dumps(data))
    return path


def test_typical_file_loads(typical):
    print("typical file:", typical["generator"][:60])
    assert typical["corner"] == "tt_0v70_25C"
    assert len(typical["osc"]["f_hz"]) == 3
    assert "noise" not in typical


@pytest.mark.parametrize("change", [
    lambda p: p.pop("filter"),
    lambda p: p["filter"].pop("r_tie_ohm"),
    lambda p: p["pump"]["i_up_a"].pop(),
    lambda p: p["pump"]["i_dn_a"].__setitem__(3, -1e-6),
    lambda p: p["pump"].__setitem__("measured_codes", [16]),
    lambda p: p["osc"]["v_grid"].reverse(),
    lambda p: p["osc"]["f_hz"][0].pop(),
    lambda p: p["osc"]["f_hz"][1][4].__setitem__(0, "4.1e9"),
    lambda p: p["osc"].__setitem__("share_a", 1.0),
    lambda p: p["osc"]["f_split_hz"].__setitem__("15", p["osc"]["f_hz"][:1]),
    lambda p: p["window"].__setitem__("vlo_v", 0.5),
    lambda p: p["pfd"].__setitem__("on_up_s", True),
    lambda p: p.__setitem__("generator", ""),
    lambda p: p.__setitem__("noise", {"vco": {}}),
])
def test_garbled_file_fails(tmp_path, typical, change):
    data = copy.deepcopy(typical)
    change(data)
    with pytest.raises(parameters.ParameterError):
        parameters.load(write(tmp_path, data))


@pytest.mark.parametrize("text", ["", "{", '{"vdd": NaN}', "[1, 2]"])
def test_unreadable_file_fails(tmp_path, text):
    with pytest.raises(parameters.ParameterError):
        parameters.load(write(tmp_path, None, text))


def test_non_finite_value_fails(tmp_path, typical):
    text = json.dumps(typical).replace('"c1_f": 3e-11', '"c1_f": Infinity')
    assert "Infinity" in text
    with pytest.raises(parameters.ParameterError, match="non-finite"):
        parameters.load(write(tmp_path, None, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "absent.json")


def test_noise_section_is_checked_when_given(tmp_path, typical):
    data = copy.deepcopy(typical)
    spectrum = {"offset_hz": [1e4, 1e6, 1e8]}
    data["noise"] = {
        "vco": dict(spectrum, f_carrier_hz=4e9, l_dbc_hz=[-60.0, -100.0, -140.0]),
        "pump": dict(spectrum, i_a2_per_hz=[1e-23] * 3),
        "r1": dict(spectrum, v2_per_hz=[7.8e-17] * 3),
        "pfd_div": dict(spectrum, s_rad2_per_hz=[1e-15] * 3),
        "ref_floor_dbc_hz": -150.0, "note": "BSIM-CMG default flicker"}
    assert parameters.load(write(tmp_path, data))["noise"]["ref_floor_dbc_hz"] == -150.0
    data["noise"]["pump"]["i_a2_per_hz"] = [1e-23] * 2
    with pytest.raises(parameters.ParameterError):
        parameters.load(write(tmp_path, data))


def test_scaled_oscillator(typical):
    fast = parameters.with_scaled_osc(typical, 1.01)
    assert fast["osc"]["f_hz"][2][5][1] == pytest.approx(1.01 * typical["osc"]["f_hz"][2][5][1], rel=1e-12)
    assert typical["osc"]["f_hz"][2][5][1] == parameters.load(TYPICAL)["osc"]["f_hz"][2][5][1]
    with pytest.raises(parameters.ParameterError):
        parameters.with_scaled_osc(typical, 0.0)


# Oscillator

def test_grid_point_is_returned_exactly(typical):
    osc = Oscillator(typical)
    table = typical["osc"]
    for t, temp in enumerate(table["temps_c"]):
        for code in (0, 2, 15):
            for k, v in enumerate(table["v_grid"]):
                assert osc.f(v, v, code, code, temp) == pytest.approx(table["f_hz"][t][code][k], rel=1e-12)


def test_between_points(typical):
    osc = Oscillator(typical)
    table = typical["osc"]
    grid, rows = table["v_grid"], table["f_hz"]

    # Temperature is linear between the tabled ones
    v = grid[1]
    halfway = osc.f(v, v, 7, 7, 75.0)
    assert halfway == pytest.approx(0.5 * (rows[1][7][1] + rows[2][7][1]), rel=1e-12)

    # Control: between its neighbours, rising, and the weighted control sets it
    v = 0.5 * (grid[0] + grid[1])
    f = osc.f(v, v, 7, 7, 25.0)
    assert rows[1][7][0] < f < rows[1][7][1]
    assert osc.f(v + 0.01, v - 0.01, 7, 7, 25.0) == pytest.approx(f, rel=1e-12)
    assert osc.f(v + 0.01, v, 7, 7, 25.0) > f


def test_gain_splits_by_share(typical):
    osc = Oscillator(typical)
    v, dv = 0.32, 1e-6
    ka, kb = osc.kvco(v, v, 2, 2, 25.0)
    assert ka == pytest.approx(kb, rel=1e-12)
    numeric = (osc.f(v + dv, v + dv, 2, 2, 25.0) - osc.f(v - dv, v - dv, 2, 2, 25.0)) / (2 * dv)
    assert ka + kb == pytest.approx(numeric, rel=1e-6)
    assert 2e9 < ka + kb < 8e9


def test_split_pair_measured_and_not(typical):
    data = copy.deepcopy(typical)
    rows = data["osc"]["f_hz"]
    mean = [[0.5 * (rows[t][3][k] + rows[t][4][k]) for k in range(3)] for t in range(3)]
    osc = Oscillator(data)
    v = data["osc"]["v_grid"][1]
    assert osc.f(v, v, 4, 3, 25.0) == pytest.approx(mean[1][1], rel=1e-12)

    # A measured pair is taken as it is, and lends its ratio to the mean to unmeasured pairs
    data["osc"]["f_split_hz"]["3"] = [[1.02 * f for f in row] for row in mean]
    osc = Oscillator(parameters.check(data))
    assert osc.f(v, v, 4, 3, 25.0) == pytest.approx(1.02 * mean[1][1], rel=1e-12)
    assert osc.f(v, v, 3, 4, 25.0) == pytest.approx(1.02 * mean[1][1], rel=1e-12)
    other = 0.5 * (rows[1][8][1] + rows[1][9][1])
    assert osc.f(v, v, 8, 9, 25.0) == pytest.approx(1.02 * other, rel=1e-12)


def test_unmeasured_code_takes_mid_figure_and_nearest_shape(typical):
    data = copy.deepcopy(typical)
    for t in range(3):
        data["osc"]["f_hz"][t][5] = None
        data["osc"]["f_mid_hz"][t][5] = 3.3e9
    osc = Oscillator(parameters.check(data))
    grid = data["osc"]["v_grid"]
    shape = np.array(data["osc"]["f_hz"][1][4]) / data["osc"]["f_hz"][1][4][1]
    for k, v in enumerate(grid):
        assert osc.f(v, v, 5, 5, 25.0) == pytest.approx(3.3e9 * shape[k], rel=1e-12)


def test_lock_control(typical):
    osc = Oscillator(typical)
    grid, rows = typical["osc"]["v_grid"], typical["osc"]["f_hz"]
    assert osc.lock_control(rows[1][2][1], 2, 2, 25.0) == pytest.approx(grid[1], abs=1e-9)
    v = osc.lock_control(4.0e9, 2, 2, 25.0)
    assert float(osc.f(v, v, 2, 2, 25.0)) == pytest.approx(4.0e9, rel=1e-9)
    assert osc.lock_control(0.99 * rows[1][2][0], 2, 2, 25.0) is None
    assert osc.lock_control(1.01 * rows[1][2][2], 2, 2, 25.0) is None
