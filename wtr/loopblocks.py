"""Loop block measurements: pumps, detector offset, filter, window and preset."""

import re

import numpy as np

from . import decks, measure, spice, staticphase

# Pump pulses, after pump_dc: 1 ns from the idle operating point, read late in the pulse
PUMP_PULSE = {"up": (1, 0), "dn": (0, 1), "both": (1, 1)}
PUMP_READ = (0.8e-9, 1.1e-9)

# Detector runs: two reference cycles at the offset under test, the first of which brings the
# pumps' inner nodes to their state in lock
T_REF = 4e-9
FIRST_EDGE = 1e-9
CYCLES = 2
PFD_ENABLE = 0.4e-9
FIRST_OFFSET = 15e-12
OFFSET_STEP = 20e-12
BRACKET = 24e-12
DETECTOR_RUNS = 5
EDGE = 30e-12

# Preset: both C1 nodes moved together by this much about the ladder level
PRESET_STEP = 0.01


def _pulse(level, start, width, period):
    """A source pulse of `level` (1 or 0 times vdd) with 20 ps edges."""
    return f"pulse(0 {{{level}*vdd}} {start:.4g} 20p 20p {width:.4g} {period:.4g})"


# Pump currents

def pump_deck(corner, codes, mode, v_out):
    """Bias and both pumps (branches a and b), outputs held at v_out; one pulse run for each code."""
    up, dn = PUMP_PULSE[mode]
    lines = ["* pump currents", *decks.pump_fixture(corner, codes[0], drivers=4),
             "Xp2 up_bp dn_n en icp0 icp1 icp2 icp3 pb2 nb2 out2 vdd 0 pump",
             f"Vout2 out2 0 {v_out:.6g}",
             f"Vup up 0 {_pulse(up, 0.2e-9, 1e-9, 20e-9)}",
             f"Vdnb dnb 0 pulse({{vdd}} {{{1 - dn}*vdd}} 0.2n 20p 20p 1n 20n)",
             ".control"]
    for code in codes:
        lines += [f"alter vicp{k} dc = {corner.vdd if (code >> k) & 1 else 0}" for k in range(4)]
        lines += [f"alter vout dc = {v_out:.6g}",
                  "tran 5p 1.2n",
                  f"meas tran ia{code} avg i(vout) from={PUMP_READ[0]} to={PUMP_READ[1]}",
                  f"meas tran ib{code} avg i(vout2) from={PUMP_READ[0]} to={PUMP_READ[1]}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_mode(corner, folder, codes, mode, v_out):
    """{code: (current of pump a, of pump b)} into the held outputs, positive out of the pump."""
    values = spice.measures(spice.run(pump_deck(corner, list(codes), mode, v_out), folder, f"pump_{mode}"))
    try:
        return {code: (values[f"ia{code}"], values[f"ib{code}"]) for code in codes}
    except KeyError as missing:
        raise spice.SimulationError(f"{folder}: no pump current {missing} in the {mode} run") from None


def pump_table(codes, up, dn, both):
    """The pump section from the three runs: one pump's UP and DN at every code, scaled by
    (1 + code) from the nearest measured code, and the two pumps' net mismatch."""
    codes = sorted(codes)
    if not codes:
        raise ValueError("no pump code measured")
    i_up = {c: up[c][0] for c in codes}
    i_dn = {c: -dn[c][0] for c in codes}
    for c in codes:
        if not (i_up[c] > 0 and i_dn[c] > 0):
            raise ValueError(f"code {c}: UP {i_up[c]:.4g} A and DN {i_dn[c]:.4g} A must both flow")
    table_up, table_dn = [], []
    for code in range(16):
        near = min(codes, key=lambda c: (abs(c - code), c))
        scale = (1 + code) / (1 + near)
        table_up.append(i_up[near] * scale)
        table_dn.append(i_dn[near] * scale)
    mismatch = [(both[c][0] - both[c][1]) / (0.5 * (i_up[c] + i_dn[c])) for c in codes]
    return {"i_up_a": table_up, "i_dn_a": table_dn, "measured_codes": codes,
            "mismatch_ab": float(np.mean(mismatch)),
            "i_up_b": {c: up[c][1] for c in codes}, "i_dn_b": {c: -dn[c][1] for c in codes}}


# Detector lock offset and on-times

def detector_deck(corner, code, v_out, source_offset, step, cycles=CYCLES):
    """refbuf, pfd and both pumps into held outputs, `cycles` reference cycles; the div pair comes
    from the divider's output stage."""
    last = FIRST_EDGE + (cycles - 1) * T_REF
    stop = last + 3 * T_REF / 4
    high = T_REF / 2 - EDGE
    return "\n".join([
        "* detector lock offset",
        spice.header(corner),
        decks.netlist("refbuf", "pfd"),
        decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        decks.bits("bicp", code, 4, "icp"),
        "Rbias_en bias_en vdd_bench 1k",
        "Rpump_en pump_en vdd_bench 1k",
        "* The detector starts held in reset: from the operating point with its clear released, its",
        "* first cycle at small offsets can fire UP again after the reset (seen at ss 125 C).",
        f"Vpfd_en pfd_src 0 pwl(0 0 {PFD_ENABLE:.4g} 0 {PFD_ENABLE + EDGE:.4g} {{vdd}})",
        "Xpfd_en1 pfd_src pfd_mid vdd_bench 0 benchdrv",
        "Xpfd_en2 pfd_mid pfd_en vdd_bench 0 benchdrv",
        f"Vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.3g} {EDGE:.3g} {high:.6e} {T_REF:.6e})",
        "Rref ref_src ref_in 50",
        f"Vdiv div_src 0 pulse(0 {{vdd}} {FIRST_EDGE + source_offset - EDGE / 2:.6e} {EDGE:.3g} {EDGE:.3g} "
        f"{high:.6e} {T_REF:.6e})",
        "Rdiv div_src div_in 50",
        "Xref ref_in refp refn vdd 0 refbuf",
        "* the divider's output stage: two split inverters from q3",
        "Xdo1 div_in div_in o1p o1n vdd 0 hinv",
        "Xdo2 o1p o1n divp divn vdd 0 hinv",
        "Xpfd refp refn divp divn pfd_en up_bp dn_n up_p up_n dn_p vdd 0 pfd",
        "Xbias bias_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b"
        " vpre vhi_ref vmid_ref vlo_ref vdd 0 bias",
        "Xpump_a up_bp dn_n pump_en icp0 icp1 icp2 icp3 pbias_a nbias_a out_a vdd 0 pump",
        "Xpump_b up_bp dn_n pump_en icp0 icp1 icp2 icp3 pbias_b nbias_b out_b vdd 0 pump",
        f"Vout_a out_a 0 {v_out:.6g}",
        f"Vout_b out_b 0 {v_out:.6g}",
        "* The quiet time between pulses is crossed at the static phase deck's large step, and the",
        "* enable at small steps: a 4 ps step throughout took about 45 s at tt, these settings 27 s.",
        staticphase.breakpoints(step, [(PFD_ENABLE + staticphase.ENABLE_WINDOW[0], PFD_ENABLE + staticphase.ENABLE_WINDOW[1])]),
        f"{decks.SOLVER} {staticphase.TRAN_OPTIONS}",
        f".tran {step:.3e} {stop:.6e} 0 {staticphase.QUIET_STEPS * step:.3e}",
        ".control", "run",
        "wrdata detector.txt v(refp) v(divp) v(up_bp) v(dn_n) i(vout_a) i(vout_b)",
        ".endc", ".end", ""])


def _bracket(offsets, charges):
    """Sorted offsets and charges, and the index k of the pair [k, k + 1] where the charge turns
    from negative to positive."""
    x, q, order = measure.charge_curve(offsets, charges)
    turns = np.flatnonzero((q[:-1] <= 0) & (q[1:] > 0))
    if turns.size != 1 or np.any(np.diff(q) <= 0):
        raise ValueError(f"the net charge {q} does not rise through zero once as the divider lags: "
                         "the offsets miss the lock point, or the sign is wrong")
    return x, q, order, int(turns[0])


def zero_offset(offsets, charges):
    """Offset at which the net charge per cycle is zero, between the two runs that bracket it."""
    x, q, _, k = _bracket(offsets, charges)
    return float(x[k] - q[k] * (x[k + 1] - x[k]) / (q[k + 1] - q[k]))


def at_offset(offsets, charges, values, point):
    """A quantity at `point`, between the same two runs as the zero."""
    x, _, order, k = _bracket(offsets, charges)
    y = measure._array(values, "values")[order]
    return float(y[k] + (point - x[k]) * (y[k + 1] - y[k]) / (x[k + 1] - x[k]))


def pulse_times(t, v, t0, t1, high):
    """Start and end of the one pulse of v inside [t0, t1], at the middle of its swing there."""
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"no samples in [{t0:.4g}, {t1:.4g}]")
    tw, vw = t[inside], v[inside]
    level = 0.5 * (vw.min() + vw.max())
    starts = measure.crossings(tw, vw, level, rising=high)
    ends = measure.crossings(tw, vw, level, rising=not high)
    if starts.size != 1 or ends.size != 1 or not ends[0] > starts[0]:
        raise ValueError(f"{starts.size} starts and {ends.size} ends of a pulse in [{t0:.4g}, {t1:.4g}]")
    return float(starts[0]), float(ends[0])


