"""Outbuf strike deck and its edge judging"""

import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import decks, measure, nodes, spice, strikedeck, strikes

F_OUT = 4.0e9
F_REF = 250e6
T_OUT = 1 / F_OUT
T_REF = 1 / F_REF

# Source timing: the ring clock from the start, the reference's first fall sets the selects
CLOCK_FIRST = 0.1e-9
REF_FIRST = 0.3e-9
EDGE = 20e-12

# Every strike run repeats this lead, in which both selects settle on the ring
LEAD = 3.0e-9

PORTS = ["a0", "b0", "ref_in", "bypass", "vco_en", "clk_out", "div_tap", "vdd", "vss"]
PROBES = ["clk_out", "div_tap", "ref_in", "ck"]
NAMES = PROBES + ["strike"]

# Node classes of the outbuf and the clock that each serves. The twin merge's a and b halves
# drive one node, m, so the merge is one class; a0 and b0 are ring nodes and struck with the ring.
CLASSES = {
    "merge": ("ring", ["m", "mb", "rc", "div_tap"]),
    "gate clock": ("ring", ["rcm", "rcd", "lox", "lopen", "lshut"]),
    "output": ("ring", ["gr", "grx", "mx", "mxx", "o1", "clk_out"]),
    "ring flop clock": ("ring", ["rcb", "rck", "rckb"]),
    "ring select": ("ring", ["drx", "dr", "rcx", "rclr", "ra1", "rb1", "rm1", "rc2", "rm2", "ra3", "rb3", "ra4",
                             "rb4", "rs1", "rc5", "qr", "ra6", "rb6"]),
    "ring enable latch": ("ring", ["qrb", "la1", "la2", "lb1", "ren", "renk", "la3", "lb3"]),
    "reference clock": ("reference", ["refb", "fck", "fckb"]),
    "reference select": ("reference", ["byb", "dfx", "df", "fcx", "fclr", "fa1", "fb1", "fm1", "fc2", "fm2",
                                       "fa3", "fb3", "fa4", "fb4", "fs1", "fc5", "qf", "fa6", "fb6"]),
    "reference gate": ("reference", ["gf", "gfx"]),
}

Target = namedtuple("Target", "label clock node polarity")


# Deck

def netlist():
    """Leaf cells, the outbuf, the refbuf on the reference pin and the divider's input cells."""
    return decks.netlist("refbuf", "outbuf", "divider")


def circuit(corner, cells, listed=()):
    """The outbuf between real drivers and the loads that it has in the macro."""
    half_out = T_OUT / 2 - EDGE
    half_ref = T_REF / 2 - EDGE
    return "\n".join([
        "* outbuf alone, ring and reference edges through drivers",
        spice.header(corner), cells, decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        "",
        "* ring edges at 4.0 GHz, one driver chain for each ring",
        f"Vck ck_src 0 pulse(0 {{vdd}} {CLOCK_FIRST:.4e} {EDGE:.3e} {EDGE:.3e} {half_out:.6e} {T_OUT:.6e})",
        "Xck_a ck_src ck_mid vdd_bench 0 benchdrv", "Xck_b ck_mid ck vdd_bench 0 benchdrv",
        *[line for ring in "ab" for line in ring_driver(ring)],
        "",
        "* reference pad through drivers, with the refbuf beside the outbuf as in the macro",
        f"Vref ref_src 0 pulse(0 {{vdd}} {REF_FIRST:.4e} {EDGE:.3e} {EDGE:.3e} {half_ref:.6e} {T_REF:.6e})",
        "Xref_a ref_src ref_mid vdd_bench 0 benchdrv", "Xref_b ref_mid ref_in vdd_bench 0 benchdrv",
        "Xrefbuf ref_in refp refn vdd 0 refbuf",
        "",
        "* ring selected, as in lock",
        "Rbypass bypass 0 1k",
        "Ren vco_en vdd_bench 1k",
        "",
        "* device under test",
        "Xout a0 b0 ref_in bypass vco_en clk_out div_tap vdd 0 outbuf",
        "",
        "* loads: the clock net and the divider's clock input with its buffer",
        "Cclk clk_out 0 50f",
        "Xtap_inv div_tap div_tap kbp kbn vdd 0 div_inv",
        "Xtap_buf kbp kbn cp cn vdd 0 div_clkbuf",
        "",
        "* strikes",
        *strikedeck.strike_lines(listed)])


