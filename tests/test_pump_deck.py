"""Pump deck of the pump-node and bias strikes: its netlist, pulses, sources and plan"""

import numpy as np
import pytest

from wtr import loopblocks, pfdstrike, pumpstrike, spice, staticphase as sp

PFD = """
.subckt pfd refp refn divp divn en up_bp dn_n up_p up_n dn_p vdd vss
Xfu vdd vdd refp refn rp rn up_p up_n vdd vss hdff
Xub1 up_p up_n up_bp up_bn vdd vss hinv
Xub2 up_p up_n up_bp up_bn vdd vss hinv
Xdb0 dq_p dq_n dqb_p dqb_n vdd vss hinv
Xdb1 dqb_p dqb_n dn_p dn_n vdd vss hinv
.ends pfd
"""

DETECTOR = {"up_delay_s": 97e-12, "on_up_s": 84e-12, "dn_delay_s": 116e-12, "on_dn_s": 75e-12}


def pulse(t, start, end, low, high, active_low):
    """A pulse with 10 ps ramps between low and high, crossing the middle at start and end."""
    idle, on = (high, low) if active_low else (low, high)
    ramp = np.clip((t - start) / 10e-12 + 0.5, 0, 1) - np.clip((t - end) / 10e-12 + 0.5, 0, 1)
    return idle + (on - idle) * ramp


# Netlist

def test_output_stage_takes_the_pfds_drivers_unchanged():
    print("the PFD's output stage from a made-up PFD and from spice/pfd.sp")
    stage = pumpstrike.output_stage(PFD).splitlines()
    assert stage[0] == ".subckt pfd_stage " + " ".join(pumpstrike.STAGE_PORTS)
    assert stage[1:-1] == ["xub1 up_p up_n up_bp up_bn vdd vss hinv", "xub2 up_p up_n up_bp up_bn vdd vss hinv",
                           "xdb0 dq_p dq_n dqb_p dqb_n vdd vss hinv", "xdb1 dqb_p dqb_n dn_p dn_n vdd vss hinv"]
    project = pumpstrike.output_stage((spice.ROOT / "spice" / "pfd.sp").read_text()).splitlines()
    assert len(project) == 2 + 9
    assert sum(line.startswith("xub") for line in project) == 4


@pytest.mark.parametrize("change", [
    ("Xdb0 dq_p dq_n dqb_p dqb_n vdd vss hinv\n", ""),
    ("Xub1 up_p up_n up_bp up_bn vdd vss hinv\nXub2 up_p up_n up_bp up_bn vdd vss hinv\n", ""),
    ("Xub2 up_p up_n up_bp up_bn vdd vss hinv", "Xub2 up_p up_n ab_p up_bp up_bn vdd vss hnand2"),
    ("Xdb0 dq_p dq_n dqb_p dqb_n", "Xdb0 rp rn dqb_p dqb_n"),
    (".subckt pfd ", ".subckt pfd2 "),
])
def test_output_stage_refuses_a_stage_it_cannot_lift(change):
    print(f"a PFD with {change[0].split()[0]} changed")
    with pytest.raises(ValueError):
        pumpstrike.output_stage(PFD.replace(*change))


def test_plan_holds_the_static_phase_decks_pump_and_bias_strikes():
    print("planning the pump-node and bias strikes")
    cells = pumpstrike.netlist()
    runs = pumpstrike.plan(cells)
    listed = [strike for run in runs for strike in run.strikes]
    static = [strike for run in pfdstrike.plan(sp.netlist(), pumpstrike.MOST, pumpstrike.SLOW_MOST)
              for strike in run.strikes if strike.group != "pfd"]
    assert listed == static
    assert {strike.group for strike in listed} == {"pump", "bias"}
    assert "xpfd" not in cells.lower() and ".subckt pfd_stage" in cells


# Pulses

def test_target_gives_each_pulse_edge_from_the_reference_edge():
    edges = pumpstrike.target(DETECTOR)
    assert edges == pytest.approx([97e-12, 181e-12, 116e-12, 191e-12])


@pytest.mark.parametrize("change", [{"on_up_s": None}, {"dn_delay_s": float("nan")}, {"on_dn_s": -5e-12}])
def test_target_refuses_a_missing_or_garbled_pulse(change):
    detector = dict(DETECTOR) | change
    if change.get("on_up_s", 0) is None:
        del detector["on_up_s"]
    with pytest.raises(ValueError):
        pumpstrike.target(detector)


