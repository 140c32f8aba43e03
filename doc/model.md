# Phase model

The model in `model/` is an event-driven phase model of the twin loop, in NumPy and SciPy. It
takes every figure from one parameter file per corner, which the model bench writes from its own
block runs at that corner. It gives the loop's bandwidth and phase margin at every N, the jitter
estimate, the pump strike, the agreement with the transistor settling run, and the macro model that
the logic's co-simulation drives.

## How the loop is modelled

The two filters and r_tie form one linear network of four states: both control nodes (C2 with the
ring's gate load) and both C1 nodes. Between events the pump currents are constant, and the network
is solved exactly in its modes. The preset adds its on-resistance to preset_v on both C1 nodes. A
strike adds two decaying exponentials, which the modal solution also integrates exactly.

The ring's frequency is f(vctrl_a, vctrl_b, band_a, band_b, T), read from the table at the
weighted control share_a vctrl_a + (1 - share_a) vctrl_b. It is interpolated by a monotone cubic
in the control, linearly in temperature, and it returns every measured grid point exactly. A split
pair (c + 1, c) takes its measured row, or else the mean of the two codes scaled by the nearest
measured pair's ratio to its own mean. The ring's phase is integrated by six-point Gauss-Legendre
quadrature over each interval, and each divider edge is placed by a Newton search on that phase.

The divider counts whole ring cycles. After div_rst is released, its first edge comes at the N-th
ring edge, then every N. A change of N takes effect from the next period.

The detector sets UP on a reference edge and DN on a divider edge, and each resets a fixed delay
after the later of the two, so both pumps are on briefly in lock. The parameter file gives the UP
and DN pulse widths at the lock offset (on_up_s, on_dn_s), as a bench measures them. The model
takes each reset delay as that width less the time by which its own edge led. The model's own zero of net
charge follows from the pump currents and on-times, and the reference path is delayed so that the zero
falls at the measured lock_offset_s. Pump A carries (1 + mismatch_ab / 2) of the UP current and
pump B (1 - mismatch_ab / 2), so the summed charge is unchanged and the difference flows through
r_tie. A pump stops sourcing within 50 mV of its rail.

The linear analysis uses L(s) = Icp (Kvco_a + Kvco_b) Z(s) e^(-sT/2) / (N s), with one pump's
current and one filter's impedance, since both pumps fire on the same pulses. For each N the band
is the code whose frequency at preset_v is nearest N f_ref, Kvco is taken at the lock control, and
Icp is the mean of the UP and DN currents at the ICPTAB code of that band.

The jitter budget shapes each source by its transfer to clk_out through the twin network. The
rings' free-running noise passes 1 / (1 + L). Each pump's noise current and each R1's noise voltage
pass through its own filter and Kvco / s, then 1 / (1 + L). Reference, refbuf, PFD and divider
noise pass N L / (1 + L). Each is integrated from 10 kHz to 125 MHz. The kit's models carry no
noise parameters, so BSIM-CMG's default flicker applies, and every jitter figure is a model
estimate.

## Parameter file

All values are SI and measured at the corner, with rspread and cspread applied. `model.params.load`
fails with the name of the first missing, non-finite or garbled value. The noise section may be
left out of a file that serves only the co-simulation.

| key | contents |
|---|---|
| generator | the command that made the file |
| corner, process, vdd, temp_c, rspread, cspread, f_ref_hz | the corner |
| pfd | on_up_s, on_dn_s (UP and DN pulse widths at the lock offset), lock_offset_s (div after ref is positive) |
| pump | i_up_a, i_dn_a (16 codes, one pump), measured_codes, mismatch_ab |
| filter | r1_ohm, c1_f, c2_f, r_tie_ohm |
| window | vlo_v, vhi_v, preset_v, preset_ohm, comparator_offset_v |
| osc | temps_c, v_grid, f_hz[temp][code][v] (null for an unmeasured code), f_split_hz, share_a, f_mid_hz[temp][code], c_ctrl_f |
| noise | vco, pump, r1 and pfd_div spectra against offset_hz, ref_floor_dbc_hz, note |

`tests/cases/typical_tt.json` is the typical file that the logic bench uses. It is made by
`python3 -m model.typical` from the oscillator bench's table at tt and 25 C, and its generator key
says how.

## Entry points

| call | result |
|---|---|
| `load(path)` | checked parameters |
| `with_scaled_osc(params, factor)` | a copy whose ring runs factor times as fast |
| `Macro(params)` | the macro at its pins for the co-simulation |
| `run_cycles(params, cycles, n, band_a, band_b, icp, controls, c1_voltages, phase_error_s)` | per-cycle phase error, controls and C1 voltages from a state at a reference edge |
| `linear.sweep(params)`, `linear.worst(rows)` | band, gain, Icp, crossover, bandwidth and margin at N = 10 to 16, and the worst |
| `noise.budget(params)` | jitter by source and in total at every N, worst N first |
| `strike.pump_strikes(params, ns)` | largest output phase excursion and the error left 1 us on, both pumps and signs |
| `compare.model_error_pct(params, errors_s, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp, oscillator)` | the model against a settling run, from its third cycle |
| `benches/plot_noise.py PARAMS [PNG]` | phase noise by source at 4.0 GHz |

## The macro model

`Macro.set_pins` takes any subset of n, band_a, band_b, icp, bias_en, vco_en, pre, pfd_en, div_rst
and bypass, at the present time. `run_until(t)` advances to t and returns the div_clk rising edges
since the last call. Reference edges fall at k / f_ref_hz. The ring stops while bias_en or vco_en is
low, and then rests at a defined state with the divider's count kept. The detector misses a
reference edge at the instant at which it is enabled, because the logic changes its outputs after
that edge.

`slips` counts a slip when the balance of divider edges less reference edges, read half a period
after each reference edge, moves after the loop has locked (16 pairs within a tenth of a reference
period). Lock holds through a band step's transient, so a slip there counts. The loop must lock
again before the next slip counts, so a lost edge and the catch-up after it are one slip.
`add_div_edge(t)` and `drop_div_edge()` inject one extra or one missing divider edge.

## Figures from the typical file

These come from the model with `tests/cases/typical_tt.json` (first version: oscillator from the
osc bench at tt and 25 C, pumps at their design values). The model bench's figures at each corner
replace them.

| N | band | Kvco (GHz/V) | icp code | crossover (MHz) | bandwidth (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 10 | 9 | 2.88 | 6 | 8.90 | 15.14 | 61.8 |
| 11 | 7 | 3.63 | 5 | 8.75 | 14.82 | 62.1 |
| 12 | 6 | 3.54 | 4 | 6.64 | 10.47 | 64.6 |
| 13 | 5 | 3.72 | 4 | 6.46 | 10.12 | 64.8 |
| 14 | 4 | 4.04 | 4 | 6.50 | 10.20 | 64.7 |
| 15 | 3 | 4.64 | 3 | 5.63 | 8.58 | 65.3 |
| 16 | 2 | 5.56 | 3 | 6.28 | 9.79 | 64.9 |

A 10 fC strike on either pump output moves clk_out by at most 25.8 ps (N = 16), and less than
0.001 ps is left 1 us later.

![phase noise at tt](phase_noise_tt.png)

`doc/phase_noise_tt.png`: phase noise of clk_out at 4.0 GHz (N = 16, band 2) by source, a model
estimate. The loop parameters and the noise section both come from the run of `benches/model.py`
at tt_0v70_25C in the sign-off run on commit c741238 (schematic .noise and ISF). It is drawn by
`python3 benches/plot_noise.py PARAMS doc/phase_noise_tt.png`. The estimate is 1.29 ps rms from
10 kHz to 125 MHz (rings 0.54, pumps 0.59, R1 0.68, refbuf, PFD and divider 0.75, reference
0.12 ps), and the kit's models carry no noise parameters, so BSIM-CMG's default flicker applies.