def pulse_width(t, v, t0, t1, high):
    """Width of the one pulse of v inside [t0, t1], at the middle of its swing there."""
    start, end = pulse_times(t, v, t0, t1, high)
    return end - start


def detector_cycle(corner, folder, code, v_out, source_offset, cycles=CYCLES):
    """(offset at the PFD inputs, net charge of both pumps, UP on-time, DN on-time, UP delay, DN
    delay) of the last of `cycles` cycles; each delay runs from the reference edge at its source
    to the start of the pulse at the pump gates."""
    spice.run_stepped(lambda step: detector_deck(corner, code, v_out, source_offset, step, cycles),
                      decks.MAX_STEPS, folder, "detector", timeout=3600)
    names = ["refp", "divp", "up_bp", "dn_n", "i_a", "i_b"]
    t, w = spice.read_wrdata(folder / "detector.txt", names)
    level = corner.vdd / 2
    ref = measure.crossings(t, w["refp"], level)
    div = measure.crossings(t, w["divp"], level)
    if ref.size != cycles or div.size != cycles:
        raise spice.SimulationError(f"{folder}: {ref.size} reference and {div.size} divider edges, "
                                    f"{cycles} wanted")
    t0 = ref[-1] - T_REF / 4
    charge = measure.cycle_charge(t, w["i_a"] + w["i_b"], [t0, t[-1]])[0]
    try:
        up = pulse_times(t, w["up_bp"], t0, t[-1], high=False)
        dn = pulse_times(t, w["dn_n"], t0, t[-1], high=True)
    except ValueError as error:
        raise spice.SimulationError(f"{folder}: the detector gave no single UP and DN pulse in the "
                                    f"last cycle ({error})") from None
    source = FIRST_EDGE + (cycles - 1) * T_REF
    return (float(div[-1] - ref[-1]), float(charge), up[1] - up[0], dn[1] - dn[0], up[0] - source, dn[0] - source)


