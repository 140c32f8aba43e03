"""Closed loop at one corner: preset from block runs, a settling run, then ten cycles on transistors."""

import json
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import compare, params as parameters  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from wtr import decks, measure, osctable, spice, stepbound  # noqa: E402
from wtr.icptab import icp_for  # noqa: E402
from wtr.lockpoint import find_band, find_control  # noqa: E402

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
SETTLE_CYCLES = 70
SETTLE_ERROR = 100e-12
TRANSISTOR_CYCLES = 10
STEP_CYCLE = 5
STEP_ERROR = 30e-12
FIT_DV = 0.01

# The ring runs fast for about 5 ns after vco_en (at ss its first divider period 0.26 % above
# the later ones), so the fit leaves that period out and matches the ring that the transistor run
# sees in the cycles where its drift is judged.
STARTUP_PERIODS = 1
FIT_PERIODS = 2
GAIN_WINDOW = (0.75e-9, 3.5e-9)
# The run starts in lock, where the transistor loop's balance point sits up to 8 ps from the
# settling run's lock offset (ss), so a sign is judged only more than half the step away from it.
SIGN_DEADBAND = STEP_ERROR / 2
COMPARATOR_OFFSET = 0.025

# In the transistor run at ff the ring runs 0.064 % faster, at the same mean control, than in the
# free runs with the pumps off (every divider period and every ring period of it alike; cause not
# found; -0.009 % at tt and -0.004 % at ss). The model beside the step takes the ring's frequency
# over the run's lock cycles ahead of the step, from the divider edge after the start-up period
# to the one before the step's.
LOOP_FIRST = STARTUP_PERIODS
LOOP_LAST = STEP_CYCLE - 1

# vwin_clk in the settling run: one reference cycle high in 16 (wtr_drift), rising after reference
# edges 2, 18, 34, 50 and 66, so the last 20 cycles hold one whole comparator cycle and its recovery
VWIN_PERIOD = 16
VWIN_FIRST = 2
VWIN_DELAY = 60e-12
VWIN_EDGE = 30e-12
VWIN_RELEASE = 100e-12

# The settling run holds its fine step from VWIN_BEFORE ahead of each vwin_clk rise to VWIN_AFTER
# behind it, past the end of the comparators' evaluation pulse (0.77 ns at ss), at a step of at
# most VWIN_STEP, and with chgtol below the 20 to 50 aC of a small node. With the default 10 fC the
# step collapsed at 6 and 4 ps as the comparators decided, and 29 ps into the run at ff; with
# 10 aC each ran through, and 0.1 fC collapsed at ff. 1 aC took a third more CPU for the same runs.
VWIN_BEFORE = 100e-12
VWIN_AFTER = 1.2e-9
VWIN_STEP = 4e-12
VWIN_CHGTOL = ".options chgtol=1e-17"

# The settling run and the macro's rest point start as vwin_clk has just risen, vwin's pulse node
# held low for the operating point and the comparators deciding. At ff -40 C the operating point
# of the macro, and of the settling run at some controls, fails with them precharged, as they rest
# after their pulse (gmin and source stepping both give up). The rest point then runs with the
# ring off to REST_STOP, past the pulse, and the macro's later runs start vwin from that state.
VWIN_PULSE_NODE = "xvwin.dly"
VWIN_INSTANCE = "xdut.xvwin."
REST_STOP = 0.95e-9
REST_STEP = 2.5e-12

# KLU for the transients; the decks run no .noise, which KLU breaks
KLU = ".options klu"

# The settling run has no ring or mux logic, so it takes a longer step than the whole loop
SETTLE_STEPS = (6e-12, 4e-12, 2.5e-12)

# The settling run holds that step only from EDGE_BEFORE ahead of each rising reference edge to
# EDGE_AFTER behind it, where the divider edge, the detector and the pump pulses fall, and
# around each falling edge, where only the reference buffer and the divider's output stage
# switch, up to FALL_AFTER behind it; the quiet time between takes up to QUIET_STEP. With the
# windows ending 300 ps behind the edges the step collapsed 40 ps after the first of them, whose
# cycle starts with the divider 100 ps late.
EDGE_BEFORE = 100e-12
EDGE_AFTER = 400e-12
FALL_AFTER = 150e-12
QUIET_STEP = 50e-12

# The ring in the macro runs 0.17 % faster at a 4 ps step than at 2.5 ps, and its period wanders
# by 0.1 % at 4 ps, so the free runs and the transistor run start at 2.5 ps at every corner.
MACRO_FIRST_STEP = {"tt": 2.5e-12, "ss": 2.5e-12, "ff": 2.5e-12}

# The transistor run ends this long after its last reference edge, past that cycle's divider edge
RUN_TAIL = 0.5e-9


def say(text):
    print(f"# {text}", flush=True)


# Ring gate load at the preset

def gate_load(corner, folder, band, v):
    """Gate capacitance of the resting rings on each control (F), from a small-signal run."""
    deck = "\n".join([
        "* ring gate load on the controls",
        spice.header(corner), decks.netlist("vco"),
        "Vdd vdd 0 {vdd}", "Vdd_bench vdd_bench 0 {vdd}",
        f"Vca vctrl_a 0 dc {v:.6f} ac 1", f"Vcb vctrl_b 0 dc {v:.6f} ac 0",
        decks.bits("ba", band, 4, "band_a"), decks.bits("bb", band, 4, "band_b"),
        "Ren en 0 1k",
        "Xvco vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3",
        "+ en a0 a1 a2 b0 b1 b2 vdd 0 vco",
        decks.SOLVER,
        ".control",
        "ac lin 1 1meg 1meg",
        "let load_a = -imag(i(vca)) / (2 * pi * 1e6)", "echo ctrl_load_a = $&load_a",
        "alter @vca[acmag] = 0", "alter @vcb[acmag] = 1",
        "ac lin 1 1meg 1meg",
        "let load_b = -imag(i(vcb)) / (2 * pi * 1e6)", "echo ctrl_load_b = $&load_b",
        ".endc", ".end", ""])
    found = spice.measures(spice.run(deck, folder, "gate_load"))
    try:
        loads = found["ctrl_load_a"], found["ctrl_load_b"]
    except KeyError as missing:
        raise spice.SimulationError(f"gate load run printed no {missing}") from None
    if not all(1e-15 < c < 1e-12 for c in loads):
        raise spice.SimulationError(f"gate load {loads} F is outside 1 fF .. 1 pF")
    return loads


# Common bench parts around the analog blocks

