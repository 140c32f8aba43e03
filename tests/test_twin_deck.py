"""The twin bench's deck: its start from the initial conditions alone."""

import re

from wtr import spice

twin = spice.load_bench("twin_start")
CORNER = spice.Corner("tt_0v70_25C", "tt", 0.7, 125, 1, 1)


def tran_line(text):
    return re.search(r"(?m)^tran .*$", text).group(0)


def test_deck_starts_from_the_operating_point_by_default():
    assert not tran_line(twin.deck(CORNER, "", 4e-12)).endswith("uic")


def test_deck_with_uic_skips_the_operating_point():
    line = tran_line(twin.deck(CORNER, "", 4e-12, uic=True))
    assert line.endswith(" uic") and "4e-12" in line
