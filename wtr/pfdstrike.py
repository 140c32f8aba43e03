"""PFD and bias strikes on the static phase deck, judged by the charge they add to each pump"""

import re
from dataclasses import dataclass

import numpy as np

from . import decks, measure, spice, strikes
from . import staticphase as sp

T_REF = sp.T_REF

# Instants of a strike after a reference edge at the source: its current peaking at the edges,
# inside the UP and DN pulses, and in the quiet halves with the clocks high and low. A pump's leg
# gates act while its switches conduct and in the quiet time. The pump's steering node, held
# levels and trim (SLOW_PUMP_NODES) and the bias nodes recover over tens of ns whenever they are
# struck, so one instant serves them: in the pulses, when the pumps conduct.
INSTANTS = {"pfd": (-0.1e-9, 0.03e-9, 1.0e-9, 3.0e-9), "pump": (-0.1e-9, 1.0e-9), "bias": (-0.1e-9,)}
SLOW_PUMP_NODES = ("x", "plow", "nhigh", "ngate")
SLOW_INSTANTS = (-0.1e-9,)

# A warm-up cycle, then cycles that give each pump's charge unstruck
CLEAN_CYCLES = 3

# Strikes that settle within a cycle (the PFD's and a pump's leg gates) share cycles: each cycle
# takes one at the edges and one in a quiet half, on different nodes, each on its own part of the
# cycle: the edges' from EDGE_START before a reference edge to SPLIT after it, the quiet half's
# from there to the next edge's. A strike is judged by the largest running sum over its own part
# and the next ones up to the next edge's reset (three parts at the edges, two in a quiet half),
# so a flip-flop set again until that reset is counted whole. The neighbours' parts in that sum
# can only add to a strike's figure, and a strike after a large one is marked (TRIM_SETTLE).
# The slow pump nodes and the bias nodes take about ten cycles to reach their largest running
# sum, one strike at a time, from LEAD before it.
EDGE_START = -0.15e-9
SPLIT = 0.95e-9
EDGE_PARTS = 3
QUIET_PARTS = 2
LEAD = 50e-12
SLOW_WINDOW = 10

# Breakpoints around each strike, from its start: every 15 ps through its rise, then every 30 ps
# through its fall. A strike in the quiet time at its large step collapsed the step, and so did a
# strike on up_p with a gap of 120 ps 140 ps after its start; a breakpoint every 2.5 steps from
# 30 ps before to 400 ps after it served, at twice the cost of an unstruck cycle.
STRIKE_MARKS = tuple(np.concatenate([np.arange(-30, 30, 15), np.arange(30, 421, 30)]) * 1e-12)

# A strike within this time of a large one carries some of its tail
TRIM_SETTLE = 40e-9

STEPS = (6e-12, 5e-12, 4e-12, 2.5e-12)
DATA_NAMES = sp.DATA_NAMES

PFD = ("Xpfd", "pfd")
BIAS = ("Xbias", "bias")
PUMP = ("Xpump_a", "pump")
PFD_NETS = "refp refn divp divn pfd_en up_bp dn_n up_p up_n dn_p vdd 0".split()
BIAS_NETS = ("bias_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b "
             "vpre vhi_ref vmid_ref vlo_ref vdd 0").split()
PUMP_NETS = "up_bp dn_n pump_en icp0 icp1 icp2 icp3 pbias_a nbias_a vctrl_a vdd 0".split()
# Branch b of the bias cell mirrors branch a. The reference amplifier's and the enable's own nodes
# (rtop, ada, atail, aten, enb) act on the pumps only through pm or the branch nodes, and a run at
# tt found them adding about 0.2 fC at most, no more than a strike on pm, so they are left out to
# save CPU time.
BIAS_NODES = ("pbias_a", "nbias_a", "pm", "kx_a")
# Pump b mirrors pump a. Each leg's gates set its current; the dummies steer the idle currents
# into x; plow and nhigh hold the dummies' gates; ngate carries the trim. The leg enables are
# static logic driven to the rails, each gate a 1-fin inverter's output.
PUMP_NODES = ("pgu", "pg0", "pg1", "pg2", "pg3", "ngu", "ng0", "ng1", "ng2", "ng3") + SLOW_PUMP_NODES

_SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b")


@dataclass(frozen=True)
class Strike:
    group: str
    node: str
    polarity: str
    instant: float


# Nodes

