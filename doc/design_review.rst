Second review of the plan
=========================

The plan was read again against the specification, and four cases were worked through by hand.
Each case that held is kept below with its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - SR-1
     - After an NDIV write, reset or loss of lock, the search steps the unlocked ring through its
       bands while it drives ``clk_out``: at ff, a search for N = 16 tries a code near 4.3 GHz,
       above the IP's maximum, and in CAL_FAIL the open-loop ring stays on ``clk_out``.
     - high
     - ``clk_out`` stays on the reference from reset, before every search and re-acquisition and
       in CAL_FAIL, and returns to the ring only in LOCKED.
     - Logic bench: every case checks that ``clk_out`` is on the ring only in LOCKED, and the case
       "clk_out's shortest period during every search" finds 4.000 ns (the reference) over every
       search cycle.
   * - SR-2
     - The twin-fed inverters alone form a six-inversion loop, a latch (ring A 111, ring B 000);
       with the twin-fed inverter as strong as the own one a strike can park the rings there, and
       a search with ``vco_en`` high then ends in CAL_FAIL with the clock dead.
     - high
     - The own-ring inverter is the stronger: the twin-fed inverter is 3/8 of it and shares its
       starved tail, so the ratio holds over the window and every corner. The logic will pulse
       ``vco_en`` low before searching when ``div_clk`` is missing.
     - ``benches/twin_start.py`` (bench ``twin``, row ``twin_start``): the rings start from
       A = 111, B = 000 at 0.35 vdd and code 15 and must run in sync, at -40 and 125 C of every
       corner. Logic bench case "loss of lock with div_clk gone": ``vco_en`` is pulsed low for 64 ns,
       then a new search runs and the loop locks again.
   * - SR-3
     - A bypass mux that switches only while both clocks are low hangs when the ring has stopped
       with its merged clock high, or when ``vco_en`` falls together with bypass and the ring-side
       select flip-flop gets no clock.
     - high
     - ``vco_en`` low parks a0 and b0 high, so the merged ring clock rests low at the mux, and the
       ring-side select is cleared asynchronously while ``vco_en`` is low. The logic must enter
       bypass before lowering ``vco_en``: dropping ``vco_en`` while the ring is selected cuts one
       pulse to 38 ps (tt).
     - Bypass bench (rows ``bypass_pulse`` and ``bypass_handover``): bypass raised with the ring
       parked, and bypass raised with ``vco_en`` dropped together at ten phases of the ring clock,
       at every corner. Logic bench cases "bypass entered and left" (``vco_en`` falls 8 cycles after
       bypass) and "bypass entered with the ring stopped" (at once when ``div_clk`` is missing).
   * - SR-4
     - In band-hold, one cycle slip leaves the running count error at +1 or -1 for good, so lock
       never returns and loss of lock stays set while the clock is good.
     - medium
     - While unlocked, in every mode, the running count restarts whenever a window ends with a
       non-zero error; the sticky flag is kept.
     - Logic bench case "band-hold with one cycle slip": lock returns 0.46 us after the slip. The
       planted fault ``tests/faults/logic_running_count.patch`` removes the restart, and the logic
       bench then fails.