def next_offset(offsets, charges):
    """Source offset of the next run, or None once two runs close around zero net charge: a fixed
    step toward zero after the first run, secant steps that overshoot by a quarter step until the
    runs bracket zero, then the chord's zero inside the bracket, kept off its ends, until it is
    narrow."""
    points = sorted(zip(offsets, charges))
    below = [point for point in points if point[1] <= 0]
    above = [point for point in points if point[1] > 0]
    if below and above:
        (x0, q0), (x1, q1) = below[-1], above[0]
        width = x1 - x0
        if width <= BRACKET:
            return None
        # keep clear of either end, so that the bracket shrinks by a quarter at least
        return float(np.clip(x0 - q0 * width / (q1 - q0), x0 + width / 4, x1 - width / 4))
    if len(points) == 1:
        return offsets[0] - OFFSET_STEP * np.sign(charges[0])
    (x0, q0), (x1, q1) = sorted(points, key=lambda point: abs(point[1]))[:2]
    if q1 == q0:
        return x0 - OFFSET_STEP * np.sign(q0)
    return x0 - q0 * (x1 - x0) / (q1 - q0) - 0.25 * OFFSET_STEP * np.sign(q0)


def detector(corner, folder, code, v_out):
    """Lock offset and on-times, from runs whose offsets close in on zero net charge. Each run
    repeats its offset for a cycle first, since the pumps' inner nodes carry a cycle's history."""
    sources, cycles = [FIRST_OFFSET], []
    for run in range(DETECTOR_RUNS):
        cycles.append(detector_cycle(corner, folder / f"offset_{run}", code, v_out, sources[-1]))
        source = next_offset(sources, [cycle[1] for cycle in cycles])
        if source is None:
            break
        sources.append(float(source))
    charges = [cycle[1] for cycle in cycles]
    if not (min(charges) <= 0 < max(charges)):
        raise spice.SimulationError(f"{DETECTOR_RUNS} detector runs did not bracket zero net charge: "
                                    f"{[cycle[:2] for cycle in cycles]}")
    offsets, charges, on_up, on_dn, up_delay, dn_delay = (np.array(values) for values in zip(*cycles))
    lock = zero_offset(offsets, charges)
    return {"offsets_s": offsets, "charges_c": charges, "on_up": on_up, "on_dn": on_dn,
            "lock_offset_s": lock, "on_up_s": at_offset(offsets, charges, on_up, lock),
            "on_dn_s": at_offset(offsets, charges, on_dn, lock),
            "up_delay_s": at_offset(offsets, charges, up_delay, lock),
            "dn_delay_s": at_offset(offsets, charges, dn_delay, lock)}


