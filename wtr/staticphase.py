"""Static phase error deck and its measurements."""

import numpy as np

from . import decks, measure, mismatch, spice

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 30e-12
FIRST_EDGE = 2.5e-9
ENABLE = 1e-9
R_TIE = 10e3

# Each run holds one ref-to-div offset for three cycles from the operating point. At ff the pump's
# steering nodes swing from cycle to cycle before they settle, so the charge is the mean of the
# last two cycles.
CYCLES = 3
AVERAGED = 2

# A search starts from two offsets. When they miss the zero, a further run is aimed past the
# extrapolated zero by half its distance from the nearest run, at least 5 ps, since the charge
# curve flattens away from zero offset. When the pair around the zero lies more than 30 ps apart,
# a run is aimed at the zero that the two runs nearest to it give. Three further runs at most.
MARGIN = 5e-12
RESOLUTION = 30e-12
EXTRA_TRIES = 3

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
    """Reference and divider edges at the sources."""
    ref = FIRST_EDGE + T_REF * np.arange(cycles)
    return ref, ref + offset


def cycle_bounds(cycles=CYCLES):
    """Quiet instants half a period either side of each reference edge."""
    ref, _ = schedule(0.0, cycles)
    return np.concatenate([ref - T_REF / 2, [ref[-1] + T_REF / 2]])


def netlist(seed=None):
    """The blocks of the deck, with a seeded threshold draw on every device when a seed is given."""
    text = spice.cells(CELLS)
    return mismatch.apply(text) if seed is not None else text


def deck(corner, cells, code, fraction, offset, step, seed=None, data="pfdcp.txt"):
    ref, div = schedule(offset)
    stop = cycle_bounds()[-1] + 50e-12
    hold = fraction * corner.vdd

    header = mismatch.unseeded(spice.header(corner))
    return "\n".join([
        "* static phase error: detector and twin pumps at a held control",
        mismatch.seed_option(seed) if seed is not None else "",
        header, cells, decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        decks.bits("bicp", code, 4, "icp"),
        "Rbias_en bias_en vdd_bench 1k",
        "Rpump_en pump_en vdd_bench 1k",

        "* The detector is enabled only after the operating point, which may otherwise hold a",
        "* flip-flop set and a pump on. The pumps stay enabled, since their operating point with",
        "* en low does not converge.",
        f"Vpfd_en pfd_en_src 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + EDGE:.6e} {{vdd}})",
        "Xpfd_en pfd_en_src pfd_en vdd_bench 0 benchdrv",

        "* reference and divider-like clock, each through 50 Ohm into a pad buffer",
        f"Vref ref_src 0 pwl({clock_pwl(ref)})",
        "Rref ref_src ref_in 50",
        "Xref ref_in refp refn vdd 0 refbuf",
        f"Vdiv div_src 0 pwl({clock_pwl(div)})",
        "Rdiv div_src div_in 50",
        "Xdiv div_in divp divn vdd 0 refbuf",

        "* detector, bias, twin pumps and filters",
        "Xpfd refp refn divp divn pfd_en up_bp dn_n up_p up_n dn_p vdd 0 pfd",
        "Xbias bias_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b vpre vhi_ref vlo_ref vdd 0 bias",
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

        decks.SOLVER,
        f".tran 2p {stop:.6e} 0 {step:.3e}",
        ".control", "run",
        f"wrdata {data} v(refp) v(divp) v(up_bp) v(dn_n) v(vctrl_a) v(vctrl_b) i(vhold_a) i(vhold_b)",
        ".endc", ".end", ""])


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
    x = measure._array(offsets, "offsets")
    q = measure._array(charges, "charges")
    if x.size != q.size:
        raise ValueError(f"{x.size} offsets against {q.size} charges")
    if x.size < 2:
        raise ValueError("at least two offsets are needed")
    order = np.argsort(x)
    x, q = x[order], q[order]
    measure._increasing(x, "offsets")
    if not np.all(np.diff(q) > 0):
        raise ValueError("the net charge does not rise with the offset: wrong sign of correction")
    k = int(np.clip(np.searchsorted(q, 0.0), 1, x.size - 1))
    root = x[k - 1] - q[k - 1] * (x[k] - x[k - 1]) / (q[k] - q[k - 1])
    return float(root), not q[0] <= 0 <= q[-1]


def find_zero(evaluate, first, second, margin=MARGIN, resolution=RESOLUTION, tries=EXTRA_TRIES):
    """Zero of a rising net charge from runs at two offsets, then at most `tries` further runs.

    evaluate(offset) runs one deck and returns a dict with the offset measured at the detector
    inputs ("offset") and the summed net charge ("charge"). While the runs miss the zero, a further
    run is aimed past the zero extrapolated from the two nearest, by half its distance from the
    nearest run and at least `margin`. While the pair around the zero lies more than `resolution`
    apart, a further run is aimed at the zero that the two runs nearest to it give.
    Returns the zero, whether it was extrapolated, and the runs in order of offset.
    """
    def run_at(request):
        return dict(evaluate(request), requested=request)

    runs = [run_at(first), run_at(second)]
    while True:
        runs.sort(key=lambda run: run["offset"])
        offsets = [run["offset"] for run in runs]
        root, outside = zero_offset(offsets, [run["charge"] for run in runs])
        k = int(np.searchsorted(offsets, root))
        wide = not outside and offsets[k] - offsets[k - 1] > resolution
        if not (outside or wide) or len(runs) >= tries + 2:
            return root, outside, runs

        # Aim past a zero outside the runs, or inside a wide pair where the two runs nearest to
        # the zero put it; the sources lead the detector inputs by the buffers' skew
        skew = np.mean([run["offset"] - run["requested"] for run in runs])
        if wide:
            near = sorted(runs, key=lambda run: abs(run["offset"] - root))[:2]
            (x0, q0), (x1, q1) = [(run["offset"], run["charge"]) for run in near]
            guess = x0 - q0 * (x1 - x0) / (q1 - q0) if q1 != q0 else root
            target = guess if offsets[k - 1] < guess < offsets[k] else root
        else:
            nearest = offsets[-1] if root > offsets[-1] else offsets[0]
            target = root + np.sign(root - nearest) * max(margin, abs(root - nearest) / 2)
        runs.append(run_at(target - skew))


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
