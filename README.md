# wettwinring

wettwinring is a radiation-tolerant integer-N clock generator for the core clock of a many-core
space processor. It multiplies a 250 MHz reference by N = 10 to 16 to give 2.5 to 4.0 GHz in
250 MHz steps, on the ASAP7 predictive FinFET models at 0.7 V +-5 % and -40 to 125 C. Two
cross-coupled current-starved rings restore each other node by node, two charge pumps drive two
loop filters tied by a resistor, and the PFD and divider are built of split-output gates whose
p-driven and n-driven outputs can each flip one way only (thesis on a radiation-tolerant PLL,
chapter III). The design is pre-layout: every analog block is a hand-written SPICE subcircuit.
A SystemVerilog block (`rtl/`) starts the macro, searches its band, watches lock and tracks
temperature drift through triplicated registers, and a Python phase model (`model/`) gives the
loop's bandwidth, phase margin, jitter estimate, pump-strike response, cold lock and temperature
ramp from figures that its bench measures on the transistors at each corner.

## Block diagram

```
ref_in -> refbuf --> pfd ==up_bp, dn_n==> pump_a -> filter_a (vctrl_a) --+--> vwin -> vhi, vlo
             |        ^                   pump_b -> filter_b (vctrl_b) --+
             |        |                      C1 nodes tied by r_tie;      |
             |    divp, divn                 preset on the C1 nodes       v
             |        |         band_a, band_b -------------> vco: ring A <=> ring B (3 stages)
             |     divider <---- div_tap ----+                          |
             |        | n[4:0], div_rst      +---- outbuf (twin merge) -+
             +-------------------------------------> bypass mux -> clk_out (50 fF)
   bias: i_ref from a resistor, one branch a pump, preset 0.5 vdd, window 0.35 / 0.65 vdd, pump column 0.545 vdd
   wtr_ctrl (SystemVerilog, clk_ref): sequencer, band search, lock, drift, APB registers
```

## Results

Figures are given as tt / ss / ff and come from the clean-clone `.ci/run` of commit 7574a14
(8 cores, empty HOME, 79 minutes (4714 s)), unless the row says otherwise. Each says whether it comes
from the schematic (transistors) or the model. Rows not met and parts not built yet are listed in
`signoff/pending`, which CI prints.

