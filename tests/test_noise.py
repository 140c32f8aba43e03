"""Known answers for the noise estimates, and missing or garbled inputs that must fail."""

import numpy as np
import pytest

from wtr import noise

T = 250e-12
QMAX = 60e-15
KT4 = 4 * noise.BOLTZMANN * 298.15


# ISF from kicks

def kicked_edges(gamma, charge, qmax=QMAX, count=24, spacing=noise.KICK_SPACING, drift=True):
    """Reference and kicked edges of a ring whose ISF is gamma(phase), kicks spread over the cycle."""
    kicks = noise.kick_times(20 * T + 0.3 * T, T, count, spacing)
    n = np.arange(20 + int(np.ceil((count + 1) * (spacing + 1))) + 4)
    reference = 1e-9 + n * T
    if drift:
        # slow settling common to both runs
        reference = reference + 2e-12 * (1 - np.exp(-reference / 5e-9))
    kicked = reference.copy()
    phases = []
    for t in kicks:
        last = kicked[kicked < t][-1]
        phase = (t - last) / T
        phases.append(phase)
        shift = gamma(phase) * charge / qmax
        kicked[reference > t] -= shift / (2 * np.pi) * T
        # the first edge after a kick is still recovering
        first = np.flatnonzero(reference > t)[0]
        if reference[first] < t + noise.SETTLE_CYCLES * T:
            kicked[first] += 0.3e-12
    return reference, kicked, kicks, np.array(phases)


def test_isf_of_a_known_sinusoid_returns_its_rms_and_dc():
    def gamma(x):
        return 0.1 + 0.6 * np.cos(2 * np.pi * x)
    charge = 0.02 * QMAX
    reference, kicked, kicks, phases = kicked_edges(gamma, charge)
    phase, shifts, scatter = noise.phase_shifts(reference, kicked, kicks)
    np.testing.assert_allclose(phase, phases, atol=1e-4)
    found = noise.isf(shifts, charge, QMAX)
    np.testing.assert_allclose(found, gamma(phases), atol=1e-4)
    rms, dc = noise.isf_rms_dc(phase, found)
    assert rms == pytest.approx(np.sqrt(0.1 ** 2 + 0.6 ** 2 / 2), rel=1e-2)
    assert dc == pytest.approx(0.1, abs=2e-3)
    assert scatter < 1e-18


def test_isf_sign_follows_the_edge():
    # edges that come earlier after a kick are a positive phase shift
    reference, kicked, kicks, phases = kicked_edges(lambda x: 0.5, 0.02 * QMAX)
    _, shifts, _ = noise.phase_shifts(reference, kicked, kicks)
    assert np.all(shifts > 0)
    reference, kicked, kicks, phases = kicked_edges(lambda x: -0.5, 0.02 * QMAX)
    _, shifts, _ = noise.phase_shifts(reference, kicked, kicks)
    assert np.all(shifts < 0)


