"""Pump-node and bias strikes on the pump deck, judged by the charge they add to each pump"""

import re

import numpy as np

from . import decks, loopblocks, measure, pfdstrike, spice, strikes
from . import staticphase as sp

CELLS = ["hinv", "hnand2", "hdff", "pump", "filter", "bias"]

# The PFD's output stage as pfd.sp draws it: the UP drivers from up_p and the DN chain from dq_p
STAGE = ("xub", "xdb")
STAGE_PORTS = ("up_p", "up_n", "dq_p", "dq_n", "up_bp", "up_bn", "dn_p", "dn_n", "vdd", "vss")

# Edges of the pulses at the pump gates, from the reference edge at its source: UP's start and
# end, DN's start and end
EDGES = ("up_start", "up_end", "dn_start", "dn_end")

# The source edges are moved until every pulse edge at the pump gates lies within TOLERANCE of
# the detector's, from a first guess LAG ahead of it, in at most CALIBRATIONS clean runs. A
# struck run whose clean cycles drift past CHECK from the detector's pulses fails.
LAG = 35e-12
TOLERANCE = 0.5e-12
CALIBRATIONS = 3
CHECK = 1.5e-12

# A pulse edge is read within this span around its reference edge
WINDOW = (-sp.T_REF / 4, sp.T_REF / 4)

DATA_NAMES = ["up_bp", "dn_n", "vctrl_a", "vctrl_b", "ihold_a", "ihold_b"]
MOST = 12
SLOW_MOST = 1


# Netlist

def output_stage(pfd_text):
    """The PFD's UP and DN drivers as a subcircuit pfd_stage of their own, their lines unchanged."""
    cells = pfdstrike.subcircuits(pfd_text)
    if "pfd" not in cells:
        raise ValueError("no pfd subcircuit in the netlist")
    _, lines = cells["pfd"]
    stage = [line for line in lines if line.startswith(STAGE)]
    if not any(line.startswith(STAGE[0]) for line in stage) or not any(line.startswith(STAGE[1]) for line in stage):
        raise ValueError("the pfd has no UP or no DN drivers named " + " and ".join(STAGE))
    if any(line.split()[-1] != "hinv" or len(line.split()) != 8 for line in stage):
        raise ValueError("the pfd's output stage holds more than split inverters")
    nets = {net for line in stage for net in line.split()[1:-1]}
    inner = nets - set(STAGE_PORTS)
    driven = {net for line in stage for net in line.split()[3:5]}
    if not inner <= driven:
        raise ValueError(f"the pfd's output stage takes nets from outside it: {sorted(inner - driven)}")
    for port in ("up_p", "up_n", "dq_p", "dq_n", "up_bp", "dn_n"):
        if port not in nets:
            raise ValueError(f"the pfd's output stage does not reach {port}")
    return "\n".join([f".subckt pfd_stage {' '.join(STAGE_PORTS)}", *stage, ".ends pfd_stage"])


def netlist():
    """The deck's blocks: hinv, pumps, filters and bias, and the PFD's output stage."""
    return "\n".join([spice.cells(CELLS), output_stage((spice.ROOT / "spice" / "pfd.sp").read_text())])


def plan(text, most=MOST, slow_most=SLOW_MOST):
    """The packed runs of pump a's and the bias cell's strikes."""
    listed = (pfdstrike.schedule("pump", pfdstrike.pump_pairs(text, pfdstrike.PUMP_NETS))
              + pfdstrike.schedule("bias", pfdstrike.bias_pairs(text, pfdstrike.BIAS_NETS)))
    return pfdstrike.pack(listed, most, slow_most)


# Pulses

