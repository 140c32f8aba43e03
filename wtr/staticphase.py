"""Static phase error deck and its measurements."""

import re

import numpy as np

from . import decks, measure, mismatch, spice

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 30e-12
FIRST_EDGE = 0.5e-9
ENABLE = 0.1e-9
R_TIE = 10e3

# Each run holds one ref-to-div offset for three detector events from the operating point. The
# first is a warm-up, since a cycle's net charge carries up to 0.3 fC from the cycle before. At ff
# the pump's steering nodes swing from cycle to cycle before they settle, so the charge is the mean
# of the two whole cycles that follow it.
CYCLES = 3
AVERAGED = CYCLES - 1

# Cycles are cut this long after the later source edge, once the pulses and the reset are over.
# Anywhere in the quiet part serves, since a whole period lies between two cuts.
QUIET = 0.5e-9

# A search runs one offset, then a second where the first run's charge and an expected slope put
# the zero, past it by 15 % of the distance and at least 3 ps so that the pair brackets it, and 10
# to 100 ps from the first. When the runs miss the zero, a further run is aimed past the
# extrapolated zero by half its distance from the nearest run, at least 5 ps, since the charge
# curve flattens away from zero offset. The pair around the zero is taken when the zero lies within
# 2 ps of one of its runs, or when the pair is at most 30 ps wide and the curve does not bend there.
# The curve bends where a neighbouring pair's slope differs by more than 1.5 times: the kink near
# zero offset put a seed 7 ps off across a 27 ps pair. Otherwise a run is aimed at the zero of the
# two sides of the bend, or else at the zero that the two runs nearest to it give, where that lies
# inside the pair and more than 2 ps from both runs, and at the pair's own zero where it does not.
# Four further runs at most.
SLOPE = 0.07e-15 / 1e-12  # 0.05 to 0.11 fC/ps near the zero at the three corners
OVERSHOOT = (3e-12, 0.15)
SPACING = (10e-12, 100e-12)
MARGIN = 5e-12
RESOLUTION = 30e-12
CLOSE = 2e-12
BEND = 1.5
EXTRA_TRIES = 4

# Time steps. A run's largest step is QUIET_STEPS times its nominal step, which the quiet time
# between edges takes. Around the edges the step follows the truncation error of the nodes'
# charge: CHGTOL at 0.1 fC lets a gate's 1 fF node limit it, where the default 10 fC let gear
# step into an edge too far and collapse the step. TRTOL is held at 2: at 5 one seed in ten
# collapsed at every step size in a pulse's reset. Each source edge's two corners are
# breakpoints at which the step restarts small. At tt these settings took 30 % fewer Newton
# iterations than a 6 ps step everywhere, and a run's net charge came within 0.024 fC of a run
# at 0.6 ps steps around the edges, where the 6 ps step gave 0.068 fC.
QUIET_STEPS = 16
TRAN_OPTIONS = "klu trtol=2 chgtol=1e-16 itl4=100"

# The enable wakes the detector's clear and both flip-flops at once, and some seeds collapsed the
# step there at every step size; so did strikes at a large step. A breakpoint every BREAK_STEPS
# steps across ENABLE_WINDOW, and across each window that a deck adds, keeps the step small
# there: ngspice restarts at a tenth of the spacing after a breakpoint.
ENABLE_WINDOW = (-20e-12, 300e-12)
BREAK_STEPS = 2.5

# Control window points as fractions of vdd
POINTS = {"vlo": 0.35, "mid": 0.5, "vhi": 0.65}

# Ring gate load on each control
RING_LOAD = 20e-15

CELLS = ["hinv", "hnand2", "hnor2", "hdff", "pump", "filter", "bias", "refbuf", "pfd"]

DATA_NAMES = ["refp", "divp", "up_bp", "dn_n", "vctrl_a", "vctrl_b", "ihold_a", "ihold_b"]


# Deck

