# Design review table

The architecture was reviewed before any circuit was drawn, and again after the first closed loop
on transistors (revision 2), by reading and hand calculation against the specification's limits.
Each finding below names the test or run of this project that covers it and where that stands. A
finding whose test or run is not built yet says so, and its part stands in `signoff/pending`. The
cases of the second review of the plan are in `doc/design_review.rst`.

## First review

| # | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| DR-1 | twin filters sized for half the loop gain | each filter sized for the whole Kvco of both controls | `tests/test_linear.py::test_twin_pumps_equal_one_pump_into_the_halved_filter`; the model bench's loop analysis from the measured Kvco of both controls (`model/linear.py`) | unit test passes; rows bandwidth_min, bandwidth_max, phase_margin run at every corner |
| DR-2 | bandwidth taken as crossover, PFD delay halved, R1 C1 spread ignored | closed-loop -3 dB bandwidth with the PFD's half-period delay, filter values with the corner's spread | `tests/test_linear.py::test_second_order_loop` and `::test_pfd_delay_costs_its_phase`; rows bandwidth_min, bandwidth_max, phase_margin | unit tests pass; rows run at every corner |
| DR-3 | band search leaves the control outside the window | nearer of two codes, ACQUIRE timeout, CAL_FAIL by half a span | logic bench cases "target between codes 2 and 3", "target beyond code 0", "target beyond code 15", "band-hold at code 15" | pass |
| DR-4 | lock detector samples where a locked divider edge sits | counts read on the falling edge of clk_ref; loss of lock on a running error | logic bench cases "cold lock at N = 10, 13, 16", "drift steps up and down in lock", "one extra and one missing div_clk edge in lock" | pass |
| DR-5 | r_tie too large; window watched one control | r_tie 10 kOhm; comparators on both controls | pfdcp bench prints `vctrl_diff_mv` over its seeds; vwin bench runs both controls 20 mV apart | both run at every corner |
| DR-6 | the model needs oscillator data no bench measured | the model bench makes its own table (`wtr/osctable.py`) | the table at every corner; `tests/test_model_params.py::test_grid_point_is_returned_exactly` | runs at every corner; unit test passes |
| DR-7 | temperature inversion at low supply | osc rows at -40 and 125 C of every corner | osc bench (range_low, range_high, band_overlap at both temperatures); `make crossings` | osc bench met; `make crossings` on commit cfc1030 holds the osc rows at every crossing (least range_high 4.37 GHz at ss with R and C at 0.8) |
| DR-8 | single upsets in the logic reach the loop | triplicated state and control outputs, voter last, kept through synthesis | logic bench cases "one copy of each triplicated register flipped" mid-search, mid-drift and in lock; `tests/test_rtl.py` (three copies and a voter for every register after synthesis, a voter last before every macro pin) | pass |
| DR-9 | divider too slow at ss with split-output flops | dual-phase flip-flops, registered borrows and terminal count | divider bench (row divider_count) at every corner; the doubled-wire run by hand (`make divider-wires2`) | met at every corner; 160.8 ps worst path at ss with doubled wires |
| DR-10 | static phase error from the reset loop and mismatch | on-time budget, current sources of at least 8 unit devices, replica bias | pfdcp bench (row static_phase) over 10 seeds at mid and the three worst at vlo and vhi | met: 83.2 / 59.8 / 85.6 ps; the pump's steering node now holds the detector's gain near its DC value (`benches/detector_curve.py`) |
| DR-11 | CI time far below transistor simulation cost | two-run loop form, measured bench times | the README's bench timing table, from a measured run | recorded in the README |
| DR-12 | UP polarity at the pump's PMOS switch | PFD ends in an hinv giving up_bp | loop bench's transistor run, `sign_errors` (row lock_sign) | met |
| DR-13 | divider clocked after the bypass mux | outbuf's div_tap ahead of the mux | logic bench cases "bypass entered and left" and "bypass entered with the ring stopped, then left" (a search after bypass locks) | pass |
| DR-14 | preset through R1 into C1, too late | preset gates on the C1 nodes from BIAS on | the model bench prints `preset_settle_ns`; row cold_lock | runs at every corner |
| DR-15 | bare bias nodes swing under a strike | at least 2.5 pF on each bias node | bias strikes on the static phase deck, judged by the charge that they add, in the model bench (row bias_strike) | in the sign-off run at every corner; the README's Strikes section gives the figures |
| DR-16 | cold-lock budget left out the lock windows | recounted to 3.5 us | row cold_lock (model with the logic) | runs at every corner |
| DR-17 | bypass exit, NDIV write while locked, missing macro ports | defined in the logic | logic bench cases "NDIV write while locked", "bypass entered and left", "reset asserted in LOCKED", "disable in LOCKED", "mode changes in lock" | pass |

