"""Pump-output strike on transistors against the model"""

import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import compare, strike  # noqa: E402
from wtr import decks, measure, spice, strikes  # noqa: E402
from wtr.icptab import icp_for  # noqa: E402
from wtr.lockpoint import find_band, find_control  # noqa: E402

# The loop bench builds the lock point and the transistor deck
loop_bench = spice.load_bench("loop")

N = loop_bench.N
T_REF = loop_bench.T_REF
NODE = "xdut.vctrl_a"
PUMP = "a"
POLARITIES = {"rise": 1, "fall": -1}

# Two reference cycles in lock before the strike, which lands half a period after a reference edge
LOCK_CYCLES = 2
SPAN = 50e-9

# Both runs are one deck up to the strike, so their ring edges there agree this closely
SAME_EDGE = 0.05e-12


def say(text):
    print(f"# {text}", flush=True)


class LockedRing(compare.LinearOscillator):
    """The settling run's ring, with the control at which it runs at a given frequency."""

    def lock_control(self, f_target, band_a, band_b, temp_c):
        return self.v0 + (f_target - self.f0) / (self.ka + self.kb)


def struck_deck(corner, netlist, band, icp, c1, edges, at, polarity, step):
    """The loop bench's transistor deck in lock, with a 10 fC strike on pump a's output at `at`."""
    stop = at + SPAN + 0.1e-9
    deck = loop_bench.macro_deck(corner, netlist, band, icp, c1, stop, "strike.txt", step, edges)
    source = strikes.source("strike", NODE, at, polarity)
    if deck.count("\n.control\n") != 1:
        raise spice.SimulationError("the loop deck has no single control block to put the strike before")
    return deck.replace("\n.control\n", f"\n* 10 fC on pump a's output\n{source}\n.control\n")


def struck_run(corner, netlist, folder, band, icp, c1, edges, at, polarity, steps):
    """Ring edges at div_tap and the phase error of each reference cycle, from one struck run."""
    used = []

    def make_deck(step):
        used.append(step)
        return struck_deck(corner, netlist, band, icp, c1, edges, at, polarity, step)

    started = clock.time()
    spice.run_stepped(make_deck, steps, folder, "strike", timeout=7200)
    t, w = spice.read_wrdata(folder / "strike.txt", loop_bench.MACRO_NAMES)
    level = corner.vdd / 2
    divider = measure.crossings(t, w["divp"], level)
    refs, divs = measure.phase_pairs(measure.crossings(t, w["refp"], level), divider[divider > 1.03e-9])
    say(f"{polarity} run: {clock.time() - started:.0f} s at a {used[-1] * 1e12:g} ps step; phase error by "
        "cycle (ps) " + " ".join(f"{e * 1e12:.1f}" for e in divs - refs))
    return {"taps": measure.crossings(t, w["div_tap"], level), "step": used[-1]}


def differential_shift(rise, fall, at, span=SPAN):
    """(time after the strike, output shift) of each ring edge: half the advance of the rising strike's
    edge over the falling one's, so that whatever both runs share cancels.

    The edges before `at` must agree, since the runs differ only in the strike.
    """
    rise = measure._edges(rise, "rise", 2)
    fall = measure._edges(fall, "fall", 2)
    before = np.count_nonzero(rise < at)
    if before == 0 or np.count_nonzero(fall < at) != before:
        raise ValueError(f"{before} and {np.count_nonzero(fall < at)} ring edges before the strike")
    apart = np.max(np.abs(rise[:before] - fall[:before]))
    if apart > SAME_EDGE:
        raise ValueError(f"the runs part {apart * 1e12:.3f} ps before the strike")
    count = min(rise.size, fall.size)
    after = slice(before, count)
    times = rise[after] - at
    shift = -(rise[after] - fall[after]) / 2
    inside = times <= span
    if not np.any(inside) or times[inside][-1] < 0.9 * span:
        raise ValueError(f"the ring edges reach only {times[inside][-1] * 1e9 if np.any(inside) else 0:.1f} ns "
                         f"of {span * 1e9:g} ns after the strike")
    return times[inside], shift[inside]


def lock_line_shift(edges, at, n=N, t_ref=T_REF):
    """(time after the strike, output shift) of each ring edge against the reference's grid of
    period t_ref / n, placed on the edges of the last reference cycle before the strike."""
    edges = measure._edges(edges, "edges", 2)
    period = t_ref / n
    index = np.arange(edges.size)
    lead = (edges < at) & (edges >= at - t_ref)
    if np.count_nonzero(lead) < n // 2:
        raise ValueError(f"{np.count_nonzero(lead)} ring edges in the cycle before the strike")
    origin = np.mean(edges[lead] - index[lead] * period)
    after = edges >= at
    return edges[after] - at, -(edges[after] - origin - index[after] * period)