| row | limit | figure | run | from |
|---|---|---|---|---|
| range_low | at most 2.5 GHz | 1.62, 1.48 / 1.08, 1.00 / 2.34, 2.11 GHz (-40 C, 125 C) | osc bench | schematic |
| range_high | at least 4.0 GHz | 6.20, 4.99 / 5.40, 4.38 / 6.75, 5.43 GHz (-40 C, 125 C) | osc bench | schematic |
| band_overlap | at least 10 % | 66.4, 52.5 / 50.8, 33.1 / 78.5, 69.3 % (-40 C, 125 C) | osc bench | schematic |
| bandwidth_min | at least 5 MHz | 5.04 / 6.00 / 5.02 MHz | model bench (`signoff sim` at each corner, commit 28753bf), every band pair that holds lock inside the window at its controls from vlo to vhi, -40 to 125 C, N = 10 to 16, each pump column that the logic can hold there | model |
| bandwidth_max | at most 20 MHz | 19.30 / 19.08 / 17.78 MHz | model bench, as above | model |
| phase_margin | at least 50 deg | 58.8 / 54.3 / 56.4 deg | model bench, as above | model |
| jitter | at most 5 ps | 1.31 / 1.60 / 1.03 ps rms, an estimate (BSIM-CMG's default flicker: the kit's models carry no noise parameters) | model bench, worst N | model, from .noise and the ISF on the schematic |
| static_phase | at most 100 ps | 83.8 / 60.4 / 85.2 ps; 47.39 / 56.81 / 41.58 ps with the pump's trim of commit 8d89423 (`signoff sim ... pfdcp` at each corner) | pfdcp bench, 10 seeds at mid, the 3 worst at vlo and vhi | schematic |
| strike_edges | 0 | 0 / 0 / 0 on the list of the finished tt sweep of the divider with its flip-flop and next-state gates by one rule (clean-clone run of commit 92409c4) (the divider group alone: 0 at tt and ss on all 96 flip-flop n-side nodes, where the divider of commit 16e13b6 lost 113 at tt; 0 at ss on the 16 next-state nodes, four of which miscounted at ss before commit 3739ad1) | strike bench; the divider group on `tests/cases/divider_flipflop_nodes.txt` (commit e5b0a73) and `tests/cases/divider_nextstate_nodes.txt` (commit 3739ad1) | schematic |
| strike_recovery | at most 4 cycles | 0 / 0 / 0 cycles | strike bench | schematic |
| strike_recovery_stretch | at most 2 cycles | 0 / 0 / 0 cycles | strike bench | schematic |
| pump_strike_phase | at most 150 ps | 27.9 / 26.2 / 28.5 ps | model bench, 10 fC on either pump | model |
| pump_strike_settle | at most 5 ps | 0.0008 / 0.0081 / 0.00001 ps | model bench | model |
| cold_lock | at most 5 us | 2.62 / 2.62 / 2.62 us (every N) | model bench with the RTL in Icarus | model with the logic |
| temperature_ramp | 0 slips | 0 / 0 / 0 | as cold_lock: N = 10 and 16, -40 to 125 C and back, 100 us each | model with the logic |
| lock_typical, lock_corners | at most 100 ps | 3.74 / 11.43 / 3.06 ps | loop bench, settling run with vwin clocked, last 20 cycles (clean-clone run of commit 71539e1) | schematic (behavioural ring and divider) |
| lock_hold | at most 10 ps | 2.18 / 1.99 / 1.75 ps | loop bench, settling run with vwin_clk high one reference cycle in 16 (clean-clone run of commit 71539e1) | schematic (behavioural ring and divider) |
| lock_count | 0 | 0 / 0 / 0 | loop bench, transistor run (clean-clone run of commit 71539e1) | schematic |
| lock_sign | 0 | 0 / 0 / 0 | loop bench, transistor run, 3 / 4 / 2 cycles judged (clean-clone run of commit 71539e1) | schematic |
| power | at most 13 mW at tt | 2.02 mW (1.54 at ss, 3.04 at ff) | loop bench, transistor run in lock (clean-clone run of commit 71539e1) | schematic |
| model_agreement | at most 20 % | 11.07 / 9.61 / 5.68 % (step 11.07 / 7.85 / 5.68 %, settling 4.65 / 9.61 / 1.95 %) | loop bench, model against the settling run and the transistor run's step, its ring beside the step at the transistor run's lock frequency (clean-clone run of commit 71539e1) | model and schematic |
| reference_spur (stretch) | at most -35 dBc | -55.8 / -60.8 / -50.3 dBc | loop bench, control ripple times the measured gain (clean-clone run of commit 71539e1) | schematic |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 34 cases | logic bench | RTL with the model |
| reset_unknowns | 0 | 0 | logic bench, Icarus | RTL |
| twin_start (project) | 0 | 0 at every corner and temperature | twin bench | schematic |
| divider_count (project) | 0 | 0 / 0 / 0 (worst path with setup 105.0 / 124.3 / 87.1 ps, clean-clone run of commit 92409c4; 134.6 ps at ss with doubled wires, `make divider-wires2` on commit 3739ad1) | divider bench | schematic |
| bypass_pulse (project) | at least 100 ps | 109.9 / 110.4 / 110.2 ps | bypass bench | schematic |
| bypass_handover (project) | at most 3 cycles | 2 / 2 / 2 | bypass bench | schematic |
| outbuf_strike (project) | at most 4 cycles | 0 / 0 / 0 | outbuf strike bench | schematic |
| outbuf_strike_edges, outbuf_strike_tap (project) | 0 | 0 / 0 / 0 and 0 / 0 / 0 | outbuf strike bench | schematic |
| vwin_offset (project) | at most 15 mV | 13.04 / 11.99 / 13.87 mV | vwin bench (clean-clone run of commit 71539e1) | schematic |
| landing_margin (project) | at least 0 mV | 59.0 / 9.5 / 113.5 mV | model bench | model from the schematic's tables |
| transistor_error (project) | at most 100 ps | 33.65 / 37.78 / 22.46 ps | loop bench, transistor run (clean-clone run of commit 71539e1) | schematic |
| transistor_drift (project) | at most 2 ps | 0.149 / 0.593 / 1.862 ps | loop bench, transistor run, every cycle before the step (clean-clone run of commit 71539e1) | schematic |
| loop_margin (project, tt) | at least 50 deg | 62.41 deg at N = 16 (bandwidth 14.32 MHz) | loopgain bench (`signoff sim signoff/wettwinring.toml loopgain --corner tt_0v70_25C` on commit b99d7ae) | model from the schematic's measurements |
| pfd_strike (project) | at most 150 ps | missed: 656.7 / 650.2 / 811.9 ps | tt: the model bench with the strike step inside (commit 26ed87b); ss, ff: the strike step alone on the run of commit a30506a's parameter files; not in the sign-off run (see Strikes) | model from the schematic's added charge, pending |
| pump_node_strike (project) | at most 150 ps | 53.28 / 58.54 / 34.03 ps | model bench, pump deck (`signoff sim ... model` at each corner on commit a4ce305) | model from the schematic's added charge |
| bias_strike (project) | at most 150 ps | 2.92 / 3.86 / 1.51 ps | as pump_node_strike | model from the schematic's added charge |
| flow_violations, flow_setup, flow_hold | | not built yet | flow script | pending |

The clean-clone run of commit 71539e1 ended SIGNOFF OPEN: every item that failed stands in
`signoff/pending` (the PFD strike row, which the run does not measure, and the flow rows not built
yet), and the logic fault, the filter fault and the twin fault were caught. It is not a sign-off;
only SIGNOFF PASS is.

With doubled wire loads the divider still counts every cycle at ss, with a worst path of 154.9 ps
against 180 ps (`make divider-wires2` on commit 6da6e5d, schematic). The jitter
estimate's sources at tt and N = 16 are the rings 0.54 ps, the pumps 0.58 ps, R1 0.67 ps,
refbuf, PFD and divider 0.70 ps and the reference 0.12 ps, 1.25 ps in all (model bench of the
run above, model from the schematic's .noise and ISF; `doc/phase_noise_tt.png`).

![tuning curves at tt](doc/tuning_tt.png)

`doc/tuning_tt.png`: clk_out frequency against the control for every code at tt, from the osc
bench (`benches/osc.py --sweep`, schematic), drawn by `benches/plot_tuning.py`.

The pump table `rtl/wtr_icptab.svh` has a column for each half of the control window, split by the
mid comparator at 0.545 vdd, because the ring's gain falls about three times from 0.3 V to vhi and
falls again as it warms. `benches/icptab_fit.py` writes the codes from the model bench's parameter
files at the three corners, as the table's comment names.

![lock transient at tt](doc/lock_tt.png)

`doc/lock_tt.png`: the loop bench at tt in the run above (band 2, pump code 4): the settling run
(schematic with behavioural ring and divider) and the transistor run, each beside the phase model
started from its state, drawn by `benches/plot_lock.py`.

![phase noise at tt](doc/phase_noise_tt.png)

`doc/phase_noise_tt.png`: the model's phase-noise estimate by source at 4.0 GHz and tt, N = 16,
from the model bench's tt parameters in the run above (schematic .noise and ISF), drawn by
`benches/plot_noise.py`.

## Strikes

A strike is the specification's double exponential (tau_a 150 ps, tau_b 38 ps, 10 fC, a 41.8 uA
peak) as a plain current source on one node (`wtr/strikes.py`). A strike on an NMOS drain pulls
its node down and one on a PMOS drain pulls it up, so each node is struck in the polarities that
its devices allow. Every node that holds a level between clock edges, and every holder of a split
pair, is sized for at least three strike peaks (126 uA) at ss. Every bench below runs inside
`signoff run` at every corner except the PFD strikes, which stay in `make pfd-strike` until the
PFD is voted: on the static phase deck they took the model bench from about 35 to 76.6 CPU minutes
at tt (commit 26ed87b). The pump-node and bias strikes run in the model bench on a deck of their
own, which adds 4.7 to 5.5 CPU minutes a corner.

