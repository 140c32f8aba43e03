"""The bypass bench's steps by process."""

from wtr import decks, spice

bypass = spice.load_bench("bypass")


def test_ff_starts_each_run_at_the_step_that_it_ends_at():
    assert bypass.first_steps(bypass.MAX_STEPS, "ff", bypass.RUN_FIRST) == [1.5e-12]
    assert bypass.first_steps(decks.MAX_STEPS, "ff", bypass.PROBE_FIRST) == [2.5e-12, 1.5e-12]


def test_tt_and_ss_start_at_the_largest_step():
    for process in ("tt", "ss"):
        assert bypass.first_steps(bypass.MAX_STEPS, process, bypass.RUN_FIRST) == list(bypass.MAX_STEPS)
        assert bypass.first_steps(decks.MAX_STEPS, process, bypass.PROBE_FIRST) == list(decks.MAX_STEPS)
    assert bypass.first_steps(bypass.MAX_STEPS, "ff", {}) == list(bypass.MAX_STEPS)