def controls(band, icp, vwin_clock=None):
    """Control bits of the macro for N, the band and the pump code, each through 1 kOhm.

    vwin_clk is driven by the given clock lines, or else held high through 1 kOhm, where the
    comparators rest precharged.
    """
    return "\n".join([
        "Vdd_bench vdd_bench 0 {vdd}",
        decks.bits("bn", N, 5, "n"),
        decks.bits("bba", band, 4, "band_a"), decks.bits("bbb", band, 4, "band_b"),
        decks.bits("bicp", icp, 4, "icp"),
        "Rbias_en bias_en vdd_bench 1k",
        "Rpre pre 0 1k", "Rbypass bypass 0 1k",
        vwin_clock or "Rvwin vwin_clk vdd_bench 1k"])


def vwin_rises(first_ref, cycles, first_rise=VWIN_FIRST):
    """Times at which vwin_clk starts to rise at the bench's source."""
    return first_ref + T_REF * np.arange(first_rise, cycles, VWIN_PERIOD) + VWIN_DELAY


def vwin_clock(first_ref, cycles, first_rise=VWIN_FIRST):
    """vwin_clk as the logic drives it: high for one reference cycle in VWIN_PERIOD, from a flip-flop.

    The clock is high for the operating point and falls VWIN_RELEASE after time zero. Each rise
    follows a rising reference edge at refp by VWIN_DELAY, the flip-flop's delay, and the next
    rising edge ends it.
    """
    points = ["0 {vdd}", f"{VWIN_RELEASE:.6e} {{vdd}}", f"{VWIN_RELEASE + VWIN_EDGE:.6e} 0"]
    for rise in vwin_rises(first_ref, cycles, first_rise):
        for at, level in ((rise, "0"), (rise + VWIN_EDGE, "{vdd}"),
                          (rise + T_REF, "{vdd}"), (rise + T_REF + VWIN_EDGE, "0")):
            points.append(f"{at:.6e} {level}")
    return "\n".join([
        "Vvwin vwin_src 0 pwl(" + " ".join(points) + ")",
        "Xvwin_a vwin_src vwin_mid vdd_bench 0 benchdrv", "Xvwin_b vwin_mid vwin_clk vdd_bench 0 benchdrv"])


def pump_enable(pumps):
    """pfd_en: high throughout, or high for the operating point and low from 80 ps."""
    # The operating point with the pumps disabled does not converge (doc/failures.md), so a run
    # without pumps lowers pfd_en after time zero.
    if pumps:
        return "Rpfd_en pfd_en vdd_bench 1k"
    return "\n".join([
        "Vpfd pfd_src 0 pwl(0 {vdd} 50p {vdd} 80p 0)",
        "Xpfd_a pfd_src pfd_mid vdd_bench 0 benchdrv", "Xpfd_b pfd_mid pfd_en vdd_bench 0 benchdrv"])


def reference_pulse(first_edge):
    """The reference pad driven through 50 Ohm with 30 ps edges, periodic from first_edge."""
    return "\n".join([
        f"Vref ref_src 0 pulse(0 {{vdd}} {first_edge - 15e-12:.6e} 30p 30p {T_REF / 2 - 30e-12:.6e} {T_REF:.6e})",
        "Rref ref_src ref_in 50"])


def reference_edges(edges):
    """The reference pad through 50 Ohm with 30 ps edges, rising at the given times."""
    points = ["0 0"]
    for t in edges:
        for at, level in ((t - 15e-12, "0"), (t + 15e-12, "{vdd}"),
                          (t + T_REF / 2 - 15e-12, "{vdd}"), (t + T_REF / 2 + 15e-12, "0")):
            points.append(f"{at:.6e} {level}")
    return "\n".join([
        "Vref ref_src 0 pwl(" + " ".join(points) + ")",
        "Rref ref_src ref_in 50"])


def tie_resistance(netlist):
    """r_tie of the macro before spread (ohm)."""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == "rtie" and len(words) >= 4:
            return spice.number(words[3].strip("{}").split("*")[0])
    raise spice.SimulationError("the macro has no Rtie")


# Whole macro on transistors

def macro_circuit(corner, netlist, band, icp, c1, edges=None, pumps=True, ring=True):
    """The macro from the C1 voltages c1 = (a, b), vco_en at 0.1 ns (or held low), div_rst released at 1 ns."""
    c1a, c1b = c1
    return [
        spice.header(corner), netlist, decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        controls(band, icp),
        pump_enable(pumps),
        reference_edges(edges) if edges is not None else reference_pulse(2e-9),
        "Vvco vco_src 0 pwl(0 0 100p 0 130p {vdd})" if ring else "Vvco vco_src 0 0",
        "Xvco_a vco_src vco_mid vdd_bench 0 benchdrv", "Xvco_b vco_mid vco_en vdd_bench 0 benchdrv",
        "Vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)",
        "Xrst_a rst_src rst_mid vdd_bench 0 benchdrv", "Xrst_b rst_mid div_rst vdd_bench 0 benchdrv",
        "Xdut ref_in clk_out div_clk n0 n1 n2 n3 n4",
        "+ band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3 icp0 icp1 icp2 icp3",
        "+ bias_en vco_en pre pfd_en div_rst bypass vwin_clk vhi vlo vmid vdd 0 wettwinring",
        "Cclk clk_out 0 50f", "Cdiv div_clk 0 2f",
        f".ic v(xdut.vctrl_a)={c1a:.6f} v(xdut.vctrl_b)={c1b:.6f} v(xdut.c1node_a)={c1a:.6f} v(xdut.c1node_b)={c1b:.6f}"]


def macro_deck(corner, netlist, band, icp, c1, stop, data, step, edges=None, pumps=True, nodeset=()):
    """The macro's transient, its operating point started from the rest state's lines where given."""
    return "\n".join([
        "* whole loop on transistors",
        *macro_circuit(corner, netlist, band, icp, c1, edges, pumps),
        *nodeset,
        decks.SOLVER, KLU,
        f".tran 2p {stop:.6e} 0 {step:.3e}",
        ".control", "run",
        f"wrdata {data} v(xdut.refp) v(xdut.divp) v(xdut.div_tap) v(xdut.vctrl_a) v(xdut.vctrl_b)"
        " v(xdut.c1node_a) v(xdut.c1node_b) i(vdd)",
        ".endc", ".end", ""])


# The C1 nodes and controls are set by each run's .ic, so their nodeset would contradict it
HELD_NODES = ("xdut.vctrl_a", "xdut.vctrl_b", "xdut.c1node_a", "xdut.c1node_b")


