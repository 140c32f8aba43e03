"""Noise estimates for the jitter budget."""

import re
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from . import decks, spice
from . import measure as waveform

BOLTZMANN = 1.380649e-23
F_REF = 250e6
OFFSETS = np.geomspace(1e4, 125e6, 30)
NOTE = "BSIM-CMG default flicker: the kit's models carry no noise parameters"
REF_FLOOR_DBC_HZ = -150.0

# Ring nodes; ring B runs in phase with ring A, so each B node takes its twin's ISF
RING_NODES = ("a0", "a1", "a2", "b0", "b1", "b2")
TWIN_OF = {"a0": "a0", "a1": "a1", "a2": "a2", "b0": "a0", "b1": "a1", "b2": "a2"}
KICK_CLASSES = ("a0", "a1", "a2")

# Kicks: 2 % of the node's charge swing, 2 ps wide, two cycles apart at spread phases
KICKS = 24
KICK_SHARE = 0.02
KICK_WIDTH = 2e-12
KICK_SPACING = 2
LEAD_IN = 3e-9
SETTLE_CYCLES = 0.9
RING_STEP = 1.25e-12

# Direct check: seeded white current samples into one node
DIFFUSION_SIGMA = 100e-6
DIFFUSION_STEP = 2.5e-12
DIFFUSION_CYCLES = 400
DIFFUSION_SEED = 7

# Bias points of the cycle and the .noise sweep that separates flicker from thermal noise
BIAS_POINTS = 12
SWEEP = "dec 4 1k 4g"
PUMP_SWEEP = "dec 10 1k 1g"
HOLD_OHMS = 1.0
C_FREQUENCY = 1e9

# The ring's supplies, controls and bits; controls held through 100 Ohm and 1 pF
RING_BENCH = """
Vdd vdd 0 {{vdd}}
Vdd_bench vdd_bench 0 {{vdd}}
Vca sa 0 {vctrl:.6f}
Rca sa vctrl_a 100
Cca vctrl_a 0 1p
Vcb sb 0 {vctrl:.6f}
Rcb sb vctrl_b 100
Ccb vctrl_b 0 1p
{bits}
Xvco vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3
+ en a0 a1 a2 b0 b1 b2 vdd 0 vco
"""


class NoiseError(spice.SimulationError):
    pass


def say(text):
    print(f"# noise: {text}", flush=True)


# Kick sources

def kick_pwl(times, charge, width=KICK_WIDTH):
    """PWL points of triangular current kicks of the given charge centred at each time."""
    times = np.sort(np.asarray(times, dtype=float))
    if times.size == 0 or np.any(np.diff(times) <= width):
        raise ValueError("kick times must be given and spaced wider than a kick")
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t - width / 2, 0.0), (t, peak), (t + width / 2, 0.0)]
    return points


def pwl_charge(points):
    """Charge of a PWL current (trapezoid)."""
    t, i = np.array(points, dtype=float).T
    return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))


def check_kicks(points, count, charge):
    """Raise unless the PWL source carries count kicks of exactly the charge the ISF divides by."""
    carried = pwl_charge(points)
    if abs(carried - count * charge) > 1e-6 * count * charge:
        raise NoiseError(f"the kick source carries {carried / count:.4g} C a kick, not {charge:.4g} C")


# Phase shifts and the ISF

def common_edges(t, first, second, level):
    """Rising crossings of two twin nodes, averaged edge by edge: the merged clock's edges."""
    one, two = waveform.crossings(t, first, level), waveform.crossings(t, second, level)
    count = min(one.size, two.size)
    if count < 4 or np.max(np.abs(one[:count] - two[:count])) > 0.25 * np.median(np.diff(one)):
        raise NoiseError("the twin rings do not run in step")
    return (one[:count] + two[:count]) / 2


def phase_shifts(reference, kicked, kicks, settle_cycles=SETTLE_CYCLES):
    """(phase of each kick in cycles after a rising edge, phase shift in rad, worst scatter in s).

    The kicked run's edges less the reference run's edges step at each kick; the step is the mean
    over the edges that come settle_cycles or more after it and before the next kick. The reference
    run carries the same breakpoints with no charge, so slow settling of the ring cancels.
    """
    reference = waveform._edges(reference, "reference", 4)
    kicked = waveform._edges(kicked, "kicked", 4)
    kicks = waveform._edges(kicks, "kicks", 1)
    count = min(reference.size, kicked.size)
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    delay = kicked - reference
    if np.max(np.abs(delay)) > 0.25 * period:
        raise ValueError("the kicks moved the phase by more than a quarter cycle: not small")
    # Group and phase by the kicked run's own edges, which the earlier kicks have moved
    bounds = np.concatenate([kicks[1:] - KICK_WIDTH, [kicked[-1] + period]])
    levels = [0.0]
    scatter = 0.0
    before = kicked < kicks[0]
    if np.any(before):
        scatter = float(np.max(np.abs(delay[before])))
    for j in range(kicks.size):
        settled = (kicked >= kicks[j] + settle_cycles * period) & (kicked < bounds[j])
        if not np.any(settled):
            raise ValueError(f"kick {j} has no settled edge before the next kick")
        levels.append(float(np.mean(delay[settled])))
        scatter = max(scatter, float(np.ptp(delay[settled])))
    shifts = -2 * np.pi * np.diff(levels) / period
    last = np.searchsorted(kicked, kicks) - 1
    if np.any(last < 0):
        raise ValueError("a kick comes before the first edge")
    phase = ((kicks - kicked[last]) / period) % 1.0
    return phase, shifts, scatter


