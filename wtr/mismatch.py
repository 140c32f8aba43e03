"""Threshold mismatch: every transistor instance draws its own offset from a seeded generator."""

import re

SIGMA_V = 0.015

# BSIM-CMG instances: the kit's devices are named N..., and each line holds the whole device
_DEVICE = re.compile(r"(?im)^(N\S+\s+(?:\S+\s+){4}[np]mos_\w+\b[^\n$]*?)(\s*\$.*)?$")


def apply(netlist, sigma=SIGMA_V):
    """The netlist with delvtrand drawn on every device line.

    ngspice evaluates agauss once for each expanded instance, so each device of each subcircuit
    instance gets its own draw, and `.options seed` makes the draws repeat.
    """
    if sigma <= 0:
        raise ValueError(f"sigma must be positive, is {sigma!r}")
    if re.search(r"(?i)\bdelvtrand\s*=", netlist):
        raise ValueError("the netlist already sets delvtrand")
    text, count = _DEVICE.subn(lambda m: f"{m[1]} delvtrand={{agauss(0,{sigma:g},1)}}{m[2] or ''}", netlist)
    if count == 0:
        raise ValueError("the netlist has no transistor to mismatch")
    return text


def seed_option(seed):
    """The deck line that seeds ngspice's generator; seeds are whole numbers from 1."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"a seed is a whole number from 1, not {seed!r}")
    return f".options seed={seed}"


def unseeded(header):
    """The header without any seed option, since ngspice keeps the first seed it reads.

    Without this every run would draw the same offsets as signoff's own header seed.
    """
    lines = []
    for line in header.splitlines():
        if re.match(r"(?i)^\.options?\b", line):
            line = re.sub(r"(?i)\s+seed\s*=\s*\S+", "", line)
            if re.fullmatch(r"(?i)\.options?\s*", line):
                continue
        lines.append(line)
    return "\n".join(lines)