def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit, in lower case, continuation lines joined."""
    found = {}
    for name, header, body in _SUBCKT.findall(text):
        ports = [word.lower() for word in header.split() if "=" not in word]
        lines = []
        for line in body.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.lower())
        found[name.lower()] = (ports, lines)
    if not found:
        raise ValueError("no subcircuit in the netlist")
    return found


def flat_nodes(text, instance, cell, nets, supplies=("vdd", "vss", "0")):
    """{node as the deck names it: polarities} of every node that a transistor inside the instance reaches.

    nets are the deck's nets on the instance's ports, in order; an inner node is named by the
    instance path, as ngspice names it (xpfd.xfu.o2p).
    """
    cells = subcircuits(text)
    found = {}

    def walk(cell, prefix, mapping, depth):
        if cell not in cells:
            raise ValueError(f"no subcircuit {cell!r} in the netlist")
        if depth > 8:
            raise ValueError(f"subcircuit {cell!r} nests too deep")
        ports, lines = cells[cell]
        if len(mapping) != len(ports):
            raise ValueError(f"{prefix}: {len(mapping)} nets on the {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, mapping))

        def outer(node):
            return node if node in supplies else mapping.get(node, f"{prefix}.{node}")

        devices = [line for line in lines if line.startswith("n")]
        if devices:
            for node, kinds in strikes.polarities("\n".join(devices), supplies).items():
                found.setdefault(outer(node), set()).update(kinds)
        for line in lines:
            if line.startswith("x"):
                words = line.split()
                walk(words[-1], f"{prefix}.{words[0]}", [outer(net) for net in words[1:-1]], depth + 1)

    walk(cell.lower(), instance.lower(), [net.lower() for net in nets], 0)
    return found


def pfd_pairs(text, nets):
    """(node, polarity) of every PFD node modulo symmetry, in netlist order.

    The divider's flip-flop and its outputs mirror the reference's, and the reset path's four
    delay inverters are alike, so the reference flip-flop and the second inverter stand for them.
    """
    nodes = flat_nodes(text, *PFD, nets)
    mirrored = re.compile(r"^xpfd\.(xfd\..*|dq_[pn]|abd[134]_[pn])$")
    return [(node, polarity) for node, kinds in nodes.items() if not mirrored.match(node)
            for polarity in sorted(kinds)]


def named_pairs(text, part, nets, names):
    """(node, polarity) of the named inner nodes of one instance that a transistor reaches."""
    nodes = flat_nodes(text, *part, nets)
    found = {name: next((node for node in nodes if node == name or node.endswith("." + name)), None)
             for name in names}
    missing = [name for name, node in found.items() if node is None]
    if missing:
        raise ValueError(f"no {part[1]} node {', '.join(missing)} reached by a transistor")
    return [(node, polarity) for node in found.values() for polarity in sorted(nodes[node])]


def bias_pairs(text, nets):
    """(node, polarity) of the bias nodes that set the pumps' currents."""
    return named_pairs(text, BIAS, nets, BIAS_NODES)


def pump_pairs(text, nets):
    """(node, polarity) of pump a's leg gates, steering node, held levels and trim."""
    return named_pairs(text, PUMP, nets, PUMP_NODES)


def slow(group, node):
    """Whether a node recovers over many cycles: a bias node or one of a pump's slow nodes."""
    return group == "bias" or (group == "pump" and node.split(".")[-1] in SLOW_PUMP_NODES)


def at_edges(strike):
    """Whether a strike falls in a cycle's part at the edges, else in its quiet half."""
    if not EDGE_START - 1e-15 <= strike.instant - LEAD <= T_REF + EDGE_START - 2 * LEAD:
        raise ValueError(f"an instant of {strike.instant:.4g} s is not inside a cycle's parts")
    return strike.instant < SPLIT - LEAD