def nodeset_lines(text, held=HELD_NODES, pinned=()):
    """.nodeset lines from ngspice wrnodev output (.ic v(node) = value), less the held nodes.

    Nodes whose names start with one of the pinned prefixes get .ic lines instead.

    Device-internal nodes (names with #) can't be named in a deck, so they are left out.
    """
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", line, re.I)
        if not match:
            raise spice.SimulationError(f"not a node voltage line: {line!r}")
        node, value = match[1], spice.number(match[2])
        if "#" in node or node.lower() in held:
            continue
        card = ".ic" if node.lower().startswith(tuple(prefix.lower() for prefix in pinned)) else ".nodeset"
        lines.append(f"{card} v({node})={value:.6g}")
    if not lines:
        raise spice.SimulationError("no node voltages to start from")
    return lines


def rest_point(corner, netlist, folder, band, icp, v):
    """The macro's rest state with both C1 nodes at v, as start lines for its later runs.

    The macro's operating point alone takes about half a minute of Newton iterations; started
    from these voltages, each later run's converges in a few. It is found with vwin deciding and
    then run with the ring held off until vwin's pulse has ended, before div_rst falls. The later
    runs hold vwin's nodes at that state for their operating point (.ic), so they start with the
    comparators precharged, since at ff -40 C no operating point was found from .nodeset lines of
    them. Every other node is only a .nodeset, so that the pumps' slow nodes settle to the run's
    own controls: held at the rest state's, they slowed the transistor run's step response (its
    model_error_pct 26.44 % at tt against 14 %).
    """
    deck = "\n".join([
        "* whole loop on transistors: operating point",
        *macro_circuit(corner, netlist, band, icp, (v, v), ring=False),
        f".ic v(xdut.{VWIN_PULSE_NODE})=0",
        decks.SOLVER, KLU, VWIN_CHGTOL,
        # A transient keeps the .ic of the C1 nodes, which a plain op would drop
        f".tran 2p {REST_STOP:.3e} 0 {REST_STEP:.3e}",
        ".control", "run", "wrnodev rest.ic", ".endc", ".end", ""])
    spice.run(deck, folder, "rest", timeout=3600)
    path = Path(folder) / "rest.ic"
    if not path.exists():
        raise spice.SimulationError(f"the operating point run wrote no {path}")
    return nodeset_lines(path.read_text(), pinned=(VWIN_INSTANCE,))


MACRO_NAMES = ["refp", "divp", "div_tap", "vctrl_a", "vctrl_b", "c1node_a", "c1node_b", "idd"]


def free_run(corner, netlist, folder, name, band, icp, v, steps, stop, nodeset=()):
    """Macro with the pumps off from the C1 voltage v: ring edges at div_tap, divider edges and the controls' mean."""
    spice.run_stepped(lambda step: macro_deck(corner, netlist, band, icp, (v, v), stop, f"{name}.txt", step,
                                              pumps=False, nodeset=nodeset),
                      steps, folder, name, timeout=7200)
    t, w = spice.read_wrdata(folder / f"{name}.txt", MACRO_NAMES)
    divider = measure.crossings(t, w["divp"], corner.vdd / 2)
    return {"taps": measure.crossings(t, w["div_tap"], corner.vdd / 2), "divider": divider[divider > 1.03e-9],
            "t": t, "control": (w["vctrl_a"] + w["vctrl_b"]) / 2}


def mean_between(t, v, t0, t1):
    """Time average of v over [t0, t1], interpolated ends."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise spice.SimulationError(f"average over {t0:.4g} .. {t1:.4g} s reaches outside the run")
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    return float(np.trapezoid(np.interp(times, t, v), times) / (t1 - t0))


def fit_span(divider):
    """First and last divider edge of the fit: FIT_PERIODS periods after the STARTUP_PERIODS ones."""
    last = STARTUP_PERIODS + FIT_PERIODS
    edges = np.asarray(divider, dtype=float)
    if edges.ndim != 1 or edges.size < last + 1 or not np.all(np.isfinite(edges[:last + 1])):
        raise spice.SimulationError(f"free run: {edges.size} divider edges, {last + 1} needed")
    if not np.all(np.diff(edges[:last + 1]) > 0):
        raise spice.SimulationError("free run: divider edges out of order")
    return float(edges[STARTUP_PERIODS]), float(edges[last])


def fit_frequency(divider):
    """Ring frequency over the fit's divider periods."""
    first, last = fit_span(divider)
    return FIT_PERIODS * N / (last - first)


def loop_frequency(t, control, divider, k, v0):
    """The ring's frequency at v0 over the transistor run's lock cycles ahead of the step.

    Divider edges LOOP_FIRST to LOOP_LAST give the frequency, which is moved from the mean control
    between them to v0 along the fit's gain k, as the free run's is.
    """
    edges = np.asarray(divider, dtype=float)
    if edges.ndim != 1 or edges.size < LOOP_LAST + 1 or not np.all(np.isfinite(edges[:LOOP_LAST + 1])):
        raise spice.SimulationError(f"transistor run: {edges.size} divider edges, {LOOP_LAST + 1} needed")
    first, last = float(edges[LOOP_FIRST]), float(edges[LOOP_LAST])
    if not np.all(np.diff(edges[:LOOP_LAST + 1]) > 0):
        raise spice.SimulationError("transistor run: divider edges out of order")
    if not (np.isfinite(k) and k > 0 and np.isfinite(v0)):
        raise spice.SimulationError(f"transistor run: gain {k!r} and control {v0!r} can't move the frequency")
    f = (LOOP_LAST - LOOP_FIRST) * N / (last - first)
    return f + k * (v0 - mean_between(t, control, first, last))


