"""PFD and bias strikes: nodes, schedule, deck and the added charge"""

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


def test_schedule_takes_the_instants_in_turn_and_refuses_repeats():
    pairs = [("n1", "rise"), ("n2", "fall"), ("n3", "fall"), ("n4", "rise"), ("n5", "rise")]
    listed = pfdstrike.schedule("pfd", pairs, instants=(1e-9, 2e-9))
    assert [strike.instant for strike in listed] == [1e-9, 2e-9, 1e-9, 2e-9, 1e-9]
    assert {strike.group for strike in listed} == {"pfd"}
    with pytest.raises(ValueError):
        pfdstrike.schedule("pfd", pairs + pairs[:1])
    with pytest.raises(ValueError):
        pfdstrike.schedule("pfd", [])


def test_packing_keeps_order_and_balances_the_runs():
    listed = pfdstrike.schedule("pfd", [(f"n{k}", "fall") for k in range(7)])
    runs = pfdstrike.pack(listed, 3)
    assert [len(run) for run in runs] in ([2, 3, 2], [3, 2, 2], [2, 2, 3])
    assert [strike for run in runs for strike in run] == listed
    with pytest.raises(ValueError):
        pfdstrike.pack(listed[:2], 3)


def test_plan_puts_each_group_in_runs_of_its_own():
    runs = pfdstrike.plan(sp.netlist(), 3, 1)
    assert len(runs) == 4
    assert [{strike.group for strike in run} for run in runs] == [{"pfd"}] * 3 + [{"bias"}]
    assert sum(len(run) for run in runs) == 40 + 7


@pytest.mark.parametrize("window", [2, 10])
def test_each_strike_lies_in_the_first_cycle_of_its_window(window):
    offset = 5e-12
    times = pfdstrike.strike_times(offset, pfdstrike.INSTANTS, window)
    bounds = sp.cycle_bounds(offset, pfdstrike.cycles_for(len(times), window))
    for k, t in enumerate(times):
        cycle = pfdstrike.CLEAN_CYCLES + window * k
        assert bounds[cycle] < t < bounds[cycle + 1]
    # the edge instant sits just before the reference edge that ends the cycle
    ref, _ = sp.schedule(offset, pfdstrike.cycles_for(len(times), window))
    assert times[0] == pytest.approx(ref[pfdstrike.CLEAN_CYCLES + 1] - 0.1e-9)
    assert times[1] - times[0] == pytest.approx(window * 4e-9 + 0.13e-9)
    with pytest.raises(ValueError):
        pfdstrike.strike_times(offset, [4.6e-9], window)


def test_a_run_holds_one_group():
    mixed = pfdstrike.schedule("pfd", [("n1", "rise")]) + pfdstrike.schedule("bias", [("n2", "fall")])
    with pytest.raises(ValueError):
        pfdstrike.window_of(mixed)
    with pytest.raises(ValueError):
        pfdstrike.window_of(pfdstrike.schedule("ring", [("n1", "rise")]))
    assert pfdstrike.window_of(mixed[1:]) == pfdstrike.WINDOW["bias"]


def test_deck_holds_one_source_a_strike_and_every_cycle(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    from wtr import spice
    corner = spice.Corner.named("tt_0v70_25C")
    listed = pfdstrike.schedule("pfd", [("xpfd.rp", "rise"), ("dn_n", "fall")])
    text = pfdstrike.deck(corner, "* cells", 4, 5e-12, listed, 6e-12)
    sources = [line for line in text.splitlines() if line.startswith("Istrike")]
    assert len(sources) == 2
    assert sources[0].split()[1:3] == ["0", "xpfd.rp"] and sources[1].split()[1:3] == ["dn_n", "0"]
    ref_line = next(line for line in text.splitlines() if line.startswith("Vref "))
    assert ref_line.count("{vdd}") == 2 * pfdstrike.cycles_for(2, pfdstrike.WINDOW["pfd"])
    assert text.index("Istrike0") < text.index(".control")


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
    largest, net, last = pfdstrike.added_charges(t, i, v, c_out, bounds, 3, 2)
    # interval 5 gains c_out x 1 mV on the output, interval 6 loses it again
    assert net == pytest.approx([2.5e-15, -1e-15, 0.0], abs=1e-20)
    assert last == pytest.approx([0.5e-15, -1.02e-15, 0.0], abs=1e-20)
    assert largest == pytest.approx([2.5e-15, -1e-15, 0.0], abs=1e-20)


def test_the_largest_running_sum_keeps_its_sign_in_both_orders():
    for first, second in ((-0.8e-15, 0.5e-15), (0.5e-15, -0.8e-15)):
        extra = [0, 0, 0, first, second, 0.1e-15]
        t, i, v, c_out, bounds = made_up_run(extra, moved=False)
        largest, net, _ = pfdstrike.added_charges(t, i, v, c_out, bounds, 1, 3)
        assert net == pytest.approx([-0.2e-15], abs=1e-20)
        assert largest == pytest.approx([-0.8e-15 if first < 0 else 0.5e-15], abs=1e-20)


def test_added_charge_ignores_the_warm_up_cycle():
    extra = [5e-15, 0, 0, 1e-15, 0]
    t, i, v, c_out, bounds = made_up_run(extra)
    largest, _, _ = pfdstrike.added_charges(t, i, v, c_out, bounds, 1, 2)
    assert largest == pytest.approx([1e-15], abs=1e-20)


def test_garbled_runs_fail():
    extra = [0, 0, 0, 1e-15, 0]
    t, i, v, c_out, bounds = made_up_run(extra)
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i, v, c_out, bounds, 2, 2)
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, bad, v, c_out, bounds, 1, 2)
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i[:-5], v, c_out, bounds, 1, 2)
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i, v, c_out, bounds[::-1], 1, 2)
    with pytest.raises(ValueError):
        pfdstrike.added_charges(t, i, v, c_out, bounds + 10e-9, 1, 2)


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