def schedule(group, pairs, instants=None):
    """Every pair at each of its instants (the group's, or SLOW_INSTANTS for a slow node), instant by instant."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no node to strike")
    if len(set(pairs)) != len(pairs):
        raise ValueError("a node and polarity are listed twice")
    if group not in INSTANTS:
        raise ValueError(f"no instants for group {group!r}")
    listed = []
    for instant in sorted(set(INSTANTS[group] + SLOW_INSTANTS) if instants is None else instants):
        for node, polarity in pairs:
            chosen = SLOW_INSTANTS if slow(group, node) else INSTANTS[group]
            if instants is not None or instant in chosen:
                listed.append(Strike(group, node, polarity, instant))
    return listed


@dataclass(frozen=True)
class Run:
    """A packed run: slow, one strike every SLOW_WINDOW cycles, or else two strikes a cycle.
    slots holds (strike, cycle after the unstruck ones)."""
    slow: bool
    slots: tuple

    @property
    def strikes(self):
        return [strike for strike, _ in self.slots]

    @property
    def cycles(self):
        """Reference cycles of the run: the unstruck ones, those struck and the closing ones."""
        last = max(cycle for _, cycle in self.slots)
        return CLEAN_CYCLES + last + (SLOW_WINDOW if self.slow else 2)


def pack(strikes_listed, most, slow_most=None):
    """Runs of each group and kind of at most `most` struck cycles, in near equal parts, and of at
    most `slow_most` slow strikes where that is given.

    A fast group's strikes at the edges are paired cycle by cycle with its strikes in the quiet
    halves, those taken from a third of the way along their list, each with the first one left
    on another node.
    """
    most = measure._count(most, "most", 1)
    kinds = {}
    for strike in strikes_listed:
        kinds.setdefault((strike.group, slow(strike.group, strike.node)), []).append(strike)
    runs = []
    for (group, is_slow), listed in kinds.items():
        if is_slow:
            cycles = [[strike] for strike in listed]
        else:
            quiet = [strike for strike in listed if not at_edges(strike)]
            quiet = quiet[len(quiet) // 3:] + quiet[:len(quiet) // 3]
            cycles = []
            for strike in (strike for strike in listed if at_edges(strike)):
                other = next((k for k, mate in enumerate(quiet) if mate.node != strike.node), None)
                cycles.append([strike] if other is None else [strike, quiet.pop(other)])
            cycles += [[strike] for strike in quiet]
        span = SLOW_WINDOW if is_slow else 1
        per_run = max(1, most // span)
        if is_slow and slow_most is not None:
            per_run = min(per_run, measure._count(slow_most, "slow_most", 1))
        parts = -(-len(cycles) // per_run)
        bounds = np.linspace(0, len(cycles), parts + 1).round().astype(int)
        for a, b in zip(bounds[:-1], bounds[1:]):
            runs.append(Run(is_slow, tuple((strike, span * (k - a)) for k in range(a, b) for strike in cycles[k])))
    return runs


def plan(text, most, slow_most=None):
    """The packed runs of the PFD's, pump a's and the bias cell's strikes."""
    listed = (schedule("pfd", pfd_pairs(text, PFD_NETS)) + schedule("pump", pump_pairs(text, PUMP_NETS))
              + schedule("bias", bias_pairs(text, BIAS_NETS)))
    return pack(listed, most, slow_most)


# Deck

def layout(offset, run):
    """Strike times, part bounds, parts a cycle and each strike's (first part, part count) of a run."""
    cycles = run.cycles
    ref, _ = sp.schedule(offset, cycles + 1)
    times = np.array([ref[CLEAN_CYCLES + cycle] + strike.instant for strike, cycle in run.slots])
    if run.slow:
        instants = {strike.instant for strike in run.strikes}
        if len(instants) != 1:
            raise ValueError(f"a slow run's strikes share one instant, not {sorted(instants)}")
        bounds = ref + instants.pop() - LEAD
        spans = [(CLEAN_CYCLES + cycle, SLOW_WINDOW) for _, cycle in run.slots]
        parts = 1
    else:
        bounds = np.append(np.column_stack([ref[:-1] + EDGE_START, ref[:-1] + SPLIT]).ravel(), ref[-1] + EDGE_START)
        spans = [(2 * (CLEAN_CYCLES + cycle) + (0 if at_edges(strike) else 1),
                  EDGE_PARTS if at_edges(strike) else QUIET_PARTS) for strike, cycle in run.slots]
        parts = 2
    if bounds[0] <= sp.ENABLE + sp.EDGE:
        raise ValueError("a run's first part starts before the detector is enabled")
    if any(first + count > bounds.size - 1 for first, count in spans):
        raise ValueError("a strike's window runs past the run's last part")
    if np.any(times <= bounds[np.array([first for first, _ in spans])]):
        raise ValueError("a strike falls before its part")
    return times, bounds, parts, spans


def strike_marks(times, marks=STRIKE_MARKS):
    """Breakpoint times around strikes starting at `times`."""
    times = measure._array(times, "times")
    return np.unique(np.add.outer(times, np.asarray(marks, dtype=float)).ravel())


