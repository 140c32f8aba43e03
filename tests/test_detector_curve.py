"""Detector curve bench: segment slopes, their worst departure, the DC current and cycle charges."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wtr import loopblocks, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("detector_curve_bench", ROOT / "benches" / "detector_curve.py")
curve = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curve)

CURRENT = 60e-6


def test_a_straight_curve_gives_one_everywhere():
    print("checking a straight charge curve at the DC current")
    offsets = np.array([-100, -60, -30, 0, 30, 60, 100]) * 1e-12
    middle, slopes, shares = curve.segment_shares(offsets, CURRENT * offsets - 0.2e-15, CURRENT)
    np.testing.assert_allclose(shares, 1.0, atol=1e-9)
    np.testing.assert_allclose(middle, [-80e-12, -45e-12, -15e-12, 15e-12, 45e-12, 80e-12], atol=1e-18)
    assert curve.largest_departure(shares) == pytest.approx((0.0, 1.0), abs=1e-9)


def test_a_flat_side_and_a_doubled_side_are_told_apart():
    print("checking a curve at 0.2 of DC below zero and 2.0 above")
    offsets = np.array([-60, -30, 0, 30, 60]) * 1e-12
    charges = np.where(offsets < 0, 0.2 * CURRENT * offsets, 2.0 * CURRENT * offsets)
    _, _, shares = curve.segment_shares(offsets, charges, CURRENT)
    np.testing.assert_allclose(shares, [0.2, 0.2, 2.0, 2.0], rtol=1e-9)
    assert curve.largest_departure(shares) == pytest.approx((1.0, 2.0))
    assert curve.largest_departure(shares[::-1]) == pytest.approx((1.0, 2.0))
    assert curve.largest_departure([0.7, 1.2]) == pytest.approx((0.3, 0.7))
    assert curve.largest_departure([1.2, 0.7]) == pytest.approx((0.3, 0.7))


def test_runs_in_any_order_and_a_swapped_sign():
    print("checking unsorted runs and a falling curve")
    offsets = np.array([30, -30, 0]) * 1e-12
    _, slopes, shares = curve.segment_shares(offsets, CURRENT * offsets, CURRENT)
    np.testing.assert_allclose(slopes, CURRENT, rtol=1e-9)
    _, _, shares = curve.segment_shares(offsets, -CURRENT * offsets, CURRENT)
    np.testing.assert_allclose(shares, -1.0, rtol=1e-9)
    assert curve.largest_departure(shares)[0] == pytest.approx(2.0)


@pytest.mark.parametrize("offsets, charges, current", [
    ([0.0], [0.0], CURRENT),
    ([0.0, 10e-12], [0.0], CURRENT),
    ([0.0, 0.0], [0.0, 1e-15], CURRENT),
    ([0.0, 10e-12], [0.0, float("nan")], CURRENT),
    (None, [0.0, 1e-15], CURRENT),
    ([0.0, 10e-12], [0.0, 1e-15], 0.0),
    ([0.0, 10e-12], [0.0, 1e-15], "garbled")])
def test_missing_or_garbled_runs_fail(offsets, charges, current):
    print(f"checking that {offsets}, {charges}, {current} fails")
    with pytest.raises(ValueError):
        curve.segment_shares(offsets, charges, current)


def test_dc_current_is_the_mean_of_up_and_down():
    print("checking the DC current of two pumps")
    mean, up, down = curve.dc_current({4: (32e-6, 31e-6)}, {4: (-30e-6, -33e-6)})
    assert (up, down) == pytest.approx((63e-6, 63e-6))
    assert mean == pytest.approx(63e-6)
    mean, up, down = curve.dc_current({4: (40e-6, 40e-6)}, {4: (-20e-6, -20e-6)})
    assert (mean, up, down) == pytest.approx((60e-6, 80e-6, 40e-6))


@pytest.mark.parametrize("up, dn", [
    ({4: (32e-6, 31e-6)}, {4: (30e-6, -33e-6)}),
    ({4: (-32e-6, 31e-6)}, {4: (-30e-6, -33e-6)}),
    ({4: (32e-6, 31e-6)}, {3: (-30e-6, -33e-6)}),
    ({4: (32e-6,)}, {4: (-30e-6,)}),
    ({}, {})])
def test_a_wrong_pump_run_fails(up, dn):
    print(f"checking that UP {up} and DN {dn} fail")
    with pytest.raises(ValueError):
        curve.dc_current(up, dn)


def test_offset_tags():
    print("checking figure names of offsets")
    assert [curve.offset_tag(x) for x in (-100e-12, -10e-12, 0.0, 60e-12)] == \
        ["m100ps", "m010ps", "p000ps", "p060ps"]


def write_run(folder, charges, vdd=0.7):
    """A detector data file: reference edges a period apart and a 1 ns current step in each cycle."""
    cycles = len(charges)
    t = np.arange(0.0, loopblocks.FIRST_EDGE + 20e-12 + (cycles - 0.25) * loopblocks.T_REF, 1e-12)
    edges = loopblocks.FIRST_EDGE + 20e-12 + loopblocks.T_REF * np.arange(cycles)
    refp = np.where(np.any([(t >= e) & (t < e + loopblocks.T_REF / 2) for e in edges], axis=0), vdd, 0.0)
    current = np.zeros_like(t)
    for edge, charge in zip(edges, charges):
        current[(t >= edge) & (t < edge + 1e-9)] = charge / 1e-9
    columns = [t, refp, t, refp, t, refp, t, refp, t, current / 2, t, current / 2]
    np.savetxt(folder / "detector.txt", np.column_stack(columns))


def test_cycle_charges_read_each_cycle(tmp_path):
    print("checking the charge of each detector cycle from a data file")
    write_run(tmp_path, [2e-15, -3e-15, 0.5e-15])
    np.testing.assert_allclose(curve.cycle_charges(tmp_path, 0.35), [2e-15, -3e-15, 0.5e-15], atol=2e-18)
    write_run(tmp_path, [2e-15, -3e-15])
    np.testing.assert_allclose(curve.cycle_charges(tmp_path, 0.35, cycles=2), [2e-15, -3e-15], atol=2e-18)


def test_a_missing_or_short_data_file_fails(tmp_path):
    print("checking that a missing or garbled data file fails")
    with pytest.raises(spice.SimulationError):
        curve.cycle_charges(tmp_path, 0.35)
    (tmp_path / "detector.txt").write_text("1 2 3\n")
    with pytest.raises(spice.SimulationError):
        curve.cycle_charges(tmp_path, 0.35)
    write_run(tmp_path, [2e-15, -3e-15])
    with pytest.raises(spice.SimulationError):
        curve.cycle_charges(tmp_path, 0.35)
    write_run(tmp_path, [2e-15, -3e-15, 1e-15])
    with pytest.raises(spice.SimulationError):
        curve.cycle_charges(tmp_path, 0.9)
    data = np.loadtxt(tmp_path / "detector.txt")
    np.savetxt(tmp_path / "detector.txt", data[data[:, 0] > 0.5e-9])
    with pytest.raises(spice.SimulationError):
        curve.cycle_charges(tmp_path, 0.35)
