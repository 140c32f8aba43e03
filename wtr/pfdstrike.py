"""PFD and bias strikes on the static phase deck, judged by the charge they add to each pump"""

import re
from dataclasses import dataclass

import numpy as np

from . import decks, measure, spice, strikes
from . import staticphase as sp

T_REF = sp.T_REF

# Instants of a strike after a reference edge at the source: its current peaking at the edges,
# inside the UP and DN pulses, and in the quiet halves with the clocks high and low
INSTANTS = (-0.1e-9, 0.03e-9, 1.0e-9, 3.0e-9)

# A warm-up cycle, then cycles that give each pump's charge unstruck
CLEAN_CYCLES = 3

# Cycles a strike is judged over, and the spacing of strikes. A PFD strike's charge is in within a
# cycle. A bias strike's takes about ten cycles to reach its largest running sum, as the bias node
# and the pump's trim recover, and swings back over the next fifteen.
WINDOW = {"pfd": 2, "bias": 10}

# A strike within this time of a large one carries some of its tail
TRIM_SETTLE = 40e-9

STEPS = (6e-12, 5e-12, 4e-12, 2.5e-12)
DATA_NAMES = sp.DATA_NAMES

PFD = ("Xpfd", "pfd")
BIAS = ("Xbias", "bias")
PFD_NETS = "refp refn divp divn pfd_en up_bp dn_n up_p up_n dn_p vdd 0".split()
BIAS_NETS = ("bias_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b "
             "vpre vhi_ref vlo_ref vdd 0").split()
# Branch b of the bias cell mirrors branch a. The reference amplifier's and the enable's own nodes
# (rtop, ada, atail, aten, enb) act on the pumps only through pm or the branch nodes, and a run at
# tt found them adding about 0.2 fC at most, no more than a strike on pm, so they are left out to
# save CPU time.
BIAS_NODES = ("pbias_a", "nbias_a", "pm", "kx_a")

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


def bias_pairs(text, nets):
    """(node, polarity) of the bias nodes that set the pumps' currents."""
    nodes = flat_nodes(text, *BIAS, nets)
    names = {name: next((node for node in nodes if node == name or node.endswith("." + name)), None)
             for name in BIAS_NODES}
    missing = [name for name, node in names.items() if node is None]
    if missing:
        raise ValueError(f"no bias node {', '.join(missing)} reached by a transistor")
    return [(node, polarity) for node in names.values() for polarity in sorted(nodes[node])]


def schedule(group, pairs, instants=INSTANTS):
    """One strike a pair, the instants taken in turn along the list."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no node to strike")
    if len(set(pairs)) != len(pairs):
        raise ValueError("a node and polarity are listed twice")
    return [Strike(group, node, polarity, instants[k % len(instants)]) for k, (node, polarity) in enumerate(pairs)]


def pack(strikes_listed, runs):
    """The strikes in `runs` runs of near equal length, in order."""
    runs = measure._count(runs, "runs", 1)
    listed = list(strikes_listed)
    if len(listed) < runs:
        raise ValueError(f"{len(listed)} strikes can't fill {runs} runs")
    edges = np.linspace(0, len(listed), runs + 1).round().astype(int)
    return [listed[a:b] for a, b in zip(edges[:-1], edges[1:])]


def plan(text, pfd_runs, bias_runs):
    """The packed runs: the PFD's strikes, then the bias cell's, each group in runs of its own."""
    pfd = schedule("pfd", pfd_pairs(text, PFD_NETS))
    bias = schedule("bias", bias_pairs(text, BIAS_NETS))
    return pack(pfd, pfd_runs) + pack(bias, bias_runs)


def window_of(listed):
    """The window of a run's strikes, which are all of one group."""
    groups = {strike.group for strike in listed}
    if len(groups) != 1 or not groups <= set(WINDOW):
        raise ValueError(f"a run holds strikes of one group of {sorted(WINDOW)}, not {sorted(groups)}")
    return WINDOW[groups.pop()]


# Deck

def cycles_for(count, window):
    """Reference cycles of a run with `count` strikes: the unstruck ones, each strike's window and a
    last edge that closes it."""
    return CLEAN_CYCLES + window * count + 1