## Review of revision 2

| # | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| DR-18 | a band step lands inside the comparators' offsets, so drift hunts | comparator input pairs of 16 units and latch pairs of 8; no step back within 20 us; codes hold at an end and never wrap | vwin bench (row vwin_offset, 15 mV, the bound that the landing margin takes); model bench `landing_margin_mv` (row landing_margin); logic bench cases "lock at code 0 with the window flag set" and "drift steps up and down in lock" | met: vwin_offset 12.7 / 12.9 / 14.0 mV, landing margin and logic cases |
| DR-19 | a reset or disable in LOCKED cuts a clk_out pulse | ring select cleared only while rc is low, and a ring-enable latch that closes only while rc is low | bypass bench (rows bypass_pulse, bypass_handover) at ten rc phases and with the ring parked; logic bench cases "reset asserted in LOCKED" and "disable in LOCKED" | met at every corner |
| DR-20 | model agreement judged run artefacts, not the model | comparison from the settling run's third cycle, each run from its own final phase; lock offset from separate UP and DN on-times; icp from ICPTAB | loop bench `model_error_pct` (row model_agreement); `tests/test_model_compare.py::test_closed_form_second_order_step_is_reproduced` | met: 11.07 / 9.61 / 5.68 % (clean-clone run of commit 71539e1), after the pump's steering node was held (30.0 % at ff before, doc/failures.md) and with the model's ring beside the step at the transistor run's lock frequency |
| DR-21 | a strike on the divider's CMOS copy reads as a slip | merge into div_clk sized for three times the strike's peak at ss (148 uA or more a device); loss of lock on a running error of two | logic bench case "one extra and one missing div_clk edge in lock"; the divider sweep judged at divp and div_clk | logic case passes; `make divider-sweep` run at tt on the divider before its flip-flop mend (`doc/divider_sweep.md`): no strike on div_clk's merge miscounts, seven flip-flop pairs do at both outputs, so strike_edges stays pending; ss stopped half way, ff not run, and the sweep is not yet repeated on the mended flip-flop |
| DR-22 | CI time: the benches as sized need 75 to 165 minutes | CPU budget a bench, model table from slow sweeps at the lock bands, pfdcp at 10 seeds | the README's bench timing table; the strike bench timed before it was sized | recorded in the README; the strike bench was 57 CPU minutes at tt and about 87 at ff before its cuts (DR-41), and is now in the sign-off run |
| DR-23 | `vctrl_diff_mv` means nothing in a run without mismatch | printed by the pfdcp bench for each seed | pfdcp bench | runs at every corner |
| DR-24 | the behavioural ring loaded each control with 2 fF | the settling run loads each control with the ring's own gate capacitance | loop bench settling run | in the bench |
| DR-25 | outbuf, PFD and bias nodes outside the listed strikes | rows of the project's own | PFD, pump-node and bias strikes on the static phase deck in the model bench (rows pfd_strike, pump_node_strike, bias_strike); the outbuf strike bench (rows outbuf_strike, outbuf_strike_edges, outbuf_strike_tap) | all in the sign-off run at every corner; pfd_strike missed (pending), the others as the README's Strikes section gives them |
| DR-26 | the ten-cycle transistor run is not started in lock | the settling run's ring fitted to the free-running macro; the transistor run starts from the settling run's C1 voltages | loop bench rows transistor_error and transistor_drift | met: transistor_error 36.9 / 42.9 / 35.3 ps, transistor_drift 0.42 / 0.12 / 1.14 ps |
| DR-27 | the divider's first period after div_rst is 15 whatever N is | q0 and the terminal count stored inverted, so the clear leaves the terminal state | divider bench `first_period_errors` at every N, counted in row divider_count | met at every corner |

