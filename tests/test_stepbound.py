"""Time-step bound: its spans, control source and model"""

import re
import subprocess

import numpy as np
import pytest

from wtr import spice, stepbound


def test_spans_surround_each_edge_and_merge_when_they_overlap():
    spans = stepbound.windows([5e-9, 1e-9, 1.2e-9], before=100e-12, after=200e-12)
    assert spans == [pytest.approx((0.9e-9, 1.4e-9), abs=1e-18), pytest.approx((4.9e-9, 5.2e-9), abs=1e-18)]


def test_a_span_never_starts_before_the_first_ramp():
    spans = stepbound.windows([50e-12], before=100e-12, after=200e-12)
    assert spans[0][0] == stepbound.RAMP and spans[0][1] == pytest.approx(250e-12, abs=1e-18)


@pytest.mark.parametrize("edges, before, after", [([], 1e-10, 1e-10), ([1e-9, np.nan], 1e-10, 1e-10),
                                                  ([1e-9], 0.0, 0.0), ([1e-9], -1e-10, 2e-10)])
def test_spans_refuse_bad_input(edges, before, after):
    with pytest.raises(ValueError):
        stepbound.windows(edges, before, after)


def test_control_is_high_inside_each_span_only():
    lines = stepbound.deck_lines([(1e-9, 2e-9), (5e-9, 6e-9)], 6e-12, 50e-12)
    values = re.search(r"pwl\(([^)]*)\)", lines[0])[1].split()
    times = np.array([float(x) for x in values[0::2]])
    levels = np.array([float(x) for x in values[1::2]])
    assert np.all(np.diff(times) > 0)
    for t, level in ((0.5e-9, 50), (1.5e-9, 6), (3e-9, 50), (5.5e-9, 6), (7e-9, 50)):
        assert np.interp(t, times, levels) == level
    assert lines[2] == "Nbound bound bound_model"
    assert lines[3] == ".model bound_model stepbound unit=1e-12"


@pytest.mark.parametrize("points", [[], [(1e-9, 5e-12)], [(0.0, 5e-12), (0.0, 6e-12)], [(0.0, 0.0)],
                                    [(0.0, 5e-12), (1e-9, np.nan)]])
def test_profile_refuses_bad_points(points):
    with pytest.raises(ValueError):
        stepbound.profile_lines(points)


@pytest.mark.parametrize("fine, coarse", [(0.0, 50e-12), (60e-12, 50e-12)])
def test_control_refuses_a_fine_step_that_is_not_finer(fine, coarse):
    with pytest.raises(ValueError):
        stepbound.deck_lines([(1e-9, 2e-9)], fine, coarse)


def test_the_bound_holds_the_step_in_a_span(tmp_path):
    """A quiet RC deck takes the coarse step outside the span and the fine one inside it."""
    osdi = stepbound.compile_model(tmp_path)
    deck = "\n".join([
        "* step bound", "V1 a 0 0.5", "R1 a b 1k", "C1 b 0 1p",
        *stepbound.deck_lines([(1e-9, 1.5e-9)], 5e-12, 50e-12),
        ".tran 1p 3n 0 50p", ".control", stepbound.control_line(osdi), "run", "wrdata steps.txt v(b)",
        ".endc", ".end", ""])
    (tmp_path / "t.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-500:]
    times = np.loadtxt(tmp_path / "steps.txt")[:, 0]
    steps = np.diff(times)
    inside = (times[1:] > 1.05e-9) & (times[1:] <= 1.5e-9)
    outside = (times[1:] > 2e-9) & (times[1:] < 2.9e-9)
    assert steps[inside].max() <= 5e-12 * (1 + 1e-6)
    assert steps[outside].max() == pytest.approx(50e-12, rel=1e-3)


def test_a_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stepbound, "SOURCE", tmp_path / "none.va")
    with pytest.raises(spice.SimulationError):
        stepbound.compile_model(tmp_path)
