"""Oscillator table: the curve against a plain interpolator"""

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from model.oscillator import Curve, Oscillator
from model.params import load


@pytest.fixture(scope="module")
def design():
    return Oscillator(load("tests/cases/design_tt.json"))


def interpolated(curve, rows_by_temp, v, temp_c):
    """f from one interpolator per temperature, extended by the end slopes and floored."""
    v = np.asarray(v, dtype=float)
    inside = np.clip(v, curve.grid[0], curve.grid[-1])
    rows = np.array([PchipInterpolator(curve.grid, row)(inside) for row in rows_by_temp])
    low = [PchipInterpolator(curve.grid, row).derivative()(curve.grid[0]) for row in rows_by_temp]
    high = [PchipInterpolator(curve.grid, row).derivative()(curve.grid[-1]) for row in rows_by_temp]
    k = int(np.clip(np.searchsorted(curve.temps, temp_c) - 1, 0, len(curve.temps) - 2))
    share = (temp_c - curve.temps[k]) / (curve.temps[k + 1] - curve.temps[k])
    weights = np.zeros(len(curve.temps))
    weights[k], weights[k + 1] = 1 - share, share
    f = np.tensordot(weights, rows, axes=1)
    f = f + np.minimum(v - curve.grid[0], 0) * (weights @ low) + np.maximum(v - curve.grid[-1], 0) * (weights @ high)
    return np.maximum(f, curve.floor)


@pytest.mark.parametrize("pair", [(0, 0), (3, 4), (7, 7), (15, 15)])
@pytest.mark.parametrize("temp_c", [-60.0, -40.0, 10.0, 25.0, 125.0, 150.0])
def test_curve_matches_an_interpolator_inside_and_beyond_the_grid(design, pair, temp_c):
    curve = design.curve(*pair)
    rows = design.table(*pair)
    v = np.linspace(curve.grid[0] - 0.2, curve.grid[-1] + 0.2, 401)
    expected = interpolated(curve, rows, v, temp_c)
    np.testing.assert_allclose(curve.f(v, temp_c), expected, rtol=1e-12)

    # One control at a time gives the same figures as the vector
    for x in (v[0], curve.grid[0], curve.grid[1], 0.5 * (curve.grid[1] + curve.grid[-1]), curve.grid[-1], v[-1]):
        assert float(curve.f(x, temp_c)) == pytest.approx(float(interpolated(curve, rows, x, temp_c)), rel=1e-12)


def test_curve_rises_and_cools_faster():
    grid = np.array([0.2, 0.35, 0.5])
    table = np.array([[[3e9, 4e9, 4.5e9]], [[2.5e9, 3.4e9, 4e9]]])[:, 0, :]
    curve = Curve(grid, table, np.array([-40.0, 125.0]))
    assert curve.f(0.3, -40.0) > curve.f(0.3, 125.0)
    assert curve.f(0.45, 25.0) > curve.f(0.3, 25.0)
    assert curve.f(0.35, -40.0) == pytest.approx(4e9, rel=1e-12)
    assert curve.f(0.35, 125.0) == pytest.approx(3.4e9, rel=1e-12)

    # Below the grid the end slope carries on down to the floor
    assert curve.f(-10.0, 25.0) == pytest.approx(0.05 * 2.5e9, rel=1e-12)


def test_points_match_the_vector_form(design):
    controls = [(0.20, 0.21), (0.33, 0.30), (0.46, 0.47), (0.5, 0.2)]
    va, vb = np.array(controls).T
    for temp_c in (-40.0, 60.0):
        expected = design.f(va, vb, 7, 8, temp_c)
        np.testing.assert_allclose(design.f_points(controls, 7, 8, temp_c), expected, rtol=1e-12)
