"""Strike schedules for the divider sweep: packed screening, lone reruns, ranking"""

from dataclasses import dataclass

INSTANTS = 5


@dataclass(frozen=True)
class Strike:
    node: str
    polarity: str
    instant: int

    @property
    def pair(self):
        return (self.node, self.polarity)


def pack(pairs, instants=INSTANTS):
    """Screening cycles: each pair once at each instant, and one cycle's strikes on different pairs.

    Cycle c strikes pair (c + j * stride) mod P at instant j, with stride P // instants, so a
    cycle's strikes lie spread over the netlist order rather than on neighbouring nets.
    """
    pairs = list(pairs)
    if len(set(pairs)) != len(pairs):
        raise ValueError("a pair is listed twice")
    if len(pairs) < instants:
        raise ValueError(f"{len(pairs)} pairs can't fill the {instants} instants of a cycle")
    stride = len(pairs) // instants
    cycles = []
    for c in range(len(pairs)):
        cycles.append([Strike(*pairs[(c + j * stride) % len(pairs)], j) for j in range(instants)])
    return cycles


def chunks(items, size):
    """items in runs of at most size, in order."""
    if size < 1:
        raise ValueError(f"a run holds at least one struck cycle, not {size}")
    items = list(items)
    return [items[k:k + size] for k in range(0, len(items), size)]


def lone(strikes, spacing):
    """Cycles of a rerun: each strike alone in its cycle, followed by `spacing` clean cycles."""
    if spacing < 1:
        raise ValueError("lone strikes need at least one clean cycle between them")
    cycles = []
    for strike in strikes:
        cycles.append([strike])
        cycles += [[] for _ in range(spacing)]
    return cycles


def severity(record):
    """Sort key of one strike's result, larger is worse."""
    edges = max(record["lost_divp"] + record["added_divp"], record["lost_clk"] + record["added_clk"])
    return (edges, record["cycles"], record["disturbance"])


def rank(records):
    """(node, polarity, worst record) of each pair, worst first.

    Pairs are ordered by the edges lost or added at the worse output, then by the cycles until the
    count is right, then by the largest disturbance of the struck node beyond its clean waveform,
    each the worst over the pair's instants.
    """
    worst = {}
    for record in records:
        pair = (record["node"], record["polarity"])
        if pair not in worst or severity(record) > severity(worst[pair]):
            worst[pair] = record
    if not worst:
        raise ValueError("no strike results to rank")
    ordered = sorted(worst.items(), key=lambda item: (tuple(-x for x in severity(item[1])), item[0]))
    return [(node, polarity, record) for (node, polarity), record in ordered]