# Filter

def r_tie(text):
    """The C1 tie resistor of the macro, before spread."""
    match = re.search(r"(?im)^Rtie\s+\S+\s+\S+\s+\{\s*([0-9.]+(?:e[-+]?\d+)?[a-z]*)\s*\*\s*rspread\s*\}", text)
    if not match:
        raise spice.SimulationError("the macro has no Rtie scaled by rspread")
    return spice.number(match[1])


def filter_section(corner, netlist, macro_text):
    """R1, C1, C2 and r_tie as at the corner, with the spreads applied."""
    r1, c1, c2 = decks.filter_values(netlist)
    return {"r1_ohm": r1 * corner.rspread, "c1_f": c1 * corner.cspread, "c2_f": c2 * corner.cspread,
            "r_tie_ohm": r_tie(macro_text) * corner.rspread}


# Window levels, preset level and resistance

def levels_deck(corner, v_low, v_high):
    """Bias ladder and preset, pre through an inverter: the levels with pre low, then both C1 nodes
    held at v_low and at v_high with pre high."""
    return "\n".join([
        "* window and preset levels", spice.header(corner), decks.netlist(),
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
        "Xb en 0 0 0 0 0 0 0 0 pa na pb nb vpre vhi_ref vmid_ref vlo_ref vdd 0 bias",
        f"Vprb prb 0 {corner.vdd:.6g}",
        "Nprp pre prb vdd vdd pmos_lvt nfin=2 l=21n", "Nprn pre prb 0 0 nmos_lvt nfin=2 l=21n",
        "Xp pre vpre c1a c1b vdd 0 preset",
        f"Vc1a c1a 0 {v_low:.6g}", f"Vc1b c1b 0 {v_low:.6g}",
        ".control",
        "op", "print v(vhi_ref) v(vlo_ref) v(vpre) v(vmid_ref)",
        "alter vprb dc = 0",
        "op", "print i(vc1a) i(vc1b)",
        f"alter vc1a dc = {v_high:.6g}", f"alter vc1b dc = {v_high:.6g}",
        "op", "print i(vc1a) i(vc1b)",
        ".endc", ".end", ""])


PRINTED = re.compile(r"(?m)^\s*(v\(\w+\)|i\(\w+\))\s*=\s*([-+0-9.eE]+)\s*$")