def target(detector):
    """Pulse edges at the pump gates as the detector gave them at its lock offset."""
    for key in ("up_delay_s", "on_up_s", "dn_delay_s", "on_dn_s"):
        measure._number(detector.get(key), key)
    edges = np.array([detector["up_delay_s"], detector["up_delay_s"] + detector["on_up_s"],
                      detector["dn_delay_s"], detector["dn_delay_s"] + detector["on_dn_s"]])
    if not (edges[1] > edges[0] and edges[3] > edges[2]):
        raise ValueError(f"on-times of {detector['on_up_s']:.4g} and {detector['on_dn_s']:.4g} s")
    return edges


def pulse_pwl(refs, start, end, idle_high, high="{vdd}"):
    """PWL points of a source idle high (or low) that leaves its idle level at each ref + start and
    returns at ref + end, each edge crossing the middle at its time."""
    if not end - start > sp.EDGE:
        raise ValueError(f"a pulse from {start:.4g} to {end:.4g} s is no longer than its edges")
    idle, active = (high, 0) if idle_high else (0, high)
    points = [(0.0, idle)]
    for ref in refs:
        points += [(ref + start - sp.EDGE / 2, idle), (ref + start + sp.EDGE / 2, active),
                   (ref + end - sp.EDGE / 2, active), (ref + end + sp.EDGE / 2, idle)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def clear_source(name, refs, start, end):
    """A flip-flop's clear source: high between pulses, falling at start and rising at end."""
    return [f"Vclr_{name} clr_{name}_src 0 pwl({pulse_pwl(refs, start, end, True)})",
            f"Rclr_{name} clr_{name}_src clr_{name} 50"]


def pulse_edges(t, up_bp, dn_n, refs):
    """Each reference edge's pulse edges at the pump gates, one row a reference edge, in EDGES order."""
    t, up_bp = measure._series(t, up_bp, ("t", "up_bp"))
    t, dn_n = measure._series(t, dn_n, ("t", "dn_n"))
    rows = []
    for ref in measure._array(refs, "refs"):
        span = (ref + WINDOW[0], ref + WINDOW[1])
        up = loopblocks.pulse_times(t, up_bp, *span, high=False)
        dn = loopblocks.pulse_times(t, dn_n, *span, high=True)
        rows.append([up[0] - ref, up[1] - ref, dn[0] - ref, dn[1] - ref])
    return np.array(rows)


def next_drive(drive, measured, wanted):
    """Source edges moved by each pulse edge's error."""
    drive, measured, wanted = (measure._array(x, name) for x, name in
                               ((drive, "drive"), (measured, "measured"), (wanted, "wanted")))
    if not drive.shape == measured.shape == wanted.shape == (len(EDGES),):
        raise ValueError(f"{len(EDGES)} edges each of drive, measured and wanted")
    return drive - (measured - wanted)


# Deck

def deck(corner, cells, code, drive, refs, stop, step, sources=(), marks=(), data="pumpstrike.txt"):
    """Bias, twin pumps and filters at mid window, UP and DN through the PFD's output stage from
    each flip-flop's output gate; drive holds the set and clear edges in EDGES order, from each
    reference edge."""
    drive = measure._array(drive, "drive")
    if drive.shape != (len(EDGES),):
        raise ValueError(f"{len(EDGES)} source edges, not {drive.size}")
    hold = sp.POINTS["mid"] * corner.vdd
    return "\n".join([
        "* pump deck: bias, twin pumps and filters at a held control, UP and DN from the PFD's output stage",
        spice.header(corner), cells,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        decks.bits("bicp", code, 4, "icp"),
        "Rbias_en bias_en vdd_bench 1k",
        "Rpump_en pump_en vdd_bench 1k",

        "* UP and DN at the detector's measured pulses. Each flip-flop's output gate (hdff_aoi), its",
        "* set input held low, is driven through its clear alone: q rises through the same series",
        "* pull-up and falls through the same clear device as in the PFD, with two source edges a",
        "* pulse where separate set and clear sources took four and 18 % more time points. The gate",
        "* carries the loads that it has in the PFD.",
        f"Rset set 0 {decks.BIT_OHMS}",
        *clear_source("up", refs, drive[0], drive[1]),
        "Xq_up set set vdd vdd clr_up clr_up up_p up_n vdd 0 hdff_aoi",
        *clear_source("dn", refs, drive[2], drive[3]),
        "Xq_dn set set vdd vdd clr_dn clr_dn dq_p dq_n vdd 0 hdff_aoi",
        "Xhold_up up_p up_n vdd vdd vdd vdd qb_up_p qb_up_n vdd 0 hdff_nand3",
        "Xhold_dn dq_p dq_n vdd vdd vdd vdd qb_dn_p qb_dn_n vdd 0 hdff_nand3",
        "Xclear_up clr_up clr_up k_up_p k_up_n vdd 0 hinv",
        "Xclear_dn clr_dn clr_dn k_dn_p k_dn_n vdd 0 hinv",
        "Xand up_p up_n dq_p dq_n ab_p ab_n vdd 0 hnand2",
        "Xstage up_p up_n dq_p dq_n up_bp up_bn dn_p dn_n vdd 0 pfd_stage",

        "* bias, twin pumps and filters",
        "Xbias bias_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b vpre vhi_ref vmid_ref vlo_ref vdd 0 bias",
        "Xpump_a up_bp dn_n pump_en icp0 icp1 icp2 icp3 pbias_a nbias_a vctrl_a vdd 0 pump",
        "Xpump_b up_bp dn_n pump_en icp0 icp1 icp2 icp3 pbias_b nbias_b vctrl_b vdd 0 pump",
        "Xfilter_a vctrl_a c1node_a vdd 0 filter",
        "Xfilter_b vctrl_b c1node_b vdd 0 filter",
        f"Rtie c1node_a c1node_b {{{sp.R_TIE:g}*rspread}}",
        f"Cring_a vctrl_a 0 {sp.RING_LOAD:.3e}",
        f"Cring_b vctrl_b 0 {sp.RING_LOAD:.3e}",

        "* Both C1 nodes are held at mid window, so each pump's charge is read from its holding source.",
        f"Vhold_a c1node_a 0 {hold:.6f}",
        f"Vhold_b c1node_b 0 {hold:.6f}",
        *sources,
        sp.breakpoints(step, (), marks),
        f"{decks.SOLVER} {sp.TRAN_OPTIONS}",
        f".tran 2p {stop:.6e} 0 {sp.QUIET_STEPS * step:.3e}",
        ".control", "run",
        f"wrdata {data} v(up_bp) v(dn_n) v(vctrl_a) v(vctrl_b) i(vhold_a) i(vhold_b)",
        ".endc", ".end", ""])


def clean_deck(corner, cells, code, drive, offset, step):
    """The deck for CLEAN_CYCLES reference edges and no strike."""
    refs, _ = sp.schedule(offset, pfdstrike.CLEAN_CYCLES)
    return deck(corner, cells, code, drive, refs, refs[-1] + sp.T_REF / 2, step, data="clean.txt")


def struck_deck(corner, cells, code, drive, offset, packed, step):
    """The deck with a packed run's strikes, at the static phase deck's strike times."""
    times, bounds, _, _ = pfdstrike.layout(offset, packed)
    refs, _ = sp.schedule(offset, packed.cycles + 1)
    sources = ["* strikes, one every ten cycles" if packed.slow else "* strikes, one at the edges and one in a quiet half a cycle"]
    sources += [strikes.source(f"strike{k}", strike.node, t, strike.polarity)
                for k, (strike, t) in enumerate(zip(packed.strikes, times))]
    text = deck(corner, cells, code, drive, refs, bounds[-1] + 50e-12, step, sources, pfdstrike.strike_marks(times))
    lines = text.splitlines()
    for (instance, cell), nets in ((pfdstrike.BIAS, pfdstrike.BIAS_NETS), (pfdstrike.PUMP, pfdstrike.PUMP_NETS)):
        if " ".join([instance, *nets, cell]) not in lines:
            raise ValueError(f"the pump deck's {instance} is not on the nets that its strikes name")
    return text


def read_run(path):
    """Time and the deck's vectors from its data file; SimulationError on a missing or garbled file."""
    try:
        t, waves = spice.read_wrdata(path, DATA_NAMES)
        measure._series(t, waves["up_bp"])
        for name in DATA_NAMES:
            measure._array(waves[name], name)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable data ({error})") from None
    return t, waves


# Runs

def calibrate(corner, folder, cells, code, offset, wanted, steps):
    """Source edges that give the detector's pulses at the pump gates within TOLERANCE, and the
    pulse edges that they gave."""
    refs, _ = sp.schedule(offset, pfdstrike.CLEAN_CYCLES)
    drive = wanted - LAG
    for attempt in range(CALIBRATIONS):
        run_folder = folder / f"calibration_{attempt}"
        spice.run_stepped(lambda step: clean_deck(corner, cells, code, drive, offset, step), steps, run_folder,
                          "clean", timeout=3600)
        t, w = read_run(run_folder / "clean.txt")
        try:
            measured = pulse_edges(t, w["up_bp"], w["dn_n"], refs[1:]).mean(axis=0)
        except ValueError as error:
            raise spice.SimulationError(f"{run_folder}: {error}") from None
        if np.all(np.abs(measured - wanted) <= TOLERANCE):
            return drive, measured
        drive = next_drive(drive, measured, wanted)
    raise spice.SimulationError(f"{folder}: pulse edges {np.round(measured * 1e12, 2)} ps after {CALIBRATIONS} "
                                f"runs, {np.round(wanted * 1e12, 2)} ps wanted")


def run(corner, folder, cells, code, offset, drive, wanted, packed, steps=pfdstrike.STEPS):
    """Each strike of one packed run with the charge it adds to pump a and to pump b."""
    spice.run_stepped(lambda step: struck_deck(corner, cells, code, drive, offset, packed, step), steps, folder,
                      "pumpstrike", timeout=3600)
    t, w = read_run(folder / "pumpstrike.txt")
    times, bounds, parts, spans = pfdstrike.layout(offset, packed)
    refs, _ = sp.schedule(offset, packed.cycles + 1)
    try:
        sp.check_cleared(t, w["up_bp"], w["dn_n"], corner.vdd / 2)
        clean = pulse_edges(t, w["up_bp"], w["dn_n"], refs[1:pfdstrike.CLEAN_CYCLES])
    except ValueError as error:
        raise spice.SimulationError(f"{folder}: {error}") from None
    if np.any(np.abs(clean - wanted) > CHECK):
        raise spice.SimulationError(f"{folder}: unstruck pulse edges {np.round(clean * 1e12, 2)} ps, "
                                    f"{np.round(np.asarray(wanted) * 1e12, 2)} ps wanted")
    _, _, c2 = decks.filter_values(cells)
    c_out = c2 * corner.cspread + sp.RING_LOAD
    added = {pump: pfdstrike.added_charges(t, w[f"ihold_{pump}"], w[f"vctrl_{pump}"], c_out, bounds, parts, spans)
             for pump in ("a", "b")}
    sizes = np.maximum(np.abs(added["a"][0]), np.abs(added["b"][0]))
    order = np.argsort(times)
    before = np.empty_like(sizes)
    before[order] = pfdstrike.largest_before(times[order], sizes[order])
    found = []
    for k, (strike, at) in enumerate(zip(packed.strikes, times)):
        found.append({"group": strike.group, "node": strike.node, "polarity": strike.polarity,
                      "instant_s": strike.instant, "time_s": float(at), "after_c": float(before[k])})
        for pump, (largest, net, last) in added.items():
            found[-1] |= {f"charge_{pump}": float(largest[k]), f"net_{pump}": float(net[k]),
                          f"last_{pump}": float(last[k])}
    return found
