"""Divider sweep schedules: packing, reruns of wrong cycles, ranking"""

import pytest

from wtr import strikeplan
from wtr.strikeplan import Strike

PAIRS = [(f"xdiv.n{k}", "fall") for k in range(12)] + [("div_clk", "fall"), ("div_clk", "rise")]


def test_pack_strikes_each_pair_once_at_each_instant():
    cycles = strikeplan.pack(PAIRS)
    assert len(cycles) == len(PAIRS)
    every = [strike for cycle in cycles for strike in cycle]
    assert len(every) == 5 * len(PAIRS) == len(set(every))
    for cycle in cycles:
        assert [strike.instant for strike in cycle] == [0, 1, 2, 3, 4]
        assert len({strike.pair for strike in cycle}) == 5


def test_pack_spreads_a_cycle_over_the_list():
    cycle = strikeplan.pack(PAIRS)[0]
    assert [strike.node for strike in cycle[:3]] == ["xdiv.n0", "xdiv.n2", "xdiv.n4"]


@pytest.mark.parametrize("pairs", [PAIRS[:4], PAIRS[:3] + PAIRS[:3]])
def test_pack_refuses_short_or_repeated_lists(pairs):
    with pytest.raises(ValueError):
        strikeplan.pack(pairs)


def test_chunks_keep_order_and_bound_size():
    assert strikeplan.chunks(range(7), 3) == [[0, 1, 2], [3, 4, 5], [6]]
    with pytest.raises(ValueError):
        strikeplan.chunks(range(3), 0)


def test_lone_strikes_are_spaced_by_clean_cycles():
    strikes = [Strike("a", "fall", 0), Strike("b", "rise", 4)]
    assert strikeplan.lone(strikes, 2) == [[strikes[0]], [], [], [strikes[1]], [], []]
    with pytest.raises(ValueError):
        strikeplan.lone(strikes, 0)


def record(node, polarity, lost_divp=0, added_divp=0, lost_clk=0, added_clk=0, cycles=0, disturbance=0.0):
    return dict(node=node, polarity=polarity, lost_divp=lost_divp, added_divp=added_divp,
                lost_clk=lost_clk, added_clk=added_clk, cycles=cycles, disturbance=disturbance)


def test_rank_orders_by_edges_then_cycles_then_disturbance():
    records = [
        record("a", "fall", disturbance=0.30),
        record("b", "rise", added_clk=1, cycles=1),
        record("c", "fall", lost_divp=1, cycles=2),
        record("d", "fall", disturbance=0.10),
        record("e", "rise", added_divp=1, lost_divp=1, cycles=1),
    ]
    for order in (records, records[::-1]):
        assert [node for node, _, _ in strikeplan.rank(order)] == ["e", "c", "b", "a", "d"]


def test_rank_keeps_the_worst_instant_of_a_pair():
    records = [record("a", "fall", disturbance=0.1), record("a", "fall", lost_clk=1, cycles=1),
               record("a", "rise", disturbance=0.2)]
    for order in (records, records[::-1]):
        ranked = strikeplan.rank(order)
        assert [(n, p) for n, p, _ in ranked] == [("a", "fall"), ("a", "rise")]
        assert ranked[0][2]["lost_clk"] == 1


def test_rank_of_nothing_fails():
    with pytest.raises(ValueError):
        strikeplan.rank([])