def deck(corner, cells, code, offset, run, step, data="pfdstrike.txt"):
    """The static phase deck at mid window and the given offset, with the run's strikes."""
    times, bounds, _, _ = layout(offset, run)
    lines = sp.deck(corner, cells, code, sp.POINTS["mid"], offset, step, data=data, cycles=run.cycles + 1,
                    marks=strike_marks(times)).splitlines()
    for (instance, cell), nets in ((PFD, PFD_NETS), (BIAS, BIAS_NETS), (PUMP, PUMP_NETS)):
        if " ".join([instance, *nets, cell]) not in lines:
            raise ValueError(f"the static phase deck's {instance} is not on the nets that its strikes name")
    tran = [k for k, line in enumerate(lines) if line.startswith(".tran ")]
    if len(tran) != 1:
        raise ValueError(f"the static phase deck has {len(tran)} .tran lines")
    words = lines[tran[0]].split()
    words[2] = f"{bounds[-1] + 50e-12:.6e}"
    lines[tran[0]] = " ".join(words)
    sources = ["* strikes, one every ten cycles" if run.slow else "* strikes, one at the edges and one in a quiet half a cycle"]
    sources += [strikes.source(f"strike{k}", strike.node, t, strike.polarity)
                for k, (strike, t) in enumerate(zip(run.strikes, times))]
    at = lines.index(".control")
    return "\n".join(lines[:at] + sources + lines[at:])


# Measurement

def added_charges(t, i_hold, v_out, c_out, bounds, parts, spans, clean=CLEAN_CYCLES):
    """Charge that each strike adds to one pump over its parts, against the unstruck cycles.

    bounds are the bounds of the run's parts, `parts` a cycle. The cycles after the first warm-up
    one and before the first strike give each part's unstruck charge. spans holds each strike's
    first part and part count. Returns, for each strike, the running sum of the added charge at
    its largest magnitude (signed), the sum over its parts and the part in its last one.
    """
    parts = measure._count(parts, "parts", 1)
    clean = measure._count(clean, "clean", 2)
    charges = sp.net_charges(t, i_hold, v_out, c_out, bounds)
    if charges.size % parts or charges.size < parts * (clean + 1):
        raise ValueError(f"{charges.size} parts for {parts} a cycle and {clean} unstruck cycles")
    unstruck = charges[:parts * clean].reshape(clean, parts)[1:].mean(axis=0)
    largest, net, last = [], [], []
    for first, count in spans:
        first = measure._count(first, "first", parts * clean)
        count = measure._count(count, "count", 1)
        if first + count > charges.size:
            raise ValueError(f"parts {first} to {first + count - 1} of {charges.size}")
        added = charges[first:first + count] - unstruck[np.arange(first, first + count) % parts]
        running = np.cumsum(added)
        largest.append(running[np.argmax(np.abs(running))])
        net.append(running[-1])
        last.append(added[-1])
    return np.array(largest), np.array(net), np.array(last)


def run(corner, folder, cells, code, offset, packed, steps=STEPS):
    """Each strike of one packed run with the charge it adds to pump a and to pump b."""
    spice.run_stepped(lambda step: deck(corner, cells, code, offset, packed, step), steps, folder, "pfdstrike",
                      timeout=3600)
    t, w = sp.read_run(folder / "pfdstrike.txt")
    try:
        sp.check_cleared(t, w["up_bp"], w["dn_n"], corner.vdd / 2)
    except ValueError as error:
        raise spice.SimulationError(f"{folder}: {error}") from None
    _, _, c2 = decks.filter_values(cells)
    c_out = c2 * corner.cspread + sp.RING_LOAD
    times, bounds, parts, spans = layout(offset, packed)
    added = {pump: added_charges(t, w[f"ihold_{pump}"], w[f"vctrl_{pump}"], c_out, bounds, parts, spans)
             for pump in ("a", "b")}
    sizes = np.maximum(np.abs(added["a"][0]), np.abs(added["b"][0]))
    order = np.argsort(times)
    before = np.empty_like(sizes)
    before[order] = largest_before(times[order], sizes[order])
    found = []
    for k, (strike, at) in enumerate(zip(packed.strikes, times)):
        found.append({"group": strike.group, "node": strike.node, "polarity": strike.polarity,
                      "instant_s": strike.instant, "time_s": float(at), "after_c": float(before[k])})
        for pump, (largest, net, last) in added.items():
            found[-1] |= {f"charge_{pump}": float(largest[k]), f"net_{pump}": float(net[k]),
                          f"last_{pump}": float(last[k])}
    return found


def largest_before(times, sizes, settle=TRIM_SETTLE):
    """For each strike, the largest charge that an earlier strike within `settle` added, or 0.

    The pumps' trim takes tens of ns to settle from a large added charge, so a strike soon after
    one carries some of its tail.
    """
    times = measure._increasing(measure._array(times, "times"), "times")
    sizes = measure._array(sizes, "sizes")
    if sizes.size != times.size:
        raise ValueError(f"{times.size} strike times against {sizes.size} charges")
    return np.array([max((sizes[j] for j in range(k) if times[k] - times[j] < settle), default=0.0)
                     for k in range(times.size)])
