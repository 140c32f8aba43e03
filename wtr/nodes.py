"""Strike targets of a hierarchical netlist"""

import re
from dataclasses import dataclass, field

from . import strikes

SUPPLIES = ("vdd", "vss", "0", "gnd")


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Target:
    path: str
    polarities: tuple

    @property
    def pairs(self):
        return [(self.path, polarity) for polarity in self.polarities]


def _lines(text):
    """Netlist lines with comments dropped and continuations joined, lower case as ngspice keeps them."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def subcircuits(text):
    """{name: Subcircuit} of every .subckt in text, with its transistor and instance lines."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} opens inside {current.name}")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = Subcircuit(words[1], ports)
            if current.name in found:
                raise ValueError(f"subcircuit {current.name} is defined twice")
            found[current.name] = current
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is None:
            continue
        elif line[0] in "nm":
            current.devices.append(line)
        elif line[0] == "x":
            nets = [w for w in words[1:] if "=" not in w and w != "params:"]
            if len(nets) < 2:
                raise ValueError(f"instance line without nets and subcircuit: {line!r}")
            current.instances.append((words[0], nets[:-1], nets[-1]))
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return found


def _device_polarities(line):
    """{net: polarities} of one transistor line; a line that does not parse fails."""
    try:
        return strikes.polarities(line, supplies=())
    except ValueError:
        raise ValueError(f"transistor line does not parse: {line!r}") from None


def walk(text, top="divider", path="xdiv", nets=None, supplies=SUPPLIES):
    """Every net that a drain or source reaches inside instance `path` of `top`, with its polarities.

    nets are the parent's nets on the instance's ports, in port order (the port names by default).
    A net is named by its highest level: a port carries its parent's name, an internal net its
    full flattened path (xdiv.xf1.o2p), as ngspice names it. The result is in netlist order.
    """
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise ValueError(f"no subcircuit {top}")
    ports = cells[top.lower()].ports
    nets = [n.lower() for n in (nets or ports)]
    if len(nets) != len(ports):
        raise ValueError(f"{len(nets)} nets for the {len(ports)} ports of {top}")
    supplies = {s.lower() for s in supplies}
    found = {}

    def visit(cell_name, prefix, outside, chain):
        if cell_name not in cells:
            raise ValueError(f"subcircuit {cell_name} is instantiated in {prefix} and not defined")
        if cell_name in chain:
            raise ValueError(f"subcircuit {cell_name} instantiates itself through {' > '.join(chain)}")
        cell = cells[cell_name]
        if len(outside) != len(cell.ports):
            raise ValueError(f"{prefix}: {len(outside)} nets for the {len(cell.ports)} ports of {cell_name}")
        names = dict(zip(cell.ports, outside))

        def full(net):
            return names.get(net, f"{prefix}.{net}")

        # Devices of this level
        for line in cell.devices:
            for net, kinds in _device_polarities(line).items():
                name = full(net)
                if net in supplies or name in supplies:
                    continue
                found.setdefault(name, set()).update(kinds)

        # Instances below it
        for instance, connected, child in cell.instances:
            visit(child, f"{prefix}.{instance}", [full(net) for net in connected], chain + [cell_name])

    visit(top.lower(), path.lower(), nets, [])
    if not found:
        raise ValueError(f"no transistor reaches a net of {top}")
    order = {"fall": 0, "rise": 1}
    return [Target(name, tuple(sorted(kinds, key=order.get))) for name, kinds in found.items()]


def strike_pairs(targets):
    """(node, polarity) pairs of the targets.

    Modulo symmetry: a net named at several levels (a port and the parent's net on it) is struck
    once, under its highest name, and a node that only gates reach is no target. Nothing else is
    folded: the flops hold different states, the twin terminal-count flops drive different loads,
    and the p and n sides of a split pair take strikes of opposite sign, so each is its own target.
    """
    return [pair for target in targets for pair in target.pairs]
