"""Strike deck: node names of the flattened circuit, strike sources and their charges"""

import re
import subprocess

import numpy as np
import pytest

from model.strike import current
from wtr import spice, strikedeck
from wtr.strikedeck import Strike

SMALL = """
.subckt leaf a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a mid vss nmos_lvt nfin=2 l=21n
Nm mid a vss vss nmos_lvt nfin=2 l=21n
.ends leaf
.subckt pair in out vdd vss
X1 in between vdd vss leaf
X2 between out
+ vdd vss leaf
Cw between vss {cwire}
.ends pair
Xtop a b vdd 0 pair
R1 b 0 1k
"""

LOCK = strikedeck.LockPoint(2, 0.327, 4.0e9)


def test_nodes_are_named_down_the_hierarchy():
    found = strikedeck.circuit_nodes(SMALL)
    assert {"a", "b", "vdd", "xtop.between", "xtop.x1.mid", "xtop.x2.mid"} <= found
    # a port is the node of the level above, not a name of its own
    assert "xtop.x1.y" not in found and "xtop.out" not in found
    assert "0" not in found


@pytest.mark.parametrize("text, message", [
    (SMALL.replace("X1 in between vdd vss leaf", "X1 in between vdd vss nosuch"), "undefined"),
    (SMALL.replace("X1 in between vdd vss leaf", "X1 in between vdd leaf"), "ports"),
])
def test_broken_hierarchies_fail(text, message):
    with pytest.raises(ValueError, match=message):
        strikedeck.circuit_nodes(text)


def test_the_deck_knows_its_ring_divider_and_outbuf_nodes():
    text = strikedeck.circuit(spice.Corner.named("tt_0v70_25C"), strikedeck.netlist(), LOCK)
    strikedeck.check_nodes(text, [Strike("a0", 1e-9, "fall"), Strike("xvco.xa0.x", 1e-9, "fall"),
                                  Strike("xdiv.xf1.o2p", 1e-9, "rise"), Strike("xout.mx", 1e-9, "fall"),
                                  Strike("xdiv.c1", 1e-9, "rise")])
    # The ringstage's out is the vco port a0, so a name through it would be a new floating node
    for wrong in ("xvco.xa0.out", "xdiv.xf1.o2", "xdiv.div_clk"):
        with pytest.raises(ValueError, match=re.escape(wrong)):
            strikedeck.check_nodes(text, [Strike(wrong, 1e-9, "fall")])


def test_the_deck_ties_the_filters_as_the_macro_does():
    text = strikedeck.circuit(spice.Corner.named("tt_0v70_25C"), strikedeck.netlist(), LOCK)
    assert "Rtie c1node_a c1node_b {10k*rspread}" in text.splitlines()
    assert "Xfilter_a vctrl_a c1node_a vdd 0 filter" in text.splitlines()


def test_sources_return_through_the_sense():
    lines = strikedeck.strike_lines([Strike("xdiv.q3p", 2e-9, "fall"), Strike("a0", 4e-9, "rise")])
    assert lines[0].split()[:3] == ["vstrike", "strike_return", "0"]
    assert lines[1].split()[:3] == ["Istrike0", "xdiv.q3p", "strike_return"]
    assert lines[2].split()[:3] == ["Istrike1", "strike_return", "a0"]


def test_strikes_outside_the_run_fail():
    corner = spice.Corner.named("tt_0v70_25C")
    with pytest.raises(ValueError, match="outside"):
        strikedeck.deck(corner, "", LOCK, [Strike("a0", 12e-9, "fall")], 10e-9, "x.txt", 4e-12)


def test_a_top_level_source_reaches_a_node_inside_an_instance(tmp_path):
    deck = "\n".join(["* hierarchical node", ".subckt two a y", "R1 a mid 1k", "R2 mid y 1k", ".ends",
                      "V1 a 0 1", "Xt a y two", "Ry y 0 2k", "Ihit xt.mid 0 0.5m",
                      ".op", ".control", "run", "print v(y)", ".endc", ".end", ""])
    (tmp_path / "h.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "h.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60).stdout
    # 1 V through 1 kOhm to mid, 0.5 mA drawn there, the rest through 3 kOhm: v(y) = 0.25 V
    assert float(re.search(r"v\(y\)\s*=\s*(\S+)", log)[1]) == pytest.approx(0.25, rel=1e-3)


# Strike charges in the sense current

def sense(listed, t):
    i = np.zeros_like(t)
    for s in listed:
        i += (1 if s.polarity == "fall" else -1) * current(t - s.time)
    return i


