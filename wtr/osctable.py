"""Oscillator table: control sweeps and band steps on the vco with its output buffer."""

import re

import numpy as np

from . import decks, measure, spice

# Grid of the table, as shares of vdd
GRID_LOW, GRID_HIGH, GRID_POINTS = 0.30, 0.70, 17

# Sweep plan, seconds and shares of vdd
START = 1.6e-9
SETTLED = 1.4e-9
RAMP_CYCLES = 12
HOLD = 0.25e-9
TURN = 0.3e-9
RAMP_LOW, RAMP_HIGH = 0.29, 0.71
SINGLE_CYCLES = 8
SINGLE_LOW, SINGLE_HIGH = 0.42, 0.58
BIT_EDGE = 30e-12
BIT_SETTLE = 0.1e-9
FLOAT_SETTLE = 0.8e-9
MID_CYCLES = 2

# Control source: 1 kOhm into 1 pF, which stands for C2. The source leads the wanted node
# voltage by the time constant, so the node itself follows the plan; the node is read anyway.
CONTROL_TAU = 1.05e-9
CONTROL = """Vca sa 0 pwl({va})
Rca sa vctrl_a 1k
Cca vctrl_a 0 1p
Vcb sb 0 pwl({vb})
Rcb sb vctrl_b 1k
Ccb vctrl_b 0 1p"""


def grid(vdd):
    """Control voltages of the table (V), both controls equal."""
    return [round(float(v), 6) for v in np.linspace(GRID_LOW, GRID_HIGH, GRID_POINTS) * vdd]


def source_points(node):
    """PWL points of a source through the control RC whose node follows the breakpoints `node`."""
    points = [(node[0][0], node[0][1])]
    for (t0, v0), (t1, v1) in zip(node[:-1], node[1:]):
        lead = CONTROL_TAU * (v1 - v0) / (t1 - t0)
        points += [(t0 + BIT_EDGE, v0 + lead), (t1, v1 + lead)]
    points.append((node[-1][0] + BIT_EDGE, node[-1][1]))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def _bits(prefix, nodes, changes):
    """Band bits: static ones through 1 kOhm, changing ones from a PWL source through a bench driver."""
    lines = []
    for k in range(4):
        levels = [(code >> k) & 1 for _, code in changes]
        if len(set(levels)) == 1:
            rail = "vdd_bench" if levels[0] else "0"
            lines.append(f"R{prefix}{k} {nodes}{k} {rail} 1k")
            continue
        points = [f"0 {'{vdd}' if levels[0] else 0}"]
        for (t, _), before, after in zip(changes[1:], levels[:-1], levels[1:]):
            if before != after:
                points += [f"{t:.6e} {'{vdd}' if before else 0}", f"{t + BIT_EDGE:.6e} {'{vdd}' if after else 0}"]
        lines += [f"V{prefix}{k} {prefix}src{k} 0 pwl({' '.join(points)})",
                  f"X{prefix}{k} {prefix}src{k} {nodes}{k} vdd_bench 0 benchdrv"]
    return lines


def _deck(corner, temp, va, vb, bits_a, bits_b, stop, step, data):
    """vco and outbuf, clk_out into 50 fF; bits_b None ties band_b to band_a's drivers."""
    if bits_b is None:
        bands = _bits("bb", "band", bits_a)
        ring_bits = "band0 band1 band2 band3 band0 band1 band2 band3"
    else:
        bands = _bits("ba", "band_a", bits_a) + _bits("bb", "band_b", bits_b)
        ring_bits = "band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3"
    return "\n".join([
        "* oscillator table run",
        spice.header(corner, temp),
        decks.netlist("vco", "outbuf"),
        decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        CONTROL.format(va=source_points(va), vb=source_points(vb)),
        *bands,
        "Ven en_src 0 pwl(0 0 100p 0 130p {vdd})",
        "Xen en_src en_mid vdd_bench 0 benchdrv",
        "Xen2 en_mid en vdd_bench 0 benchdrv",
        "Rref ref 0 1k", "Rbyp bypass 0 1k",
        f"Xvco vctrl_a vctrl_b {ring_bits}",
        "+ en a0 a1 a2 b0 b1 b2 vdd 0 vco",
        "Xout a0 b0 ref bypass en clk_out div_tap vdd 0 outbuf",
        "Cload clk_out 0 50f",
        "Ctap div_tap 0 2f",
        f"{decks.SOLVER} klu",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".control", "run", f"wrdata {data} v(clk_out) v(a0) v(vctrl_a) v(vctrl_b)", ".endc", ".end", ""])


# Sweep plan of one band

def opens(before, after):
    """Whether a band change opens any switch."""
    return bool(before & ~after & 0xF)