def ring_fit(corner, netlist, folder, band, icp, v0, steps, nodeset=()):
    """Ring in the macro: frequency at v0 after its start-up, and the gain from a second run.

    Each frequency is referred to the mean control over its own window: the controls float with
    the pumps off, and the ring's start pulls them about 0.5 mV below C1, from which they recover
    through R1 over about 15 ns. The gain compares both runs' ring edges over one early window, so
    the start-up of the ring cancels. The two runs share no state, so they run side by side.
    """
    started = clock.time()
    stop = 1.03e-9 + (STARTUP_PERIODS + FIT_PERIODS + 0.5) * T_REF
    runs = (("free0", v0, stop), ("free1", v0 + FIT_DV, GAIN_WINDOW[1] + 0.1e-9))
    with ThreadPoolExecutor(len(runs)) as pool:
        free, other = pool.map(
            lambda run: free_run(corner, netlist, folder, run[0], band, icp, run[1], steps, run[2], nodeset), runs)
    divider = free["divider"]
    say("free run periods (GHz): " + " ".join(f"{N / p / 1e9:.5f}" for p in np.diff(divider)))

    # Gain over the early window, from both runs' mean controls there
    early = [measure.frequency(run["taps"][(run["taps"] >= GAIN_WINDOW[0]) & (run["taps"] <= GAIN_WINDOW[1])])
             for run in (free, other)]
    controls = [mean_between(run["t"], run["control"], *GAIN_WINDOW) for run in (free, other)]
    k = (early[1] - early[0]) / (controls[1] - controls[0])
    if k <= 0:
        raise spice.SimulationError("the macro's ring does not speed up with the control")

    # Frequency after the start-up, moved from its mean control to v0
    span = fit_span(divider)
    v_fit = mean_between(free["t"], free["control"], *span)
    f0 = fit_frequency(divider) + k * (v0 - v_fit)
    say(f"free run at {v0:.4f} V: {f0 / 1e9:.5f} GHz after {STARTUP_PERIODS} start-up period, the controls "
        f"{(v_fit - v0) * 1e3:.3f} mV off C1 there; first divider edge {divider[0] * 1e9:.4f} ns")
    say(f"gain {k / 1e9:.4f} GHz/V over {(controls[1] - controls[0]) * 1e3:.3f} mV; "
        f"free runs {clock.time() - started:.0f} s")
    return {"v0": v0, "f0": f0, "k": k, "first_edge": divider[0], "ring_start": free["taps"][0],
            "control_sag": v_fit - v0}


def first_edge_at(fit, v):
    """First divider edge of the macro at C1 voltage v: the free run's, with the ring cycles rescaled."""
    f = fit["f0"] + fit["k"] * (v - fit["v0"])
    return fit["ring_start"] + (fit["first_edge"] - fit["ring_start"]) * fit["f0"] / f


# Run 1: settling, with a behavioural oscillator and divider fitted to the macro

BEHAVIOURAL_VCO = """
* behavioural oscillator and divider: divided phase x (cycles) from the control deviations
* The integrator is scaled to 1 pF and switched on after the operating point, so that no
* large current flows before the controls take their initial values. The divider's own delay
* is left out: inside the loop it moves the ring's phase, not the phase at the detector.
Bphase 0 xph i={{1e-12*u(time)*({ka:.6e}*(v(vctrl_a)-{v0:.6f})+{kb:.6e}*(v(vctrl_b)-{v0:.6f}))/{n}}}
Cphase xph 0 1p
Rphase xph 0 1e15
Bdiv div_ideal 0 v={{vdd/2*(1-tanh(20*sin(2*pi*({f0:.9e}/{n}*(time-{t0:.6e})+v(xph)-0.25))))}}
Rdivbuf div_ideal div_mid 2k
Xdivsplit div_mid div_mid divp divn vdd_bench 0 hinv
* ring gate load on the controls
Cload_a vctrl_a 0 {load_a:.4e}
Cload_b vctrl_b 0 {load_b:.4e}
"""

SETTLE_NAMES = ["refp", "divp", "vctrl_a", "vctrl_b", "c1node_a", "c1node_b", "up_bp", "dn_n",
                "vpre", "vhi_ref", "vmid_ref", "vlo_ref", "vwin_clk"]


# Divider edges rise at divp a quarter period after the phase origin, by the -0.25 in Bdiv. At the
# origin itself the behavioural divider rests at a rail: with an edge there instead, the operating
# point once left the detector's DN flip-flop set and the run started with DN on.
SETTLE_ORIGIN = 0.0
SETTLE_FIRST_REF = SETTLE_ORIGIN + T_REF / 4 - SETTLE_ERROR


def settle_spans():
    """Spans where the settling run holds its step: each reference edge, rising and falling, and
    each vwin_clk edge with the comparators' evaluation behind it."""
    rising = SETTLE_FIRST_REF + T_REF * np.arange(SETTLE_CYCLES + 1)
    return stepbound.merged(stepbound.windows(rising, EDGE_BEFORE, EDGE_AFTER)
                            + stepbound.windows(rising + T_REF / 2, EDGE_BEFORE, FALL_AFTER)
                            + stepbound.windows(settle_clock_edges(), VWIN_BEFORE, VWIN_AFTER))


def settle_clock_edges():
    """vwin_clk's release after the operating point and its rises in the settling run."""
    return np.concatenate([[VWIN_RELEASE], vwin_rises(SETTLE_FIRST_REF, SETTLE_CYCLES)])


def settle_bound(step, quiet):
    """Bench lines that hold the settling run's step: step around the reference edges, at most
    VWIN_STEP where the comparators evaluate, and quiet between the spans."""
    clock = settle_clock_edges()
    points = []
    for start, end in settle_spans():
        fine = min(step, VWIN_STEP) if np.any((clock >= start) & (clock <= end)) else step
        # a span from the run's start holds its step from time zero
        ahead = [(start - stepbound.RAMP, quiet)] if start > stepbound.RAMP else [(0.0, fine)]
        points += ahead + [(start, fine), (end, fine), (end + stepbound.RAMP, quiet)]
    if points[0][0] > 0:
        points.insert(0, (0.0, quiet))
    return stepbound.profile_lines(points)