| bench | what is struck | deck | rows |
|---|---|---|---|
| strike (`benches/strike.py`) | each ring node class of one stage at ten instants of the output period, the twenty divider nodes of `tests/cases/divider_worst.txt` at five instants of the reference cycle | vco, outbuf and divider with both filters and r_tie, open loop at the corner's lock point for 4.0 GHz at N = 16 (`wtr/strikedeck.py`) | strike_edges, strike_recovery, strike_recovery_stretch |
| outbuf_strike (`benches/outbuf_strike.py`) | the worst node polarity of each of nine node classes of the outbuf (`tests/cases/outbuf_worst.txt`), ring-clocked nodes at ten instants of the output period and reference-clocked nodes at ten instants of the reference cycle | the outbuf alone, driven by ring-sized inverters at 4.0 GHz and by the reference pad, clk_out into 50 fF and div_tap into the divider's input (`wtr/outbufdeck.py`) | outbuf_strike, outbuf_strike_edges, outbuf_strike_tap |
| pfd strikes (`make pfd-strike`, `benches/pfd_strike.py`, `wtr/pfdstrike.py`) | every PFD node pair at 0.1 ns before and 0.03 ns after the reference edge, in the pulse and in the quiet half | the static phase deck (refbuf, PFD, both pumps, filters and r_tie, controls at mid window, ref and div at the detector's lock offset), each added charge turned into output phase by the model at the corner | pfd_strike |
| model, pump deck (`benches/model.py`, `wtr/pumpstrike.py`) | pump a's leg gates, steering node, held levels and trim; the bias nodes of branch a | bias, both pumps, filters and r_tie, UP and DN through the PFD's own output stage from each flip-flop's output gate, its edges set to the detector's measured pulses; each added charge turned into output phase by the model | pump_node_strike, bias_strike |
| model, pump outputs | 10 fC on either pump output | the phase model at every N | pump_strike_phase, pump_strike_settle |

The strike bench counts the ring edges in each divider period at the divp and divn pair (an edge
counts once both have crossed, as the PFD sees it) and at div_clk, and counts clk_out's cycles
until its period is back within 5 % (`wtr/strikejudge.py`). Ring strikes are 6 output periods
apart and divider strikes 4, so a recovery of four cycles still reads true and a clock still off
at the next strike reads as never recovered. The outbuf bench counts clk_out and div_tap edges
against the nominal grid in a window around each strike, and recovery as the strike bench does.
The PFD strike bench judges a PFD, pump or bias strike by the largest running charge that it adds to
each pump up to the next reset, which can only read high. Every figure is from the schematic, or
from the model fed by the schematic's added charge.

The clean-clone run of commit 7574a14 gives these figures (schematic), except strike_edges and strike_recovery, which are from the clean-clone run of commit 92409c4 on the list of its tt sweep. The PFD strikes are model
figures from the schematic's added charge: at tt from the model bench with the strike step inside
(commit 26ed87b), at ss and ff from the strike step alone (`benches/pfd_strike.py` of that commit)
on the parameter files of the clean-clone run of commit a30506a. The pump-node and bias strikes
are from the model bench on its pump deck (commit a4ce305), which reads up to 7.5 % above the
static phase deck on the same strikes (`doc/failures.md`).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| strike_edges, divider edges lost or added | 0 | 0 | 0 | 0 |
| strike_recovery, clk_out cycles | at most 4 | 0 | 0 | 0 |
| largest clk_out period change, ring strikes | | 0.73 % | 1.13 % | 0.39 % |
| outbuf_strike, clk_out cycles | at most 4 | 0 | 0 | 0 |
| outbuf_strike_edges, clk_out edges lost or added | 0 | 0 | 0 | 0 |
| outbuf_strike_tap, div_tap edges lost or added | 0 | 0 | 0 | 0 |
| largest clk_out period change, outbuf strikes | | 1.12 % | 1.87 % | 0.49 % |
| pfd_strike | at most 150 ps | 656.65 ps, missed | 650.21 ps, missed | 811.90 ps, missed |
| pump_node_strike (model bench, pump deck, commit a4ce305) | at most 150 ps | 53.28 ps | 58.54 ps | 34.03 ps |
| bias_strike (as above) | at most 150 ps | 2.92 ps | 3.86 ps | 1.51 ps |

No ring strike moves a divider edge, and none moves clk_out's period by more than 1.13 %. The
divider's flip-flop follows one rule in every gate (commit a5300eb, `doc/datasheet.md`): each
follower holds its copy with three strike peaks at ss (21-fin PMOS, 16-fin NMOS) and each main
drive beats the follower that it overcomes. The series nodes that a static term of N can leave
floating sit under that term. The next-state gates, D buffers and output stage follow the same
rule from commit 3739ad1, after strikes on them (xdiv.xg3.x2, xdiv.e1n, xdiv.ez2p, xdiv.xgz2.x1)
miscounted at ss. The worst path with setup is 124.3 ps at ss (134.6 ps with doubled wires, 180
allowed) and the divider's power at tt 365.6 uW, against 321.3 with the flip-flop alone under the
rule and 242.1 before it (`benches/divider_power.py`). The strike bench's divider group on every n
copy of o1 to o4, the clear and every series node under a steering stack, in all eight flip-flops
(480 strikes), loses no edge at tt or ss, nor on the 40 p copies rising; on the divider of commit
16e13b6 the same n-side list lost 113 edges at tt. On both copies of every next-state output and
the four pairs that miscounted (80 strikes) it loses none at ss. The outbuf's select
flip-flops, ring-enable latch, gates and mux are held by three strike peaks, and no outbuf strike
loses a clk_out or div_tap edge. Every PFD pair struck at each of its four instants finds strikes
that set the reference or divider flip-flop again for most of a cycle (about 143 to 145 fC on each
pump at every corner), and three attempts at the flip-flop have not beaten the design as drawn
(`doc/failures.md`).

`make divider-sweep` strikes every divider node at five instants of the reference cycle, each
strike charged to a wrong period rerun in a run of its own (`benches/divider_sweep.py`,
`doc/divider_sweep.md`). It runs on a deck of the divider alone, clocked through a copy of the
outbuf's div_tap driver from ring-sized inverters, which repeated the full strike deck's figures on
twelve lone strikes at tt (six of them miscounting) at 0.71 of its CPU. On the flip-flop built by
one rule and its next-state gates under the same rule (commit 3739ad1), the sweep ran to the end
at tt and ss, and none of the 1550 strikes at either corner miscounts; the tt sweep's twenty worst
pairs, ranked by the struck node's excursion, are the strike bench's list,
`tests/cases/divider_worst.txt`. Before the next-state gates were rebuilt, three pairs on them
miscounted at ss (commit 15e4b3d). The ff sweep of the same divider (on commit 92409c4) finds
none in 1550 either.

![clk_out period through a ring strike](doc/strike_tt.png)

`doc/strike_tt.png`: clk_out's period through the ring strike that moved it most at tt (a0 rising
at 0.39 of the output period) in the strike bench's tt run of commit 8fa98c5, as a change from the
median period of the 2 ns before the strike, with the strike currents below. It is drawn by
`benches/plot_strike.py` from that run's waveforms.

