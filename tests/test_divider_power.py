"""Divider power bench: the mean current over whole divider periods"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_power as bench  # noqa: E402


def test_the_mean_is_taken_over_whole_periods_after_the_first():
    t = np.linspace(0, 10e-9, 10001)
    # 100 uA drawn (negative through the sense source), 1 mA in the first period only
    i = np.where(t < 2e-9, -1e-3, -100e-6)
    current, periods = bench.whole_periods(t, i, [1e-9, 2e-9, 4e-9, 6e-9, 8e-9])
    assert periods == 3
    assert current == pytest.approx(100e-6, rel=1e-6)


def test_a_pulse_in_each_period_counts_in_full():
    t = np.linspace(0, 8e-9, 80001)
    i = -np.where((t % 2e-9) < 0.1e-9, 2e-3, 0.0)
    current, _ = bench.whole_periods(t, i, [0.5e-9, 2.5e-9, 4.5e-9, 6.5e-9], skip=0)
    assert current == pytest.approx(2e-3 * 0.1 / 2, rel=1e-3)


def test_too_few_edges_fail():
    with pytest.raises(ValueError):
        bench.whole_periods(np.linspace(0, 1e-9, 11), np.zeros(11), [0.2e-9, 0.5e-9])