def settle_deck(corner, netlist, band, icp, ring, loads, r_tie, data, step, osdi, quiet=QUIET_STEP):
    """The settling run at step around the edges and up to quiet between them (one step if equal)."""
    stop = SETTLE_FIRST_REF + SETTLE_CYCLES * T_REF
    bound = settle_bound(step, quiet) if quiet > step else []
    v0 = ring["v0"]
    vco = BEHAVIOURAL_VCO.format(ka=ring["ka"], kb=ring["kb"], v0=v0, n=N, f0=ring["f0"], t0=SETTLE_ORIGIN,
                                 load_a=loads[0], load_b=loads[1])
    return "\n".join([
        "* closed loop settling run: transistor detector, pumps, filters and bias",
        spice.header(corner), netlist, decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        controls(band, icp, vwin_clock(SETTLE_FIRST_REF, SETTLE_CYCLES)), pump_enable(True),
        reference_pulse(SETTLE_FIRST_REF),
        "Xref ref_in refp refn vdd 0 refbuf",
        "Xpfd refp refn divp divn pfd_en up_bp dn_n up_p up_n dn_p vdd 0 pfd",
        "Xbias bias_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b vpre vhi_ref vmid_ref vlo_ref vdd 0 bias",
        "Xpump_a up_bp dn_n pfd_en icp0 icp1 icp2 icp3 pbias_a nbias_a vctrl_a vdd 0 pump",
        "Xpump_b up_bp dn_n pfd_en icp0 icp1 icp2 icp3 pbias_b nbias_b vctrl_b vdd 0 pump",
        "Xfilter_a vctrl_a c1node_a vdd 0 filter",
        "Xfilter_b vctrl_b c1node_b vdd 0 filter",
        f"Rtie c1node_a c1node_b {{{r_tie:.6g}*rspread}}",
        "Xpreset pre vpre c1node_a c1node_b vdd 0 preset",
        "Xvwin vctrl_a vctrl_b vwin_clk vhi_ref vmid_ref vlo_ref vhi vlo vmid vdd 0 vwin",
        "Nlhp hil vhi vdd vdd pmos_lvt nfin=1 l=21n", "Nlhn hil vhi 0 0 nmos_lvt nfin=1 l=21n",
        "Nllp lol vlo vdd vdd pmos_lvt nfin=1 l=21n", "Nlln lol vlo 0 0 nmos_lvt nfin=1 l=21n",
        "Nlmp midl vmid vdd vdd pmos_lvt nfin=1 l=21n", "Nlmn midl vmid 0 0 nmos_lvt nfin=1 l=21n",
        vco,
        *bound,
        f".ic v(vctrl_a)={v0:.6f} v(vctrl_b)={v0:.6f} v(c1node_a)={v0:.6f} v(c1node_b)={v0:.6f} v(xph)=0"
        f" v({VWIN_PULSE_NODE})=0",
        decks.SOLVER, KLU, VWIN_CHGTOL,
        f".tran 2p {stop:.6e} 0 {max(quiet, step):.3e}",
        ".control", *([stepbound.control_line(osdi)] if bound else []), "run",
        f"wrdata {data} " + " ".join(f"v({name})" for name in SETTLE_NAMES),
        ".endc", ".end", ""])


def stored_charge(netlist, corner, loads, w):
    """Charge held on both filters and the ring gate loads (C), from the node voltages."""
    _, c1, c2 = decks.filter_values(netlist)
    c1, c2 = c1 * corner.cspread, c2 * corner.cspread
    return c1 * (w["c1node_a"] + w["c1node_b"]) + (c2 + loads[0]) * w["vctrl_a"] + (c2 + loads[1]) * w["vctrl_b"]


def detector_slope(errors, charges, lock_offset, reach=STEP_ERROR):
    """Net pump charge per second of phase error (A), by a line through the cycles within reach of the lock offset.

    This is the gain that the loop sees. The detector's on-time difference moves by more than the
    phase error near lock (1.3 times at ss), so it is larger than the DC pump current.
    """
    e = np.asarray(errors, dtype=float)
    q = np.asarray(charges, dtype=float)
    if e.ndim != 1 or e.shape != q.shape or not np.all(np.isfinite(e) & np.isfinite(q)):
        raise spice.SimulationError("detector slope: phase errors and charges must be finite and alike in length")
    near = np.abs(e - lock_offset) <= reach
    span = float(np.ptp(e[near])) if near.any() else 0.0
    if np.count_nonzero(near) < 5 or span < reach / 2:
        raise spice.SimulationError(f"detector slope: {np.count_nonzero(near)} cycles near lock spanning "
                                    f"{span * 1e12:.1f} ps, at least 5 spanning {reach / 2 * 1e12:.0f} ps needed")
    slope = float(np.polyfit(e[near], q[near], 1)[0])
    if not slope > 0:
        raise spice.SimulationError(f"detector slope {slope:.4g} A: the pumps do not correct the error")
    return slope