## Review of the landed logic, model and strike benches (revision 3)

Findings DR-28 to DR-35, DR-42, DR-44, DR-45 and DR-47 belong to the loop over its whole window, the
logic's repairs and the compared model, which is the next part of the work. Their tests and runs
are named here and do not exist yet unless the status says so. Each of them stands in
`signoff/pending` under the row or part that it covers.

| # | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| DR-28 | no loss of lock on a frequency error below 1/32 | loss of lock on two slips of the same sign within 16 windows | logic bench cases "div_clk 0.5 % fast in lock", "div_clk 3 % slow in lock", "target just beyond code 0's reach", "band-hold at code 0, target just beyond its reach" | built (commit dfdc035; logic bench on commit 4d3706d): both div_clk cases lose lock after two slips and lock again through a new search; the target beyond code 0 ends in CAL_FAIL, never LOCKED, in normal mode; in band-hold at code 0 it enters LOCKED twice, at most 2.56 us each, before CAL_FAIL (extra case, `doc/failures.md`) |
| DR-29 | one reset transient clears every copy | three reset synchronisers, one a copy | logic bench case "pulse on one copy's reset in LOCKED" | built (commit dfdc035; logic bench on commit 4d3706d): the pulse clears one copy for two cycles and moves no output |
| DR-30 | band-hold entry or a BAND write in lock moves the ring with clk_out on it | copy the codes on entry with the loop closed; a BAND write in lock goes through bypass and CLOSE | logic bench cases "band-hold entered in lock with BAND unequal", "BAND written in lock" | built (commit dfdc035; logic bench on commit 4d3706d): codes kept on band-hold entry; clk_out's shortest period 400.0 ps through each case |
| DR-31 | drift can leave the twin codes two apart | band_b follows before band_a moves again | logic bench cases "drift from unequal codes", "loss of lock in the follow cycle" | built (commit dfdc035; logic bench on commit 4d3706d): band_b moves first from 3/4; codes 1/2 held through the loss and band_b follows 0.84 us later |
| DR-32 | the reset test cannot see 40 of its bits | read every register over APB after release | reset test with a copy of the RTL holding an unreset register | built (commit dfdc035; logic bench on commit 4d3706d): 61 output bits and 231 register bits read, 0 unknowns; `tests/test_reset_test.py` plants an unreset register in a copy, which reads 8 unknowns |
| DR-33 | bandwidth judged only at the cold-lock control | loop analysis over every band pair, control and temperature that holds lock inside the window; a mid comparator on vctrl_a at 0.545 vdd and a second ICPTAB column, changed after four samples in the other half | model bench rows bandwidth_min, bandwidth_max, phase_margin over the window (`linear.window_sweep`); logic case "pump column follows the control across the window's middle both ways in lock"; temperature_ramp | built (commits d7dfc85 to 5fe4ca3): model bench at each corner (`signoff sim`, commit 28753bf) 5.04 to 19.30 MHz, 58.8 deg at tt and 6.00 to 19.08 MHz, 54.3 deg at ss, 5.02 to 17.78 MHz, 56.4 deg at ff; the logic case passes with 0 slips; the fit leaves 0.4 % of margin (`doc/failures.md`) |
| DR-34 | model_agreement compares the model with its own fit | compare the table model at the lock band | loop bench model_error_pct; a model test in which a 1.5 times gain error fails | not built yet (later part; pending model_compare) |
| DR-35 | the filter fault moves a stored-file test, not a row | a circuit fault that moves a model row in the run | fault `fault_circuit_model` (`tests/faults/filter_c2_ratio.patch`, C2 at C1/6) with `fails = "spec:loop_margin"`: row loop_margin of the loopgain bench (`benches/loopgain.py`), the model's phase margin at N = 16 from the blocks measured at tt; `tests/test_loopgain.py` | built (commit b99d7ae): loop_margin 62.41 deg in the project and 37.13 deg with the patch, against 50 (`signoff sim ... loopgain --corner tt_0v70_25C` in each); the model bench's phase_margin at tt on the same pump reads 62.41 deg too |
| DR-36 | one strike on the outbuf's reference select drops clk_out for 2 ns | every holder of both select flip-flops, the ring-enable latch, the gates, the mux and the gate-clock delay at three strike peaks at ss; each flip-flop clocked through a buffer of its own | outbuf strike bench (`benches/outbuf_strike.py`, rows outbuf_strike, outbuf_strike_edges, outbuf_strike_tap) at every corner in the sign-off run; `tests/test_outbuf_strike.py` | see the README's Strikes section for the run's figures; the outbuf before the mend lost 70 clk_out edges at tt on the same bench |
| DR-37 | a second PFD node sets the reference flip-flop again; each pair struck at one instant | followers and the clear's holder at three strike peaks (three attempts, none better than the design as drawn) | PFD strikes at four instants a pair (row pfd_strike), `make pfd-strike` at one corner, not in the sign-off run for its CPU; pfdcp bench (static_phase) in the run | pfd_strike missed at tt, ss and ff (pending, with its three attempts); static_phase met |
| DR-38 | the divider's static decodes held by 1-fin devices, one decode driving both halves of a split gate | decodes of N as split pairs held by three strike peaks (commit 14feedb); a second n copy, with a twin NMOS on it, for each decode that a next-state NMOS takes (commit 95be4ee) | strike bench (row strike_edges) at every corner in the sign-off run; `tests/test_divider.py` checks that each decode copy, the second n copies too, drives one kind of gate | strike_edges met at tt, ss and ff since the o3p holder (commit f87ba88, `signoff sim ... strike` at each corner); the partial sweep at tt on commit 95be4ee finds six flip-flop pairs that miscount and are not yet in the list (pending divider_sweep) |
| DR-39 | the worst list built from phase-shifted reruns | each lone rerun in a run of its own; divp judged as the detector takes the pair (commit 481813a) | `make divider-sweep`; `tests/test_divider_sweep.py` | run to the end at every corner on the flip-flop of commit a5300eb, on the divider-alone deck: none of 1550 strikes miscounts at tt or ff, three next-state gate pairs at ss (pending divider_sweep); the tt list committed as generated (`doc/divider_sweep.md`) |
| DR-40 | the pumps' internal nodes struck by no bench | leg gates, steering node, held levels and trim struck on a deck of the pumps, filters and bias driven by the PFD's output stage | row pump_node_strike in the model bench at every corner | met in the run: 53.28 / 58.54 / 34.03 ps (commit a4ce305; README) |
| DR-41 | the strike bench cannot join the sign-off run at its cost | quiet time at a large step in the PFD and settling decks, one operating point shared by the macro runs, codes stepped in one transient, KLU, strikes packed by their recovery; every bench but the loop at a lower CPU priority (commit d5877c9) | the README's bench timing table, from the clean-clone run | the strike and outbuf strike benches are in the run, the PFD strikes not (pending pfd_strike); the run's time against 60 minutes is in the README (pending ci_time while over) |
| DR-42 | the compared model misses the ring's frequency offset | lock band's curve shifted to the macro's free-running frequency; beside the transistor run's step, to its ring's frequency over the lock cycles ahead of the step | loop bench model_error_pct and the printed offset | not built yet (later part; pending model_compare) |
| DR-43 | the outbuf's row does not fit the strike deck | a deck of the outbuf alone, node classes modulo symmetry, instants of the clock that each serves | outbuf strike bench in the sign-off run, its time in the README | in the run at every corner |
| DR-44 | a BAND write in LOCKED returns to LOCKED on the old lock flag | the write clears lock and goes through CLOSE with the PFD off | logic bench case "BAND written in lock" | built (commit dfdc035; logic bench on commit 4d3706d): codes change 8 cycles after bypass rises; lock again 0.69 us after the write; clk_out stays on the reference for 2/2 out of reach until CAL_FAIL |
| DR-45 | band-hold entry overwrites the host's BAND before a cold start | copy the codes only with the loop closed | logic bench case "BAND 2/2, NDIV 16, enable with band-hold" | built (commit dfdc035; logic bench on commit 4d3706d): locks 1.19 us after reset with the ring at 4.0002 GHz |
| DR-46 | the model loses the first reference edge beyond its head start | the model starts before the earlier of the detector's reference and the first divider edge (commit 1cfa62f) | `tests/test_model_phase.py`, shifts of -2.7, +2.7, -15 and +15 ps; the test fails on the model before the mend | unit test passes; the loop bench at N = 10 and 13 not rerun |
| DR-47 | the transistor run's drift row takes too few cycles | the drift over every cycle before the step | loop bench transistor_drift | not built yet (later part; pending model_compare) |