def ring_driver(ring):
    """A pre-driver and an inverter of the ring stage's own size, with the ring stage's gate load."""
    node = f"{ring}0"
    return [
        f"Npre_{ring} ck_{ring} ck vdd vdd pmos_lvt nfin=16 l=21n",
        f"Nnre_{ring} ck_{ring} ck 0 0 nmos_lvt nfin=16 l=21n",
        f"Npo_{ring} {node} ck_{ring} vdd vdd pmos_lvt nfin=64 l=42n",
        f"Nno_{ring} {node} ck_{ring} 0 0 nmos_lvt nfin=64 l=42n",
        f"Ncn_{ring} 0 {node} 0 0 nmos_lvt nfin=408 l=42n",
        f"Ncp_{ring} vdd {node} vdd vdd pmos_lvt nfin=408 l=42n",
        f"Cw_{node} {node} 0 {{cwire}}",
        f"Cw_ck_{ring} ck_{ring} 0 {{cwire}}"]


def deck(corner, cells, listed, stop, data, step, probes=()):
    """The circuit, its strikes and a transient to `stop` that writes NAMES and the probes."""
    late = [s for s in listed if not 0 < s.time < stop]
    if late:
        raise ValueError(f"strikes outside the run (0, {stop:.4g} s): {late[:3]}")
    return "\n".join([
        circuit(corner, cells, listed),
        decks.SOLVER,
        f".tran 2p {stop:.6e} 0 {step:.3e}",
        ".control", "run",
        f"wrdata {data} " + " ".join(f"v({name})" for name in PROBES) + f" i({strikedeck.SENSE})"
        + "".join(f" v({name})" for name in probes),
        ".endc", ".end", ""])


def run(corner, cells, listed, stop, folder, name, steps, probes=(), timeout=3600):
    """Run one deck; returns time and the waveforms of NAMES and the probes."""
    spice.run_stepped(lambda step: deck(corner, cells, listed, stop, f"{name}.txt", step, probes),
                      steps, folder, name, timeout=timeout)
    return spice.read_wrdata(Path(folder) / f"{name}.txt", NAMES + list(probes))


# Targets

def node_classes():
    """{node: (class, clock)} of every outbuf node in CLASSES."""
    found = {}
    for label, (clock, members) in CLASSES.items():
        for node in members:
            if node in found:
                raise ValueError(f"outbuf node {node} is in two classes")
            found[node] = (label, clock)
    return found


def local_name(path):
    """The outbuf's own name of a flattened node (xout.qf is qf, a port keeps its name)."""
    return path[len("xout."):] if path.startswith("xout.") else path


def outbuf_text(cells):
    """The outbuf's one definition in the netlist."""
    blocks = re.findall(r"(?ims)^\.subckt\s+outbuf\s.*?^\.ends\b", cells)
    if len(blocks) != 1:
        raise ValueError(f"{len(blocks)} definitions of the outbuf, one expected")
    return blocks[0]


def driving_nodes(cells):
    """Flattened names of the outbuf nodes that reach a gate inside it, and of its two outputs.

    The others lie inside a series stack: a strike there reaches the rest of the block only
    through a stack device, into a node of this set.
    """
    found = {"clk_out", "div_tap"}
    for line in nodes.subcircuits(outbuf_text(cells))["outbuf"].devices:
        gate = line.split()[2]
        if gate not in PORTS:
            found.add(f"xout.{gate}")
    return found


