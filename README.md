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
   bias: i_ref from a resistor, one branch a pump, preset 0.5 vdd, window 0.35 / 0.65 vdd
   wtr_ctrl (SystemVerilog, clk_ref): sequencer, band search, lock, drift, APB registers
```

## Results

Each figure names the run that made it and whether it comes from the schematic (transistors),
the model or the doubled-wire-load run. Rows that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

| row | limit | figure | run | from |
|---|---|---|---|---|
| range_low | at most 2.5 GHz | 1.62, 1.48 / 1.08, 1.00 / 2.34, 2.11 GHz (-40 C, 125 C) | osc bench, each corner at -40 and 125 C | schematic |
| range_high | at least 4.0 GHz | 6.19, 4.99 / 5.39, 4.38 / 6.75, 5.43 GHz (-40 C, 125 C) | osc bench, each corner at -40 and 125 C | schematic |
| band_overlap | at least 10 % | 67.1, 53.3 / 51.5, 34.4 / 78.9, 70.0 % (-40 C, 125 C) | osc bench, each corner at -40 and 125 C | schematic |
| lock_typical, lock_corners | at most 100 ps | 12.4 / 9.7 / 6.2 ps | loop bench, settling run | schematic (behavioural oscillator and divider) |
| lock_hold | at most 10 ps | 0.64 / 1.52 / 1.04 ps | loop bench, settling run | schematic (behavioural oscillator and divider) |
| lock_count | 0 | 0 / 0 / 0 (every cycle counted 16) | loop bench, transistor run (10 cycles) | schematic |
| lock_sign | 0 | 0 / 0 / 0 | loop bench, transistor run (10 cycles) | schematic |
| power | at most 13 mW at tt | 1.67 mW at tt (1.16 at ss, 2.63 at ff) | loop bench, transistor run, last 5 cycles | schematic |
| reference_spur (stretch) | at most -35 dBc | -55.7 / -51.0 / -62.2 dBc | loop bench, transistor run, control ripple times measured gain | schematic |
| twin_start (the project's row) | 0 | 0 at every corner and temperature (in sync within 0.2 to 0.5 ns) | twin bench, each corner at -40 and 125 C | schematic |
| bandwidth, phase margin, jitter, pump strike, cold lock, temperature ramp, model agreement | | not built yet | model bench | pending |
| static_phase | at most 100 ps | not built yet | pfdcp bench | pending |
| strike_edges, strike_recovery | 0, at most 4 cycles | not built yet | strike bench | pending |
| logic and flow rows | | not built yet | logic bench, flow script | pending |

Figures are given as tt / ss / ff. All figures in the table come from one `signoff run` of the
whole configuration on a clean clone (`.ci/run`, 8 cores), whose verdict was SIGNOFF OPEN: every
failing item is on the pending list.

Other block figures come from the benches outside sign-off (schematic, tt unless named). The pump
gives 52.4 / 51.1 / 49.2 uA UP and 52.1 / 52.4 / 51.2 uA DN at 0.35 / 0.5 / 0.65 vdd, code 7
(`benches/pump_dc.py`). The preset settles both C1 nodes to 1 % in 169 ns
(`benches/preset_check.py`), and a 10 fC strike moves a bias node by 3.8 mV
(`benches/bias_check.py`). The divider miscounts with one 180 ps input cycle at ss and doubled
wires (`benches/divider_short.py`: counts_ok = 0, worst path 202 ps against 180 ps), which is open
in `signoff/pending`.

![tuning curves at tt](doc/tuning_tt.png)

`doc/tuning_tt.png`: clk_out frequency against the control for every code at tt, from the osc
bench (`benches/osc.py --sweep`, schematic), drawn by `benches/plot_tuning.py`.

![lock transient at tt](doc/lock_tt.png)

`doc/lock_tt.png`: phase error and both controls in the settling run of the loop bench at tt
(schematic with behavioural oscillator and divider), drawn by `benches/plot_lock.py`.

## Getting started

The project needs `signoff` (the sign-off command of this machine; read `signoff help`), ngspice
with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog and Yosys. Every
other dependency (NumPy, SciPy, Matplotlib, pytest, cocotb) is installed by the two commands below,
on a fresh machine as on this one.

| command | what it does |
|---|---|
| `make` | installs the Python packages, then runs the main job: the closed loop at the typical corner (`signoff sim signoff/wettwinring.toml loop --corner tt_0v70_25C`), printing its figures |
| `make test` | installs the Python packages, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/wettwinring.toml` whole; `.ci/run` calls it |

`signoff` is the project's sign-off tool, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list, and it is not a
sign-off.

Other targets: `make bench BENCH=pfdcp CORNER=ss_0v665_125C` (one bench at one corner),
`make osc` (the oscillator bench at the three corners), `make blocks` (the pump, bias and preset
benches at the three corners), `make divider-wires2` (the divider bench at ss with doubled wire
loads) and `make noise` (the noise estimates at one corner).

## Blocks

