"""clk_out periods around a strike, for the strike plot"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("plot_strike", Path(__file__).resolve().parent.parent / "benches" / "plot_strike.py")
plot_strike = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_strike)


def clock(periods, vdd=0.7, step=1e-12):
    """A square wave whose rising edges are the given periods apart, sampled every step."""
    rises = np.concatenate([[50e-12], 50e-12 + np.cumsum(periods)])
    t = np.arange(0, rises[-1] + 200e-12, step)
    v = np.zeros_like(t)
    for start, length in zip(rises[:-1], periods):
        v[(t >= start) & (t < start + length / 2)] = vdd
    return t, v


def test_known_periods_with_one_long_one():
    periods = [250e-12] * 20 + [300e-12] + [250e-12] * 20
    t, v = clock(periods)
    ends, found = plot_strike.periods_around(t, v, at=5.2e-9, vdd=0.7)
    assert found.max() == pytest.approx(300e-12, abs=2e-12)
    assert np.median(found) == pytest.approx(250e-12, abs=2e-12)
    assert ends[np.argmax(found)] == pytest.approx(50e-12 + 21 * 250e-12 + 50e-12, abs=2e-12)


def test_window_is_around_the_strike():
    t, v = clock([250e-12] * 40)
    ends, _ = plot_strike.periods_around(t, v, at=5e-9, vdd=0.7)
    assert ends.min() > 5e-9 - plot_strike.BEFORE
    assert ends.max() < 5e-9 + plot_strike.AFTER


def test_too_few_edges_fail():
    t, v = clock([250e-12] * 40)
    with pytest.raises(ValueError):
        plot_strike.periods_around(t, v, at=50e-9, vdd=0.7)
    with pytest.raises(ValueError):
        plot_strike.periods_around(t, np.zeros_like(t), at=5e-9, vdd=0.7)