def every_target(cells):
    """Every outbuf node that a drain or source reaches, in each polarity that its devices allow.

    Each must belong to one class, so a node added to the outbuf fails here until it is classed.
    """
    classes = node_classes()
    found = nodes.walk(outbuf_text(cells), top="outbuf", path="xout", nets=PORTS)
    names = {local_name(t.path) for t in found}
    unclassed = sorted(names - set(classes))
    if unclassed:
        raise ValueError(f"outbuf nodes in no class: {', '.join(unclassed)}")
    gone = sorted(set(classes) - names)
    if gone:
        raise ValueError(f"classed nodes that the outbuf no longer has: {', '.join(gone)}")
    targets = []
    for target in found:
        label, clock = classes[local_name(target.path)]
        targets += [Target(label, clock, target.path, polarity) for polarity in target.polarities]
    return targets


def read_list(path, every):
    """Targets of a list file: a first line naming its generator, then 'node polarity' lines.

    Later lines that start with '#' are comments. Each pair must be one of `every`.
    """
    known = {(t.node, t.polarity): t for t in every}
    pairs = strikedeck.read_targets(path)
    if not pairs:
        raise ValueError(f"{path}: no node listed")
    for node, polarity in pairs:
        if (node, polarity) not in known:
            raise ValueError(f"{path}: {node} {polarity} is no outbuf node polarity")
    return [known[pair] for pair in pairs]


# Judging

def grid(edges, period, t0, t1):
    """(first nominal edge, period) of a steady clock: rising edges inside [t0, t1].

    The period is the edges' median interval and must lie within 1 % of `period`, the source's.
    """
    e = measure._edges(edges, "edges", 2)
    inside = e[(e >= t0) & (e <= t1)]
    if inside.size < 5:
        raise ValueError(f"{inside.size} edges in [{t0:.4g}, {t1:.4g}] s, at least 5 needed")
    measured = float(np.median(np.diff(inside)))
    if abs(measured / period - 1) > 0.01:
        raise ValueError(f"the clock's period is {measured * 1e12:.2f} ps, the source's {period * 1e12:.2f} ps")
    first = inside[0] + float(np.median(inside - inside[0] - measured * np.arange(inside.size)))
    return first, measured


def window_bounds(times, first, period, stop):
    """One window a strike: from the nominal mid-period at or before it to the next one's, the last to stop.

    A window starts half a period before a nominal edge, so an edge moved by less than the window's
    length stays in it.
    """
    t = measure._increasing(measure._array(times, "times"), "times")
    period = measure._number(period, "period", positive=True)
    starts = first - period / 2 + period * np.floor((t - first + period / 2) / period)
    if stop <= t[-1]:
        raise ValueError(f"the run stops at {stop:.4g} s, before the last strike")
    ends = np.append(starts[1:], stop)
    if np.any(ends <= starts):
        raise ValueError("two strikes share one period")
    return starts, ends


def excursion(t, v, at, window, shift):
    """Largest departure of a node from its own waveform `shift` earlier, over [at, at + window].

    The deck repeats itself every reference cycle, and the ring side every output period, so the
    waveform a whole number of cycles before a strike is the node's unstruck waveform.
    """
    t, v = measure._series(t, v)
    at = measure._number(at, "at")
    window = measure._number(window, "window", positive=True)
    shift = measure._number(shift, "shift", positive=True)
    if at - shift < t[0] or at + window > t[-1]:
        raise ValueError(f"[{at - shift:.4g}, {at + window:.4g}] s reaches outside the data")
    times = np.linspace(at, at + window, int(np.ceil(window / 1e-12)) + 1)
    return float(np.max(np.abs(np.interp(times, t, v) - np.interp(times - shift, t, v))))


def edge_errors(edges, first, period, starts, ends):
    """Edges at the clock less the nominal edges in each window: negative lost, positive added."""
    e = measure._array(edges, "edges") if len(edges) else np.array([])
    if e.size and not np.all(np.diff(e) > 0):
        raise ValueError("edges do not strictly increase")
    period = measure._number(period, "period", positive=True)
    starts = measure._array(starts, "starts")
    ends = measure._array(ends, "ends")
    if starts.size != ends.size or np.any(ends <= starts):
        raise ValueError("windows need one end after each start")
    nominal = np.ceil((ends - first) / period - 1e-9) - np.ceil((starts - first) / period - 1e-9)
    found = np.searchsorted(e, ends, side="left") - np.searchsorted(e, starts, side="left")
    return (found - nominal).astype(int)