def sweep_plan(vdd, code, period, split=True, single=False):
    """Node breakpoints of both controls, band changes, segments (name, t0, t1) and stop time.

    Each ramp lasts a fixed number of cycles at the band's mid-window period.

    The holds at the ends of each ramp give cycles at exactly the ends of the grid. A band
    capacitor whose switch opens floats, and its node takes about a nanosecond to reach its
    running level (the ring runs up to 1 % fast until then), so the start and every opening
    switch get time to settle before a segment's cycles begin.
    """
    low, high, mid = RAMP_LOW * vdd, RAMP_HIGH * vdd, 0.5 * vdd
    ramp, single_time = RAMP_CYCLES * period, SINGLE_CYCLES * period
    t = START
    va, vb = [(0.0, low), (t, low)], [(0.0, low), (t, low)]
    bits_a, bits_b = [(0.0, code)], [(0.0, code)]

    # up: both controls, (code, code)
    t += ramp
    va.append((t, high))
    vb.append((t, high))
    t += HOLD
    va.append((t, high))
    vb.append((t, high))
    segments = [("up", SETTLED, t)]

    # split: down again with (code + 1, code)
    if split and code < 15:
        bits_a.append((t, code + 1))
        first = t + (FLOAT_SETTLE if opens(code, code + 1) else 0.0)
        t = first + TURN
        va.append((t, high))
        vb.append((t, high))
        t += ramp
        va.append((t, low))
        vb.append((t, low))
        t += HOLD
        va.append((t, low))
        vb.append((t, low))
        segments.append(("split", first, t))

    # single: vctrl_a alone across mid window, vctrl_b held at mid
    if single:
        if bits_a[-1][1] != code:
            bits_a.append((t, code))
            t += FLOAT_SETTLE if opens(code + 1, code) else 0.0
            va.append((t, low))
            vb.append((t, low))
        t += TURN
        va.append((t, SINGLE_LOW * vdd))
        vb.append((t, mid))
        first = t
        t += single_time
        va.append((t, SINGLE_HIGH * vdd))
        vb.append((t, mid))
        segments.append(("single_a", first, t))
    stop = t + 0.05e-9
    return va, vb, bits_a, bits_b, segments, stop


# Ring gate load on a control

def control_load_deck(corner, v_control, frequency):
    """The running ring's operating point with both controls at v_control; AC on vctrl_a alone."""
    return "\n".join([
        "* ring gate load on a control", spice.header(corner), decks.netlist("vco"),
        "Vdd vdd 0 {vdd}",
        f"Vca vctrl_a 0 dc {v_control:.6g} ac 1", f"Vcb vctrl_b 0 {v_control:.6g}",
        "Ven en 0 {vdd}",
        "Xvco vctrl_a vctrl_b 0 0 0 0 0 0 0 0 en a0 a1 a2 b0 b1 b2 vdd 0 vco",
        decks.SOLVER.replace("method=gear ", ""),
        ".control", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
        "let c = abs(imag(i(vca))) / (2 * pi * frequency)", "print c", ".endc", ".end", ""])