| file | block |
|---|---|
| `spice/hinv.sp`, `hnand2.sp`, `hnor2.sp` | split-output gates: yp driven by p devices only, yn by n devices only |
| `spice/hdff.sp` | split-output resettable flip-flop (six NAND gates) |
| `spice/hdffdual.sp` | the same flip-flop with both output phases, for the divider |
| `spice/refbuf.sp` | pad inverter to the split reference pair |
| `spice/pfd.sp` | two hdff reset through an AND, the reset held four gates past its cause; up_bp from four hinv in parallel, dn_n through two stages |
| `spice/pump.sp` | current-steering pump, 6.25 uA x (1 + icp), replica trim of DN to UP |
| `spice/filter.sp` | R1 in series with C1, C2 at the output |
| `spice/bias.sp` | reference current from 0.5 vdd over a resistor, one branch a pump, window ladder |
| `spice/preset.sp` | transmission gates holding both C1 nodes at vpre |
| `spice/vwin.sp` | four clocked comparators on both controls, input pairs of 16 units, latch pairs of 8 |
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
| model (`benches/model.py`) | oscillator table by slow control sweeps at -40, 25 and 125 C, pump currents at the table's codes, detector lock offset and on-times, window and preset levels, noise (`wtr/noise.py`); then the model, and the RTL against the model in Icarus (cold lock at every N, four 100 us temperature ramps) | bandwidth_min, bandwidth_max, phase_margin, jitter, pump_strike_phase, pump_strike_settle, cold_lock, temperature_ramp, landing_margin |
| loop (`benches/loop.py`) | the macro running free to fit the settling run's ring, a settling run, ten reference cycles with every block on transistors, and the model against the settling run | lock rows, power, model_agreement, transistor_error, transistor_drift, reference_spur |
| pfdcp (`benches/pfdcp.py`) | refbuf, PFD, both pumps, both filters, r_tie and bias at held controls; the zero-charge offset for 10 seeds at mid window and the three worst again at vlo and vhi | static_phase |
| divider (`benches/divider.py`) | the divider clocked through the outbuf's tap with one 180 ps cycle in a burst, and the first period after div_rst, at every N from 10 to 16 | divider_count |
| bypass (`benches/bypass.py`) | vco and outbuf: bypass raised with vco_en dropped at ten phases of the ring clock, and with the ring parked | bypass_pulse, bypass_handover |
| vwin (`benches/vwin.py`) | bias ladder and comparators over 10 seeds, the controls 20 mV apart, each trip point found by bisection | vwin_offset |
| logic (`benches/logic.py`) | cocotb on Icarus: 23 cases of wtr_ctrl closing the loop around the model with typical parameters (`tests/cases/typical_tt.json`), and the reset test | logic_bench, logic_cases, reset_unknowns |

The loop bench uses the specification's two-run form, since a settle on transistors alone would
take hours a corner. It finds the band whose mid-window frequency is nearest to 4.0 GHz and the
control for 4.0 GHz, takes icp from ICPTAB for that band, and fits the settling run's behavioural
ring to the whole macro running free at the preset controls, at the 2.5 ps step of the transistor
run. The settling run has refbuf, PFD, both pumps, both filters, r_tie, bias and preset on
transistors, a behavioural ring and divider that load each control with the ring's own gate
capacitance, and starts 100 ps off lock for 70 reference cycles. The transistor run starts from
the settling run's C1 voltages, with the reference placed at the settling run's lock offset, and
steps the reference 30 ps at cycle 5. The model starts from the settling run's third cycle and
is compared over the cycles after it.

The logic bench and the model bench's co-simulation share `tb/`: `tb/harness.py` drives
`model/macro.py` from the RTL's pins, and `tb/cosim.py` gives cold lock and the temperature ramp
to the model bench.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| `tests/faults/logic_running_count.patch` | the lock detector keeps its running count after a window with an error while unlocked in band-hold | logic bench (row logic_bench) |
| `tests/faults/filter_c2_ratio.patch` | the filter's C2 is C1/6 where the design takes C1/30 | the model's loop analysis of the filter as drawn with the measured tt loop (`tests/test_filter_margin.py`, run as the fault's own command): phase margin 36 deg against 50 |

The filter fault is checked by the model's linear analysis with the typical measured parameters,
not by a rerun of the whole model bench at three corners, which would add about 75 CPU minutes
to every run.

## Bench times

Measured in the same `.ci/run` on 8 cores, with the benches sharing the cores (`signoff run`
starts them in parallel). The whole run took 34 minutes, against an aim of 30.

| bench | tt | ss | ff |
|---|---|---|---|
| osc, at -40 C and 125 C | 8.5, 6.9 min | 7.9, 8.2 min | 8.3, 5.7 min |
| twin, at -40 C and 125 C | 22, 22 s | 21, 23 s | 37, 20 s |
| loop, whole | 24.0 min | 23.0 min | 28.3 min |
| loop, settling run (70 cycles) | 673 s | 664 s | 599 s |
| loop, probe run | 49 s | 41 s | 117 s (rerun at 2.5 ps) |
| loop, transistor run (10.5 cycles) | 628 s | 564 s | 832 s (rerun at 2.5 ps) |

A transient whose time step collapses at 4 ps is run again at 2.5 ps, then 1.5 ps; at ff the
probe and transistor runs needed the second step, which is most of ff's extra time.

## Layout and logic

Nothing analog is drawn on ASAP7: the run with doubled wire loads (`cwire` of 0.30 fF) stands in
for layout. It has been made for the divider alone so far (`make divider-wires2`); the run of every
row is not made yet (`signoff/pending`, wires2). The control logic synthesises in Yosys with no
latch and with its triplicated registers and voters kept (`tests/test_rtl.py`); its OpenROAD flow
is not built yet (`signoff/pending`, flow).

## Design documents

- `doc/datasheet.md`: pins, operation of each block and measured characteristics.
- `doc/review.md`: the design review's findings and the test or run that covers each.
- `doc/design_review.rst`: cases of the second review of the plan.
- `doc/failures.md`: each design failure, its cause and its fix.
- `doc/registers.md`: the APB register map of wtr_ctrl.
- `doc/model.md`: the phase model and its bench.