def main():
    begun = clock.time()
    corner = spice.Corner.from_environment()
    folder = spice.workdir("pump_strike")
    netlist = decks.netlist("refbuf", "pfd", "divider", "vco", "outbuf", "wettwinring")
    steps = spice.Steps(decks.MAX_STEPS, loop_bench.MACRO_FIRST_STEP.get(corner.process))
    say(f"corner {corner.name}: strike on {NODE}, {SPAN * 1e9:g} ns followed, macro runs from a "
        f"{steps.first * 1e12:g} ps step")

    # Lock point as the loop bench builds it
    band, _ = find_band(corner, folder)
    v0, f_osc = find_control(corner, folder, band)
    icp = icp_for(band, band)
    loads = loop_bench.gate_load(corner, folder / "gate_load", band, v0)
    say(f"band {band}, icp code {icp}, control {v0:.4f} V for {f_osc / 1e9:.4f} GHz")
    fit = loop_bench.ring_fit(corner, netlist, folder, band, icp, v0, steps)
    ring = {"v0": v0, "f0": fit["f0"], "ka": fit["k"] / 2, "kb": fit["k"] / 2}
    r_tie = loop_bench.tie_resistance(netlist)
    record = loop_bench.settle(corner, netlist, folder, band, icp, ring, loads, r_tie)
    pump = loop_bench.pump_currents(corner, folder / "pump", icp, float(np.mean(record["c1"])))
    params = loop_bench.loop_parameters(corner, netlist, band, icp, ring, loads, r_tie, record, pump,
                                        loop_bench.preset_resistance(corner, folder / "preset"))
    say(f"lock offset {record['lock_offset'] * 1e12:.2f} ps, pump UP {pump[0] * 1e6:.2f} uA, "
        f"DN {pump[1] * 1e6:.2f} uA; set-up {clock.time() - begun:.0f} s")

    # Both polarities side by side, in lock from the first divider edge
    c1 = record["c1"]
    first_div = loop_bench.first_edge_at(fit, float(np.mean(c1)))
    first_ref = first_div - record["lock_offset"] - record["ref_delay"]
    cycles = LOCK_CYCLES + int(np.ceil(SPAN / T_REF)) + 1
    edges = first_ref + T_REF * np.arange(cycles + 1)
    at = edges[LOCK_CYCLES] + T_REF / 2
    with ThreadPoolExecutor(len(POLARITIES)) as pool:
        runs = dict(zip(POLARITIES, pool.map(
            lambda polarity: struck_run(corner, netlist, folder / polarity, band, icp, c1, edges, at, polarity,
                                        steps), POLARITIES)))

    # A run that stepped down is repeated beside the other at the same step
    finest = min(run["step"] for run in runs.values())
    for polarity, run in runs.items():
        if run["step"] > finest:
            runs[polarity] = struck_run(corner, netlist, folder / polarity, band, icp, c1, edges, at, polarity,
                                        [finest])

    # Output shift on transistors
    times, shift = differential_shift(runs["rise"]["taps"], runs["fall"]["taps"], at)
    for polarity, run in runs.items():
        own_t, own = lock_line_shift(run["taps"], at)
        own = own[own_t <= SPAN]
        say(f"{polarity}: largest shift against the lock line {np.max(np.abs(own)) * 1e12:.2f} ps, "
            f"{own[-1] * 1e12:.2f} ps at {SPAN * 1e9:g} ns")

    # The model with the same loop, pump and charge over the same span
    oscillator = LockedRing(ring["f0"], ring["v0"], ring["ka"], ring["kb"])
    model = {polarity: strike.strike_case(params, N, PUMP, sign, oscillator=oscillator, span=SPAN, band=band,
                                          trace=True)
             for polarity, sign in POLARITIES.items()}
    model_shift = 0.5 * (np.interp(times, model["rise"]["t_s"], model["rise"]["shift_s"])
                         - np.interp(times, model["fall"]["t_s"], model["fall"]["shift_s"]))
    for polarity, case in model.items():
        say(f"model {polarity}: excursion {case['excursion_s'] * 1e12:.2f} ps, "
            f"{case['residual_s'] * 1e12:.2f} ps left at {SPAN * 1e9:g} ns")
    say("shift every 2.5 ns (ps), transistors / model: " + " ".join(
        f"{a * 1e12:.1f}/{b * 1e12:.1f}" for a, b in zip(shift[::10], model_shift[::10])))

    transistor_ps = np.max(np.abs(shift)) * 1e12
    model_ps = np.max(np.abs(model_shift)) * 1e12
    say(f"peak at {times[np.argmax(np.abs(shift))] * 1e9:.2f} ns on transistors, "
        f"{times[np.argmax(np.abs(model_shift))] * 1e9:.2f} ns in the model; "
        f"{spice.simulator_cpu():.0f} s of simulator CPU, {clock.time() - begun:.0f} s")
    print(f"pump_strike_transistor_ps = {transistor_ps:.2f}")
    print(f"pump_strike_model_ps = {model_ps:.2f}")
    print(f"pump_strike_model_diff_pct = {100 * (model_ps / transistor_ps - 1):.1f}")
    print(f"pump_strike_shape_diff_ps = {np.max(np.abs(model_shift - shift)) * 1e12:.2f}")
    print(f"pump_strike_left_ps = {abs(shift[-1]) * 1e12:.2f}")


if __name__ == "__main__":
    main()