## Review of the hardening runs (revision 4)

Findings DR-49 to DR-53 belong to the voted PFD and the compared model, later parts of the work.
Their tests and runs are named here and do not exist yet unless the status says so; each stands in
`signoff/pending` under the row or part that it covers.

| # | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| DR-48 | the divider's listed strikes miss its weakest nodes, and those nodes miscount | every gate of the divider's flip-flop, and its next-state gates, D buffers and output stage (commit 3739ad1), by one rule: each follower three strike peaks at ss, each main drive stronger than the follower it overcomes; the series nodes that a static term of N can leave floating cut off under that term; the list taken from a finished sweep at tt of the divider as built | `make divider-sweep` at tt on the divider as built, its list committed as `tests/cases/divider_worst.txt`; strike bench (rows strike_edges, strike_recovery) on that list at every corner in the sign-off run; the strike bench's divider group on `tests/cases/divider_flipflop_nodes.txt` at tt and ss and on `tests/cases/divider_nextstate_nodes.txt` at ss; the ss and ff sweeps | met: the tt and ss sweeps of commit 3739ad1 judged all 1550 strikes each on the divider-alone deck and none miscounts; the tt list is `tests/cases/divider_worst.txt`; the flip-flop list loses no edge at tt or ss (113 edges at tt on commit 16e13b6), the next-state list none at ss (where the gates of commit a5300eb lost edges through four pairs); the ff sweep of the same divider (commit 92409c4) finds none either; strike_edges on the list in the sign-off run (README) |
| DR-49 | no sizing of the PFD's single flip-flops holds a strike | three voted copies of the two flip-flops | pfd_strike inside the sign-off run at every corner | not built yet (pending pfd_strike) |
| DR-50 | the nodes that the whole PFD shares are struck by no bench | refbuf's node, the ref and div pairs, the merge node and the enable at three strike peaks or split per copy, struck on the pfdcp deck | these nodes in the PFD strike list at every corner | not built yet (pending pfd_strike) |
| DR-51 | a charge window cannot show a voted copy left out of step | the three copies' UP and DN compared at the second voted reset after each strike | PFD strike bench, copy agreement after every strike, with a copy held set as a case that must fail | not built yet (pending pfd_strike) |
| DR-52 | the voters would lengthen the on-time | each copy clears from its own UP and DN, the voted AND only ORed in | static_phase at every corner with mismatch on the three-copy deck; the run's CPU minutes | not built yet (pending pfd_strike, ci_time) |
| DR-53 | the ring fit takes the ring's start-up, so at ss the transistor run never starts in lock | fit over periods after the start-up; drift as a line through every cycle before the step; model_error_pct the larger of the settling and step comparisons | loop bench transistor_drift and model_agreement as revised, at every corner | not built yet (pending model_compare) |

## Findings of the loop bench

| # | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| LB-1 | comparator decisions kick both controls for 4 ns, moving the phase 11 ps in lock | evaluation pulse of 0.23 to 0.77 ns | loop bench settling run with vwin_clk clocked (row lock_hold) | met at every corner |
