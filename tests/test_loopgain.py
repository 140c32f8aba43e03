"""Loop gain bench: known answers from the typical parameters, and inputs that must fail."""

import copy
import importlib.util
import json
from pathlib import Path

import pytest

from model import linear
from wtr import spice
from wtr.icptab import ICPTAB, ICPTAB_UPPER

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loopgain_bench", ROOT / "benches" / "loopgain.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TYPICAL = json.loads((ROOT / "tests" / "cases" / "typical_tt.json").read_text())
TT = TYPICAL["osc"]["temps_c"].index(25.0)
BAND = 2


def measured(params=TYPICAL, band=BAND):
    """What the bench's runs would give at tt, taken from the typical parameter file."""
    osc = params["osc"]
    return {"f_mid": list(osc["f_mid_hz"][TT]), "band": band,
            "sweep": {"up": list(osc["f_hz"][TT][band]), "share_a": osc["share_a"]},
            "c_ctrl": osc["c_ctrl_f"], "pump": copy.deepcopy(params["pump"]), "vmid_v": params["window"]["vmid_v"]}


def section(data, loop_filter=None):
    corner = spice.Corner.named("tt_0v70_25C")
    return bench.loop_section(corner, TYPICAL["window"]["preset_v"], data["f_mid"], data["band"], data["sweep"],
                              data["c_ctrl"], data["pump"], loop_filter or dict(TYPICAL["filter"]), data["vmid_v"])


def test_the_lock_band_alone_gives_the_model_benchs_loop_at_n16():
    expected = linear.loop_at(TYPICAL, 16)
    row = bench.analyse(section(measured()), BAND)
    print(f"bench {row['pm_deg']:.3f} deg, {row['bw_hz'] / 1e6:.3f} MHz; "
          f"model bench {expected['pm_deg']:.3f} deg, {expected['bw_hz'] / 1e6:.3f} MHz")
    assert expected["band"] == BAND
    for key in ("vctrl_v", "icp_a", "crossover_hz", "pm_deg", "bw_hz"):
        assert row[key] == pytest.approx(expected[key], rel=1e-9), key
    assert row["kvco_a_hz_per_v"] + row["kvco_b_hz_per_v"] == pytest.approx(
        expected["kvco_a_hz_per_v"] + expected["kvco_b_hz_per_v"], rel=1e-9)


def test_the_planted_c2_fails_the_row_and_the_drawn_one_holds():
    drawn = bench.analyse(section(measured()), BAND)
    planted = bench.analyse(section(measured(), dict(TYPICAL["filter"], c2_f=5e-12)), BAND)
    print(f"C2 1 pF: {drawn['pm_deg']:.1f} deg; 5 pF: {planted['pm_deg']:.1f} deg")
    assert drawn["pm_deg"] == pytest.approx(61.8, abs=0.1)
    assert planted["pm_deg"] == pytest.approx(36.3, abs=0.1)


def test_twice_the_pump_current_raises_the_crossover():
    data = measured()
    data["pump"]["i_up_a"] = [2 * i for i in data["pump"]["i_up_a"]]
    data["pump"]["i_dn_a"] = [2 * i for i in data["pump"]["i_dn_a"]]
    once = bench.analyse(section(measured()), BAND)
    twice = bench.analyse(section(data), BAND)
    assert twice["icp_a"] == pytest.approx(2 * once["icp_a"], rel=1e-12)
    assert twice["crossover_hz"] > 1.5 * once["crossover_hz"]


@pytest.mark.parametrize("garble", ["short f_mid", "short row", "no share", "share of one"])
def test_garbled_measurements_fail(garble):
    data = measured()
    if garble == "short f_mid":
        data["f_mid"] = data["f_mid"][:15]
    elif garble == "short row":
        data["sweep"]["up"] = data["sweep"]["up"][:-1]
    elif garble == "no share":
        del data["sweep"]["share_a"]
    else:
        data["sweep"]["share_a"] = 1.0
    with pytest.raises(ValueError):
        section(data)


def test_a_band_that_the_analysis_does_not_take_fails():
    # band 3 swept as if it were the lock band: the analysis takes band 2 for N = 16
    data = measured(band=3)
    with pytest.raises(ValueError):
        bench.analyse(section(data), 3)


def test_a_band_that_misses_the_target_fails():
    data = measured()
    data["sweep"]["up"] = [0.5 * f for f in data["sweep"]["up"]]
    with pytest.raises(ValueError):
        bench.analyse(section(data), BAND)


def test_measure_sweeps_the_nearest_band_and_runs_the_pump_at_its_code(monkeypatch, tmp_path):
    f_mid = [5.0e9 * 0.91 ** code for code in range(16)]
    calls = {}
    monkeypatch.setattr(bench.loopblocks, "levels", lambda corner, folder: {"preset_v": 0.35, "vmid_v": 0.3815})
    monkeypatch.setattr(bench.osctable, "mid_frequencies", lambda corner, folder, temp, preset: f_mid)
    monkeypatch.setattr(bench.osctable, "control_load", lambda corner, folder, preset: 18e-15)

    def sweep(corner, folder, code, temp, anchor, split, single):
        calls["sweep"] = (code, anchor, split, single)
        return {"up": [], "share_a": 0.5}

    def pump(corner, folder, codes, v_out):
        calls["pump"] = (codes, v_out)
        return {}
    monkeypatch.setattr(bench.osctable, "sweep", sweep)
    monkeypatch.setattr(bench, "pump_section", pump)
    corner = spice.Corner.named("tt_0v70_25C")
    preset, data, loop_filter = bench.measure(corner, tmp_path)
    assert data["band"] == 2 and preset == 0.35
    assert calls["sweep"] == (2, (0.35, f_mid[2]), False, True)
    assert calls["pump"] == ([ICPTAB[2], ICPTAB_UPPER[2]], 0.35)
    assert data["vmid_v"] == 0.3815
    assert (loop_filter["r1_ohm"], loop_filter["c1_f"], loop_filter["c2_f"]) == (4.7e3, 30e-12, 1e-12)


def run_main(monkeypatch, capsys, tmp_path, outcome):
    monkeypatch.setattr(bench.spice, "give_way", lambda: 0)
    monkeypatch.setattr(bench.spice, "workdir", lambda name: tmp_path)
    monkeypatch.setattr(bench, "measure", outcome)
    code = bench.main()
    return code, capsys.readouterr()


def test_main_prints_the_figures(monkeypatch, capsys, tmp_path):
    data = measured()
    code, out = run_main(monkeypatch, capsys, tmp_path,
                         lambda corner, folder: (TYPICAL["window"]["preset_v"], data, dict(TYPICAL["filter"])))
    print(out.out)
    assert code == 0
    assert "pm_deg = 61.8" in out.out and "band = 2" in out.out and "cpu_min = " in out.out


def test_a_failed_simulation_leaves_no_figure(monkeypatch, capsys, tmp_path):
    def failed(corner, folder):
        raise spice.SimulationError("Timestep too small")
    code, out = run_main(monkeypatch, capsys, tmp_path, failed)
    assert code == 1
    assert "pm_deg" not in out.out and "Timestep too small" in out.err


def test_a_missing_measurement_leaves_no_figure(monkeypatch, capsys, tmp_path):
    data = measured()
    del data["sweep"]["share_a"]
    code, out = run_main(monkeypatch, capsys, tmp_path,
                         lambda corner, folder: (TYPICAL["window"]["preset_v"], data, dict(TYPICAL["filter"])))
    assert code == 1
    assert "pm_deg" not in out.out