def test_pulse_times_of_a_low_and_a_high_pulse():
    t = np.linspace(0, 1e-9, 2001)
    low = pulse(t, 200e-12, 284e-12, 0.15, 0.7, active_low=True)
    assert loopblocks.pulse_times(t, low, 0, 1e-9, high=False) == pytest.approx((200e-12, 284e-12), abs=0.5e-12)
    with pytest.raises(ValueError):
        loopblocks.pulse_times(t, low, 0, 1e-9, high=True)
    with pytest.raises(ValueError):
        loopblocks.pulse_times(t, np.full_like(t, 0.7), 0, 1e-9, high=False)


def test_pulse_edges_read_each_cycle_and_refuse_a_swapped_or_missing_pulse():
    print("pulse edges of two made-up cycles")
    t = np.linspace(0, 8e-9, 32001)
    refs = np.array([1e-9, 5e-9])
    up = sum(pulse(t, ref + 97e-12, ref + 181e-12, 0.15, 0.7, active_low=True) - 0.7 for ref in refs) + 0.7
    dn = sum(pulse(t, ref + 116e-12, ref + 191e-12, 0.0, 0.55, active_low=False) for ref in refs)
    edges = pumpstrike.pulse_edges(t, up, dn, refs)
    assert edges.shape == (2, 4)
    assert edges == pytest.approx(np.tile([97e-12, 181e-12, 116e-12, 191e-12], (2, 1)), abs=0.5e-12)
    with pytest.raises(ValueError):
        pumpstrike.pulse_edges(t, dn, up, refs)
    with pytest.raises(ValueError):
        pumpstrike.pulse_edges(t, up, dn, [1e-9, 5e-9, 7e-9])
    with pytest.raises(ValueError):
        pumpstrike.pulse_edges(t[:-1], up, dn, refs)


def test_next_drive_moves_each_source_edge_by_its_error():
    drive = np.array([60e-12, 150e-12, 70e-12, 150e-12])
    measured = np.array([95e-12, 182e-12, 118e-12, 190e-12])
    wanted = pumpstrike.target(DETECTOR)
    assert pumpstrike.next_drive(drive, measured, wanted) == pytest.approx([62e-12, 149e-12, 68e-12, 151e-12])
    with pytest.raises(ValueError):
        pumpstrike.next_drive(drive[:3], measured[:3], wanted[:3])
    with pytest.raises(ValueError):
        pumpstrike.next_drive(drive, np.append(measured[:3], np.nan), wanted)


@pytest.mark.parametrize("idle_high", [True, False])
def test_source_leaves_and_returns_across_the_middle_at_each_edge(idle_high):
    points = np.array(pumpstrike.pulse_pwl([1e-9, 5e-9], 60e-12, 150e-12, idle_high, high=0.7).split(), dtype=float)
    t, v = points[0::2], points[1::2]
    assert v[0] == (0.7 if idle_high else 0.0)
    leaves = loopblocks.measure.crossings(t, v, 0.35, rising=not idle_high)
    returns = loopblocks.measure.crossings(t, v, 0.35, rising=idle_high)
    assert leaves == pytest.approx([1.06e-9, 5.06e-9]) and returns == pytest.approx([1.15e-9, 5.15e-9])
    with pytest.raises(ValueError):
        pumpstrike.pulse_pwl([1e-9], 60e-12, 80e-12, idle_high)


def test_clear_source_falls_at_the_start_and_rises_at_the_end():
    lines = pumpstrike.clear_source("up", [1e-9, 5e-9], 97e-12, 181e-12)
    assert lines[1] == "Rclr_up clr_up_src clr_up 50"
    points = np.array(lines[0].split("pwl(")[1].rstrip(")").replace("{vdd}", "0.7").split(), dtype=float)
    t, v = points[0::2], points[1::2]
    assert v[0] == 0.7
    assert loopblocks.measure.crossings(t, v, 0.35, rising=False) == pytest.approx([1.097e-9, 5.097e-9])
    assert loopblocks.measure.crossings(t, v, 0.35, rising=True) == pytest.approx([1.181e-9, 5.181e-9])


# Deck

