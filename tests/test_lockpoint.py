"""Lock point searches with stand-in frequencies, without ngspice."""

import math
import threading
import time
from pathlib import Path

import pytest

from wtr import decks, lockpoint, spice

# Band table falling from 5.0 GHz at code 0 by 0.2 GHz a code
TABLE = [5.0e9 - 0.2e9 * code for code in range(16)]


def counted(function):
    calls = []

    def wrapper(*arguments):
        calls.append(arguments)
        return function(*arguments)
    return wrapper, calls


# Band search

@pytest.mark.parametrize("f_out, band", [(4.0e9, 5), (4.09e9, 5), (4.11e9, 4), (3.95e9, 5), (5.3e9, 0), (1.0e9, 15)])
def test_band_nearest_to_the_target(f_out, band):
    assert lockpoint.nearest_band(lambda code: TABLE[code], f_out) == band


def test_band_search_takes_few_runs_and_defaults_to_four_gigahertz():
    frequency, calls = counted(lambda code: TABLE[code])
    assert lockpoint.nearest_band(frequency) == 5
    assert len({call[0] for call in calls}) <= 6


def test_band_search_passes_a_missing_frequency_on():
    def missing(code):
        raise spice.SimulationError(f"band {code}: no clk_out edges")

    with pytest.raises(spice.SimulationError):
        lockpoint.nearest_band(missing)


# Control search

def ring(v):
    return 3.0e9 + 2.5e9 * v + 1.0e9 * v * v


LIMITS = (0.14, 0.56)


def test_control_meets_the_target_on_a_curved_line():
    frequency, calls = counted(lambda k, v: ring(v))
    v, f = lockpoint.secant_control(frequency, (0.315, 0.385), LIMITS)
    assert abs(f - 4.0e9) < 2e6
    assert ring(v) == f
    assert v == pytest.approx((-2.5 + math.sqrt(2.5 ** 2 + 4.0)) / 2.0, abs=1e-3)
    assert [call[0] for call in calls] == list(range(len(calls)))


def test_control_for_another_target():
    v, f = lockpoint.secant_control(lambda k, v: ring(v), (0.315, 0.385), LIMITS, f_out=3.8e9)
    assert abs(f - 3.8e9) < 2e6
    assert v < 0.315


@pytest.mark.parametrize("f_out", [6.0e9, 3.0e9])
def test_control_outside_the_window_fails(f_out):
    with pytest.raises(spice.SimulationError, match="no control within 0.1400 .. 0.5600 V"):
        lockpoint.secant_control(lambda k, v: ring(v), (0.315, 0.385), LIMITS, f_out=f_out)


@pytest.mark.parametrize("frequency", [lambda k, v: 4.5e9 - 2.0e9 * v, lambda k, v: 4.0e9 + 1e6,
                                       lambda k, v: math.nan])
def test_control_rejects_a_falling_flat_or_garbled_line(frequency):
    with pytest.raises(spice.SimulationError, match="does not rise"):
        lockpoint.secant_control(frequency, (0.315, 0.385), LIMITS)


def test_control_passes_a_missing_frequency_on():
    def missing(k, v):
        if k == 2:
            raise spice.SimulationError("ctl2: no clk_out edges")
        return ring(v)

    with pytest.raises(spice.SimulationError, match="ctl2"):
        lockpoint.secant_control(missing, (0.315, 0.385), LIMITS)


# Oscillator deck searches with a stand-in deck

class Corner:
    vdd = 0.7
    process = "tt"


@pytest.fixture
def deck(monkeypatch):
    """osc_frequency from TABLE by band and from ring() by control, with the peak count of runs at once."""
    state = {"running": 0, "peak": 0, "folders": []}
    lock = threading.Lock()

    def osc_frequency(corner, folder, band_a, band_b, va, vb, steps=None):
        with lock:
            state.setdefault("steps", set()).add(steps)
            state["running"] += 1
            state["peak"] = max(state["peak"], state["running"])
            state["folders"].append(Path(folder).name)
        time.sleep(0.05)
        with lock:
            state["running"] -= 1
        if band_a == 15:
            raise spice.SimulationError("band 15: no clk_out edges")
        return TABLE[band_a] if va == vb == 0.35 else ring(va)

    monkeypatch.setattr(decks, "osc_frequency", osc_frequency)
    return state


@pytest.mark.parametrize("f_out, band", [(4.0e9, 5), (4.11e9, 4), (5.3e9, 0), (2.45e9, 13)])
def test_band_on_the_deck_and_its_log(deck, capsys, tmp_path, f_out, band):
    assert lockpoint.find_band(Corner, tmp_path, f_out) == (band, TABLE[band])
    log = capsys.readouterr().out
    assert f"# band {band:2d} at mid window: {TABLE[band] / 1e9:.3f} GHz\n" in log
    assert log.count("# band  7 at mid window") == 1
    assert deck["folders"][0] == "band07"
    assert len(deck["folders"]) == len(set(deck["folders"])) <= 6


def test_band_from_a_failed_run_fails(deck, tmp_path):
    with pytest.raises(spice.SimulationError, match="band 15"):
        lockpoint.find_band(Corner, tmp_path, 1.0e9)


def test_control_starts_side_by_side_with_the_same_result(deck, capsys, tmp_path):
    alone = lockpoint.find_control(Corner, tmp_path, 5)
    log = capsys.readouterr().out
    assert deck["peak"] == 1
    deck["peak"] = 0
    assert lockpoint.find_control(Corner, tmp_path, 5, workers=2) == alone
    assert capsys.readouterr().out == log
    assert deck["peak"] == 2
    assert abs(alone[1] - 4.0e9) < 2e6
    assert deck["folders"][:3] == ["ctl0", "ctl1", "ctl2"]


def test_the_deck_starts_at_2p5_ps_at_ff_only():
    assert lockpoint.deck_steps(spice.Corner.named("ff_0v735_m40C")) == (2.5e-12, 1.5e-12)
    assert lockpoint.deck_steps(spice.Corner.named("tt_0v70_25C")) == decks.MAX_STEPS
    assert lockpoint.deck_steps(spice.Corner.named("ss_0v665_125C")) == decks.MAX_STEPS


def test_band_and_control_runs_take_the_corner_steps(deck, tmp_path):
    class Fast(Corner):
        process = "ff"
    lockpoint.find_band(Fast, tmp_path, 4.0e9)
    lockpoint.find_control(Fast, tmp_path, 5)
    assert deck["steps"] == {(2.5e-12, 1.5e-12)}
