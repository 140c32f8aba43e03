# wettwinring

wettwinring is a radiation-tolerant integer-N clock generator for the core clock of a many-core
space processor. It multiplies a 250 MHz reference by N = 10 to 16 to give 2.5 to 4.0 GHz in
250 MHz steps, on the ASAP7 predictive FinFET models at 0.7 V +-5 % and -40 to 125 C. Two
cross-coupled current-starved rings restore each other node by node, two charge pumps drive two
loop filters tied by a resistor, and the PFD and divider are built of split-output gates whose
p-driven and n-driven outputs can each flip one way only (thesis on a radiation-tolerant PLL,
chapter III). The design is pre-layout: every analog block is a hand-written SPICE subcircuit.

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
with the OSDI BSIM-CMG model, and the ASAP7 kit under `$PDK_ROOT`. Every other dependency is
installed by the two commands below, on a fresh machine as on this one.

| command | what it does |
|---|---|
| `make` | installs the Python packages, then runs the main job: the closed loop at the typical corner (`signoff sim signoff/wettwinring.toml loop --corner tt_0v70_25C`), printing its figures |
| `make test` | installs the Python packages, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/wettwinring.toml` whole; `.ci/run` calls it |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failing item is on the pending list; it is not a sign-off.

Other targets: `make osc` (the oscillator bench at the three corners), `make blocks` (the pump,
bias, preset and window-comparator benches at the three corners) and `make divider-short` (the
divider with one shortened input cycle at ss and doubled wires).

## Blocks

| file | block |
|---|---|
| `spice/hinv.sp`, `hnand2.sp`, `hnor2.sp` | split-output gates: yp driven by p devices only, yn by n devices only |
| `spice/hdff.sp` | split-output resettable flip-flop (six NAND gates) |
| `spice/refbuf.sp` | pad inverter to the split reference pair |
| `spice/pfd.sp` | two hdff reset through an AND; up_bp from four hinv in parallel, dn_n through two stages |
| `spice/pump.sp` | current-steering pump, 6.25 uA x (1 + icp), replica trim of DN to UP |
| `spice/filter.sp` | R1 in series with C1, C2 at the output |
| `spice/bias.sp` | reference current from 0.5 vdd over a resistor, one branch a pump, window ladder |
| `spice/preset.sp` | transmission gates holding both C1 nodes at vpre |
| `spice/vwin.sp` | four clocked comparators on both controls |
| `spice/ringstage.sp`, `vco.sp` | twin three-stage starved rings, twin-fed inverters at 3/8 strength, 4-bit switched C |
| `spice/outbuf.sp` | twin merge, div_tap, glitch-free bypass mux, inverter chain |
| `spice/divider.sp` | synchronous split-output divide-by-N, terminal count registered a cycle early |
| `spice/wettwinring.sp` | the macro, with r_tie |

Leaf blocks are the `[library]` cells of `signoff/wettwinring.toml`; the benches include the blocks
above them. Every local net carries the wire load `cwire` of `spice/wires.sp` (0.15 fF). Every
resistor and capacitor is ideal and scaled by the corner's `rspread` or `cspread`. Matched current
sources (pump legs, bias branches) are at least 8 parallel devices, each of which will draw its own
threshold offset in the mismatch runs.

## Benches

| bench | what runs | rows |
|---|---|---|
| osc (`benches/osc.py`) | vco and outbuf, clk_out into 50 fF, every code at 0.35 and 0.65 vdd, at -40 and 125 C of each corner | range_low, range_high, band_overlap |
| twin (`benches/twin_start.py`) | the rings started from A = 111, B = 000 at 0.35 vdd, code 15, at -40 and 125 C of each corner | twin_start (the project's own row) |
| loop (`benches/loop.py`) | block runs for the preset, a settling run, then ten reference cycles on transistors | lock rows, power, reference_spur |

The loop bench uses the specification's two-run form, since a settle on transistors alone would
take hours a corner. It first finds, at the corner, the band whose mid-window frequency is nearest
to 4.0 GHz, the control voltage for 4.0 GHz and the gain of each control (vco and outbuf on
transistors). The settling run has the refbuf, PFD, both pumps, both filters, r_tie, bias and
preset on transistors, and a behavioural oscillator and divider fitted to those figures. It starts
with a 100 ps phase error and runs 70 reference cycles; lock_error_ps and lock_wander_ps come from
its last 20 cycles. The second run has every block on transistors, started in lock from the
settled control voltages with a 30 ps error, for ten reference cycles: count_errors, sign_errors,
power_mw and ref_spur_dbc come from it.

`benches/loop_behavioural.sp` is the all-behavioural loop that checked polarity and dynamics before
any transistor block (it settles from 100 ps to within a few ps in about 20 reference cycles).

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
for layout, and it has not been made yet (`signoff/pending`, wires2). The SystemVerilog control
logic and its OpenROAD flow are not built yet either; until they are, the loop bench sets the codes
and enables that the logic will drive.

## Design documents

- `doc/datasheet.md`: pins, operation of each block and measured characteristics.
- `doc/review.md`: the design review's findings and the test or run that covers each.
- `doc/design_review.rst`: cases of the second review of the plan.
- `doc/failures.md`: each design failure, its cause and its fix.