def test_isf_catches_a_kick_charge_twice_the_stated_one():
    times = noise.kick_times(3e-9, T)
    charge = 1.3e-15
    points = noise.kick_pwl(times, charge)
    noise.check_kicks(points, len(times), charge)
    assert noise.pwl_charge(points) == pytest.approx(len(times) * charge, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.check_kicks(noise.kick_pwl(times, 2 * charge), len(times), charge)
    with pytest.raises(noise.NoiseError):
        noise.check_kicks(points, len(times), 2 * charge)


def test_a_doubled_kick_doubles_the_shift_but_not_the_isf():
    def gamma(x):
        return 0.4 * np.sin(2 * np.pi * x)
    phase1, one, _ = noise.phase_shifts(*kicked_edges(gamma, 0.02 * QMAX)[:3])
    phase2, two, _ = noise.phase_shifts(*kicked_edges(gamma, 0.04 * QMAX)[:3])
    rms1 = noise.isf_rms_dc(phase1, noise.isf(one, 0.02 * QMAX, QMAX))[0]
    rms2 = noise.isf_rms_dc(phase2, noise.isf(two, 0.04 * QMAX, QMAX))[0]
    assert rms2 == pytest.approx(rms1, rel=1e-2)
    assert rms1 == pytest.approx(0.4 / np.sqrt(2), rel=1e-2)
    # the doubled kick divided by the stated charge reads twice the ISF
    wrong = noise.isf_rms_dc(phase2, noise.isf(two, 0.02 * QMAX, QMAX))[0]
    assert wrong == pytest.approx(2 * rms1, rel=1e-2)


def test_phase_shifts_reject_large_kicks_and_missing_edges():
    reference, kicked, kicks, _ = kicked_edges(lambda x: 0.5, 0.02 * QMAX)
    with pytest.raises(ValueError):
        noise.phase_shifts(reference, kicked + 0.3 * T, kicks)
    with pytest.raises(ValueError):
        noise.phase_shifts(reference, kicked, kicks, settle_cycles=noise.KICK_SPACING + 1)
    with pytest.raises(ValueError):
        noise.phase_shifts(reference[:2], kicked[:2], kicks)
    with pytest.raises(ValueError):
        noise.phase_shifts(reference, kicked, [])


def test_kick_pwl_rejects_overlapping_kicks():
    with pytest.raises(ValueError):
        noise.kick_pwl([1e-9, 1.001e-9], 1e-15)
    with pytest.raises(ValueError):
        noise.kick_pwl([], 1e-15)


def test_twin_edges_out_of_step_fail():
    t = np.linspace(0, 5e-9, 20001)
    a = 0.35 + 0.35 * np.sin(2 * np.pi * t / T)
    b = 0.35 + 0.35 * np.sin(2 * np.pi * t / T - np.pi)
    edges = noise.common_edges(t, a, a, 0.35)
    np.testing.assert_allclose(np.diff(edges), T, rtol=1e-4)
    with pytest.raises(noise.NoiseError):
        noise.common_edges(t, a, b, 0.35)


# Phase noise from the ISF and the node noise

def test_white_noise_phase_noise_matches_the_closed_form():
    grid = (np.arange(360) + 0.5) / 360
    gamma = 0.7 * np.cos(2 * np.pi * grid)
    white = 1e-22
    offsets = np.array([1e5, 1e6, 1e7])
    found = noise.ring_phase_noise(offsets, {"a0": gamma / QMAX}, {"a0": np.full(360, white)},
                                   {"a0": np.zeros(360)})
    expected = 10 * np.log10(0.7 ** 2 / 2 * white / (2 * QMAX ** 2 * (2 * np.pi * offsets) ** 2))
    np.testing.assert_allclose(found, expected, atol=1e-6)
    # six like nodes are six times the power
    six = {n: gamma / QMAX for n in noise.RING_NODES}
    found6 = noise.ring_phase_noise(offsets, six, {n: np.full(360, white) for n in six},
                                    {n: np.zeros(360) for n in six})
    np.testing.assert_allclose(found6, expected + 10 * np.log10(6), atol=1e-6)


def test_flicker_upconverts_through_the_isf_dc_alone():
    grid = (np.arange(360) + 0.5) / 360
    flicker = 1e-16
    offsets = np.array([1e4, 1e5])
    no_dc = noise.ring_phase_noise(offsets, {"a0": np.cos(2 * np.pi * grid) / QMAX}, {"a0": np.zeros(360)},
                                   {"a0": np.full(360, flicker)})
    assert np.all(no_dc < -250)
    dc = 0.2
    found = noise.ring_phase_noise(offsets, {"a0": (dc + np.cos(2 * np.pi * grid)) / QMAX}, {"a0": np.zeros(360)},
                                   {"a0": np.full(360, flicker)})
    expected = 10 * np.log10(dc ** 2 * flicker / offsets / (2 * QMAX ** 2 * (2 * np.pi * offsets) ** 2))
    np.testing.assert_allclose(found, expected, atol=1e-6)


def test_phase_noise_rejects_mismatched_nodes():
    grid = np.ones(10)
    with pytest.raises(ValueError):
        noise.ring_phase_noise([1e6], {"a0": grid}, {"a1": grid}, {"a0": grid})
    with pytest.raises(ValueError):
        noise.ring_phase_noise([0.0], {"a0": grid}, {"a0": grid}, {"a0": grid})


def test_split_noise_recovers_white_and_flicker():
    freq = np.logspace(3, 9.6, 27)
    white, flicker = noise.split_noise(freq, 7e-23 + 1e-16 / freq)
    assert white == pytest.approx(7e-23, rel=1e-6)
    assert flicker == pytest.approx(1e-16, rel=1e-6)
    with pytest.raises(ValueError):
        noise.split_noise(freq, 1e-23 * (1 + (freq / 1e8) ** 2))
    with pytest.raises(ValueError):
        noise.split_noise(freq[:3], np.ones(3))
    with pytest.raises(ValueError):
        noise.split_noise(freq, -np.ones(freq.size))


def test_periodic_grid_wraps_around():
    grid, values = noise.periodic_grid([0.1, 0.4, 0.6, 0.9], [1.0, 2.0, 3.0, 4.0], points=4)
    # 0.125 lies between 0.1 and 0.4, 0.875 between 0.6 and 0.9, and 0.0 between 0.9 and 1.1
    assert values[0] == pytest.approx(1 + 0.025 / 0.3)
    _, edge = noise.periodic_grid([0.1, 0.4, 0.6, 0.9], [1.0, 2.0, 3.0, 4.0], points=1000)
    assert edge[0] == pytest.approx(4 - 3 * (0.0005 + 0.1) / 0.2, rel=1e-9)
    with pytest.raises(ValueError):
        noise.periodic_grid([0.1, 0.2], [1.0, 2.0])


# Missing analysis output

def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "noise_00_a0.txt", 2)
    (tmp_path / "short.txt").write_text("1e3\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "short.txt", 2)
    (tmp_path / "nan.txt").write_text("1e3 nan\n1e4 2e-12\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "nan.txt", 2)
    (tmp_path / "good.txt").write_text(" 1.0e+03  4.07e-12 \n 1.0e+04  4.07e-12 \n")
    assert noise.read_columns(tmp_path / "good.txt", 2).shape == (2, 2)


# Pump, R1 and the detector edges

def test_pump_cycle_psd_takes_the_duty_for_white_and_its_square_for_flicker():
    freq = np.logspace(3, 9, 61)
    duty = 100e-12 * noise.F_REF
    white = noise.pump_cycle_psd([1e6], freq, np.full(61, 4e-23), np.zeros(61), duty)
    assert white[0] == pytest.approx(duty * 4e-23, rel=1e-9)
    flicker = noise.pump_cycle_psd([1e4], freq, 4e-23 + 1e-15 / freq, np.zeros(61), duty)
    expected = duty ** 2 * (4e-23 + 1e-19) + duty * (1 - duty) * (4e-23 + 1e-15 / noise.F_REF)
    assert flicker[0] == pytest.approx(expected, rel=1e-3)
    off = noise.pump_cycle_psd([1e6], freq, np.full(61, 4e-23), np.full(61, 1e-27), duty)
    assert off[0] - white[0] == pytest.approx((1 - duty) * 1e-27, rel=1e-6)


def test_pump_cycle_psd_rejects_bad_inputs():
    freq = np.logspace(3, 9, 61)
    on = np.full(61, 4e-23)
    for duty in (0.0, 1.0, -0.1):
        with pytest.raises(ValueError):
            noise.pump_cycle_psd([1e6], freq, on, np.zeros(61), duty)
    with pytest.raises(ValueError):
        noise.pump_cycle_psd([1e6], freq[:60], on, np.zeros(61), 0.025)
    with pytest.raises(ValueError):
        noise.pump_cycle_psd([1e6], np.logspace(3, 8, 61), on, np.zeros(61), 0.025)


def test_thermal_check_takes_4ktr_and_catches_a_factor_of_two():
    psd = np.full(30, KT4 * 4700)
    noise.thermal_check(psd, 4700, 25.0)
    with pytest.raises(noise.NoiseError):
        noise.thermal_check(2 * psd, 4700, 25.0)
    with pytest.raises(noise.NoiseError):
        noise.thermal_check(psd, 4700, 125.0)


def test_edge_phase_psd_matches_the_closed_form():
    stage = {"name": "x", "window": 20e-12, "current": -10e-6, "white": 2e-24, "flicker": 0.0}
    offsets = np.array([1e5, 1e6])
    found = noise.edge_phase_psd(offsets, [stage])
    sigma2 = 2e-24 * 20e-12 / (2 * (10e-6) ** 2)
    expected = (2 * np.pi * noise.F_REF) ** 2 * 2 * sigma2 / noise.F_REF
    np.testing.assert_allclose(found, expected, rtol=1e-12)
    slow = dict(stage, white=0.0, flicker=1e-17)
    found = noise.edge_phase_psd(offsets, [slow])
    np.testing.assert_allclose(found, (2 * np.pi * noise.F_REF) ** 2 * (20e-12 / 10e-6) ** 2 * 1e-17 / offsets)
    with pytest.raises(ValueError):
        noise.edge_phase_psd(offsets, [dict(stage, current=0.0)])


# Netlist scopes

LIBRARY = """
.subckt inner a y vdd vss
Nn y a vss vss nmos_lvt nfin=2 l=21n
Cw y vss 1f
.ends inner
.subckt outer in out vdd vss
Xi1 in mid vdd vss inner
Xi2 mid out vdd vss inner
.ends outer
"""


def test_resolve_maps_ports_to_flat_names():
    library = noise.subcircuits(LIBRARY)
    top = ["Xo sig res vdd 0 outer"]
    cell, ports = noise.resolve("xo.xi2", top, library)
    assert cell == "inner"
    assert ports == {"a": "xo.mid", "y": "res", "vdd": "vdd", "vss": "0"}
    with pytest.raises(noise.NoiseError):
        noise.resolve("xo.xi3", top, library)
    with pytest.raises(noise.NoiseError):
        noise.resolve("xo", ["Xo sig res vdd 0 missing"], library)


def test_expand_renames_nodes_and_elements():
    lines = noise.expand("inner", LIBRARY, lambda node: {"a": "s0_a", "y": "s0_y", "vss": "0"}.get(node, node), "s0")
    assert lines == ["Nn_s0 s0_y s0_a 0 0 nmos_lvt nfin=2 l=21n", "Cw_s0 s0_y 0 1f"]
    with pytest.raises(noise.NoiseError):
        noise.expand("nothing", LIBRARY, str, "s0")


def test_ring_load_takes_the_outbuf_merge():
    load = noise.ring_load()
    assert load.count("\nNm") == 4
    assert " a0 " in load and " b0 " in load


def steps(time, moments):
    """Waveforms that rise through 0.35 V at the given moments."""
    return {node: 0.35 + 0.35 * np.tanh((time - moment) / 5e-12) for node, moment in moments.items()}


@pytest.mark.parametrize("first, second, chosen", [(0.90e-9, 0.95e-9, "xb"), (0.95e-9, 0.90e-9, "xa")])
def test_walk_takes_the_alternative_that_switched_last(first, second, chosen):
    library = noise.subcircuits(".subckt buf a y vdd vss\nNn y a vss vss nmos_lvt nfin=2 l=21n\n.ends buf\n")
    top = ["Xa in ya vdd 0 buf", "Xb in yb vdd 0 buf", "Xe ya ye vdd 0 buf"]
    path = [[("xa", ("y",), 1), ("xb", ("y",), 1)], [("xe", ("y",), 1)]]
    time = np.linspace(0, 2e-9, 4001)
    waves = steps(time, {"in": 0.8e-9, "ya": first, "yb": second, "ye": 1.0e-9})
    found = noise.walk(path, top, library, time, waves, 0.5e-9, 0.7)
    assert [stage["name"] for stage in found] == [f"{chosen}.y", "xe.y"]
    assert found[0]["time"] == pytest.approx(max(first, second), abs=1e-13)
    assert found[0]["slew"] == pytest.approx(0.35 / 5e-12, rel=1e-2)
    assert found[1]["values"]["ya"] == pytest.approx(0.35 + 0.35 * np.tanh((1.0e-9 - first) / 5e-12), abs=1e-6)


def test_walk_fails_when_no_stage_switched():
    library = noise.subcircuits(".subckt buf a y vdd vss\nNn y a vss vss nmos_lvt nfin=2 l=21n\n.ends buf\n")
    top = ["Xa in ya vdd 0 buf", "Xe ya ye vdd 0 buf"]
    path = [[("xa", ("y",), 1)], [("xe", ("y",), 1)]]
    time = np.linspace(0, 2e-9, 4001)
    waves = steps(time, {"in": 0.8e-9, "ya": 0.5e-9, "ye": 1.0e-9})
    with pytest.raises(noise.NoiseError):
        noise.walk(path, top, library, time, waves, 0.6e-9, 0.7)


def test_stage_deck_holds_every_port_and_the_judged_node_through_a_noiseless_resistor():
    stage = {"cell": "inner", "ports": {"a": "xo.mid", "y": "res", "vdd": "vdd", "vss": "0"}, "test": "y",
             "flat": "res", "copies": 2, "values": {"xo.mid": 0.2, "res": 0.35}}
    deck = noise.stage_deck(noise.spice.Corner.named("tt_0v70_25C"), LIBRARY, [stage]).splitlines()
    assert "Vs0_a s0_a 0 0.200000" in deck
    assert "Vh0 s0_hold 0 0.350000" in deck
    assert f"Rh0 s0_hold s0_y {noise.HOLD_OHMS} noisy=0" in deck
    assert "Nn_s0c0 s0_y s0_a 0 0 nmos_lvt nfin=2 l=21n" in deck
    assert "Nn_s0c1 s0_y s0_a 0 0 nmos_lvt nfin=2 l=21n" in deck
    assert any(line.startswith("noise v(s0_y) ii0 ") for line in deck)


# Phase diffusion

def test_phase_diffusion_reads_a_known_random_walk_through_slow_drift():
    rng = np.random.default_rng(3)
    steps = T + rng.normal(0, 0.8e-12, 4000)
    edges = 1e-9 + np.cumsum(steps)
    edges += 1e-12 * (1 - np.exp(-np.arange(4000) / 800))
    found = noise.phase_diffusion(edges)
    for value in found.values():
        assert value == pytest.approx(0.8e-12, rel=0.08)
    doubled = noise.phase_diffusion(1e-9 + np.cumsum(T + rng.normal(0, 1.6e-12, 4000)))
    assert doubled[4] == pytest.approx(1.6e-12, rel=0.08)
    with pytest.raises(ValueError):
        noise.phase_diffusion(edges[:20])


def test_white_pwl_carries_the_stated_variance():
    points = noise.white_pwl(0.0, 1e-7, 1e-4, 2.5e-12, 7)
    samples = np.array(points)[2:, 1]
    assert np.std(samples) == pytest.approx(1e-4, rel=0.02)
    assert points == noise.white_pwl(0.0, 1e-7, 1e-4, 2.5e-12, 7)