T = np.linspace(0, 12e-9, 24001)
LISTED = [Strike("a0", 2e-9, "fall"), Strike("a1", 5e-9, "rise"), Strike("a2", 8e-9, "fall")]


def test_listed_strikes_are_found_with_sign_and_charge():
    charges = strikedeck.check_strikes(T, sense(LISTED, T), LISTED, 2e-9)
    assert charges == pytest.approx([10e-15, -10e-15, 10e-15], rel=0.01)


@pytest.mark.parametrize("made", [
    LISTED[:2],                                                   # one strike missing
    [LISTED[0], Strike("a1", 5e-9, "fall"), LISTED[2]],           # one with the wrong sign
    [LISTED[0], LISTED[1], Strike("a2", 8.6e-9, "fall")],         # one late
    LISTED + [Strike("b0", 10.5e-9, "fall")],                     # one not listed
])
def test_strikes_not_as_listed_fail(made):
    with pytest.raises(ValueError):
        strikedeck.check_strikes(T, sense(made, T), LISTED, 2e-9)


def test_half_the_charge_fails():
    with pytest.raises(ValueError):
        strikedeck.check_strikes(T, sense(LISTED, T) / 2, LISTED, 2e-9)


def test_garbled_sense_fails():
    garbled = sense(LISTED, T)
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        strikedeck.check_strikes(T, garbled, LISTED, 2e-9)
    with pytest.raises(ValueError):
        strikedeck.check_strikes(T[:-5000], sense(LISTED, T)[:-5000], LISTED, 2e-9)


# Placement

@pytest.mark.parametrize("count, instants, period", [(6, 10, 250e-12), (20, 5, 4.0e-9), (5, 10, 246e-12),
                                                     (20, 5, 3.93e-9), (65, 10, 251.3e-12)])
def test_slots_strike_each_target_at_spread_instants_2_to_4_ns_apart(count, instants, period):
    placed = strikedeck.slots(count, instants, period, 2e-9)
    assert len(placed) == count * instants
    gaps = np.diff([position for _, _, position in placed]) * period
    assert np.all(gaps >= 2e-9) and np.all(gaps <= 4e-9)
    for target in range(count):
        phases = sorted(position % 1 for t, _, position in placed if t == target)
        assert np.diff(phases) == pytest.approx([1 / instants] * (instants - 1))
        assert sorted(i for t, i, _ in placed if t == target) == list(range(instants))


def test_slots_of_nothing_fail():
    with pytest.raises(ValueError):
        strikedeck.slots(0, 10, 250e-12, 2e-9)
    with pytest.raises(ValueError):
        strikedeck.slots(6, 10, -250e-12, 2e-9)


# Target lists

def write(tmp_path, text):
    path = tmp_path / "list.txt"
    path.write_text(text)
    return path


def test_a_target_list_reads_in_order(tmp_path):
    path = write(tmp_path, "# generated by benches/divider_sweep.py\n# ranked by edges\nxdiv.c1 rise\n"
                           "XDIV.q3p rise\n\ndiv_clk fall\n")
    assert strikedeck.read_targets(path, 3) == [("xdiv.c1", "rise"), ("xdiv.q3p", "rise"), ("div_clk", "fall")]


@pytest.mark.parametrize("text", [
    "",                                               # empty
    "xdiv.c1 rise\n",                                 # no generator line, so one node short
    "generator\nxdiv.c1 rise\nxdiv.c2\n",            # no polarity
    "generator\nxdiv.c1 rise\nxdiv.c2 up\n",         # no such polarity
    "generator\nxdiv.c1 rise\nxdiv.c1 rise\n",       # twice
    "generator\nxdiv.c1 rise\nxdiv.c2 rise 3\n",     # a field too many
])
def test_garbled_target_lists_fail(tmp_path, text):
    with pytest.raises(ValueError):
        strikedeck.read_targets(write(tmp_path, text), 2)


def test_a_missing_target_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        strikedeck.read_targets(tmp_path / "none.txt", 20)


def test_the_deck_runs_gear_with_klu():
    text = strikedeck.deck(spice.Corner.named("tt_0v70_25C"), "", LOCK, [Strike("a0", 2e-9, "fall")], 10e-9,
                           "x.txt", 4e-12)
    lines = text.splitlines()
    assert ".options klu" in lines
    assert any(line.startswith(".options method=gear") for line in lines)
    assert ".tran 2p 1.000000e-08 0 4.000e-12" in lines
