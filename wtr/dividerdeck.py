"""Divider deck: the divider alone, clocked through the outbuf's divider tap"""

import re

from . import decks, nodes, outbufdeck, spice, strikedeck

N = strikedeck.N
F_OUT = outbufdeck.F_OUT
T_OUT = 1 / F_OUT

# Source timing: ring edges from the start, the divider released once they are steady
CLOCK_FIRST = 0.1e-9
RELEASE_AT = 0.5e-9

PROBES = ["div_tap", "divp", "divn", "div_clk"]
NAMES = PROBES + ["strike"]

# The tap driver's ports, as the outbuf names them, and the instance that carries it. The instance
# takes the outbuf's own name, so its nodes are named as in the strike deck (xout.mb).
TAP_PORTS = ["a0", "b0", "div_tap", "vdd", "vss"]
TAP_CELL = "div_tap_driver"
TAP_INSTANCE = "Xout"


def device_nets(line):
    """(drain, gate, source, bulk) of one transistor line."""
    words = line.split()
    if len(words) < 5 or words[0][0].lower() not in "mn":
        raise ValueError(f"no transistor line: {line!r}")
    return [word.lower() for word in words[1:5]]


def tap_driver(cells):
    """The outbuf's path from a0 and b0 to div_tap as a subcircuit of its own, taken from its netlist.

    The path is every device whose drain is div_tap, then those that drive their gates, back to the
    ring ports. Each other device that a path net reaches by its gate is copied as it stands, so the
    path sees its load, and the devices that its output gates are copied with drain and source on
    their bulk, as gate load alone. Wire loads come with each copied net.
    """
    devices = nodes.subcircuits(outbufdeck.outbuf_text(cells))["outbuf"].devices
    supplies = {"vdd", "vss"}
    rings = {"a0", "b0"}

    # Path from div_tap back to the ring ports
    path, nets, pending = [], set(), ["div_tap"]
    while pending:
        net = pending.pop()
        if net in nets:
            continue
        nets.add(net)
        drivers = [line for line in devices if device_nets(line)[0] == net]
        if not drivers:
            raise ValueError(f"no outbuf device drives {net}")
        for line in drivers:
            drain, gate, source, _ = device_nets(line)
            if source not in supplies:
                raise ValueError(f"{net} is driven through a stack ({line!r}), which the copy does not take")
            path.append(line)
            if gate not in rings:
                pending.append(gate)

    # Side loads on the path's nets, then the gate load that their outputs carry
    side = [line for line in devices if line not in path and device_nets(line)[1] in nets]
    outputs = {device_nets(line)[0] for line in side} - supplies
    gates = []
    for line in devices:
        drain, gate, source, bulk = device_nets(line)
        if line in path or line in side or gate not in outputs:
            continue
        words = line.split()
        words[1], words[3] = bulk, bulk
        gates.append(" ".join(words))
    if not side or not gates:
        raise ValueError("the divider tap's path has no side load in the outbuf")

    kept = nets | outputs
    wires = [line for line in outbufdeck.outbuf_text(cells).splitlines()
             if line.lower().startswith("cw_") and line.split()[1].lower() in kept]
    missing = sorted(kept - {line.split()[1].lower() for line in wires})
    if missing:
        raise ValueError(f"the outbuf gives no wire load to {', '.join(missing)}")
    return "\n".join([f".subckt {TAP_CELL} {' '.join(TAP_PORTS)}",
                      "* path", *path, "* side loads", *side, "* gate load of the side loads", *gates,
                      "* wire load", *wires, f".ends {TAP_CELL}", ""])


def netlist():
    """Leaf cells, the outbuf (read for its tap driver) and the divider, then the tap driver."""
    cells = decks.netlist("outbuf", "divider")
    return cells + "\n" + tap_driver(cells)


def circuit(corner, cells, listed=()):
    """The divider between real ring edges and the loads that it has in the macro."""
    return "\n".join([
        "* divider alone, clocked through the outbuf's divider tap",
        spice.header(corner), cells, decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        "",
        "* ring edges at 4.0 GHz, one driver chain for each ring",
        "* A sine source leaves the time step alone: a pulse's four breakpoints a cycle added",
        "* 18 % to a clean run's time points. The drivers square its edges.",
        f"Vck ck_src 0 sin({{vdd/2}} {{vdd/2}} {F_OUT:.6e} {CLOCK_FIRST:.4e} 0 -90)",
        "Xck_a ck_src ck_mid vdd_bench 0 benchdrv", "Xck_b ck_mid ck vdd_bench 0 benchdrv",
        *[line for ring in "ab" for line in outbufdeck.ring_driver(ring)],
        "",
        "* division ratio and div_rst through bench drivers",
        decks.bits("bn", N, 5, "n"),
        f"Vrst rst_src 0 pwl(0 {{vdd}} {RELEASE_AT:.4e} {{vdd}} {RELEASE_AT + 30e-12:.4e} 0)",
        "Xrst_a rst_src rst_mid vdd_bench 0 benchdrv", "Xrst_b rst_mid div_rst vdd_bench 0 benchdrv",
        "",
        "* blocks, named as in the macro",
        f"{TAP_INSTANCE} a0 b0 div_tap vdd 0 {TAP_CELL}",
        "Xdiv div_tap n0 n1 n2 n3 n4 div_rst divp divn div_clk vdd 0 divider",
        "",
        "* next stages: a detector flip-flop, the logic's clock pin",
        *strikedeck.DIVIDER_LOADS,
        "",
        "* strikes",
        *strikedeck.strike_lines(listed)])


def deck(corner, cells, listed, stop, data, step, probes=()):
    """The circuit, its strikes and a transient to `stop` that writes NAMES and the probes."""
    late = [s for s in listed if not 0 < s.time < stop]
    if late:
        raise ValueError(f"strikes outside the run (0, {stop:.4g} s): {late[:3]}")
    return "\n".join([
        circuit(corner, cells, listed),
        decks.SOLVER,
        ".options klu",
        f".tran 2p {stop:.6e} 0 {step:.3e}",
        ".control", "run",
        f"wrdata {data} " + " ".join(f"v({name})" for name in PROBES) + f" i({strikedeck.SENSE})"
        + "".join(f" v({name})" for name in probes),
        ".endc", ".end", ""])


def instance_nets(text, instance="xdiv"):
    """Nets on an instance's ports in a deck, in port order."""
    lines = [line.split() for line in text.splitlines() if re.match(rf"(?i){instance}\s", line)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} {instance} instances in the deck")
    return [word.lower() for word in lines[0][1:-1]]
