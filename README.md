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
`signoff/pending`, which CI prints. RESULTS_TABLE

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

Other targets: `make osc` (the oscillator bench at the three corners) and `make divider-short`
(the divider with one shortened input cycle at ss and doubled wires).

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

BENCH_TIMES

## Design documents

- `doc/review.md`: the design review's findings and the test or run that covers each.
- `doc/design_review.rst`: cases of the second review of the plan.
- `doc/failures.md`: each design failure, its cause and its fix.
