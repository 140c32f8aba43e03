"""Strike targets: flattened paths, one name a net, polarities from the devices"""

from pathlib import Path

import pytest

from wtr import nodes

SPICE = Path(__file__).resolve().parent.parent / "spice"

TWO_LEVELS = """
* made-up cells
.subckt leaf a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn1 y a x vss nmos_lvt nfin=2 l=21n
Nn2 x a vss vss nmos_lvt nfin=2 l=21n
Cw y vss {cwire}
.ends leaf
.subckt top in out vdd vss
Xa in mid vdd vss leaf
Xb mid out vdd vss leaf
Npk hold out
+ vdd vdd pmos_lvt nfin=1 l=21n  $ keeper on out
.ends top
"""


def by_path(targets):
    return {target.path: target.polarities for target in targets}


def test_two_levels_give_flattened_paths_and_polarities():
    found = by_path(nodes.walk(TWO_LEVELS, top="top", path="xdut"))
    assert found == {
        "xdut.mid": ("fall", "rise"),
        "xdut.xa.x": ("fall",),
        "out": ("fall", "rise"),
        "xdut.xb.x": ("fall",),
        "xdut.hold": ("rise",),
    }


def test_ports_take_the_parent_nets():
    found = by_path(nodes.walk(TWO_LEVELS, top="top", path="xdut", nets=["a1", "y1", "vdd", "0"]))
    assert "y1" in found and "out" not in found and "a1" not in found


def test_a_net_is_listed_once():
    paths = [target.path for target in nodes.walk(TWO_LEVELS, top="top", path="xdut")]
    assert len(paths) == len(set(paths))
    assert not any(path.endswith(".y") or path.endswith(".a") for path in paths)


def test_both_device_types_give_two_strikes():
    pairs = nodes.strike_pairs(nodes.walk(TWO_LEVELS, top="top", path="xdut"))
    assert ("out", "fall") in pairs and ("out", "rise") in pairs
    assert ("xdut.hold", "rise") in pairs and ("xdut.hold", "fall") not in pairs
    assert len(pairs) == 7


def test_missing_subcircuit_fails():
    text = TWO_LEVELS.replace("Xb mid out vdd vss leaf", "Xb mid out vdd vss nocell")
    with pytest.raises(ValueError, match="nocell"):
        nodes.walk(text, top="top", path="xdut")


def test_missing_top_fails():
    with pytest.raises(ValueError, match="divider"):
        nodes.walk(TWO_LEVELS)


def test_wrong_port_count_fails():
    with pytest.raises(ValueError, match="ports"):
        nodes.walk(TWO_LEVELS.replace("Xa in mid vdd vss leaf", "Xa in mid vdd leaf"), top="top")
    with pytest.raises(ValueError, match="ports"):
        nodes.walk(TWO_LEVELS, top="top", nets=["a", "b"])


def test_garbled_transistor_fails():
    with pytest.raises(ValueError, match="does not parse"):
        nodes.walk(TWO_LEVELS.replace("Nn2 x a vss vss nmos_lvt", "Nn2 x a vss"), top="top")


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        nodes.walk(TWO_LEVELS.rsplit(".ends", 1)[0], top="top")


def test_the_divider_walk():
    text = "".join((SPICE / f"{name}.sp").read_text() for name in ("divider", "hdffdual", "hinv"))
    found = by_path(nodes.walk(text))
    assert found["xdiv.xf1.xn2.x1"] == ("fall",)
    assert found["xdiv.xf1.o2p"] == ("rise",)
    assert found["div_clk"] == ("fall", "rise")
    assert found["divp"] == ("rise",) and found["divn"] == ("fall",)
    assert "xdiv.q3p" in found and "xdiv.xf3.qp" not in found
    assert "n0" not in found and "div_tap" not in found
    assert all(not path.startswith("xdiv.xo2.") for path in found)