def strike_times(offset, instants, window):
    """Time of each strike: inside the first cycle of its window, `instant` after a reference edge."""
    cycles = cycles_for(len(instants), window)
    ref, _ = sp.schedule(offset, cycles)
    bounds = sp.cycle_bounds(offset, cycles)
    times = []
    for k, instant in enumerate(instants):
        cycle = CLEAN_CYCLES + window * k
        t = ref[cycle] + instant
        if t <= bounds[cycle]:
            t += T_REF
        if not bounds[cycle] < t < bounds[cycle + 1]:
            raise ValueError(f"an instant of {instant:.4g} s falls outside its cycle")
        times.append(t)
    return np.array(times)


def deck(corner, cells, code, offset, listed, step, data="pfdstrike.txt"):
    """The static phase deck at mid window and the given offset, a strike at the start of each window."""
    window = window_of(listed)
    cycles = cycles_for(len(listed), window)
    ref, div = sp.schedule(offset, cycles)
    stop = sp.cycle_bounds(offset, cycles)[-1] + 50e-12
    times = strike_times(offset, [strike.instant for strike in listed], window)
    lines = sp.deck(corner, cells, code, sp.POINTS["mid"], offset, step, data=data).splitlines()
    replaced = {"Vref ": f"Vref ref_src 0 pwl({sp.clock_pwl(ref)})",
                "Vdiv ": f"Vdiv div_src 0 pwl({sp.clock_pwl(div)})",
                ".tran ": f".tran 2p {stop:.6e} 0 {step:.3e}"}
    for (instance, cell), nets in ((PFD, PFD_NETS), (BIAS, BIAS_NETS)):
        if " ".join([instance, *nets, cell]) not in lines:
            raise ValueError(f"the static phase deck's {instance} is not on the nets that its strikes name")
    for prefix, line in replaced.items():
        found = [k for k, old in enumerate(lines) if old.startswith(prefix)]
        if len(found) != 1:
            raise ValueError(f"the static phase deck has {len(found)} lines starting {prefix.strip()!r}")
        lines[found[0]] = line
    sources = [f"* strikes, one every {window} reference cycles"]
    sources += [strikes.source(f"strike{k}", strike.node, t, strike.polarity)
                for k, (strike, t) in enumerate(zip(listed, times))]
    at = lines.index(".control")
    return "\n".join(lines[:at] + sources + lines[at:])


# Measurement

def added_charges(t, i_hold, v_out, c_out, bounds, count, window, clean=CLEAN_CYCLES):
    """Charge that each strike adds to one pump over its window, against the unstruck cycles.

    bounds are the cycle bounds of the run. The cycles after the first warm-up one and before the
    first strike give the unstruck charge of a cycle. Returns, for each strike, the running sum of
    the added charge at its largest magnitude (signed), the sum over the whole window and the part
    in the window's last cycle.
    """
    count = measure._count(count, "count", 1)
    window = measure._count(window, "window", 1)
    clean = measure._count(clean, "clean", 2)
    charges = sp.net_charges(t, i_hold, v_out, c_out, bounds)
    if charges.size != clean + window * count:
        raise ValueError(f"{charges.size} cycles for {clean} unstruck and {count} strikes of {window}")
    unstruck = float(np.mean(charges[1:clean]))
    added = (charges[clean:] - unstruck).reshape(count, window)
    running = np.cumsum(added, axis=1)
    largest = running[np.arange(count), np.argmax(np.abs(running), axis=1)]
    return largest, running[:, -1], added[:, -1]


def run(corner, folder, cells, code, offset, listed, steps=STEPS):
    """Each strike of one packed run with the charge it adds to pump a and to pump b."""
    window = window_of(listed)
    spice.run_stepped(lambda step: deck(corner, cells, code, offset, listed, step), steps, folder, "pfdstrike",
                      timeout=3600)
    t, w = sp.read_run(folder / "pfdstrike.txt")
    try:
        sp.check_cleared(t, w["up_bp"], w["dn_n"], corner.vdd / 2)
    except ValueError as error:
        raise spice.SimulationError(f"{folder}: {error}") from None
    _, _, c2 = decks.filter_values(cells)
    c_out = c2 * corner.cspread + sp.RING_LOAD
    bounds = sp.cycle_bounds(offset, cycles_for(len(listed), window))
    times = strike_times(offset, [strike.instant for strike in listed], window)
    added = {pump: added_charges(t, w[f"ihold_{pump}"], w[f"vctrl_{pump}"], c_out, bounds, len(listed), window)
             for pump in ("a", "b")}
    sizes = np.maximum(np.abs(added["a"][0]), np.abs(added["b"][0]))
    before = largest_before(times, sizes)
    found = []
    for k, (strike, at) in enumerate(zip(listed, times)):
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