def levels(corner, folder):
    """vlo, vhi, the preset level that both C1 nodes settle to, and the resistance each sees."""
    vdd = corner.vdd
    v_low, v_high = (0.5 - PRESET_STEP) * vdd, (0.5 + PRESET_STEP) * vdd
    log = spice.run(levels_deck(corner, v_low, v_high), folder, "levels")
    printed = PRINTED.findall(log)
    if len(printed) != 8:
        raise spice.SimulationError(f"{folder}: {len(printed)} of 8 printed levels and currents")
    values = [float(value) for _, value in printed]
    vhi, vlo, vpre, vmid, ia_low, ib_low, ia_high, ib_high = values
    return preset_from(v_low, v_high, (ia_low, ib_low), (ia_high, ib_high)) | {
        "vhi_v": vhi, "vlo_v": vlo, "vmid_v": vmid, "ladder_v": vpre}


def preset_from(v_low, v_high, low, high):
    """Level at which the held C1 nodes draw no current, and each node's resistance, from the
    currents (into the holding sources) at two node voltages."""
    resistances, levels_found = [], []
    for i_low, i_high in zip(low, high):
        conductance = (i_high - i_low) / (v_high - v_low)
        # a node held above the preset level pushes current into the preset: the source's current falls
        if not conductance < 0:
            raise ValueError(f"the preset does not pull the node back: {i_low:.4g} A at {v_low} V, "
                             f"{i_high:.4g} A at {v_high} V")
        resistances.append(-1 / conductance)
        levels_found.append(v_low - i_low / conductance)
    return {"preset_v": float(np.mean(levels_found)), "preset_ohm": float(np.mean(resistances))}


def settling_deck(corner, tie_ohm):
    """Bias, preset, both filters and the tie, C1 nodes from 0 V; pre rises at 10 ns."""
    return "\n".join([
        "* preset settling", spice.header(corner), decks.netlist(),
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
        "Xb en 0 0 0 0 0 0 0 0 pa na pb nb vpre vhi_ref vmid_ref vlo_ref vdd 0 bias",
        "Vpr prb 0 pulse({vdd} 0 10n 30p 30p 1u 2u)",
        "Nprp pre prb vdd vdd pmos_lvt nfin=2 l=21n", "Nprn pre prb 0 0 nmos_lvt nfin=2 l=21n",
        "Xp pre vpre c1a c1b vdd 0 preset",
        "Xfa outa c1a vdd 0 filter", "Xfb outb c1b vdd 0 filter",
        f"Rtie c1a c1b {{{tie_ohm:.6g}*rspread}}",
        ".ic v(c1a)=0 v(c1b)=0 v(outa)=0 v(outb)=0",
        ".options method=trap",
        ".tran 0.2n 800n",
        ".meas tran tpre when v(pre)='vdd/2' rise=1",
        ".meas tran vfinal find v(vpre) at=800n",
        ".meas tran ta when v(c1a)='0.99*0.5*vdd' rise=1",
        ".meas tran tb when v(c1b)='0.99*0.5*vdd' rise=1",
        ".end", ""])


def preset_settling(corner, folder, tie_ohm):
    """Time from pre to both C1 nodes within 1 % of the preset level (s); tie_ohm before spread."""
    values = spice.measures(spice.run(settling_deck(corner, tie_ohm), folder, "settling"))
    missing = [key for key in ("tpre", "ta", "tb") if key not in values]
    if missing:
        raise spice.SimulationError(f"{folder}: the C1 nodes did not settle ({', '.join(missing)})")
    return max(values["ta"], values["tb"]) - values["tpre"]


def pump_currents(corner, folder, codes, v_out):
    """The parameter file's pump section: both pumps' UP, DN and net current at each code."""
    runs = {mode: pump_mode(corner, folder, codes, mode, v_out) for mode in PUMP_PULSE}
    table = pump_table(codes, runs["up"], runs["dn"], runs["both"])
    return {key: table[key] for key in ("i_up_a", "i_dn_a", "measured_codes", "mismatch_ab")}