def control_load(corner, folder, v_control, frequency=1e9):
    """Capacitance that the ring's gates put on one control (F), at its operating point."""
    log = spice.run(control_load_deck(corner, v_control, frequency), folder, "control_load")
    match = re.search(r"(?m)^c\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise spice.SimulationError(f"{folder}: no capacitance printed")
    value = float(match[1])
    if not 0 < value < 1e-12:
        raise spice.SimulationError(f"{folder}: ring gate load {value:.4g} F is out of reason")
    return value


# Per-cycle frequency

def ring_delay(ring_edges, out_edges):
    """Median delay from each ring edge to the next output edge."""
    ring = measure._edges(ring_edges, "ring_edges", 2)
    out = measure._edges(out_edges, "out_edges", 2)
    k = np.searchsorted(out, ring)
    inside = k < out.size
    if not np.any(inside):
        raise ValueError("no output edge follows a ring edge")
    return float(np.median(out[k[inside]] - ring[inside]))


def buffer_delay(t, ring, out_edges, level):
    """Delay from the ring node to the output edge, from whichever ring polarity leads it by less
    than half a period (the buffer may invert)."""
    half = 0.5 * float(np.median(np.diff(measure._edges(out_edges, "out_edges", 2))))
    delays = [ring_delay(measure.crossings(t, ring, level, rising), out_edges) for rising in (True, False)]
    delay = min(delays)
    if not 0 <= delay < half:
        raise ValueError(f"buffer delays {delays} s: no ring edge within half a period of the output")
    return delay


def cycle_points(t, control, edges, delay=0.0):
    """(control averaged over each cycle, frequency of that cycle) from consecutive output edges.

    Each cycle's window is moved back by the buffer delay, so that the control is averaged over
    the ring's own cycle.
    """
    t, control = measure._series(t, control, ("t", "control"))
    edges = measure._edges(edges, "edges", 2)
    starts, ends = edges[:-1] - delay, edges[1:] - delay
    keep = (starts >= t[0]) & (ends <= t[-1])
    starts, ends = starts[keep], ends[keep]
    if starts.size == 0:
        raise ValueError("no whole cycle inside the data")
    charge = measure._integral_at(t, control, np.concatenate([starts, ends]))
    average = (charge[starts.size:] - charge[:starts.size]) / (ends - starts)
    return average, 1.0 / (ends - starts)


def resample(v, f, points, neighbours=7):
    """f at the given control voltages, by a weighted local quadratic through the nearest cycles."""
    v = measure._array(v, "v")
    f = measure._array(f, "f")
    points = measure._array(points, "points")
    if v.size != f.size:
        raise ValueError(f"{v.size} control values against {f.size} frequencies")
    if v.size < neighbours:
        raise ValueError(f"{v.size} cycles, {neighbours} needed")
    order = np.argsort(v)
    v, f = v[order], f[order]
    reach = 1.5 * float(np.max(np.diff(v)))
    if points.min() < v[0] - reach or points.max() > v[-1] + reach:
        raise ValueError(f"the cycles cover {v[0]:.4f} to {v[-1]:.4f} V, the grid "
                         f"{points.min():.4f} to {points.max():.4f} V")
    out = np.empty(points.size)
    for j, x in enumerate(points):
        near = np.argsort(np.abs(v - x))[:neighbours]
        span = np.abs(v[near] - x).max() * 1.01
        weight = (1 - (np.abs(v[near] - x) / span) ** 3) ** 3
        coefficients = np.polyfit((v[near] - x) / span, f[near], 2, w=np.sqrt(weight))
        out[j] = coefficients[-1]
    return out


def derivative(v, f, point, neighbours=7):
    """dF/dv at one control voltage, from the same local quadratic as resample."""
    v = measure._array(v, "v")
    f = measure._array(f, "f")
    near = np.argsort(np.abs(v - point))[:neighbours]
    span = np.abs(v[near] - point).max() * 1.01
    weight = (1 - (np.abs(v[near] - point) / span) ** 3) ** 3
    return float(np.polyfit((v[near] - point) / span, f[near], 2, w=np.sqrt(weight))[1] / span)


def single_gain(va, vb, f, centre, gain_both):
    """dF/dvctrl_a from cycles where vctrl_a moves alone; vctrl_b's residual drift is taken out with
    the gain of both controls together: f - k dvb = f0 + ka (dva - dvb) + q dva^2."""
    va, vb, f = (measure._array(x, name) for x, name in ((va, "va"), (vb, "vb"), (f, "f")))
    if not va.size == vb.size == f.size:
        raise ValueError("va, vb and f differ in length")
    if va.size < 5:
        raise ValueError(f"{va.size} cycles, 5 needed for a gain")
    dva, dvb = va - centre, vb - centre
    design = np.column_stack([np.ones_like(dva), dva - dvb, dva ** 2])
    solution = np.linalg.lstsq(design, f - gain_both * dvb, rcond=None)[0]
    return float(solution[1])


def aligned(t, control, edges, delay, anchor_v, anchor_f, neighbours=7):
    """Shift of the cycle windows (s) at which the swept curve passes the static anchor point.

    The control acts on the ring's starved edges, spread over the cycle, and the output lags the
    ring by the buffer. The shift is searched from minus two to five buffer delays.
    """
    def error(shift):
        v, f = cycle_points(t, control, edges, shift)
        return float(resample(v, f, [anchor_v], neighbours)[0]) - anchor_f

    low, high = -2 * delay, 5 * delay
    e_low, e_high = error(low), error(high)
    if np.sign(e_low) == np.sign(e_high):
        raise ValueError(f"the sweep misses the static point {anchor_f:.6g} Hz at {anchor_v:.4g} V "
                         f"by {e_low:.4g} to {e_high:.4g} Hz over shifts {low:.3g} to {high:.3g} s")
    for _ in range(40):
        middle = 0.5 * (low + high)
        e_middle = error(middle)
        if np.sign(e_middle) == np.sign(e_low):
            low, e_low = middle, e_middle
        else:
            high = middle
    return 0.5 * (low + high)


# Runs

NAMES = ["clk_out", "a0", "vctrl_a", "vctrl_b"]


def _read(folder, data, vdd):
    t, w = spice.read_wrdata(folder / data, NAMES)
    out = measure.crossings(t, w["clk_out"], vdd / 2)
    return t, w, out, buffer_delay(t, w["a0"], out, vdd / 2)


def sweep(corner, folder, code, temp, anchor, split=True, single=False):
    """One transient of band `code` at `temp`: f on the grid for (code, code) sweeping up, for
    (code + 1, code) sweeping down when split, and vctrl_a's share of the gain when single.

    anchor is (control, frequency) of the same code from a static run, which aligns the cycles.
    """
    vdd = corner.vdd
    va, vb, bits_a, bits_b, segments, stop = sweep_plan(vdd, code, 1 / anchor[1], split, single)
    spice.run_stepped(lambda step: _deck(corner, temp, va, vb, bits_a, bits_b, stop, step, "sweep.txt"),
                      decks.MAX_STEPS, folder, "sweep", timeout=3600)
    t, w, out, delay = _read(folder, "sweep.txt", vdd)
    both = (w["vctrl_a"] + w["vctrl_b"]) / 2

    def cycles(name):
        # leave out the band switch's transient at the start of a segment
        _, t0, t1 = next(segment for segment in segments if segment[0] == name)
        first = t0 + delay + (0 if name == "up" else BIT_SETTLE)
        return out[(out >= first) & (out <= t1 + delay)]

    shift = aligned(t, both, cycles("up"), delay, *anchor)
    v, f = cycle_points(t, both, cycles("up"), shift)
    result = {"delay_s": delay, "shift_s": shift, "up": resample(v, f, grid(vdd)),
              "gain_mid": derivative(v, f, 0.5 * vdd)}
    if any(name == "split" for name, *_ in segments):
        v, f = cycle_points(t, both, cycles("split"), shift)
        result["split"] = resample(v, f, grid(vdd))
    if single:
        edges = cycles("single_a")
        v_a, f = cycle_points(t, w["vctrl_a"], edges, shift)
        v_b, _ = cycle_points(t, w["vctrl_b"], edges, shift)
        result["share_a"] = single_gain(v_a, v_b, f, 0.5 * vdd, result["gain_mid"]) / result["gain_mid"]
    return result


def gray_order(count=16):
    """Codes in Gray order, so that each step changes one band bit."""
    return [k ^ (k >> 1) for k in range(count)]


def generous_periods(first_period=0.30e-9, step_period=0.045e-9):
    """Period estimates of every code at mid window, longer than any corner gives: the switched C
    grows by one unit a code."""
    return [first_period + step_period * code for code in range(16)]


def mid_holds(codes, periods):
    """Hold time of each code: the driver's edge (and a floating capacitor's settling where a
    switch opens), one period to the first whole cycle, then the averaged cycles."""
    holds = []
    for k, code in enumerate(codes):
        settle = BIT_SETTLE + (FLOAT_SETTLE if k and opens(codes[k - 1], code) else 0.0)
        holds.append(settle + (MID_CYCLES + 1.2) * periods[code])
    return holds


def mid_frequencies(corner, folder, temp, v_preset, periods=None):
    """f at the preset control for every code, stepping the codes in one transient (Hz by code).

    periods are estimates of each code's period, generous ones where none is given.
    """
    codes = gray_order()
    vdd = corner.vdd
    holds = mid_holds(codes, periods or generous_periods())
    starts = START + np.concatenate([[0.0], np.cumsum(holds)[:-1]])
    changes = [(0.0, codes[0])] + [(float(t0), code) for t0, code in zip(starts[1:], codes[1:])]
    stop = float(starts[-1] + holds[-1])
    flat = [(0.0, v_preset), (stop, v_preset)]
    spice.run_stepped(lambda step: _deck(corner, temp, flat, flat, changes, None, stop, step, "mid.txt"),
                      decks.MAX_STEPS, folder, "mid", timeout=3600)
    t, w, out, delay = _read(folder, "mid.txt", vdd)
    result = {}
    for k, (code, t0, hold) in enumerate(zip(codes, starts, holds)):
        settle = BIT_SETTLE + (FLOAT_SETTLE if k and opens(codes[k - 1], code) else 0.0)
        inside = out[(out >= t0 + delay + settle) & (out <= t0 + hold + delay)]
        if inside.size < MID_CYCLES + 1:
            raise spice.SimulationError(f"code {code} at {temp:g} C: {inside.size} edges in its "
                                        f"{hold * 1e9:.2f} ns hold, {MID_CYCLES + 1} needed")
        result[code] = measure.frequency(inside[:MID_CYCLES + 1])
    return [result[code] for code in range(16)]