def clock_pwl(edges, low=0.0, high="{vdd}"):
    """PWL points of a 50 % clock whose rising edges cross the middle at `edges`."""
    points = [(0.0, low)]
    for t in edges:
        points += [(t - EDGE / 2, low), (t + EDGE / 2, high),
                   (t + T_REF / 2 - EDGE / 2, high), (t + T_REF / 2 + EDGE / 2, low)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def schedule(offset, cycles=CYCLES):
    """Reference and divider edges at the sources, the earlier of each pair at FIRST_EDGE and a period apart."""
    offset = measure._number(offset, "offset")
    if abs(offset) >= T_REF / 4:
        raise ValueError(f"offset {offset:.4g} s is not within a quarter period")
    ref = FIRST_EDGE + max(0.0, -offset) + T_REF * np.arange(cycles)
    return ref, ref + offset


def cycle_bounds(offset, cycles=CYCLES):
    """Quiet instants QUIET after the later source edge of each event; the averaged cycles lie between them."""
    ref, div = schedule(offset, cycles)
    return np.maximum(ref, div) + QUIET


def netlist(seed=None):
    """The blocks of the deck, with a seeded threshold draw on every device when a seed is given."""
    text = spice.cells(CELLS)
    return mismatch.apply(text) if seed is not None else text


def deck(corner, cells, code, fraction, offset, step, seed=None, data="pfdcp.txt", nodesets=None, cycles=CYCLES,
         windows=(), marks=()):
    """The deck at one offset for `cycles` detector events, its largest step QUIET_STEPS times
    `step`; windows: (start, stop) spans of small steps besides the enable's; marks: single
    breakpoints besides them."""
    ref, div = schedule(offset, cycles)
    stop = cycle_bounds(offset, cycles)[-1] + 50e-12
    hold = fraction * corner.vdd

    header = mismatch.unseeded(spice.header(corner))
    return "\n".join([
        "* static phase error: detector and twin pumps at a held control",
        mismatch.seed_option(seed) if seed is not None else "",
        header, cells,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        decks.bits("bicp", code, 4, "icp"),
        "Rbias_en bias_en vdd_bench 1k",
        "Rpump_en pump_en vdd_bench 1k",

        "* The detector is enabled only after the operating point, which may otherwise hold a",
        "* flip-flop set and a pump on. Its enable is a control bit through 1 kOhm like the others:",
        "* the bench driver's own edge collapsed the time step at ff at 6 ps and at 4 ps. The",
        "* pumps stay enabled, since their operating point with en low does not converge.",
        f"Vpfd_en pfd_en_src 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + EDGE:.6e} {{vdd}})",
        f"Rpfd_en pfd_en_src pfd_en {decks.BIT_OHMS}",

        "* reference and divider-like clock, each through 50 Ohm into a pad buffer",
        f"Vref ref_src 0 pwl({clock_pwl(ref)})",
        "Rref ref_src ref_in 50",
        "Xref ref_in refp refn vdd 0 refbuf",
        f"Vdiv div_src 0 pwl({clock_pwl(div)})",
        "Rdiv div_src div_in 50",
        "Xdiv div_in divp divn vdd 0 refbuf",

        "* detector, bias, twin pumps and filters",
        "Xpfd refp refn divp divn pfd_en up_bp dn_n up_p up_n dn_p vdd 0 pfd",
        "Xbias bias_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b vpre vhi_ref vmid_ref vlo_ref vdd 0 bias",
        "Xpump_a up_bp dn_n pump_en icp0 icp1 icp2 icp3 pbias_a nbias_a vctrl_a vdd 0 pump",
        "Xpump_b up_bp dn_n pump_en icp0 icp1 icp2 icp3 pbias_b nbias_b vctrl_b vdd 0 pump",
        "Xfilter_a vctrl_a c1node_a vdd 0 filter",
        "Xfilter_b vctrl_b c1node_b vdd 0 filter",
        f"Rtie c1node_a c1node_b {{{R_TIE:g}*rspread}}",
        f"Cring_a vctrl_a 0 {RING_LOAD:.3e}",
        f"Cring_b vctrl_b 0 {RING_LOAD:.3e}",

        "* Both C1 nodes are held at the window point, so the controls stay put and each",
        "* pump's charge is read from its holding source.",
        f"Vhold_a c1node_a 0 {hold:.6f}",
        f"Vhold_b c1node_b 0 {hold:.6f}",

        "* operating point of the search's first run" if nodesets else "",
        nodeset_lines(nodesets or {}),
        "* small steps through the enable and the deck's windows",
        breakpoints(step, windows, marks),
        f"{decks.SOLVER} {TRAN_OPTIONS}",
        f".tran 2p {stop:.6e} 0 {QUIET_STEPS * step:.3e}",
        ".control", "run",
        f"wrdata {data} v(refp) v(divp) v(up_bp) v(dn_n) v(vctrl_a) v(vctrl_b) i(vhold_a) i(vhold_b)",
        ".endc", ".end", ""])


def breakpoints(step, windows=(), marks=()):
    """A source alone on a resistor whose corners put a breakpoint every BREAK_STEPS steps across
    the enable's window and each of `windows` (start, stop), and one at each of `marks`; its value
    alternates by a microvolt so that each is a corner."""
    step = measure._number(step, "step", positive=True)
    spans = [(ENABLE + ENABLE_WINDOW[0], ENABLE + ENABLE_WINDOW[1])]
    for start, stop in windows:
        start, stop = measure._number(start, "start"), measure._number(stop, "stop")
        if not stop > start >= 0:
            raise ValueError(f"a window from {start:.4g} s to {stop:.4g} s")
        spans.append((start, stop))
    grid = np.concatenate([np.arange(start, stop - 1e-15, BREAK_STEPS * step) for start, stop in spans])
    marks = measure._array(marks, "marks") if len(marks) else np.array([])
    if np.any(marks < 0):
        raise ValueError("a breakpoint before the run's start")
    times = np.unique(np.concatenate([grid, marks]))
    times = times[np.concatenate([[True], np.diff(times) > BREAK_STEPS * step / 2])]
    points = " ".join(f"{t:.6e} {k % 2}u" for k, t in enumerate(times))
    return f"Vbreak breaks 0 pwl(0 0 {points})\nRbreak breaks 0 1meg"


def nodeset_lines(voltages):
    """.nodeset lines for node voltages, eight a line."""
    items = [f"v({name})={measure._number(value, name):.6g}" for name, value in voltages.items()]
    return "\n".join(".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8))


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints, without branch currents.

    A search's runs share their operating point, since the clocks start low whatever the offset,
    so the later runs start from the first run's nodes and skip its gmin stepping.
    """
    lines = log.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
        header = next(k for k in range(start + 1, len(lines)) if re.fullmatch(r"\s*Node\s+Voltage\s*", lines[k]))
    except StopIteration:
        raise ValueError("the log holds no initial transient solution") from None
    voltages = {}
    for line in lines[header + 2:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) != 2:
            raise ValueError(f"unreadable line in the initial transient solution: {line!r}")
        if "#" not in fields[0]:
            voltages[fields[0]] = measure._number(fields[1], fields[0])
    if not voltages:
        raise ValueError("the initial transient solution holds no node")
    return voltages


def read_run(path):
    """Time and the deck's vectors from its data file; SimulationError on a missing or garbled file."""
    try:
        t, waves = spice.read_wrdata(path, DATA_NAMES)
        measure._series(t, waves["refp"])
        for name in DATA_NAMES:
            measure._array(waves[name], name)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable data ({error})") from None
    return t, waves


# Measurements

def net_charges(t, i_hold, v_out, c_out, bounds):
    """Net charge a pump gives its filter in each interval between bounds.

    The holding source takes what passes R1, and the charge left on the output capacitance is
    added back, so a cycle need not end with the output where it started.
    """
    t, v_out = measure._series(t, v_out, ("t", "v_out"))
    through = measure.cycle_charge(t, i_hold, bounds)
    c_out = measure._number(c_out, "c_out", nonnegative=True)
    return through + c_out * np.diff(np.interp(bounds, t, v_out))


def zero_offset(offsets, charges):
    """Offset at which the net charge crosses zero, by linear interpolation between its neighbours.

    The charge must rise with the offset (a late divider edge needs charge into the filter). A zero
    beyond the measured offsets is extrapolated from the nearest two, and the second value returned
    says so.
    """
    x, q, _ = measure.charge_curve(offsets, charges)
    if not np.all(np.diff(q) > 0):
        raise ValueError("the net charge does not rise with the offset: wrong sign of correction")
    k = int(np.clip(np.searchsorted(q, 0.0), 1, x.size - 1))
    root = x[k - 1] - q[k - 1] * (x[k] - x[k - 1]) / (q[k] - q[k - 1])
    return float(root), not q[0] <= 0 <= q[-1]


def find_zero(evaluate, first, slope=SLOPE, overshoot=OVERSHOOT, spacing=SPACING, margin=MARGIN,
              resolution=RESOLUTION, close=CLOSE, bend=BEND, tries=EXTRA_TRIES):
    """Zero of a rising net charge from a run at `first` and one aimed by `slope`, then at most `tries` further runs.

    evaluate(offset) runs one deck and returns a dict with the offset measured at the detector
    inputs ("offset") and the summed net charge ("charge"). The second run goes where `slope` puts
    the zero from the first run, past it by the larger of overshoot[0] and overshoot[1] times the
    distance, and between spacing[0] and spacing[1] from the first. While the runs miss the zero, a
    further run is aimed past the zero extrapolated from the two nearest, by half its distance from
    the nearest run and at least `margin`. While the zero lies more than `close` from both runs of
    its pair, and the pair lies more than `resolution` apart or the curve bends around it by
    `bend`, a further run is aimed at the bend's zero (bend_zero), or else at the zero that the two
    runs nearest to it give, where that lies more than `close` inside the pair, and at the pair's
    own zero where it does not.
    Returns the zero, whether it was extrapolated, and the runs in order of offset.
    """
    slope = measure._number(slope, "slope", positive=True)
    low, high = (measure._number(s, "spacing", positive=True) for s in spacing)
    if low > high:
        raise ValueError(f"spacing from {low:.3g} to {high:.3g} s")

    def run_at(request):
        return dict(evaluate(request), requested=request)

    # Aim the second run past the zero that the expected slope gives
    runs = [run_at(first)]
    distance = -measure._number(runs[0]["charge"], "charge") / slope
    step = abs(distance) + max(overshoot[0], overshoot[1] * abs(distance))
    step = (1.0 if distance >= 0 else -1.0) * min(max(step, low), high)
    runs.append(run_at(first + step))

    while True:
        runs.sort(key=lambda run: run["offset"])
        offsets = [run["offset"] for run in runs]
        root, outside = zero_offset(offsets, [run["charge"] for run in runs])
        k = int(np.searchsorted(offsets, root))
        charges = [run["charge"] for run in runs]
        bent = not outside and bends(offsets, charges, k, bend)
        wide = (not outside and min(root - offsets[k - 1], offsets[k] - root) > close
                and (offsets[k] - offsets[k - 1] > resolution or bent))
        if not (outside or wide) or len(runs) >= tries + 2:
            return root, outside, runs
        kink = bend_zero(offsets, charges, k, bend) if bent else None
        if kink is not None and min(kink - offsets[k - 1], offsets[k] - kink) <= close:
            kink = None

        # Aim past a zero outside the runs, or inside a wide pair where the two runs nearest to
        # the zero put it, or where the curve bends, at the zero of its two sides; the sources
        # lead the detector inputs by the buffers' skew
        skew = np.mean([run["offset"] - run["requested"] for run in runs])
        if kink is not None:
            target = kink
        elif wide:
            near = sorted(runs, key=lambda run: abs(run["offset"] - root))[:2]
            (x0, q0), (x1, q1) = [(run["offset"], run["charge"]) for run in near]
            guess = x0 - q0 * (x1 - x0) / (q1 - q0) if q1 != q0 else root
            target = guess if offsets[k - 1] + close < guess < offsets[k] - close else root
        else:
            nearest = offsets[-1] if root > offsets[-1] else offsets[0]
            target = root + np.sign(root - nearest) * max(margin, abs(root - nearest) / 2)
        runs.append(run_at(target - skew))


def bends(offsets, charges, k, bend=BEND):
    """Whether a pair next to the pair (k - 1, k) has a slope more than `bend` times above or below its own.

    Offsets increase and the charge rises.
    """
    x = measure._array(offsets, "offsets")
    q = measure._array(charges, "charges")
    if x.size != q.size or not 1 <= k < x.size:
        raise ValueError(f"pair {k - 1}, {k} of {x.size} offsets and {q.size} charges")
    measure._increasing(x, "offsets")
    slopes = np.diff(q) / np.diff(x)
    if not np.all(slopes > 0):
        raise ValueError("the net charge does not rise with the offset: wrong sign of correction")
    ratios = slopes[max(k - 2, 0):k + 1] / slopes[k - 1]
    return bool(np.any((ratios > bend) | (ratios < 1 / bend)))


def bend_zero(offsets, charges, k, bend=BEND):
    """Where the curve bends around the pair (k - 1, k), the zero of the lines through the pairs on either side.

    The lines through the neighbouring pairs meet at a kink, and the zero lies on the upper line
    when the kink is below zero, else on the lower one. Returns None where the curve does not bend
    or that zero falls outside the pair.
    """
    if not bends(offsets, charges, k, bend):
        return None
    x = measure._array(offsets, "offsets")
    q = measure._array(charges, "charges")
    slopes = np.diff(q) / np.diff(x)
    lines = {}
    if k >= 2:
        lines["lower"] = (x[k - 1], q[k - 1], slopes[k - 2])
    if k + 1 < x.size:
        lines["upper"] = (x[k], q[k], slopes[k])

    side = next(iter(lines))
    if len(lines) == 2:
        (x0, q0, s0), (x1, q1, s1) = lines["lower"], lines["upper"]
        if s0 != s1:
            kink = (q1 - q0 + s0 * x0 - s1 * x1) / (s0 - s1)
            side = "upper" if q0 + s0 * (kink - x0) < 0 else "lower"
    x0, q0, s0 = lines[side]
    zero = x0 - q0 / s0
    return float(zero) if x[k - 1] < zero < x[k] else None


def local_slope(runs, root):
    """Charge per offset between the two runs on either side of the zero, or the two nearest to it."""
    offsets = measure._array([run["offset"] for run in runs], "offsets")
    charges = measure._array([run["charge"] for run in runs], "charges")
    if offsets.size < 2:
        raise ValueError("at least two runs are needed")
    measure._increasing(offsets, "offsets")
    k = int(np.clip(np.searchsorted(offsets, measure._number(root, "root")), 1, offsets.size - 1))
    slope = (charges[k] - charges[k - 1]) / (offsets[k] - offsets[k - 1])
    if not slope > 0:
        raise ValueError("the net charge does not rise with the offset: wrong sign of correction")
    return float(slope)


def check_cleared(t, up_bp, dn_n, level, until=FIRST_EDGE):
    """Fail when a pump conducts before the first edge: UP is active low, DN active high."""
    t, up_bp = measure._series(t, up_bp, ("t", "up_bp"))
    t, dn_n = measure._series(t, dn_n, ("t", "dn_n"))
    level = measure._number(level, "level")
    until = measure._number(until, "until", positive=True)
    if until > t[-1]:
        raise ValueError(f"the data end at {t[-1]:.4g} s, before {until:.4g} s")
    lead = t <= until
    if not (np.all(up_bp[lead] > level) and np.all(dn_n[lead] < level)):
        on = t[lead][(up_bp[lead] <= level) | (dn_n[lead] >= level)][0]
        raise ValueError(f"a pump conducts at {on:.4g} s, before the first edge at {until:.4g} s")


def pulse_widths(t, v, level, active_low, starts):
    """Width of the first pulse after each start time; active_low for a pulse that dips below level."""
    t, v = measure._series(t, v)
    level = measure._number(level, "level")
    opening = measure.crossings(t, v, level, rising=not active_low)
    closing = measure.crossings(t, v, level, rising=active_low)
    widths = []
    for start in measure._array(starts, "starts"):
        first = opening[opening > start]
        if first.size == 0:
            raise ValueError(f"no pulse after {start:.4g} s")
        end = closing[closing > first[0]]
        if end.size == 0:
            raise ValueError(f"the pulse at {first[0]:.4g} s does not end")
        widths.append(end[0] - first[0])
    return np.array(widths)


def twin_difference(charge_a, charge_b, r1, r_tie):
    """Mean vctrl_a - vctrl_b that a per-cycle charge difference sustains in lock.

    The loop holds the summed charge at zero, so half the difference flows each cycle from one
    filter to the other, through both R1 and r_tie.
    """
    charge_a = measure._number(charge_a, "charge_a")
    charge_b = measure._number(charge_b, "charge_b")
    r1 = measure._number(r1, "r1", positive=True)
    r_tie = measure._number(r_tie, "r_tie", positive=True)
    return (charge_a - charge_b) / 2 * F_REF * (2 * r1 + r_tie)


def worst_keys(figures, count):
    """Keys of the `count` figures of largest magnitude, worst first."""
    count = measure._count(count, "count", 1)
    if len(figures) < count:
        raise ValueError(f"{len(figures)} figures, {count} wanted")
    keys = list(figures)
    magnitude = np.abs(measure._array([figures[k] for k in keys], "figures"))
    return [keys[k] for k in np.argsort(-magnitude, kind="stable")[:count]]
