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


def test_cold_tt_and_ff_start_at_the_step_that_holds():
    ff = spice.Corner("ff_0v735_m40C", "ff", 0.735, -40, 0.8, 0.8)
    assert twin.first_steps(ff, -40) == [2.5e-12, 1.5e-12]
    assert twin.first_steps(CORNER, -40) == [2.5e-12, 1.5e-12]
    assert twin.first_steps(CORNER, 125) == list(twin.MAX_STEPS)
    assert twin.first_steps(ff, 125.0) == list(twin.MAX_STEPS)
