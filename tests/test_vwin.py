"""The vwin bench's deck: its readings and where its run ends."""

import re

import pytest

from wtr import spice

vwin = spice.load_bench("vwin")
CORNER = spice.Corner("tt_0v70_25C", "tt", 0.7, 25, 1, 1)
CELLS = "Nm1 d g 0 0 nmos_lvt nfin=2 l=21n"


def stops_and_end(text):
    stops = [float(x) for x in re.findall(r"(?m)^stop when time ge (\S+)$", text)]
    end = re.search(r"(?m)^tran \S+ (\d+)p ", text)
    return stops, float(end[1]) * 1e-12


def test_the_run_ends_just_after_the_last_reading():
    stops, end = stops_and_end(vwin.deck(CORNER, "* header", CELLS, 3))
    last = max(stops)
    assert last == pytest.approx((vwin.FIRST_EDGE_PS + 27 * vwin.PERIOD_PS + vwin.PORTS_PS) * 1e-12)
    assert last < end <= last + 0.1 * vwin.PERIOD_PS * 1e-12


def test_every_reading_is_echoed_before_the_end():
    text = vwin.deck(CORNER, "* header", CELLS, 3)
    stops, end = stops_and_end(text)
    assert stops == sorted(stops)
    assert len(re.findall(r"(?m)^echo decision ", text)) == vwin.DECISIONS * len(vwin.COMPARATORS)
    assert all(stop < end for stop in stops)