def test_struck_deck_holds_the_strikes_at_the_static_phase_decks_times(monkeypatch):
    print("a struck pump deck at tt")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    corner = spice.Corner.named("tt_0v70_25C")
    cells = pumpstrike.netlist()
    run = pumpstrike.plan(cells)[0]
    drive = pumpstrike.target(DETECTOR) - 30e-12
    text = pumpstrike.struck_deck(corner, cells, 4, drive, 4e-12, run, 6e-12)
    times, _, _, _ = pfdstrike.layout(4e-12, run)
    sources = [line for line in text.splitlines() if line.startswith("Istrike")]
    assert len(sources) == len(run.strikes)
    assert [float(line.split()[5]) for line in sources] == pytest.approx(times, rel=1e-6)
    assert "Xstage up_p up_n dq_p dq_n up_bp up_bn dn_p dn_n vdd 0 pfd_stage" in text
    assert "refbuf" not in text
    assert not any(line.split()[-1] in ("hdff", "pfd") for line in text.splitlines() if line.startswith("X"))
    assert "Xq_up set set vdd vdd clr_up clr_up up_p up_n vdd 0 hdff_aoi" in text
    assert "Rset set 0 1000" in text
    with pytest.raises(ValueError):
        pumpstrike.deck(corner, cells, 4, drive[:3], [1e-9], 2e-9, 6e-12)


# Calibration

def fake_runs(monkeypatch, lags, jitter=0.0):
    """Runs of the pump deck that give each pulse edge `lags` after its source edge, plus `jitter`
    times the run count; returns the list of source edges each run had."""
    runs = []
    corner = spice.Corner.named("tt_0v70_25C")

    def run_stepped(make_deck, steps, folder, name, timeout):
        text = make_deck(6e-12)
        drive = []
        for source in ("Vclr_up", "Vclr_dn"):
            line = next(line for line in text.splitlines() if line.startswith(source))
            points = np.array(line.split("pwl(")[1].rstrip(")").replace("{vdd}", "0.7").split(), dtype=float)
            t, v = points[0::2], points[1::2]
            drive += [loopblocks.measure.crossings(t, v, 0.35, rising=False)[0],
                      loopblocks.measure.crossings(t, v, 0.35, rising=True)[0]]
        runs.append(np.array(drive))
        return ""

    def read_run(path):
        refs, _ = sp.schedule(4e-12, pfdstrike.CLEAN_CYCLES)
        edges = runs[-1] - refs[0] + np.asarray(lags) + jitter * len(runs)
        t = np.linspace(0, refs[-1] + sp.T_REF / 2, 200001)
        up = sum(pulse(t, ref + edges[0], ref + edges[1], 0.17, 0.72, True) - 0.72 for ref in refs) + 0.72
        dn = sum(pulse(t, ref + edges[2], ref + edges[3], 0.0, 0.56, False) for ref in refs)
        return t, {"up_bp": up, "dn_n": dn}

    monkeypatch.setattr(spice, "run_stepped", run_stepped)
    monkeypatch.setattr(pumpstrike, "read_run", read_run)
    return corner, runs


def test_calibration_moves_the_sources_onto_the_detectors_pulses(monkeypatch, tmp_path):
    print("calibration against made-up lags of the flip-flop and output stage")
    corner, runs = fake_runs(monkeypatch, [34e-12, 31e-12, 47e-12, 52e-12])
    wanted = pumpstrike.target(DETECTOR)
    drive, measured = pumpstrike.calibrate(corner, tmp_path, "", 4, 4e-12, wanted, None)
    assert measured == pytest.approx(wanted, abs=pumpstrike.TOLERANCE)
    assert drive == pytest.approx(wanted - [34e-12, 31e-12, 47e-12, 52e-12], abs=pumpstrike.TOLERANCE)
    assert len(runs) == 2


def test_calibration_that_cannot_settle_fails(monkeypatch, tmp_path):
    corner, runs = fake_runs(monkeypatch, [34e-12, 31e-12, 47e-12, 52e-12], jitter=2e-12)
    with pytest.raises(spice.SimulationError):
        pumpstrike.calibrate(corner, tmp_path, "", 4, 4e-12, pumpstrike.target(DETECTOR), None)
    assert len(runs) == pumpstrike.CALIBRATIONS
