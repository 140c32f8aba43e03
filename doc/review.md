# Design review table

The architecture was reviewed once before any circuit was drawn, by reading and hand
calculation against the specification's limits. Each finding below names the test or run of this
project that covers it and where that stands. A finding whose test or run is not built yet says so,
and its part stands in `signoff/pending`. The cases of the second review of the plan are in
`doc/design_review.rst`.

| # | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| DR-1 | twin filters sized for half the loop gain | each filter sized for the whole Kvco of both controls; the loop bench measures Kvco of each control at the corner | `tests/test_loopcalc.py::test_twin_pumps_equal_one_pump_into_the_halved_filter` (two pumps into two filters equal one pump of 2 Icp into the halved filter); the model's linear analysis from measured Kvco | unit test passes; the model bench is not built yet (pending) |
| DR-2 | bandwidth taken as crossover, PFD delay halved, R1 C1 spread ignored | closed-loop -3 dB bandwidth, crossover 6.2 MHz, b = 30, PFD half-period delay in the loop gain | `tests/test_loopcalc.py::test_second_order_loop` and `::test_pfd_delay_costs_its_phase` (second-order loop's -3 dB point and margin; the margin's drop by the half-period delay); rows bandwidth_min, bandwidth_max, phase_margin | unit tests pass; the rows wait for the model bench (pending) |
| DR-3 | band search leaves the control outside the window | nearer of two codes, ACQUIRE timeout, CAL_FAIL by half a span | logic bench cases (between two codes, each end code, out of range) | logic not built yet (pending) |
| DR-4 | lock detector samples where a locked divider edge sits | counts read on the falling edge of clk_ref; loss of lock on a running error | logic bench (zero offset, drift steps in lock, a true slip) | logic not built yet (pending) |
| DR-5 | r_tie too large; window watched one control | r_tie 10 kOhm in `spice/wettwinring.sp`; `spice/vwin.sp` compares both controls | loop bench prints `vctrl_diff_mv` from its settling run; `benches/vwin_check.py` with either control out alone; pfdcp bench per seed | loop and vwin checks run; pfdcp not built yet (pending) |
| DR-6 | the model needs oscillator data no bench measured | the model script makes its own oscillator table | model bench table at every corner | model not built yet (pending) |
| DR-7 | temperature inversion at low supply | osc rows at -40 and 125 C of every corner | osc bench (range_low, range_high, band_overlap at both temperatures); `make crossings` | osc bench runs; crossings run not built yet (pending) |
| DR-8 | single upsets in the logic reach the loop | triplicated state and control outputs, voter last | logic bench register-copy flips | logic not built yet (pending) |
| DR-9 | divider too slow at ss with split-output flops | terminal count registered a cycle early | `benches/divider_short.py` (ss, doubled wires, one input cycle at 72 %); strike_edges | divider deck runs (figure in the README); strike bench not built yet (pending) |
| DR-10 | static phase error from the reset loop and mismatch | on-time budget, current sources of at least 8 unit devices, replica bias | static_phase over 10 seeds (pfdcp bench) | pfdcp not built yet (pending) |
| DR-11 | CI time far below transistor simulation cost | two-run loop form, measured bench times | README's bench timing table, from the measured run | recorded in the README |
| DR-12 | UP polarity at the pump's PMOS switch | PFD ends in an hinv giving up_bp | loop bench's transistor run, `sign_errors` (row lock_sign) | runs in CI |
| DR-13 | divider clocked after the bypass mux | outbuf's div_tap ahead of the mux | logic bench bypass-exit case; a deck that counts div_tap with bypass high | not built yet (pending) |
| DR-14 | preset through R1 into C1, too late | preset gates on the C1 nodes from BIAS on | `benches/preset_check.py` prints the preset settling time; cold_lock | settling checked; cold_lock waits for the model (pending) |
| DR-15 | bare bias nodes swing under a strike | at least 2.5 pF on each bias node in `spice/bias.sp` | bias nodes in the strike list | strike bench not built yet (pending) |
| DR-16 | cold-lock budget left out the lock windows | recounted to 3.5 us | cold_lock (model with the logic) | not built yet (pending) |
| DR-17 | bypass exit, NDIV write while locked, missing macro ports | defined in the architecture; div_rst and vco_en are macro ports | logic bench mode-change cases | ports exist in `spice/wettwinring.sp`; logic not built yet (pending) |
