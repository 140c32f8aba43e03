"""Divider deck: the tap driver copied from the outbuf, real edges, the macro's loads, node names"""

import re
import sys
from pathlib import Path

import pytest

from wtr import dividerdeck, nodes, outbufdeck, spice, strikedeck
from wtr.strikedeck import Strike

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_sweep as sweep  # noqa: E402

CORNER = spice.Corner.named("tt_0v70_25C")
CELLS = dividerdeck.netlist()
TEXT = dividerdeck.circuit(CORNER, CELLS)
LOCK = strikedeck.LockPoint(2, 0.327, 4.0e9)


def outbuf_lines(cells):
    return {line for line in nodes.subcircuits(outbufdeck.outbuf_text(cells))["outbuf"].devices}


def driver_lines(text):
    return nodes.subcircuits(text)[dividerdeck.TAP_CELL].devices


# the tap driver

def test_the_tap_path_is_the_outbufs_own_devices():
    copied = driver_lines(dividerdeck.tap_driver(CELLS))
    names = {line.split()[0] for line in copied}
    assert {"ntp", "ntn", "nip1", "nin1", "nmpa", "nmna", "nmpb", "nmnb", "nip2", "nin2"} <= names
    # path and side load stand as in the outbuf, sizes and all
    for line in copied:
        if line.split()[0] in ("ntp", "ntn", "nip1", "nin1", "nmpa", "nmnb", "nip2", "nin2"):
            assert line in outbuf_lines(CELLS)
    # nothing past the side load's gate load: no flop, no mux, no output chain
    assert not names & {"nop2", "nmxp1", "nr1p1", "ncbp2"}


def test_the_side_loads_output_carries_gate_load_only():
    for line in driver_lines(dividerdeck.tap_driver(CELLS)):
        drain, gate, source, bulk = dividerdeck.device_nets(line)
        if gate == "rc":
            assert drain == source == bulk


def test_the_tap_follows_the_outbufs_sizes():
    bigger = CELLS.replace("Ntp div_tap mb vdd vdd pmos_lvt nfin=8 l=21n", "Ntp div_tap mb vdd vdd pmos_lvt nfin=16 l=21n")
    assert bigger != CELLS
    assert "ntp div_tap mb vdd vdd pmos_lvt nfin=16 l=21n" in dividerdeck.tap_driver(bigger)


@pytest.mark.parametrize("changes, message", [
    ([("Ntp div_tap mb", "Ntp div_tapx mb"), ("Ntn div_tap mb", "Ntn div_tapx mb")], "drives div_tap"),
    ([("Ntn div_tap mb vss vss", "Ntn div_tap mb mid vss")], "stack"),
    ([("Cw_mb mb vss", "Cw_mbx mbx vss")], "wire load to mb"),
])
def test_a_broken_tap_path_fails(changes, message):
    cells = CELLS
    for old, new in changes:
        assert old in cells
        cells = cells.replace(old, new)
    with pytest.raises(ValueError, match=message):
        dividerdeck.tap_driver(cells)


def test_a_missing_outbuf_fails():
    with pytest.raises(ValueError):
        dividerdeck.tap_driver(CELLS.replace(".subckt outbuf ", ".subckt outbuf_old "))


# the deck

def test_ring_edges_come_through_drivers_at_the_outbuf_decks_frequency():
    source = re.search(r"(?m)^Vck ck_src 0 sin\((.*)\)$", TEXT)
    assert source
    assert spice.number(source[1].split()[2]) == pytest.approx(4.0e9)
    for ring in "ab":
        assert re.search(rf"(?m)^Npo_{ring} {ring}0 ck_{ring} vdd vdd pmos_lvt nfin=64 l=42n$", TEXT)
    # no ideal source on a node that a block takes
    sources = [line.split() for line in TEXT.splitlines() if re.match(r"(?i)[vi]\w*\s", line)]
    driven = {word.lower() for words in sources for word in words[1:3]}
    assert not driven & {"a0", "b0", "div_tap", "div_rst", "ck", "divp", "divn", "div_clk"}


def test_the_loads_are_the_strike_decks():
    full = strikedeck.circuit(CORNER, strikedeck.netlist(), LOCK)
    for line in strikedeck.DIVIDER_LOADS:
        assert line in TEXT.splitlines() and line in full.splitlines()
    assert "Xout a0 b0 div_tap vdd 0 div_tap_driver" in TEXT
    assert dividerdeck.instance_nets(TEXT) == dividerdeck.instance_nets(full)


def test_the_deck_knows_the_divider_and_tap_nodes():
    strikedeck.check_nodes(TEXT, [Strike("xdiv.xf1.o2p", 1e-9, "rise"), Strike("xdiv.c1", 1e-9, "fall"),
                                  Strike("xout.mb", 1e-9, "fall"), Strike("div_tap", 1e-9, "rise"),
                                  Strike("div_clk", 1e-9, "rise")])
    for wrong in ("xvco.xa0.x", "xout.qf", "xdiv.div_clk"):
        with pytest.raises(ValueError, match=re.escape(wrong)):
            strikedeck.check_nodes(TEXT, [Strike(wrong, 1e-9, "fall")])


def test_the_deck_writes_the_judges_waveforms_and_its_strikes():
    listed = [Strike("xdiv.xf0.o1n", 6e-9, "fall")]
    text = dividerdeck.deck(CORNER, CELLS, listed, 10e-9, "run.txt", 4e-12, ["xdiv.s3n"])
    assert re.search(r"(?m)^wrdata run\.txt v\(div_tap\) v\(divp\) v\(divn\) v\(div_clk\) i\(vstrike\) v\(xdiv\.s3n\)$", text)
    assert re.search(r"(?m)^Istrike0 xdiv\.xf0\.o1n strike_return ", text, re.I)
    with pytest.raises(ValueError):
        dividerdeck.deck(CORNER, CELLS, listed, 5e-9, "run.txt", 4e-12)


# the sweep's decks

def test_both_decks_give_the_sweep_the_same_targets():
    divider = sweep.Deck("divider", CELLS, TEXT, None)
    full_cells = strikedeck.netlist()
    full = sweep.Deck("full", full_cells, strikedeck.circuit(CORNER, full_cells, LOCK), None)
    assert sweep.divider_targets(divider) == sweep.divider_targets(full)


def test_an_unknown_deck_fails(tmp_path):
    with pytest.raises(ValueError, match="no deck"):
        sweep.build_deck("ring", CORNER, tmp_path, 1)
