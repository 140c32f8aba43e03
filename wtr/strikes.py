"""Strike current sources for the transistor benches"""

import re

from model.strike import CHARGE_C, TAU_A_S, TAU_B_S

# A strike on an NMOS drain pulls its node down, one on a PMOS drain pulls it up
POLARITY = {"nmos": "fall", "pmos": "rise"}

_DEVICE = re.compile(r"(?i)^N\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+([np]mos)_\w+")


def amplitude(charge=CHARGE_C, tau_a=TAU_A_S, tau_b=TAU_B_S):
    """The factor Q / (tau_a - tau_b) of the double exponential (A)."""
    if not (charge > 0 and tau_a > tau_b > 0):
        raise ValueError(f"a strike needs a positive charge and tau_a > tau_b > 0, not {charge}, {tau_a}, {tau_b}")
    return charge / (tau_a - tau_b)


def source(name, node, at, polarity, charge=CHARGE_C, tau_a=TAU_A_S, tau_b=TAU_B_S):
    """A plain current source giving Q / (tau_a - tau_b) (e^(-t/tau_a) - e^(-t/tau_b)) from `at`.

    ngspice's EXP rises with its first time constant and falls with its second once both have
    started, so both start at `at`: the rise takes tau_b and the fall tau_a.
    """
    if polarity not in POLARITY.values():
        raise ValueError(f"polarity is 'fall' or 'rise', not {polarity!r}")
    if not at >= 0:
        raise ValueError(f"a strike starts at a time of 0 or later, not {at!r}")
    if not re.fullmatch(r"[\w.#]+", str(node)):
        raise ValueError(f"{node!r} is not a node name")
    plus, minus = (node, "0") if polarity == "fall" else ("0", node)
    peak = amplitude(charge, tau_a, tau_b)
    return f"I{name} {plus} {minus} EXP(0 {peak:.6e} {at:.6e} {tau_b:.6e} {at:.6e} {tau_a:.6e})"


def polarities(subckt_text, supplies=("vdd", "vss", "0")):
    """{node: set of 'fall' and 'rise'} for each node that a device's drain or source reaches."""
    found = {}
    for line in subckt_text.splitlines():
        match = _DEVICE.match(line.strip())
        if not match:
            continue
        drain, source_node, kind = match[1], match[2], match[3].lower()
        for node in (drain, source_node):
            if node.lower() not in supplies:
                found.setdefault(node, set()).add(POLARITY[kind])
    if not found:
        raise ValueError("no transistor drain or source found")
    return found