def isf(shifts, charge, qmax):
    """Gamma = dphi qmax / dq at each kick."""
    if not charge > 0 or not qmax > 0:
        raise ValueError("kick charge and qmax must be positive")
    return np.asarray(shifts, dtype=float) * qmax / charge


def isf_rms_dc(phase, gamma):
    """(rms, dc) of a periodic ISF sampled at phases in [0, 1), by periodic trapezoid."""
    values = periodic_grid(phase, gamma)[1]
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def periodic_grid(phase, values, points=360):
    """Values interpolated on an even grid over one cycle, periodically."""
    phase = np.asarray(phase, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phase.size < 4 or phase.size != values.size or not np.all(np.isfinite(values)):
        raise ValueError("a periodic function needs at least four finite samples")
    order = np.argsort(phase)
    grid = (np.arange(points) + 0.5) / points
    return grid, np.interp(grid, phase[order], values[order], period=1.0)


# Node noise spectra

def split_noise(freq, psd):
    """(white, flicker coefficient) of S(f) = white + flicker / f by least squares on relative error."""
    freq, psd = np.asarray(freq, dtype=float), np.asarray(psd, dtype=float)
    if freq.size < 4 or freq.size != psd.size or not np.all(psd > 0):
        raise ValueError("a noise spectrum needs at least four positive points")
    rows = np.column_stack([np.ones_like(freq), 1 / freq]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(freq), rcond=None)
    fitted = white + flicker / freq
    if np.max(np.abs(fitted / psd - 1)) > 0.3:
        raise ValueError("the spectrum is not white plus 1/f within 30 %")
    return max(white, 0.0), max(flicker, 0.0)


def ring_phase_noise(offsets, sensitivity, white, flicker):
    """SSB phase noise L(f) in dBc/Hz from each node's ISF and noise at bias points of the cycle.

    Per node, with h = Gamma / qmax = dphi / dq sampled over the cycle and the noise current
    S = white + flicker / f at the same phases (Hajimiri and Lee, cyclostationary form):
    L(f) = [mean(h^2 white) + mean(h sqrt(flicker))^2 / f] / (2 (2 pi f)^2), summed over nodes.
    The arguments are dicts by node of arrays over one cycle on a common even grid.
    """
    offsets = waveform._array(offsets, "offsets")
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    if not sensitivity or set(sensitivity) != set(white) or set(white) != set(flicker):
        raise ValueError("sensitivity, white and flicker must cover the same nodes")
    thermal = sum(np.mean(sensitivity[n] ** 2 * white[n]) for n in sensitivity)
    upconverted = sum(np.mean(sensitivity[n] * np.sqrt(flicker[n])) ** 2 for n in sensitivity)
    ssb = (thermal + upconverted / offsets) / (2 * (2 * np.pi * offsets) ** 2)
    return 10 * np.log10(ssb)


# Ring decks

def ring_load():
    """The outbuf's devices that a0 and b0 drive (its twin merge), as the ring's load."""
    text = (spice.ROOT / "spice" / "outbuf.sp").read_text()
    lines = [line.split("$")[0].strip() for line in text.splitlines()
             if re.match(r"N\S+\s+\S+\s+(a0|b0)\s", line)]
    if len(lines) != 4:
        raise NoiseError(f"expected four merge devices on a0 and b0 in outbuf.sp, found {len(lines)}")
    lines = [re.sub(r"\bvss\b", "0", line) for line in lines]
    return "\n".join(["* the outbuf's twin merge as the ring's load", *lines,
                      "Nload_p mb m vdd vdd pmos_lvt nfin=6 l=21n", "Nload_n mb m 0 0 nmos_lvt nfin=6 l=21n",
                      "Cw_m m 0 {cwire}", "Cw_mb mb 0 {cwire}"])


def ring_deck(corner, band, vctrl, stop, data, kick_node=None, kick_points=None):
    """The running twin ring with its load; an optional PWL kick into one node."""
    lines = ["* ring noise: twin ring at fixed controls",
             spice.header(corner), decks.netlist("vco"), decks.DRIVER,
             RING_BENCH.format(vctrl=vctrl, bits="\n".join([decks.bits("ba", band, 4, "band_a"),
                                                             decks.bits("bb", band, 4, "band_b")])),
             "Ven en_src 0 pwl(0 0 100p 0 130p {vdd})",
             "Xen en_src en_mid vdd_bench 0 benchdrv",
             "Xen2 en_mid en vdd_bench 0 benchdrv",
             ring_load()]
    if kick_node:
        pairs = [f"{t:.6e} {i:.6e}" for t, i in kick_points]
        lines.append(f"Ikick 0 {kick_node} pwl(")
        lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
        lines.append("+ )")
    lines += [".options method=trap reltol=1e-4 abstol=1e-10 vntol=1e-6 rshunt=1e9",
              f".tran {RING_STEP:.3e} {stop:.6e} 0 {RING_STEP:.3e}",
              ".control", "run", f"wrdata {data} " + " ".join(f"v({n})" for n in RING_NODES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def ring_probe(corner, folder, band, vctrl):
    """Period, swing and the node voltages over one cycle from a rising a0 edge, after the start-up cycles."""
    spice.run(ring_deck(corner, band, vctrl, LEAD_IN + 1.5e-9, "probe.txt"), folder, "probe")
    t, waves = spice.read_wrdata(folder / "probe.txt", list(RING_NODES))
    edges = waveform.crossings(t, waves["a0"], corner.vdd / 2)
    edges = edges[edges > LEAD_IN - 0.8e-9]
    if edges.size < 3:
        raise NoiseError(f"{folder}: the ring gave {edges.size} edges after its lead-in")
    period = float(np.median(np.diff(edges)))
    start = edges[-2]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {n: np.interp(start + phases * period, t, waves[n]) for n in RING_NODES}
    late = t > start - period
    swing = {n: float(np.ptp(waves[n][late])) for n in RING_NODES}
    return period, phases, bias, swing


def sources_deck(corner, band, vctrl, bias):
    """Every ring node held through 1 Ohm (noiseless) at each bias point: .noise and C of each node."""
    lines = ["* ring noise: ring nodes frozen at bias points of the cycle",
             spice.header(corner), decks.netlist("vco"), decks.DRIVER,
             RING_BENCH.format(vctrl=vctrl, bits="\n".join([decks.bits("ba", band, 4, "band_a"),
                                                             decks.bits("bb", band, 4, "band_b")])),
             "Ren en vdd_bench 1k", ring_load()]
    for n in RING_NODES:
        lines += [f"Vh_{n} h_{n} 0 {bias[n][0]:.6f}",
                  f"Rh_{n} h_{n} {n} {HOLD_OHMS} noisy=0",
                  f"Ii_{n} 0 {n} dc 0 ac 0"]
    lines += [".options rshunt=1e9", ".control"]
    count = len(bias[RING_NODES[0]])
    for k in range(count):
        lines += [f"alter vh_{n} dc = {bias[n][k]:.6f}" for n in RING_NODES]
        for n in RING_NODES:
            lines += [f"alter ii_{n} acmag = 1",
                      f"noise v({n}) ii_{n} {SWEEP}",
                      "setplot previous",
                      f"wrdata noise_{k:02d}_{n}.txt inoise_spectrum",
                      f"ac lin 1 {C_FREQUENCY:g} {C_FREQUENCY:g}",
                      f"wrdata ac_{k:02d}_{n}.txt v({n})",
                      f"alter ii_{n} acmag = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ring_sources(corner, folder, band, vctrl, bias):
    """(white, flicker, capacitance) by node, each an array over the bias points."""
    spice.run(sources_deck(corner, band, vctrl, bias), folder, "sources")
    count = len(bias[RING_NODES[0]])
    white = {n: np.zeros(count) for n in RING_NODES}
    flicker = {n: np.zeros(count) for n in RING_NODES}
    capacitance = {n: np.zeros(count) for n in RING_NODES}
    for k in range(count):
        for n in RING_NODES:
            spectrum = read_columns(folder / f"noise_{k:02d}_{n}.txt", 2)
            white[n][k], flicker[n][k] = split_noise(spectrum[:, 0], spectrum[:, 1] ** 2)
            ac = read_columns(folder / f"ac_{k:02d}_{n}.txt", 3)[0]
            admittance = 1 / complex(ac[1], ac[2])
            capacitance[n][k] = admittance.imag / (2 * np.pi * ac[0])
    return white, flicker, capacitance


def read_columns(path, columns):
    """A wrdata file as an array of rows; NoiseError when missing or short."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"no output {path}: the analysis did not run")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 1 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data


def kick_times(start, period, count=KICKS, spacing=KICK_SPACING):
    """Kick centres that step through the cycle by 1/count, spacing cycles apart."""
    return start + np.arange(count) * (spacing + 1 / count) * period


def ring_kick(corner, folder, band, vctrl, node, charge, times, stop):
    """Merged-clock edges of one transient with kicks of `charge` into `node` (zero: the reference)."""
    # The reference run keeps the kicks' breakpoints with no charge, so both runs step alike
    points = kick_pwl(times, charge if charge > 0 else 1e-18)
    if charge > 0:
        check_kicks(points, len(times), charge)
    else:
        points = [(t, 0.0) for t, _ in points]
    spice.run(ring_deck(corner, band, vctrl, stop, "kick.txt", node, points), folder, "kick")
    t, waves = spice.read_wrdata(folder / "kick.txt", list(RING_NODES))
    return common_edges(t, waves["a0"], waves["b0"], corner.vdd / 2)


def ring_noise(corner, folder, band, vctrl, workers=1):
    """Free-running SSB phase noise of the twin ring at a band and control, with its ingredients."""
    folder = Path(folder)
    period, phases, bias, swing = ring_probe(corner, folder / "probe", band, vctrl)
    say(f"ring runs at {1e-9 / period:.4f} GHz, swing {min(swing.values()):.3f} V")

    # Sources at the bias points
    white, flicker, capacitance = ring_sources(corner, folder / "sources", band, vctrl, bias)
    qmax = {n: float(np.mean(capacitance[n])) * swing[n] for n in RING_NODES}
    say("node C " + " ".join(f"{n} {np.mean(capacitance[n]) * 1e15:.1f} fF" for n in RING_NODES))

    # Kicks: the reference run and one run per node class
    times = kick_times(LEAD_IN, period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    runs = [("reference", KICK_CLASSES[0], 0.0)] + [(n, n, KICK_SHARE * qmax[n]) for n in KICK_CLASSES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        edges = dict(zip([name for name, _, _ in runs], pool.map(
            lambda run: ring_kick(corner, folder / f"kick_{run[0]}", band, vctrl, run[1], run[2], times, stop),
            runs)))
    gamma, rms, dc, sensitivity = {}, {}, {}, {}
    for node in KICK_CLASSES:
        charge = KICK_SHARE * qmax[node]
        phase, shifts, scatter = phase_shifts(edges["reference"], edges[node], times)
        gamma[node] = (phase, isf(shifts, charge, qmax[node]))
        rms[node], dc[node] = isf_rms_dc(*gamma[node])
        sensitivity[node] = periodic_grid(phase, shifts / charge)[1]
        say(f"ISF {node}: rms {rms[node]:.3f}, dc {dc[node]:+.3f}, scatter {scatter * 1e15:.1f} fs")

    # Combine every node of both rings
    grid_white, grid_flicker, grid_sensitivity = {}, {}, {}
    for n in RING_NODES:
        grid_white[n] = periodic_grid(phases, white[n])[1]
        grid_flicker[n] = periodic_grid(phases, np.sqrt(flicker[n]))[1] ** 2
        grid_sensitivity[n] = sensitivity[TWIN_OF[n]]
    l_dbc = ring_phase_noise(OFFSETS, grid_sensitivity, grid_white, grid_flicker)
    return {"f_carrier_hz": 1 / period, "l_dbc_hz": l_dbc, "gamma": gamma, "gamma_rms": rms,
            "sensitivity_rms": {n: float(np.sqrt(np.mean(sensitivity[n] ** 2))) for n in KICK_CLASSES},
            "gamma_dc": dc, "qmax": qmax, "white": white, "flicker": flicker}


# Direct check: phase diffusion under a known white current

def white_pwl(start, stop, sigma, step, seed):
    """Seeded Gaussian current samples every step, linearly interpolated: one-sided PSD 2 sigma^2 step."""
    times = np.arange(start, stop, step)
    samples = np.random.default_rng(seed).normal(0.0, sigma, times.size)
    samples[0] = 0.0
    return [(0.0, 0.0)] + list(zip(times, samples))


def phase_diffusion(edges, lags=(1, 2, 4, 8)):
    """Per-cycle rms jitter (s) of the accumulated phase at each lag, after a cubic detrend.

    A random walk grows its edge variance by the same amount every cycle, so var(e[n + L] - e[n]) / L
    reads the per-cycle figure at every lag; the detrend takes out the slow settling of the ring.
    """
    edges = waveform._edges(edges, "edges", 4 * max(lags))
    n = np.arange(edges.size)
    residual = edges - np.polyval(np.polyfit(n, edges, 3), n)
    return {lag: float(np.sqrt(np.var(residual[lag:] - residual[:-lag]) / lag)) for lag in lags}


def diffusion_check(corner, folder, band, vctrl, node, period, sensitivity_rms):
    """(predicted, simulated by lag) per-cycle jitter of a white current into one node.

    The ISF predicts a phase variance of mean(h^2) S / 2 per second for a one-sided current PSD S.
    """
    stop = LEAD_IN + (DIFFUSION_CYCLES + 1) * period
    points = white_pwl(LEAD_IN, stop, DIFFUSION_SIGMA, DIFFUSION_STEP, DIFFUSION_SEED)
    spice.run(ring_deck(corner, band, vctrl, stop, "diffusion.txt", node, points), folder, "diffusion",
              timeout=7200)
    t, waves = spice.read_wrdata(Path(folder) / "diffusion.txt", list(RING_NODES))
    edges = common_edges(t, waves["a0"], waves["b0"], corner.vdd / 2)
    psd = 2 * DIFFUSION_SIGMA ** 2 * DIFFUSION_STEP
    predicted = np.sqrt(sensitivity_rms ** 2 * psd / 2 * period) * period / (2 * np.pi)
    return predicted, phase_diffusion(edges[edges > LEAD_IN + 2 * period])


# Pump

def pump_deck(corner, code, vctrl):
    """Bias and one pump, out held at vctrl through 1 Ohm (noiseless): .noise in both states."""
    lines = [line for line in decks.pump_fixture(corner, code, drivers=4) if not line.startswith("Vout ")]
    if len(lines) == len(decks.pump_fixture(corner, code, drivers=4)):
        raise NoiseError("the pump fixture no longer holds out with Vout")
    lines[0] = "* pump noise: one pump in lock, both switches on, then off\n" + lines[0]
    lines += [f"Vhold hold 0 {vctrl:.6f}",
              f"Rhold hold out {HOLD_OHMS} noisy=0",
              "Iinj 0 out dc 0 ac 1",
              "Vup up 0 {vdd}", "Vdnb dnb 0 0",
              ".control",
              f"noise v(out) iinj {PUMP_SWEEP}", "setplot previous", "wrdata pump_on.txt inoise_spectrum",
              "alter vup dc = 0", "alter vdnb dc = {:.6f}".format(corner.vdd),
              f"noise v(out) iinj {PUMP_SWEEP}", "setplot previous", "wrdata pump_off.txt inoise_spectrum",
              ".endc", ".end", ""]
    return "\n".join(lines)


def pump_cycle_psd(offsets, freq, on, off, duty, f_ref=F_REF):
    """One pump's output noise current PSD averaged over a reference cycle in lock.

    The sources conduct to out only for the on-time, so out sees w(t) n(t) with w a 0/1 window of
    duty d: PSD d^2 S_on(f) + d (1 - d) S_on(f_ref) + (1 - d) S_off(f). Slow (flicker) noise is the same
    in every pulse and takes d^2; white noise folds from around the harmonics and takes d.
    """
    offsets, freq = waveform._array(offsets, "offsets"), waveform._array(freq, "freq")
    on, off = waveform._array(on, "on"), waveform._array(off, "off")
    if not 0 < duty < 1:
        raise ValueError(f"the duty must lie in (0, 1), is {duty}")
    if freq.size != on.size or freq.size != off.size or np.any(on <= 0) or np.any(off < 0):
        raise ValueError("the on and off spectra must be positive and match the frequencies")
    if offsets.min() < freq.min() or max(offsets.max(), f_ref) > freq.max():
        raise ValueError("the spectra do not cover the offsets and f_ref")
    on_slow, on_fast = log_interp(offsets, freq, on), log_interp(f_ref, freq, on)
    return duty ** 2 * on_slow + duty * (1 - duty) * on_fast + (1 - duty) * log_interp(offsets, freq, off)


def log_interp(x, xs, ys):
    """ys at x, interpolated on log scales; zeros stay zero."""
    return np.exp(np.interp(np.log(x), np.log(xs), np.log(np.maximum(ys, 1e-300))))


def pump_noise(corner, folder, code, vctrl, on_time):
    """One pump's cycle-averaged output noise current PSD at OFFSETS, and its on and off spectra."""
    spice.run(pump_deck(corner, code, vctrl), folder, "pump")
    on = read_columns(Path(folder) / "pump_on.txt", 2)
    off = read_columns(Path(folder) / "pump_off.txt", 2)
    if on.shape != off.shape or np.any(on[:, 0] != off[:, 0]):
        raise NoiseError("the pump's on and off sweeps differ")
    psd = pump_cycle_psd(OFFSETS, on[:, 0], on[:, 1] ** 2, off[:, 1] ** 2, on_time * F_REF)
    return psd, on, off


# Loop filter R1

def filter_deck(corner, vctrl):
    """The filter driven at c1node: .noise at out referred to that source is R1's series noise."""
    return "\n".join(["* filter noise: R1 in series with C1",
                      spice.header(corner), spice.cells(["filter"]),
                      "Vdd vdd 0 {vdd}",
                      f"Vc c1node 0 dc {vctrl:.6f} ac 1",
                      "Xf out c1node vdd 0 filter",
                      ".control", f"noise v(out) vc {PUMP_SWEEP}", "setplot previous",
                      "wrdata r1.txt inoise_spectrum", ".endc", ".end", ""])


def r1_noise(corner, folder, vctrl):
    """R1's noise voltage PSD at OFFSETS from .noise; NoiseError unless it is 4kT R1 within 1 %."""
    spice.run(filter_deck(corner, vctrl), folder, "filter")
    data = read_columns(Path(folder) / "r1.txt", 2)
    r1 = decks.filter_values(spice.cells(["filter"]))[0] * corner.rspread
    psd = np.interp(np.log(OFFSETS), np.log(data[:, 0]), data[:, 1] ** 2)
    thermal_check(psd, r1, corner.temp)
    return psd, r1


def thermal_check(psd, resistance, temp_c, tolerance=0.01):
    """Raise unless a resistor's noise voltage PSD is 4kTR at every point."""
    psd = waveform._array(psd, "psd")
    expected = 4 * BOLTZMANN * (temp_c + 273.15) * resistance
    worst = float(np.max(np.abs(psd / expected - 1)))
    if worst > tolerance:
        raise NoiseError(f"the noise differs from 4kTR by {100 * worst:.1f} %")


# Netlist scopes for the detector and divider stages

def joined_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, instance lines)} of every subcircuit in a netlist."""
    found, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            found[current][1].append(line)
    return found


def instance(line):
    """(name, nodes, subcircuit) of an X line."""
    words = [w.lower() for w in line.split() if "=" not in w]
    return words[0], words[1:-1], words[-1]


def resolve(path, top_lines, library):
    """(subcircuit, {port: flat node name}) of an instance path such as xpfd.xfu.xn2."""
    parts = path.lower().split(".")
    scope = {line.split()[0].lower(): line for line in top_lines if line[0] in "xX"}
    mapping, prefix = None, ""
    for part in parts:
        if part not in scope:
            raise NoiseError(f"no instance {prefix}{part} in the netlist")
        _, nodes, cell = instance(scope[part])
        if cell not in library:
            raise NoiseError(f"instance {prefix}{part} names an undefined subcircuit {cell}")
        ports, body = library[cell]
        if len(ports) != len(nodes):
            raise NoiseError(f"instance {prefix}{part} has {len(nodes)} nodes for {len(ports)} ports")
        flat = [mapping[n] if mapping and n in mapping else (n if not mapping or n == "0" else prefix + n)
                for n in nodes]
        mapping = dict(zip(ports, flat))
        prefix += part + "."
        scope = {line.split()[0].lower(): line for line in body}
    return cell, mapping


def expand(cell, library_text, rename, suffix):
    """The body of a subcircuit with its nodes renamed and its element names suffixed."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", library_text)
    if not body:
        raise NoiseError(f"no subcircuit {cell} to expand")
    lines = []
    for line in joined_lines(body[1]):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            count = 4
        elif kind in "rc":
            count = 2
        elif kind == "x":
            count = len([w for w in words[1:] if "=" not in w]) - 1
        else:
            raise NoiseError(f"unexpected element {words[0]} in {cell}")
        lines.append(" ".join([f"{words[0]}_{suffix}"] + [rename(w.lower()) for w in words[1:1 + count]]
                              + words[1 + count:]))
    return lines


def stage_node(k, copy, stage, node):
    """The stage deck's name for a node seen from inside copy `copy` of stage k's cell."""
    ports = stage["ports"]
    if node in ports and ports[node] in ("vdd", "0"):
        return ports[node]
    if node in ports or node == stage["test"]:
        return f"s{k}_{node}"
    return "0" if node == "0" else f"s{k}c{copy}_{node}"


def stage_deck(corner, library_text, stages):
    """Each stage alone, its ports held at their values at its own crossing and the judged node
    held there through 1 Ohm (noiseless): the op current and .noise of every judged node."""
    lines = ["* detector and divider noise: each stage frozen at its crossing",
             spice.header(corner), library_text, "Vdd vdd 0 {vdd}"]
    control = [".control", "op"]
    for k, stage in enumerate(stages):
        ports, test, values = stage["ports"], stage["test"], stage["values"]
        for port, flat in ports.items():
            if flat in ("vdd", "0") or port == test:
                continue
            lines.append(f"Vs{k}_{port} s{k}_{port} 0 {values[flat]:.6f}")
        lines += [f"Vh{k} s{k}_hold 0 {values[stage['flat']]:.6f}",
                  f"Rh{k} s{k}_hold s{k}_{test} {HOLD_OHMS} noisy=0",
                  f"Ii{k} 0 s{k}_{test} dc 0 ac 0"]
        for copy in range(stage["copies"]):
            lines += expand(stage["cell"], library_text, partial(stage_node, k, copy, stage), f"s{k}c{copy}")
        control += [f"let current{k} = vh{k}#branch", f"print current{k}"]
    for k in range(len(stages)):
        control += [f"alter ii{k} acmag = 1", f"noise v(s{k}_{stages[k]['test']}) ii{k} {SWEEP}",
                    "setplot previous", f"wrdata stage_{k:02d}.txt inoise_spectrum",
                    f"alter ii{k} acmag = 0"]
    lines += [".options rshunt=1e9", *control, ".endc", ".end", ""]
    return "\n".join(lines)


# Detector and divider

# Stage groups of each edge path, source to end: (instance, judged nodes, copies) alternatives.
# The flip-flops steer the clock through o2 or o3 by their data, so either may carry the edge.
SPLIT = ("yp", "yn")
REFERENCE_PATH = [
    [("xref", ("a",), 1)],
    [("xref.xo", SPLIT, 1)],
    [("xpfd.xfu.xn2", SPLIT, 1), ("xpfd.xfu.xn3", SPLIT, 1)],
    [("xpfd.xfu.xn5", SPLIT, 1)],
    [("xpfd.xub1", SPLIT, 4)],
]
DIVIDER_PATH = [
    [("xdiv.xck1", SPLIT, 1)],
    [("xdiv.xck2", SPLIT, 1)],
    [("xdiv.xf3.xn2", SPLIT, 1), ("xdiv.xf3.xn3", SPLIT, 1)],
    [("xdiv.xf3.xn5", SPLIT, 1)],
    [("xdiv.xo1", SPLIT, 1)],
    [("xdiv.xo2", SPLIT, 1)],
    [("xpfd.xfd.xn2", SPLIT, 1), ("xpfd.xfd.xn3", SPLIT, 1)],
    [("xpfd.xfd.xn5", SPLIT, 1)],
    [("xpfd.xdb0", SPLIT, 1)],
    [("xpfd.xdb1", SPLIT, 4)],
]
N_DIVIDE = 16
TAP_PERIOD = 250e-12
REFERENCE_EDGE = 1.5e-9
RELEASE = 1.0e-9
PATH_WINDOW = 200e-12


def path_netlist():
    """Leaf cells and the blocks of the detector, divider and pumps, with any helper cell they name."""
    text = decks.netlist("refbuf", "pfd", "divider")
    defined = set(subcircuits(text))
    used = {instance(line)[2] for _, body in subcircuits(text).values() for line in body}
    extra = [name for name in sorted(used - defined) if (spice.ROOT / "spice" / f"{name}.sp").exists()]
    return text + "\n" + spice.cells(extra) if extra else text


PATH_BENCH = """
Vdd vdd 0 {{vdd}}
Vdd_bench vdd_bench 0 {{vdd}}
Vref ref_src 0 pulse(0 {{vdd}} {ref:.6e} 30p 30p {ref_high:.6e} 4n)
Rref ref_src ref_in 50
Vtap tap_src 0 pulse({{vdd}} 0 0.1n 20p 20p {tap_high:.6e} {tap:.6e})
Xtap tap_src div_tap vdd_bench 0 benchdrv
Vrst rst_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release_end:.6e} 0)
Xrst_a rst_src rst_mid vdd_bench 0 benchdrv
Xrst_b rst_mid div_rst vdd_bench 0 benchdrv
Rpfd_en pfd_en vdd_bench 1k
{bits}
Xref ref_in refp refn vdd 0 refbuf
Xpfd refp refn divp divn pfd_en up_bp dn_n up_p up_n dn_p vdd 0 pfd
Xdiv div_tap n0 n1 n2 n3 n4 div_rst divp divn div_clk vdd 0 divider
Cdiv div_clk 0 2f
Xbias pfd_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b vpre vhi_ref vmid_ref vlo_ref vdd 0 bias
Xpump_a up_bp dn_n pfd_en icp0 icp1 icp2 icp3 pbias_a nbias_a out_a vdd 0 pump
Xpump_b up_bp dn_n pfd_en icp0 icp1 icp2 icp3 pbias_b nbias_b out_b vdd 0 pump
Vout_a out_a 0 {vctrl:.6f}
Vout_b out_b 0 {vctrl:.6f}
"""


def path_deck(corner, text, code, vctrl, nodes, step):
    """Reference edge and the divider's first edge after release through the detector into both pumps."""
    stop = RELEASE + (N_DIVIDE + 2) * TAP_PERIOD + 0.5e-9
    bench = PATH_BENCH.format(ref=REFERENCE_EDGE - 15e-12, ref_high=2e-9 - 30e-12, tap_high=TAP_PERIOD / 2 - 20e-12,
                              tap=TAP_PERIOD, release=RELEASE, release_end=RELEASE + 30e-12, vctrl=vctrl,
                              bits="\n".join([decks.bits("bn", N_DIVIDE, 5, "n"), decks.bits("bicp", code, 4, "icp")]))
    return "\n".join(["* detector and divider noise: the edges through both paths",
                      spice.header(corner), text, decks.DRIVER, bench, f"{decks.SOLVER} klu",
                      f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
                      ".control", "run", "wrdata path.txt " + " ".join(f"v({n})" for n in nodes),
                      ".endc", ".end", ""])


def walk(path, top_lines, library, time, waves, start, vdd):
    """Judged stages of one edge path, found backwards from the end node's first crossing after start.

    Each stage's node is the one that crossed mid-swing last before the next stage within
    PATH_WINDOW; its ports' voltages at that instant are the stage's bias point.
    """
    found = []
    later = None
    for group in reversed(path):
        best = None
        for name, tests, copies in group:
            cell, ports = resolve(name, top_lines, library)
            prefix = name.lower() + "."
            hits = []
            for test in tests:
                flat = ports.get(test, prefix + test)
                edges = np.concatenate([waveform.crossings(time, waves[flat], vdd / 2, rising=rising)
                                        for rising in (True, False)])
                if later is None:
                    edges = edges[edges > start]
                    pick = edges.min() if edges.size else None
                else:
                    edges = edges[(edges < later) & (edges > later - PATH_WINDOW)]
                    pick = edges.max() if edges.size else None
                if pick is None:
                    break
                hits.append((test, flat, pick))
            if len(hits) == len(tests) and (best is None or max(h[2] for h in hits) > max(h[2] for h in best[3])):
                best = (name, cell, ports, hits, copies)
        if best is None:
            raise NoiseError(f"no stage of {[g[0] for g in group]} switched in the edge's window")
        name, cell, ports, hits, copies = best
        for test, flat, moment in hits:
            k = np.searchsorted(time, moment)
            slew = abs(waves[flat][k] - waves[flat][k - 1]) / (time[k] - time[k - 1])
            values = {node: float(np.interp(moment, time, waves[node])) for node in set(ports.values()) | {flat}
                      if node not in ("vdd", "0")}
            found.append({"name": f"{name}.{test}", "cell": cell, "ports": ports, "test": test, "flat": flat,
                          "copies": copies, "values": values, "time": moment, "slew": slew})
        later = min(h[2] for h in hits)
    return found[::-1]


def edge_phase_psd(offsets, stages, f_ref=F_REF):
    """Phase noise at f_ref (rad^2/Hz, one-sided) of one edge a reference cycle through its stages.

    A stage driving current I at mid-swing with noise current S = white + flicker / f, over a window
    T = (vdd / 2) / slew, moves its edge by the integrated noise over I: each edge takes white
    S T / (2 I^2) of variance, and slow noise moves every edge alike, so the edge time PSD is
    (T / I)^2 (white / (T f_ref) + flicker / f), and the phase PSD is (2 pi f_ref)^2 times that.
    """
    offsets = waveform._array(offsets, "offsets")
    total = np.zeros_like(offsets)
    for stage in stages:
        window, current = stage["window"], abs(stage["current"])
        if not window > 0 or not current > 0:
            raise ValueError(f"stage {stage['name']} has no drive or no window")
        total += (window / current) ** 2 * (stage["white"] / (window * f_ref) + stage["flicker"] / offsets)
    return (2 * np.pi * f_ref) ** 2 * total


def pfd_div_noise(corner, folder, code, vctrl):
    """Refbuf, PFD and divider noise referred to the PFD input, rad^2/Hz at OFFSETS, and its stages."""
    folder = Path(folder)
    text = path_netlist()
    library = subcircuits(text)
    top_lines = joined_lines(PATH_BENCH.format(ref=0, ref_high=0, tap_high=0, tap=0, release=0, release_end=0,
                                               vctrl=0, bits=""))
    nodes = set()
    for group in REFERENCE_PATH + DIVIDER_PATH:
        for name, tests, _ in group:
            _, ports = resolve(name, top_lines, library)
            nodes |= set(ports.values()) | {ports.get(test, name.lower() + "." + test) for test in tests}
    nodes = sorted(nodes - {"vdd", "0"})

    # Run the edges, then find each path's stages
    spice.run_stepped(lambda step: path_deck(corner, text, code, vctrl, nodes, step), decks.MAX_STEPS,
                      folder, "path")
    time, waves = spice.read_wrdata(folder / "path.txt", nodes)
    paths = {"reference": walk(REFERENCE_PATH, top_lines, library, time, waves, REFERENCE_EDGE - 50e-12, corner.vdd),
             "divider": walk(DIVIDER_PATH, top_lines, library, time, waves, RELEASE + 100e-12, corner.vdd)}
    stages = paths["reference"] + paths["divider"]

    # Freeze each stage at its crossing
    log = spice.run(stage_deck(corner, text, stages), folder, "stages")
    currents = spice.measures(log)
    for k, stage in enumerate(stages):
        if f"current{k}" not in currents:
            raise NoiseError(f"no operating-point current for stage {stage['name']}")
        spectrum = read_columns(folder / f"stage_{k:02d}.txt", 2)
        stage["white"], stage["flicker"] = split_noise(spectrum[:, 0], spectrum[:, 1] ** 2)
        stage["current"] = currents[f"current{k}"]
        stage["window"] = corner.vdd / 2 / stage["slew"]
    psd = sum(edge_phase_psd(OFFSETS, paths[name]) for name in paths)
    return psd, paths


# The noise section of the loop parameters

def measure_noise(corner, folder, band, vctrl, icp=None, on_time=100e-12, workers=1):
    """Every noise source at a band and control, as the parameter file's noise section, and details."""
    folder = Path(folder)
    if icp is None:
        from .icptab import icp_for
        icp = icp_for(band, band)
    say(f"{corner.name}: band {band}, control {vctrl:.4f} V, icp {icp}, on-time {on_time * 1e12:.0f} ps")

    # Run the pump, R1 and path sources one after another beside the ring's runs, which take a
    # worker fewer: its four kick runs need two rounds on two workers as on three
    def others():
        return (pump_noise(corner, folder / "pump", icp, vctrl, on_time), r1_noise(corner, folder / "r1", vctrl),
                pfd_div_noise(corner, folder / "pfd_div", icp, vctrl))

    if workers > 1:
        with ThreadPoolExecutor(max_workers=1) as side:
            beside = side.submit(others)
            ring = ring_noise(corner, folder / "ring", band, vctrl, workers - 1)
            (pump, pump_on, pump_off), (r1, r1_ohm), (pfd_div, paths) = beside.result()
    else:
        ring = ring_noise(corner, folder / "ring", band, vctrl, workers)
        (pump, pump_on, pump_off), (r1, r1_ohm), (pfd_div, paths) = others()
    offsets = [float(f) for f in OFFSETS]
    section = {"vco": {"f_carrier_hz": float(ring["f_carrier_hz"]), "offset_hz": offsets,
                       "l_dbc_hz": [float(x) for x in ring["l_dbc_hz"]]},
               "pump": {"offset_hz": offsets, "i_a2_per_hz": [float(x) for x in pump]},
               "r1": {"offset_hz": offsets, "v2_per_hz": [float(x) for x in r1]},
               "pfd_div": {"offset_hz": offsets, "s_rad2_per_hz": [float(x) for x in pfd_div]},
               "ref_floor_dbc_hz": REF_FLOOR_DBC_HZ,
               "note": NOTE}
    details = {"ring": ring, "pump_on": pump_on, "pump_off": pump_off, "r1_ohm": r1_ohm, "paths": paths,
               "icp": icp}
    return section, details


def measure(corner, folder, band, vctrl, icp=None, on_time=100e-12, workers=1):
    """The parameter file's noise section at a band and control (estimates from .noise and the ISF)."""
    return measure_noise(corner, folder, band, vctrl, icp, on_time, workers)[0]
