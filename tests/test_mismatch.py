import re

import pytest

from wtr import mismatch

CELL = """.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt nfin=2 l=21n  $ pull-down
Np y a vdd vdd pmos_lvt nfin=3 l=21n
Cw y vss {cwire}
.ends inv
"""


def test_every_device_gets_a_draw_before_its_comment():
    text = mismatch.apply(CELL)
    lines = text.splitlines()
    assert lines[1] == "Nn y a vss vss nmos_rvt nfin=2 l=21n delvtrand={agauss(0,0.015,1)}  $ pull-down"
    assert lines[2].endswith("l=21n delvtrand={agauss(0,0.015,1)}")
    assert "delvtrand" not in lines[3]
    assert len(re.findall("delvtrand", text)) == 2


def test_sigma_is_the_given_one():
    assert "agauss(0,0.03,1)" in mismatch.apply(CELL, sigma=0.03)


@pytest.mark.parametrize("bad", ["", "R1 a b 1k\n", CELL.replace("l=21n", "l=21n delvtrand=0.01", 1)])
def test_no_device_or_a_second_offset_fails(bad):
    with pytest.raises(ValueError):
        mismatch.apply(bad)


def test_seed_option():
    assert mismatch.seed_option(7) == ".options seed=7"
    for bad in (0, -1, 1.5, "3", True):
        with pytest.raises(ValueError):
            mismatch.seed_option(bad)


def test_the_header_seed_gives_way_to_the_run_seed():
    header = ".include models.pm\n.option seed=1 \n.options reltol=1e-3 seed=4\n.temp 25\n"
    text = mismatch.unseeded(header)
    assert "seed" not in text
    assert ".options reltol=1e-3" in text and ".include models.pm" in text and ".temp 25" in text
    assert ".option\n" not in text + "\n"