A strike on a pump output, run on transistors with the filters and the ring in lock
(`make pump-strike`, tt), moves the output by 25.83 ps against the model's 26.76 ps for the same
strike, so the model's pump_strike figure holds.

## Getting started

The project needs `signoff` (the sign-off command of this machine; read `signoff help`), ngspice
with the OSDI BSIM-CMG model, OpenVAF (the loop and osc benches compile a small step-bound module,
`wtr/stepbound.va`), the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog and Yosys. Every
other dependency (NumPy, SciPy, Matplotlib, pytest, cocotb) is installed by the two commands below,
on a fresh machine as on this one.

| command | what it does | time on 8 cores |
|---|---|---|
| `make` | installs the Python packages, then runs the main job: the closed loop at the typical corner (`signoff sim signoff/wettwinring.toml loop --corner tt_0v70_25C`), printing its figures | about 39 minutes (2315 s for the loop bench at tt on commit 0111ff0, beside other runs at a load of about 7) |
| `make test` | installs the Python packages, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/wettwinring.toml` whole; `.ci/run` calls it | 42 minutes and 293 ngspice CPU minutes (the clean-clone run of commit 92409c4) |

`signoff` is the project's sign-off tool, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list, and it is not a
sign-off.

Other targets: `make bench BENCH=pfdcp CORNER=ss_0v665_125C` (one bench at one corner),
`make osc` (the oscillator bench at the three corners), `make blocks` (the pump, bias and preset
benches at the three corners), `make detector` (both pumps' net charge a cycle against the
detector's offset at the three corners), `make wires2` (the whole sign-off run with doubled wire
loads), `make divider-wires2` (the divider bench at ss with doubled wire loads), `make noise`
(the noise estimates at one corner), `make crossings` (each block's shortest bench where the
corners' ranges cross), `make divider-sweep` (every divider node struck, `CORNER=all` for the
three corners), `make strike-outbuf` (every outbuf node polarity struck at one corner, about
55 CPU minutes, which writes the outbuf bench's list), `make pump-strike` (a pump-output strike
on transistors at tt, against the model) and `make pfd-strike` (the model bench and the PFD,
pump-node and bias strikes at one corner, not yet in the sign-off run).

## Blocks

| file | block |
|---|---|
| `spice/hinv.sp`, `hnand2.sp`, `hnor2.sp` | split-output gates: yp driven by p devices only, yn by n devices only |
| `spice/hdff.sp` | split-output resettable flip-flop (six NAND gates) |
| `spice/hdffdual.sp` | the same flip-flop with both output phases, for the divider |
| `spice/refbuf.sp` | pad inverter to the split reference pair |
| `spice/pfd.sp` | two hdff reset through an AND, the reset held four gates past its cause; up_bp from four hinv in parallel, dn_n through two stages |
| `spice/pump.sp` | current-steering pump, 6.25 uA x (1 + icp), replica trim of DN to UP, 2 pF on the steering node |
| `spice/filter.sp` | R1 in series with C1, C2 at the output |
| `spice/bias.sp` | reference current from 0.5 vdd over a resistor, one branch a pump, window ladder |
| `spice/preset.sp` | transmission gates holding both C1 nodes at vpre |
| `spice/vwin.sp` | four clocked comparators on both controls and the mid comparator, input pairs of 16 units, latch pairs of 8, evaluating for a pulse after each clock rise |
| `spice/ringstage.sp`, `vco.sp` | twin three-stage starved rings, twin-fed inverters at 3/8 strength, 4-bit switched C |
| `spice/outbuf.sp` | twin merge, div_tap, glitch-free bypass mux whose ring side clears only while the ring clock is low, inverter chain |
| `spice/divider.sp` | synchronous split-output divide-by-N from dual-phase flip-flops, terminal count and borrows registered a cycle early, first period N after div_rst |
| `spice/wettwinring.sp` | the macro, with r_tie |
| `rtl/wtr_ctrl.sv` and the modules beside it | control logic: sequencer, band search, lock and loss of lock, drift tracking, APB registers, triplicated registers with voters (`doc/registers.md`) |
| `rtl/wtr_icptab.svh` | ICPTAB, the pump code of each band, and how it was chosen |
| `model/` | the phase model, its loop analysis, noise budget, pump strike and comparison with transistors (`doc/model.md`) |

Leaf blocks are the `[library]` cells of `signoff/wettwinring.toml`; the benches include the blocks
above them. Every local net carries the wire load `cwire` of `spice/wires.sp` (0.15 fF, and
`spice/wires2.sp` gives 0.30 fF). Every resistor and capacitor is ideal and scaled by the corner's
`rspread` or `cspread`. Matched devices are at least 8 parallel units. In the mismatch runs every
transistor instance draws its own threshold offset (`wtr/mismatch.py`, 15 mV sigma, seeded).

## Benches

| bench | what runs | rows |
|---|---|---|
| osc (`benches/osc.py`) | vco and outbuf, clk_out into 50 fF, every code at 0.35 and 0.65 vdd, at -40 and 125 C of each corner | range_low, range_high, band_overlap |
| twin (`benches/twin_start.py`) | the rings started from A = 111, B = 000 at 0.35 vdd, code 15, at -40 and 125 C of each corner | twin_start |
| model (`benches/model.py`) | oscillator table by slow control sweeps at -40, 25 and 125 C, pump currents at both pump columns' codes, detector lock offset and on-times, window, mid and preset levels, noise (`wtr/noise.py`); then the model's linear analysis over every band pair, control and temperature that holds lock inside the window (`model/linear.py`), the model, and the RTL against the model in Icarus (cold lock at every N, four 100 us temperature ramps) | bandwidth_min, bandwidth_max, phase_margin, jitter, pump_strike_phase, pump_strike_settle, cold_lock, temperature_ramp, landing_margin |
| pfd strikes (`benches/pfd_strike.py`, `make pfd-strike`, not yet in the sign-off run for the CI time) | the model bench at the corner, then every PFD pair at four instants, pump a's internal nodes and the bias nodes of branch a struck on the static phase deck, each added charge turned into output phase by the model | pfd_strike, pump_node_strike, bias_strike |
| strike (`benches/strike.py`) | vco, outbuf and divider with both filters at the lock point: ring node classes at ten instants, the twenty listed divider nodes at five | strike_edges, strike_recovery |
| outbuf_strike (`benches/outbuf_strike.py`) | the outbuf alone between ring-sized drivers and the reference pad: the worst node polarity of each of nine classes at ten instants of the clock that it serves | outbuf_strike, outbuf_strike_edges, outbuf_strike_tap |
| loop (`benches/loop.py`) | the macro running free to fit the settling run's ring, a settling run, ten reference cycles with every block on transistors, and the model against the settling run | lock rows, power, model_agreement, transistor_error, transistor_drift, reference_spur |
| loopgain (`benches/loopgain.py`, tt only) | window and preset levels, every code at the preset level, a slow control sweep of the N = 16 lock band, the ring's gate load on a control and the pump at that band's code, with the filter read from the netlist; then the model's linear analysis (`model/linear.py`) at that lock point | loop_margin |
| pfdcp (`benches/pfdcp.py`) | refbuf, PFD, both pumps, both filters, r_tie and bias at held controls; the zero-charge offset for 10 seeds at mid window and the three worst again at vlo and vhi | static_phase |
| divider (`benches/divider.py`) | the divider clocked through the outbuf's tap with one 180 ps cycle in a burst, and the first period after div_rst, at every N from 10 to 16 | divider_count |
| bypass (`benches/bypass.py`) | vco and outbuf: bypass raised with vco_en dropped at ten phases of the ring clock, and with the ring parked | bypass_pulse, bypass_handover |
| vwin (`benches/vwin.py`) | bias ladder and the four window comparators and the mid comparator over 10 seeds, the controls 20 mV apart, each trip point found by bisection | vwin_offset |
| logic (`benches/logic.py`) | cocotb on Icarus: 35 cases of wtr_ctrl closing the loop around the model with typical parameters (`tests/cases/typical_tt.json`), and the reset test | logic_bench, logic_cases, reset_unknowns |

The loop bench uses the specification's two-run form, since a settle on transistors alone would
take hours a corner. It finds the band whose mid-window frequency is nearest to 4.0 GHz and the
control for 4.0 GHz, takes icp from ICPTAB for that band, and fits the settling run's behavioural
ring to the whole macro running free at the preset controls, at the 2.5 ps step of the transistor
run. The settling run has refbuf, PFD, both pumps, both filters, r_tie, bias, preset and vwin on
transistors, a behavioural ring and divider that load each control with the ring's own gate
capacitance, and starts 100 ps off lock for 70 reference cycles. vwin_clk is driven as wtr_drift
drives it, high for one reference cycle in 16 (after reference edges 2, 18, 34, 50 and 66), so the
last 20 cycles, which lock_hold judges, hold a whole comparator decision and the loop's recovery
from it. The macro's runs hold vwin_clk high through 1 kOhm, with the comparators precharged. The transistor run starts from
the settling run's C1 voltages, with the reference placed at the settling run's lock offset, and
steps the reference 30 ps at cycle 5. The model starts from the settling run's third cycle and
is compared over the cycles after it, with its ring at the free run's frequency, as the settling
run's behavioural ring runs. Beside the step it starts from the transistor run's state at cycle 5,
with its ring at the frequency that the transistor run's ring keeps over its lock cycles ahead of
the step (divider edges 1 to 4, moved to the preset control along the fit's gain; printed as
loop_f_ghz and loop_offset_pct). In the transistor run the ring runs 0.064 % faster at ff than in the
free runs at the same mean control (-0.009 % at tt, -0.004 % at ss; clean-clone run of commit
71539e1), for a cause not yet found (`doc/failures.md`).

The settling run is stepped at 6 ps from 100 ps before to 400 ps after each reference edge, at
4 ps from each vwin_clk rise to 1.2 ns after it, where the comparators decide, and at up to 50 ps
between them. ngspice has no time-varying step limit, so a small Verilog-A module
(`wtr/stepbound.va`, compiled by OpenVAF at run time) reads a control node and calls $bound_step;
it carries no current and sits in no signal path. The osc bench uses it to give each code 50
steps a cycle while the 16 codes of a share step through one transient. The loop bench's macro
runs start from the node voltages of one rest state, found once a corner with the ring off and
vwin's pulse over.

The logic bench and the model bench's co-simulation share `tb/`: `tb/harness.py` drives
`model/macro.py` from the RTL's pins, and `tb/cosim.py` gives cold lock and the temperature ramp
to the model bench.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| `tests/faults/logic_running_count.patch` | the lock detector keeps its running count after a window with an error while unlocked in band-hold | logic bench (row logic_bench) |
| `tests/faults/twin_wrong_node.patch` | ring B's first stage takes its twin input from a0, the twin of its own output, where the design takes a2 | twin bench (row twin_start): the rings no longer run in step at any corner or temperature, skew 38 to 87 ps against 2 % of the period |
| `tests/faults/filter_c2_ratio.patch` | the filter's C2 is C1/6 where the design takes C1/30 | loopgain bench (row loop_margin): the phase margin at N = 16 at tt falls from 62.41 to 37.13 deg against 50 |

The filter fault reruns the loopgain bench at tt alone, whose figure is that of the model bench's
phase_margin at its least N (62.41 deg from both benches at tt on the pump of commit 8d89423). A
rerun of the whole model bench at three corners would add about 75 CPU minutes to every run. The
fault's figures come from `signoff sim signoff/wettwinring.toml loopgain --corner tt_0v70_25C` on
commit b99d7ae, in the project and in a copy with the patch applied (2.44 and 1.80 CPU minutes).

`tests/faults/reset_unreset_slips.patch` is a known case of the reset test, not a sign-off fault:
`tests/test_reset_test.py` applies it to a copy of `rtl/`, leaving STATUS's slip count without
reset, and the reset test must read its bits as unknown (8, on prdata and in the read).

## Bench times

The clean-clone run of commit 71539e1 (the model beside the step at the transistor run's lock
frequency; the circuits and decks as in commit 8d9db49) took about 53 minutes (19:02 to
19:55 UTC) on 8 cores with an empty HOME and 343 ngspice CPU minutes. Its CPU minutes a corner
(tt / ss / ff): loop 25.4 / 25.4 / 38.1, strike 23.3 / 20.9 / 36.3, model 18.6 / 17.0 / 22.6,
vwin 12.7 / 10.7 / 16.1, pfdcp 5.8 / 5.3 / 6.5, outbuf_strike 4.0 / 3.6 / 5.5. Its benches run the
same decks as the run below; the change adds no simulation, and the 33 more CPU minutes came
with the same decks.

The clean-clone run of commit 8d9db49 (the settling run with vwin on transistors and clocked, the
comparators' evaluation pulse) took about 49 minutes (15:07 to 15:55 UTC) on 8 cores with an empty HOME and 310 ngspice CPU
minutes. Its CPU minutes a corner (tt / ss / ff): loop 23.7 / 22.6 / 32.7, strike 21.1 / 19.1 /
31.7, model 18.4 / 16.8 / 21.1, vwin 11.0 / 8.7 / 13.7, pfdcp 5.8 / 5.3 / 6.5, outbuf_strike 3.4 /
3.2 / 4.6. Against the run of commit 92409c4 the loop bench is 5.7,
5.3 and 8.4 CPU minutes longer, most of it the settling run, whose vwin adds about 440 devices and
whose chgtol of 10 aC takes more steps: at tt the settling run alone on commit 3818900 took 131 s
of CPU outside the sign-off run, and 471 s of wall time inside this one. No cut pays for that yet (`signoff/pending`, ci_time).

The clean-clone run of commit 92409c4 (the divider's next-state gates under the flip-flop's rule,
the list of its tt sweep) took 42 minutes (16:50 to 17:32 UTC) and 293 ngspice CPU minutes on 8
cores with an empty HOME, and ended SIGNOFF OPEN with every failure on `signoff/pending`. Its CPU
minutes a corner (tt / ss / ff): strike 22.8 / 20.6 / 33.5, model 19.9 / 18.3 / 22.5, loop
18.0 / 17.3 / 24.3, pfdcp 7.5 / 6.6 / 8.8, vwin 7.0 / 6.3 / 6.9, outbuf_strike 3.4 / 3.2 / 4.8,
divider 4.1 / 3.9 / 4.1, bypass 2.9 / 3.3 / 4.9. The clean-clone run of commit 24b323e took 40
minutes and 282 CPU minutes on the same machine (strike 22.2 / 19.9 / 30.8, model 19.9 / 18.4 / 21.5, loop 17.2 / 16.8 / 23.1, divider 3.6 / 3.6 / 4.1): the larger next-state gates added about 11 CPU minutes (4 %) and 2 minutes of wall time, most of it in the strike bench at ff (2.8 CPU minutes) and the divider bench, and no cut has yet paid for it. The table below is from the run of commit 7574a14
on the machine of its session, which took about twice the CPU for the same benches.

Wall and ngspice CPU minutes in the clean-clone run of commit 7574a14 on 8 cores, where signoff
runs eight bench jobs at a time in the order of the locked rows and the benches' own workers share
the cores. The whole run took 79 minutes (4714 s, of which the unit tests one and the faults two),
over the 60 that it must stay under, so ci_time stands in `signoff/pending`; it is under the
landing's 120 minutes. Its ngspice CPU time (the model bench's co-simulation workers included) is
554 minutes, against the architecture's 240. Every bench but the loop runs at a lower CPU priority
(commit d5877c9), so the loop's runs no longer wait beside the others: the ff loop job got its slot
32 minutes into the run and took 44 minutes for 47 CPU minutes, against 65 for 53 in the run of
commit 619a3e3, and it still ends last. Wall times are from each bench's own log where it prints
one.

| bench | tt | ss | ff |
|---|---|---|---|
| osc, -40 C and 125 C (CPU) | 7.2, 5.9 | 7.5, 7.7 | 5.7, 4.8 |
| model, without its strike step (wall; CPU with the co-simulation) | 32.3 min; 33.1 | 31.8 min; 30.0 | 37.9 min; 35.3 |
| pfdcp (CPU) | 16.5 | 14.6 | 18.7 |
| strike (wall; CPU) | 45.4 min; 44.2 | 42.5 min; 39.0 | 51.8 min; 61.2 |
| loop (wall; CPU) | 32.8 min; 34.7 | 31.5 min; 33.5 | 43.6 min; 46.9 |
| divider (CPU) | 8.1 | 7.6 | 7.7 |
| bypass (CPU) | 6.2 | 6.7 | 9.2 |
| outbuf_strike (wall; CPU) | 6.2 min; 6.1 | 5.7 min; 5.7 | 7.7 min; 8.3 |
| vwin (CPU) | 12.4 | 11.2 | 13.2 |
| twin, -40 C and 125 C (CPU) | 0.8, 0.6 | 0.5, 0.5 | 0.9, 0.6 |
| logic (no corner, CPU of Icarus) | 1.6 | | |
| faults (three, wall) | 2.0 min | | |

In the clean-clone run of commit 619a3e3 (100 minutes, 600 CPU minutes) the loop jobs took 60,
57 and 65 minutes for 39, 38 and 53 CPU minutes, and the strike jobs 39, 37 and 49 minutes.

Against the clean-clone run of commit a30506a (107 minutes), the osc bench settles a code for two
rises after a band step, the bypass bench at ff and the twin bench at cold tt and ff start at the
step that their runs used to collapse to, the vwin run ends at the edge after its last reading,
the loop bench's settling run holds its fine step for less time around each edge and its pump and
preset runs go side by side, and the model bench runs three workers instead of four. Each was
checked at tt against the run before it with every figure kept (frequencies within 0.06 %, lock
figures identical). Cuts that were measured and not taken: a 5 ps trap step on the loop bench's
macro runs (30.1 against 40.2 CPU minutes at tt, but lock_wander moved by 0.24 ps), a 5 ps step on
the strike deck (the step collapsed at tt and at ff), a 6 ps step on the osc bench at 125 C
(0.25 % in frequency) and wider strike spacing on the PFD strike deck (`doc/failures.md`). The
PFD, pump-node and bias strikes (`make pfd-strike`) take 36 to 44 CPU minutes a corner on top of
the model bench. Since commit d5877c9 every bench but the loop lowers its CPU priority at its
start, and the oscillator deck starts at 2.5 ps at ff, where 4 ps collapsed on every run.

The loopgain bench adds one job at tt to the run, 2.44 CPU minutes (154 s wall with two workers
on a shared machine, commit b99d7ae), and the filter fault's rerun of it about 1.8 CPU minutes in
place of a unit test. Against that, the pfdcp bench on the pump of commit 8d89423 needs 40 to 42
ngspice runs a corner instead of 42, and 41 to 42 at the cold crossings instead of 44, since the
seeds' zeros lie nearer the search's first offset (`doc/crossings.md`). On this shared machine its
CPU minutes moved with the load more than with the bench (15.65 before and 11.28 and 15.63 after at
tt), so the saving has not been timed in a clean-clone run.

## Layout and logic

Nothing analog is drawn on ASAP7: the run with doubled wire loads (`cwire` of 0.30 fF on every
local net) stands in for layout. The table gives each row's worst figure over the three corners
at 0.15 fF (the clean-clone run of commit 22fbb21) and at 0.30 fF (`make wires2` on commit
71315b2, 48 minutes, SIGNOFF FAIL for the vwin bench at ss and the rows not built yet), with its
margin to the limit, all from the schematic or from the model on figures measured on it. The vwin
bench read hi and lo 10 ps before the clock fell, while a decision within 0.6 mV of its trip was
still passing through them; it now reads them just before the next edge, as the logic does 4 ns
later, and gives 12.83 mV at ss with doubled wires (`signoff sim ... vwin --corner ss_0v665_125C
-D wires=spice/wires2.sp` on commit aa5661b).

That table predates the comparators' evaluation pulse and the settling run with vwin clocked:
its lock rows come from a settling run without vwin, and `make wires2` has not been run since.

| row | limit | 0.15 fF | margin | 0.30 fF | margin |
|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 2.3378 | 0.1622 | 2.3348 | 0.1652 |
| range_high | at least 4 GHz | 4.3774 | 0.3774 | 4.3242 | 0.3242 |
| band_overlap | at least 10 % | 34.39 | 24.39 | 35.96 | 25.96 |
| bandwidth_min | at least 5 MHz | 6.454 | 1.454 | 5.923 | 0.923 |
| bandwidth_max | at most 20 MHz | 14.933 | 5.067 | 15.639 | 4.361 |
| phase_margin | at least 50 deg | 60.77 | 10.77 | 58.26 | 8.26 |
| jitter | at most 5 ps | 1.606 | 3.394 | 1.687 | 3.313 |
| static_phase | at most 100 ps | 85.64 | 14.36 | 92.31 | 7.69 |
| pump_strike_phase | at most 150 ps | 29.27 | 120.7 | 28.5 | 121.5 |
| pump_strike_settle | at most 5 ps | 0.00736 | 4.993 | 0.0082 | 4.992 |
| cold_lock | at most 5 us | 2.622 | 2.378 | 2.622 | 2.378 |
| temperature_ramp | at most 0 | 0 | 0 | 0 | 0 |
| power | at most 13 mW | 1.778 | 11.22 | 1.817 | 11.18 |
| lock_typical | at most 100 ps | 4.3 | 95.7 | 1.75 | 98.25 |
| lock_corners | at most 100 ps | 7.69 | 92.31 | 5.26 | 94.74 |
| lock_hold | at most 10 ps | 3.51 | 6.49 | 3.56 | 6.44 |
| lock_count | at most 0 | 0 | 0 | 0 | 0 |
| lock_sign | at most 0 | 0 | 0 | 0 | 0 |
| model_agreement | at most 20 % | 14.91 | 5.09 | 13.59 | 6.41 |
| reference_spur (stretch) | at most -35 dBc | -75.1 | 40.1 | -71.2 | 36.2 |
| logic_bench | at most 0 | 0 | 0 | 0 | 0 |
| logic_cases | at least 6 | 23 | 17 | 23 | 17 |
| reset_unknowns | at most 0 | 0 | 0 | 0 | 0 |
| twin_start | at most 0 | 0 | 0 | 0 | 0 |
| divider_count | at most 0 | 0 | 0 | 0 | 0 |
| bypass_pulse | at least 100 ps | 108.8 | 8.8 | 110.6 | 10.6 |
| bypass_handover | at most 3 cycles | 2 | 1 | 2 | 1 |
| vwin_offset | at most 15 mV | 14.01 | 0.99 | 13.99 (ff; 12.83 at ss with the bench of commit aa5661b, which reads hi and lo just before the next clock edge) | 1.01 |
| landing_margin | at least 0 mV | 10.52 | 10.52 | 14.01 | 14.01 |
| transistor_error | at most 100 ps | 42.85 | 57.15 | 38.04 | 61.96 |
| transistor_drift | at most 2 ps | 1.143 | 0.857 | 1.005 | 0.995 |

The control logic synthesises in Yosys with no
latch and with its triplicated registers and voters kept (`tests/test_rtl.py`); its OpenROAD flow
is not built yet (`signoff/pending`, flow).

## Crossings

`make crossings` runs each block's shortest bench where the corners' ranges cross: ss transistors
at 0.665 V and -40 C, ff transistors at 0.665 V and 125 C, and the passives against the
transistors (ss with R and C at 0.8 of nominal, ff with them at 1.2). The run of commit cfc1030
(schematic, `doc/crossings.md`) holds every row of the twin, bypass, vwin and osc benches at every
crossing; the least margins are 0.35 mV of vwin_offset at ss cold and 8.9 ps of bypass_pulse at ff
with R and C at 1.2. static_phase was missed at both cold crossings, 142.86 ps at ss cold and
151.80 ps at ff with R and C at 1.2, where the pump's trim lost its steering node. With the trim of
commit 8d89423 (60 kOhm and a tail of four 2-fin units) the pfdcp bench reads 97.18 / 49.40 /
49.11 / 42.79 ps at ss cold, ff hot, ss with R and C at 0.8 and ff with them at 1.2, and 47.39 /
56.81 / 41.58 ps at tt / ss / ff (schematic, `signoff sim ... pfdcp` at each, two workers). The
divider bench stopped at ff hot because div_rst crossed half supply twice at power-up, a fault of
the bench. The bench now counts only driven div_rst edges, and the divider
meets its row there (0 miscounts, worst path 103.4 ps, `signoff sim ... divider --corner
ff_0v735_m40C --at vdd=0.665 --at temp=125` on the mended flip-flop).

## Design documents

- `doc/datasheet.md`: pins, operation of each block and measured characteristics.
- `doc/review.md`: the design review's findings and the test or run that covers each.
- `doc/design_review.rst`: cases of the second review of the plan.
- `doc/failures.md`: each design failure, its cause and its fix.
- `doc/registers.md`: the APB register map of wtr_ctrl.
- `doc/model.md`: the phase model and its bench.
- `doc/crossings.md`: the crossings of the corners' ranges.
- `doc/divider_sweep.md`: the divider strike sweep.
