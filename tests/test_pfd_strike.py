"""PFD, pump-node and bias strikes: nodes, schedule, deck and the added charge"""

import numpy as np
import pytest

from wtr import pfdstrike, staticphase as sp

NETLIST = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends inv
.subckt pair a y vdd vss
Xi1 a mid vdd vss inv
Xi2 mid y vdd vss inv
Nk mid y x vss nmos_lvt nfin=1 l=21n
.ends pair
"""

PFD_NETS = pfdstrike.PFD_NETS
BIAS_NETS = pfdstrike.BIAS_NETS


def test_inner_nodes_take_the_instance_path_and_ports_the_outer_net():
    print("flattening a two-level made-up netlist")
    nodes = pfdstrike.flat_nodes(NETLIST, "Xtop", "pair", ["in", "out", "vdd", "0"])
    assert nodes == {"xtop.mid": {"rise", "fall"}, "out": {"rise", "fall"}, "xtop.x": {"fall"}}


def test_a_missing_subcircuit_or_port_fails():
    with pytest.raises(ValueError):
        pfdstrike.flat_nodes(NETLIST, "Xtop", "nocell", ["in", "out", "vdd", "0"])
    with pytest.raises(ValueError):
        pfdstrike.flat_nodes(NETLIST, "Xtop", "pair", ["in", "out", "vdd"])
    with pytest.raises(ValueError):
        pfdstrike.subcircuits("R1 a b 1k\n")


def test_pfd_nodes_are_one_way_and_one_flip_flop_stands_for_both():
    print("listing the PFD's nodes")
    pairs = pfdstrike.pfd_pairs(sp.netlist(), PFD_NETS)
    nodes = [node for node, _ in pairs]
    assert len(nodes) == len(set(nodes)), "a split-output node flips one way only"
    assert ("up_bp", "rise") in pairs and ("dn_n", "fall") in pairs and ("xpfd.dqb_p", "rise") in pairs
    assert ("xpfd.xfu.o2p", "rise") in pairs and ("xpfd.xfu.xn6.x1", "fall") in pairs
    assert ("up_p", "rise") in pairs and "xpfd.dq_p" not in nodes
    assert not any(node.startswith("xpfd.xfd.") for node in nodes)
    assert "xpfd.abd2_p" in nodes and "xpfd.abd1_p" not in nodes
    assert not any(node in ("refp", "divp", "vdd", "0") for node in nodes)
    assert len(pairs) == 40


def test_bias_nodes_include_the_pump_biases_in_both_polarities():
    pairs = pfdstrike.bias_pairs(sp.netlist(), BIAS_NETS)
    for node in ("pbias_a", "nbias_a", "xbias.pm"):
        assert (node, "rise") in pairs and (node, "fall") in pairs
    assert ("xbias.kx_a", "fall") in pairs and ("xbias.kx_a", "rise") not in pairs
    assert len(pairs) == 7


def test_bias_pump_nodes_are_pump_a_only_and_both_ways_where_both_devices_drive():
    pairs = pfdstrike.pump_pairs(sp.netlist(), pfdstrike.PUMP_NETS)
    nodes = {node for node, _ in pairs}
    assert all(node.startswith("xpump_a.") for node in nodes)
    for name in ("pg2", "ng2", "x", "plow", "nhigh", "ngate"):
        assert (f"xpump_a.{name}", "rise") in pairs and (f"xpump_a.{name}", "fall") in pairs
    assert len(nodes) == len(pfdstrike.PUMP_NODES)


def test_schedule_puts_every_pair_at_each_of_its_instants_and_refuses_repeats():
    print("scheduling made-up pairs")
    pairs = [("xpfd.n1", "rise"), ("xpfd.n2", "fall")]
    listed = pfdstrike.schedule("pfd", pairs)
    assert len(listed) == 2 * len(pfdstrike.INSTANTS["pfd"])
    assert {(strike.node, strike.instant) for strike in listed} == {
        (node, instant) for node, _ in pairs for instant in pfdstrike.INSTANTS["pfd"]}
    # a slow pump node takes its one instant, a leg gate each of the pump's
    pump = pfdstrike.schedule("pump", [("xpump_a.pg2", "fall"), ("xpump_a.ngate", "rise")])
    assert sorted(s.instant for s in pump if s.node.endswith("ngate")) == sorted(pfdstrike.SLOW_INSTANTS)
    assert sorted(s.instant for s in pump if s.node.endswith("pg2")) == sorted(pfdstrike.INSTANTS["pump"])
    with pytest.raises(ValueError):
        pfdstrike.schedule("pfd", pairs + pairs[:1])
    with pytest.raises(ValueError):
        pfdstrike.schedule("pfd", [])
    with pytest.raises(ValueError):
        pfdstrike.schedule("ring", pairs)


def test_slow_nodes_and_the_parts_of_a_cycle():
    strike = pfdstrike.Strike
    assert pfdstrike.slow("pump", "xpump_a.ngate") and pfdstrike.slow("bias", "xbias.pm")
    assert not pfdstrike.slow("pump", "xpump_a.pg3") and not pfdstrike.slow("pfd", "xpfd.xfu.kp")
    assert pfdstrike.at_edges(strike("pfd", "n", "rise", -0.1e-9))
    assert pfdstrike.at_edges(strike("pfd", "n", "rise", 0.03e-9))
    assert not pfdstrike.at_edges(strike("pfd", "n", "rise", 1e-9))
    assert not pfdstrike.at_edges(strike("pfd", "n", "rise", 3e-9))
    for outside in (-0.3e-9, 3.9e-9):
        with pytest.raises(ValueError):
            pfdstrike.at_edges(strike("pfd", "n", "rise", outside))


def test_packing_pairs_an_edge_strike_with_a_quiet_one_on_another_node():
    listed = pfdstrike.schedule("pfd", [(f"n{k}", "fall") for k in range(7)])
    runs = pfdstrike.pack(listed, 5)
    assert len(runs) == 3 and not any(run.slow for run in runs)
    assert sorted(map(str, (strike for run in runs for strike in run.strikes))) == sorted(map(str, listed))
    for run in runs:
        cycles = {}
        for strike, cycle in run.slots:
            cycles.setdefault(cycle, []).append(strike)
        for pair in cycles.values():
            assert len(pair) == 2 and pair[0].node != pair[1].node
            assert pfdstrike.at_edges(pair[0]) != pfdstrike.at_edges(pair[1])
        assert run.cycles == pfdstrike.CLEAN_CYCLES + len(cycles) + 1
    with pytest.raises(ValueError):
        pfdstrike.pack(listed, 0)


def test_packing_gives_a_slow_strike_its_window_alone():
    listed = pfdstrike.schedule("bias", [("xbias.pm", "rise"), ("xbias.pm", "fall"), ("xbias.kx_a", "fall")])
    runs = pfdstrike.pack(listed, 2 * pfdstrike.SLOW_WINDOW)
    assert [len(run.slots) for run in runs] in ([1, 2], [2, 1]) and all(run.slow for run in runs)
    for run in runs:
        assert [cycle for _, cycle in run.slots] == [pfdstrike.SLOW_WINDOW * k for k in range(len(run.slots))]


def test_plan_covers_every_pair_at_its_instants():
    cells = sp.netlist()
    runs = pfdstrike.plan(cells, 20)
    listed = [strike for run in runs for strike in run.strikes]
    groups = {group: sum(strike.group == group for strike in listed) for group in ("pfd", "pump", "bias")}
    pump = pfdstrike.pump_pairs(cells, pfdstrike.PUMP_NETS)
    slow = sum(1 for node, _ in pump if node.split(".")[-1] in pfdstrike.SLOW_PUMP_NODES)
    assert groups == {"pfd": 40 * 4, "pump": (len(pump) - slow) * 2 + slow, "bias": 7}
    assert len({(s.node, s.polarity, s.instant) for s in listed}) == len(listed)


@pytest.mark.parametrize("offset", [5e-12, -40e-12])
def test_layout_of_a_fast_run_puts_each_strike_in_its_part(offset):
    listed = pfdstrike.schedule("pfd", [("n1", "rise"), ("n2", "fall")])
    run = pfdstrike.pack(listed, 10)[0]
    times, bounds, parts, spans = pfdstrike.layout(offset, run)
    assert parts == 2 and bounds.size == 2 * run.cycles + 1
    ref, _ = sp.schedule(offset, run.cycles + 1)
    assert bounds[::2] == pytest.approx(ref + pfdstrike.EDGE_START)
    assert bounds[1::2] == pytest.approx(ref[:-1] + pfdstrike.SPLIT)
    for (strike, cycle), t, (first, count) in zip(run.slots, times, spans):
        assert t == pytest.approx(ref[pfdstrike.CLEAN_CYCLES + cycle] + strike.instant)
        assert bounds[first] < t < bounds[first + 1]
        assert count == (pfdstrike.EDGE_PARTS if pfdstrike.at_edges(strike) else pfdstrike.QUIET_PARTS)
        assert first + count <= bounds.size - 1


def test_layout_of_a_slow_run_starts_each_window_before_its_strike():
    listed = pfdstrike.schedule("bias", [("xbias.pm", "rise"), ("xbias.pm", "fall")])
    run = pfdstrike.pack(listed, 100)[0]
    times, bounds, parts, spans = pfdstrike.layout(5e-12, run)
    assert parts == 1 and bounds.size == run.cycles + 1
    for t, (first, count) in zip(times, spans):
        assert t - bounds[first] == pytest.approx(pfdstrike.LEAD)
        assert count == pfdstrike.SLOW_WINDOW
    assert np.diff(times) == pytest.approx([pfdstrike.SLOW_WINDOW * 4e-9])


def test_deck_holds_one_source_a_strike_and_every_cycle(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    from wtr import spice
    corner = spice.Corner.named("tt_0v70_25C")
    listed = pfdstrike.schedule("pfd", [("xpfd.rp", "rise"), ("dn_n", "fall")], instants=(-0.1e-9, 1e-9))
    run = pfdstrike.pack(listed, 10)[0]
    text = pfdstrike.deck(corner, "* cells", 4, 5e-12, run, 6e-12)
    sources = [line.split() for line in text.splitlines() if line.startswith("Istrike")]
    assert len(sources) == 4
    assert {tuple(words[1:3]) for words in sources} == {("0", "xpfd.rp"), ("dn_n", "0")}
    ref_line = next(line for line in text.splitlines() if line.startswith("Vref "))
    assert ref_line.count("{vdd}") == 2 * (run.cycles + 1)
    _, bounds, _, _ = pfdstrike.layout(5e-12, run)
    tran = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(bounds[-1] + 50e-12, abs=1e-15)
    assert text.index("Istrike0") < text.index(".control")
    assert text.index("Vbreak") < text.index(".control")


def made_up_run(extra, unstruck=0.4e-15, c_out=1.02e-12, moved=True):
    """Cycles of 4 ns on a 1 ps grid, a 100 ps pump pulse of `unstruck` + extra[k] in interval k;
    with `moved`, the output steps up 1 mV inside interval 5 and down again inside interval 6."""
    step = 1e-12
    bounds = (1000 + 4000 * np.arange(len(extra) + 1)) * step
    t = np.arange(0, 4000 * len(extra) + 2000) * step
    i = np.zeros_like(t)
    v = np.full_like(t, 0.35)
    for k, q in enumerate(extra):
        start = 2000 + 4000 * k
        i[start:start + 100] = (unstruck + q) / (100 * step)
    if moved:
        v[1000 + 4000 * 5 + 2000:1000 + 4000 * 6 + 2000] += 1e-3
    return t, i, v, c_out, bounds


def test_added_charge_of_a_made_up_run():
    print("added charge of a made-up run with known pulses")
    extra = [0, 0, 0, 2e-15, 0.5e-15, -1e-15, 0, 0, 0]
    t, i, v, c_out, bounds = made_up_run(extra)
    largest, net, last = pfdstrike.added_charges(t, i, v, c_out, bounds, 1, [(3, 2), (5, 2), (7, 2)])
    # interval 5 gains c_out x 1 mV on the output, interval 6 loses it again
    assert net == pytest.approx([2.5e-15, -1e-15, 0.0], abs=1e-20)
    assert last == pytest.approx([0.5e-15, -1.02e-15, 0.0], abs=1e-20)
    assert largest == pytest.approx([2.5e-15, -1e-15, 0.0], abs=1e-20)


def test_each_part_of_a_cycle_has_its_own_unstruck_charge():
    # two parts a cycle, the second unstruck part carrying 0.3 fC more than the first
    extra = [0, 0.3e-15, 0, 0.3e-15, 0, 0.3e-15, 1e-15, 0.3e-15, 0, 0.8e-15, 0, 0.3e-15]
    t, i, v, c_out, bounds = made_up_run(extra, moved=False)
    largest, net, _ = pfdstrike.added_charges(t, i, v, c_out, bounds, 2, [(6, 1), (9, 1), (8, 3)])
    assert net == pytest.approx([1e-15, 0.5e-15, 0.5e-15], abs=1e-20)
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i, v, c_out, bounds, 5, [(6, 1)])


def test_the_largest_running_sum_keeps_its_sign_in_both_orders():
    for first, second in ((-0.8e-15, 0.5e-15), (0.5e-15, -0.8e-15)):
        extra = [0, 0, 0, first, second, 0.1e-15]
        t, i, v, c_out, bounds = made_up_run(extra, moved=False)
        largest, net, _ = pfdstrike.added_charges(t, i, v, c_out, bounds, 1, [(3, 3)])
        assert net == pytest.approx([-0.2e-15], abs=1e-20)
        assert largest == pytest.approx([-0.8e-15 if first < 0 else 0.5e-15], abs=1e-20)


def test_added_charge_ignores_the_warm_up_cycle():
    extra = [5e-15, 0, 0, 1e-15, 0]
    t, i, v, c_out, bounds = made_up_run(extra)
    largest, _, _ = pfdstrike.added_charges(t, i, v, c_out, bounds, 1, [(3, 2)])
    assert largest == pytest.approx([1e-15], abs=1e-20)


def test_garbled_runs_fail():
    extra = [0, 0, 0, 1e-15, 0]
    t, i, v, c_out, bounds = made_up_run(extra)
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i, v, c_out, bounds, 1, [(4, 2)])
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i, v, c_out, bounds, 1, [(1, 2)])
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, bad, v, c_out, bounds, 1, [(3, 2)])
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i[:-5], v, c_out, bounds, 1, [(3, 2)])
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i, v, c_out, bounds[::-1], 1, [(3, 2)])
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i, v, c_out, bounds + 10e-9, 1, [(3, 2)])


def test_a_strike_soon_after_a_large_one_is_marked_in_both_orders():
    times = np.array([10e-9, 18e-9, 26e-9, 60e-9])
    sizes = np.array([100e-15, 0.5e-15, 2e-15, 0.1e-15])
    before = pfdstrike.largest_before(times, sizes)
    assert before == pytest.approx([0.0, 100e-15, 100e-15, 2e-15])
    before = pfdstrike.largest_before(times, sizes[[2, 1, 0, 3]])
    assert before == pytest.approx([0.0, 2e-15, 2e-15, 100e-15])
    with pytest.raises(ValueError):
        pfdstrike.largest_before(times[::-1], sizes)
    with pytest.raises(ValueError):
        pfdstrike.largest_before(times, sizes[:3])


def test_strike_marks_sit_around_each_strike_closer_near_its_start():
    print("breakpoints around two strikes")
    marks = pfdstrike.strike_marks([20e-9, 10e-9])
    offsets = np.array(pfdstrike.STRIKE_MARKS)
    assert marks == pytest.approx(np.concatenate([10e-9 + offsets, 20e-9 + offsets]))
    assert offsets[0] < 0 <= offsets[-1] and np.all(np.diff(np.diff(offsets[offsets >= 0])) >= 0)
    with pytest.raises(ValueError):
        pfdstrike.strike_marks([float("nan")])


def test_slow_strikes_take_at_most_slow_most_a_run():
    print("slow strikes a run")
    listed = pfdstrike.schedule("bias", [("xbias.pm", "rise"), ("xbias.pm", "fall"), ("xbias.kx_a", "fall")])
    runs = pfdstrike.pack(listed, 100, slow_most=1)
    assert [len(run.slots) for run in runs] == [1, 1, 1] and all(run.slow for run in runs)
    assert [run.cycles for run in runs] == [pfdstrike.CLEAN_CYCLES + pfdstrike.SLOW_WINDOW] * 3
    assert len(pfdstrike.pack(listed, 100, slow_most=2)) == 2
    fast = pfdstrike.schedule("pfd", [(f"n{k}", "fall") for k in range(7)])
    assert pfdstrike.pack(fast, 5, slow_most=1) == pfdstrike.pack(fast, 5)
    with pytest.raises(ValueError):
        pfdstrike.pack(listed, 100, slow_most=0)