def settle(corner, netlist, folder, band, icp, ring, loads, r_tie):
    started = clock.time()
    osdi = stepbound.compile_model(folder)
    try:
        spice.run_stepped(lambda step: settle_deck(corner, netlist, band, icp, ring, loads, r_tie, "settle.txt",
                                                   step, osdi),
                          SETTLE_STEPS, folder, "settle", timeout=7200)
    except spice.SimulationError as error:
        # A collapse that every step around the edges keeps comes from the quiet time: hold one step
        if "Timestep too small" not in str(error):
            raise
        say("settling run: the time step collapsed at every step with a quiet time, rerun at one step")
        spice.run_stepped(lambda step: settle_deck(corner, netlist, band, icp, ring, loads, r_tie, "settle.txt",
                                                   step, osdi, quiet=step),
                          SETTLE_STEPS, folder, "settle", timeout=7200)
    seconds = clock.time() - started
    say(f"settling run: {seconds:.0f} s")
    t, w = spice.read_wrdata(folder / "settle.txt", SETTLE_NAMES)
    level = corner.vdd / 2
    refs, divs = measure.phase_pairs(measure.crossings(t, w["refp"], level), measure.crossings(t, w["divp"], level))
    errors = divs - refs
    say("phase error every 10th cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors[::10]))

    # States at each reference edge, as the model takes them
    states = {name: np.interp(refs, t, w[name]) for name in ("vctrl_a", "vctrl_b", "c1node_a", "c1node_b")}

    # Reference pad to refp delay, from the source's mid-edge times
    source = SETTLE_FIRST_REF + np.round((refs - SETTLE_FIRST_REF) / T_REF) * T_REF
    ref_delay = float(np.median(refs - source))

    # Net pump charge of each cycle, between the quiet mid-cycle instants
    bounds = np.concatenate([refs - T_REF / 2, [refs[-1] + T_REF / 2]])
    bounds = bounds[bounds <= t[-1]]
    charges = np.diff(np.interp(bounds, t, stored_charge(netlist, corner, loads, w)))

    # Lock: offset, on-times and levels over the last ten cycles
    late = refs[-10]
    on_up = measure.pulse_widths(t, w["up_bp"], level, high=False)
    on_dn = measure.pulse_widths(t, w["dn_n"], level, high=True)
    lock_offset = float(np.mean(errors[-10:]))
    return {
        "errors": errors, "refs": refs, "states": states, "ref_delay": ref_delay,
        "lock_offset": lock_offset,
        "detector_slope": detector_slope(errors[:charges.size], charges, lock_offset),
        "c1": (float(np.interp(refs[-1], t, w["c1node_a"])), float(np.interp(refs[-1], t, w["c1node_b"]))),
        "controls": (float(w["vctrl_a"][-1]), float(w["vctrl_b"][-1])),
        "on_up": float(np.mean(on_up[1][on_up[0] > late])), "on_dn": float(np.mean(on_dn[1][on_dn[0] > late])),
        "levels": {name: float(w[name][-1]) for name in ("vpre", "vhi_ref", "vmid_ref", "vlo_ref")},
        "seconds": seconds}


# Model parameters from the bench's own runs

def pump_currents(corner, folder, icp, v):
    """One pump's UP and DN current (A) at code icp with its output held at v."""
    lines = decks.pump_fixture(corner, icp, drivers=1)
    lines = [line.replace("Vout out 0 0.35", f"Vout out 0 {v:.6f}") for line in lines]
    deck = "\n".join(["* pump current at the loop's control", *lines,
                      "Vup up 0 pwl(0 0 0.2n 0 0.22n {vdd} 1.2n {vdd} 1.22n 0)",
                      "Vdnb dnb 0 pwl(0 {vdd} 2.2n {vdd} 2.22n 0 3.2n 0 3.22n {vdd})",
                      ".tran 5p 3.5n",
                      ".meas tran i_up avg i(vout) from=0.8n to=1.1n",
                      ".meas tran i_dn avg i(vout) from=2.8n to=3.1n",
                      ".end", ""])
    found = spice.measures(spice.run(deck, folder, "pump"))
    try:
        # Current into Vout is the pump's output current: UP sources, DN sinks
        i_up, i_dn = found["i_up"], -found["i_dn"]
    except KeyError as missing:
        raise spice.SimulationError(f"pump run printed no {missing}") from None
    if not (i_up > 0 and i_dn > 0):
        raise spice.SimulationError(f"pump currents UP {i_up} A, DN {i_dn} A have the wrong sign")
    return i_up, i_dn


def preset_resistance(corner, folder):
    """On-resistance (ohm) from vpre to one C1 node with pre high, from a 10 mV offset."""
    deck = "\n".join([
        "* preset on-resistance",
        spice.header(corner), spice.cells(["preset"]),
        "Vdd vdd 0 {vdd}", "Vpre_en pre 0 {vdd}", "Vpre vpre 0 {vdd/2}",
        "Va c1node_a 0 {vdd/2+0.01}", "Vb c1node_b 0 {vdd/2}",
        "Xpreset pre vpre c1node_a c1node_b vdd 0 preset",
        ".op", ".control", "run", "let r = 0.01 / -i(va)", "echo preset_ohm = $&r", ".endc", ".end", ""])
    found = spice.measures(spice.run(deck, folder, "preset"))
    if not 0 < found.get("preset_ohm", -1) < 1e6:
        raise spice.SimulationError(f"preset on-resistance {found.get('preset_ohm')} is not a resistance")
    return found["preset_ohm"]


def table_sweep(corner, folder, band, anchor):
    """The lock band's slow control sweep on the vco and buffer at the corner, as the model bench runs it."""
    started = clock.time()
    result = osctable.sweep(corner, folder, band, corner.temp, anchor, split=False, single=True)
    say(f"oscillator table sweep of band {band}: {clock.time() - started:.0f} s")
    return result


def table_oscillator(vdd, band, table, v0, f_macro, preset_v, loads):
    """The model's oscillator section: the lock band's table, moved to the macro's frequency at v0.

    The table's shape and gain are kept. Returns the section and the table's own frequency at v0.
    """
    grid = osctable.grid(vdd)
    row = np.asarray(table["up"], dtype=float)
    if row.shape != (len(grid),) or not np.all(np.isfinite(row) & (row > 0)):
        raise spice.SimulationError(f"the table sweep gave {row.size} frequencies for its {len(grid)} grid points")
    if not np.isfinite(f_macro) or f_macro <= 0:
        raise spice.SimulationError(f"the macro's free-running frequency {f_macro!r} is not a frequency")

    def section(shift):
        rows = [[list(row + shift) if code == band else None for code in range(16)] for _ in parameters.TEMPS_C]
        at_preset = float(np.interp(preset_v, grid, row + shift))
        return {"temps_c": list(parameters.TEMPS_C), "v_grid": grid, "f_hz": rows, "f_split_hz": {},
                "share_a": float(table["share_a"]), "f_mid_hz": [[at_preset] * 16 for _ in parameters.TEMPS_C],
                "c_ctrl_f": float(np.mean(loads))}

    # Read the table at v0 through the model's own curve
    plain = Oscillator({"osc": section(0.0), "window": {"preset_v": preset_v}})
    f_table = float(plain.f(v0, v0, band, band, parameters.TEMPS_C[1]))
    return section(f_macro - f_table), f_table


MOVED_TO_FREE = "the macro's free-running frequency"
MOVED_TO_LOOP = "the ring's frequency over the transistor run's lock cycles ahead of the step"


def loop_parameters(corner, netlist, icp, osc, record, pump, preset_ohm, r_tie, moved_to=MOVED_TO_FREE):
    """The model's parameter set for this loop: the table oscillator and the bench's measurements.

    The pumps' DC currents are scaled together to the detector's slope, so that the model's
    charge per ps of error near lock is the loop's. moved_to names the frequency that the table
    oscillator was moved to.
    """
    vdd = corner.vdd
    r1, c1, c2 = decks.filter_values(netlist)
    scale = record["detector_slope"] / (pump[0] + pump[1])
    i_up, i_dn = pump[0] * scale, pump[1] * scale
    levels = record["levels"]
    return parameters.check({
        "generator": f"benches/loop.py at {corner.name} (schematic; oscillator: the lock band's slow control "
                     f"sweep on the vco and buffer at the corner's temperature, moved to {moved_to}, "
                     "at every temperature, for its band only; pumps: DC currents scaled to the "
                     "settling run's charge per ps of error near lock)",
        "corner": corner.name, "process": corner.process, "vdd": vdd, "temp_c": corner.temp,
        "rspread": corner.rspread, "cspread": corner.cspread, "f_ref_hz": F_REF,
        "pfd": {"on_up_s": record["on_up"], "on_dn_s": record["on_dn"],
                "lock_offset_s": record["lock_offset"]},
        "pump": {"i_up_a": [i_up * (1 + code) / (1 + icp) for code in range(16)],
                 "i_dn_a": [i_dn * (1 + code) / (1 + icp) for code in range(16)],
                 "measured_codes": [icp], "mismatch_ab": 0.0},
        "filter": {"r1_ohm": r1 * corner.rspread, "c1_f": c1 * corner.cspread, "c2_f": c2 * corner.cspread,
                   "r_tie_ohm": r_tie * corner.rspread},
        "window": {"vlo_v": levels["vlo_ref"], "vhi_v": levels["vhi_ref"], "preset_v": levels["vpre"],
                   "vmid_v": levels["vmid_ref"],
                   "preset_ohm": preset_ohm, "comparator_offset_v": COMPARATOR_OFFSET},
        "osc": osc,
    })


# Run 2: ten reference cycles with every block on transistors, started in lock

def transistor_edges(first_div, record):
    """Reference pad edges: in lock from the first divider edge, then a step at STEP_CYCLE.

    The first edge reaches refp the settling run's lock offset ahead of the divider. From
    STEP_CYCLE on the reference comes STEP_ERROR earlier, so the divider lags by that much more.
    """
    first = first_div - record["lock_offset"] - record["ref_delay"]
    edges = first + T_REF * np.arange(TRANSISTOR_CYCLES + 1)
    edges[STEP_CYCLE:] -= STEP_ERROR
    return edges


def transistors(corner, netlist, folder, band, icp, record, fit, ring, step_params, steps, nodeset=()):
    """Ten reference cycles with every block on transistors, a reference step, and the model beside them.

    step_params gives the model's parameters with the ring at a frequency at v0; the model beside
    the step takes the ring's frequency over the lock cycles ahead of it.
    """
    level = corner.vdd / 2
    c1 = record["c1"]
    first_div = first_edge_at(fit, float(np.mean(c1)))
    edges = transistor_edges(first_div, record)
    stop = edges[-1] + RUN_TAIL
    started = clock.time()
    spice.run_stepped(lambda step: macro_deck(corner, netlist, band, icp, c1, stop, "loop.txt", step, edges,
                                              nodeset=nodeset),
                      steps, folder, "loop", timeout=7200)
    seconds = clock.time() - started
    say(f"transistor run: {seconds:.0f} s")
    t, w = spice.read_wrdata(folder / "loop.txt", MACRO_NAMES)

    ref_edges = measure.crossings(t, w["refp"], level)
    div_all = measure.crossings(t, w["divp"], level)
    div_edges = div_all[div_all > 1.03e-9]
    tap_edges = measure.crossings(t, w["div_tap"], level)
    counts = measure.counts_between(div_edges, tap_edges)
    paired, partners = measure.phase_pairs(ref_edges, div_edges)
    errors = partners - paired
    if len(errors) < TRANSISTOR_CYCLES:
        raise spice.SimulationError(f"transistor run: {len(errors)} phase errors, {TRANSISTOR_CYCLES} expected")
    say(f"first divider edge {div_edges[0] * 1e9:.4f} ns, predicted {first_div * 1e9:.4f} ns")

    # Net pump charge of each cycle, from both filters' stored charge
    r1, c1f, c2f = decks.filter_values(netlist)
    c1f, c2f = c1f * corner.cspread, c2f * corner.cspread
    stored = c1f * (w["c1node_a"] + w["c1node_b"]) + c2f * (w["vctrl_a"] + w["vctrl_b"])
    bounds = np.concatenate([paired - T_REF / 2, [paired[-1] + T_REF / 2]])
    bounds = bounds[bounds <= t[-1]]
    charge = np.diff(np.interp(bounds, t, stored))
    judged = min(len(charge), len(errors))

    # The detector balances at the lock offset, so the sign of a correction is judged about it
    deviation = errors[:judged] - record["lock_offset"]
    signs = measure.sign_errors(deviation, charge[:judged], deadband=SIGN_DEADBAND)
    seen = int(np.count_nonzero(np.abs(deviation) > SIGN_DEADBAND))
    if seen == 0:
        raise spice.SimulationError("no cycle of the transistor run left the deadband: no sign was judged")
    say("phase error by cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    say("net charge by cycle (fC): " + " ".join(f"{q * 1e15:.1f}" for q in charge))
    say("counts by cycle: " + " ".join(str(int(c)) for c in counts))

    # Power and spur in lock, over whole cycles before the step
    t0 = paired[0] + T_REF / 2
    t1 = t0 + (STEP_CYCLE - 1) * T_REF
    power = measure.average_power(t, np.full_like(t, corner.vdd), -w["idd"], t0, t1)
    weighted = (ring["ka"] * w["vctrl_a"] + ring["kb"] * w["vctrl_b"]) / (ring["ka"] + ring["kb"])
    spur = measure.spur_dbc(t, weighted, t0, t1, F_REF, ring["ka"] + ring["kb"])

    # Model from the state at the step, its ring at the frequency of the lock cycles ahead of it
    f_loop = loop_frequency(t, (w["vctrl_a"] + w["vctrl_b"]) / 2, div_edges, ring["ka"] + ring["kb"], ring["v0"])
    params = step_params(f_loop)
    states = [np.interp(paired, t, w[name]) for name in ("vctrl_a", "vctrl_b", "c1node_a", "c1node_b")]
    arguments = (params, errors, STEP_CYCLE, *states, N, band, band, icp)
    try:
        model = compare.step_run(*arguments)["error_s"]
        step_pct = compare.step_error_pct(arguments[0], errors, STEP_CYCLE, STEP_ERROR, *arguments[3:])
    except ValueError as error:
        raise spice.SimulationError(f"the model beside the transistor run: {error}") from None
    say("model from the step (ps): " + " ".join(f"{e * 1e12:.1f}" for e in model))

    return {"errors": errors, "charge": charge, "counts": counts, "model": model, "seconds": seconds,
            "count_errors": measure.count_errors(counts, N), "sign_errors": signs, "cycles_judged": seen,
            "transistor_error": measure.largest(errors), "transistor_drift": measure.drift(errors, STEP_CYCLE),
            "model_diff": float(np.max(np.abs(model - errors[STEP_CYCLE:]))), "step_pct": step_pct,
            "power_mw": power * 1e3, "ref_spur_dbc": spur, "f_loop": f_loop, "params": params}


def main():
    begun, start_cpu = clock.time(), spice.simulator_cpu()
    corner = spice.Corner.from_environment()
    folder = spice.workdir("loop")
    netlist = decks.netlist("refbuf", "pfd", "divider", "vco", "outbuf", "wettwinring")
    steps = spice.Steps(decks.MAX_STEPS, MACRO_FIRST_STEP.get(corner.process))
    say(f"corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C; "
        f"macro runs from a {steps.first * 1e12:g} ps step")

    # Band, control and pump code on the oscillator deck
    started = clock.time()
    band, f_mid = find_band(corner, folder)
    icp = icp_for(band, band)

    # Find the macro's operating point beside the control search, which then runs one deck at a time
    with ThreadPoolExecutor(1) as pool:
        rest = pool.submit(rest_point, corner, netlist, folder / "rest", band, icp, 0.5 * corner.vdd)
        v0, f_osc = find_control(corner, folder, band, workers=1)
        nodeset = rest.result()
    loads = gate_load(corner, folder / "gate_load", band, v0)
    print(f"preset_band = {band}")
    print(f"preset_icp = {icp}")
    print(f"preset_vctrl_v = {v0:.4f}")
    print(f"preset_f_ghz = {f_osc / 1e9:.4f}")
    print(f"ctrl_load_ff = {np.mean(loads) * 1e15:.2f}")
    say(f"oscillator deck: {clock.time() - started:.0f} s")

    # Ring as loaded in the macro; the rings are mirror images, so each control has half the gain
    fit = ring_fit(corner, netlist, folder, band, icp, v0, steps, nodeset)
    ring = {"v0": v0, "f0": fit["f0"], "ka": fit["k"] / 2, "kb": fit["k"] / 2}
    print(f"macro_f_ghz = {ring['f0'] / 1e9:.5f}")
    print(f"macro_offset_pct = {100 * (ring['f0'] / f_osc - 1):.3f}")
    print(f"macro_control_sag_mv = {fit['control_sag'] * 1e3:.3f}")
    print(f"kvco_a_ghz_per_v = {ring['ka'] / 1e9:.4f}")
    print(f"kvco_b_ghz_per_v = {ring['kb'] / 1e9:.4f}")

    # Settling run, with the lock band's table sweep beside it
    r_tie = tie_resistance(netlist)
    with ThreadPoolExecutor(1) as pool:
        table = pool.submit(table_sweep, corner, folder / "table", band, (v0, f_osc))
        record = settle(corner, netlist, folder, band, icp, ring, loads, r_tie)
        table = table.result()
    largest, wander = measure.lock_figures(record["errors"], last=20)
    print(f"lock_error_ps = {largest * 1e12:.2f}")
    print(f"lock_wander_ps = {wander * 1e12:.2f}")
    print(f"lock_offset_ps = {record['lock_offset'] * 1e12:.2f}")
    print(f"vctrl_diff_mv = {abs(record['controls'][0] - record['controls'][1]) * 1e3:.3f}")

    # Table oscillator at the macro's frequency
    osc, f_table = table_oscillator(corner.vdd, band, table, v0, ring["f0"], record["levels"]["vpre"], loads)
    gain = sum(Oscillator({"osc": osc, "window": {"preset_v": record["levels"]["vpre"]}})
               .kvco(v0, v0, band, band, corner.temp))
    print(f"table_f_ghz = {f_table / 1e9:.5f}")
    print(f"table_offset_pct = {100 * (ring['f0'] / f_table - 1):.3f}")
    print(f"kvco_table_ghz_per_v = {gain / 1e9:.4f}")
    print(f"table_share_a = {osc['share_a']:.4f}")

    # Model against the settling run
    with ThreadPoolExecutor(2) as pool:
        pump = pool.submit(pump_currents, corner, folder / "pump", icp, float(np.mean(record["c1"])))
        preset_ohm = preset_resistance(corner, folder / "preset")
        pump = pump.result()
    params = loop_parameters(corner, netlist, icp, osc, record, pump, preset_ohm, r_tie)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    states = record["states"]
    arguments = (params, record["errors"], states["vctrl_a"], states["vctrl_b"], states["c1node_a"],
                 states["c1node_b"], N, band, band, icp)
    try:
        settle_pct = compare.settle_error_pct(*arguments)
        predicted = compare.model_run(*arguments)["error_s"]
    except ValueError as error:
        raise spice.SimulationError(f"the model against the settling run: {error}") from None
    print(f"pump_up_ua = {pump[0] * 1e6:.3f}")
    print(f"pump_dn_ua = {pump[1] * 1e6:.3f}")
    print(f"detector_slope_ua = {record['detector_slope'] * 1e6:.3f}")
    print(f"detector_gain = {record['detector_slope'] / (pump[0] + pump[1]):.4f}")
    print(f"model_settle_pct = {settle_pct:.2f}")

    # Whole loop on transistors
    # The run starts from the settling run's C1 voltages, lock offset and reference delay, so the
    # two can't run side by side. The settling run waits for the free runs in the same way, for its ring.
    def step_params(f_loop):
        section, _ = table_oscillator(corner.vdd, band, table, v0, f_loop, record["levels"]["vpre"], loads)
        return loop_parameters(corner, netlist, icp, section, record, pump, preset_ohm, r_tie, MOVED_TO_LOOP)

    figures = transistors(corner, netlist, folder, band, icp, record, fit, ring, step_params, steps, nodeset)
    (folder / "params_step.json").write_text(json.dumps(figures["params"], indent=1) + "\n")
    print(f"loop_f_ghz = {figures['f_loop'] / 1e9:.5f}")
    print(f"loop_offset_pct = {100 * (figures['f_loop'] / ring['f0'] - 1):.3f}")
    print(f"transistor_error_ps = {figures['transistor_error'] * 1e12:.2f}")
    print(f"transistor_drift_ps = {figures['transistor_drift'] * 1e12:.3f}")
    print(f"transistor_model_diff_ps = {figures['model_diff'] * 1e12:.2f}")
    print(f"model_step_pct = {figures['step_pct']:.2f}")
    print(f"model_error_pct = {compare.model_error_pct(settle_pct, figures['step_pct']):.2f}")
    for name in ("count_errors", "sign_errors", "cycles_judged"):
        print(f"{name} = {figures[name]}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"ref_spur_dbc = {figures['ref_spur_dbc']:.1f}")

    # Per-cycle record for the lock plot
    (folder / "cycles.json").write_text(json.dumps({
        "corner": corner.name,
        "settle": {"t_ref_s": record["refs"].tolist(), "error_s": record["errors"].tolist(),
                   "model_start": compare.START_CYCLE, "model_error_s": predicted.tolist()},
        "transistor": {"error_s": figures["errors"].tolist(), "step_cycle": STEP_CYCLE,
                       "step_error_s": STEP_ERROR,
                       "model_error_s": figures["model"].tolist()},
    }, indent=1) + "\n")
    say(f"bench: {clock.time() - begun:.0f} s, {spice.simulator_cpu():.0f} s of ngspice CPU time")
    spice.print_cpu(start_cpu)


if __name__ == "__main__":
    main()
