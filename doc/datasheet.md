# wettwinring datasheet

wettwinring multiplies a 250 MHz reference by N = 10 to 16 and delivers 2.5 to 4.0 GHz on
`clk_out`. It runs from one 0.7 V +-5 % supply from -40 to 125 C on the ASAP7 predictive FinFET
models. The macro is analog (SPICE, `spice/wettwinring.sp`), and the control logic that drives
its codes and enables is a separate SystemVerilog block (`rtl/wtr_ctrl.sv`, registers in
`doc/registers.md`). Figures below name their bench and say whether they come from the schematic
or the model. The README gives the run and the sign-off verdict.

## Pins

| pin | direction | function |
|---|---|---|
| ref_in | in | 250 MHz reference, full swing |
| clk_out | out | output clock; the ring, or the reference in bypass; rated for 50 fF |
| div_clk | out | divided clock for the logic (CMOS level) |
| n0..n4 | in | division ratio N (10 to 16); N = 16 is 0000 on n3..n0, n4 is not used by the count |
| band_a0..3, band_b0..3 | in | band codes of ring A and ring B; code 0 fastest, 15 slowest |
| icp0..3 | in | pump current code: Icp = 6.25 uA x (1 + code), both pumps |
| bias_en | in | bias on |
| vco_en | in | rings on; low parks a0 and b0 high, so the merged ring clock rests low |
| pre | in | preset: holds both C1 nodes at 0.5 vdd |
| pfd_en | in | detector and pumps on; low clears both detector flip-flops |
| div_rst | in | holds the divider cleared; the first period after release is N |
| bypass | in | selects the reference on clk_out, switching only while both clocks are low |
| vwin_clk | in | sampling clock of the window comparators |
| vhi, vlo | out | a control above 0.65 vdd (vhi) or below 0.35 vdd (vlo), held between samples |
| vmid | out | vctrl_a above 0.545 vdd, held between samples; selects the pump column |
| vdd, vss | supply | 0.7 V +-5 % |

Every control input is static CMOS logic from the reference domain, driven by wtr_ctrl through a
voter of three register copies. During a run started from preset codes, the loop bench holds
bias_en, vco_en, pfd_en and vwin_clk high and pre and bypass low.

## Operation

**Detector.** The reference passes a pad inverter and a split-output inverter (`refbuf`) to the PFD,
two split-output flip-flops with D high, clocked by the reference and by the divider. When both
are up, an AND clears both. The inverted UP reaches the pumps' PMOS switches on a p-driven node
(`up_bp`, four inverters in parallel), and DN reaches the NMOS switches on an n-driven node (`dn_n`,
two stages). A strike on either node can therefore only turn its switch off (thesis on a
radiation-tolerant PLL, III-E). DN arrives one gate after UP, so in lock the divider edge sits
about 12 ps after the reference at tt.

**Split-output gates.** In every gate of the detector and divider, the p-output node is driven
only by p devices and the n-output node only by n devices (thesis, III-B). The p-output swings
from about |Vtp| to vdd and drives only PMOS gates; the n-output swings from vss to about vdd - Vtn
and drives only NMOS gates. The flip-flop is the six-NAND resettable one, its output gate taking
the clear directly. The detector's reset is held for four gate delays past its cause through a
3-input NAND of its own, so that the flip-flops' internal gates settle before the clear ends; a
shorter reset let mismatched flip-flops set again while their clock was still high.

**Pumps and filters.** Each pump steers its UP and DN currents through dummy switches into a
steering node between pulses. A replica amplifier trims the DN gate so that DN equals UP with the
steering node at the output voltage. The steering node carries 2 pF, so that the current of a
lone UP or DN pulse moves it by a few mV and neither source's drain moves when the switches
steer, and the dummy gates are pulled to levels held by small diodes, so that the dummies are on
again within tens of ps after a pulse. The net charge a cycle then follows the offset at 1.0 to
1.4 times the DC current over -90 to +110 ps at every corner (`benches/detector_curve.py`). The
legs are enabled by switching their source gates, and every leg is 8 parallel devices. Each pump drives its own R1-C1-C2 filter (4.7 kOhm, 30 pF,
1 pF), and the two C1 nodes are tied by 10 kOhm, which bounds their difference under pump
mismatch and is slow against a strike.

**Bias.** The reference current is 0.5 vdd over a resistor of R1's kind, held by an amplifier, so
Icp R1 does not follow the resistor spread. Each pump has its own mirror branch with 2.5 pF on each
bias node. A 2 kOhm ladder gives 0.35, 0.5 and 0.65 vdd for the window and the preset; it is not
gated, so the preset level is there from power-up.

**Oscillator.** Two three-stage rings A and B. Each node is driven by a starved inverter from its
own ring and by an inverter at 3/8 strength from the twin ring's matching node, sharing its
starved tail. The weaker twin-fed inverter keeps the six-inversion loop of the twin-fed inverters
from latching (ring A 111, ring B 000). Both controls starve every stage, half each, so the gain
splits equally between them. A fixed MOS gate load sets code 0, and binary switched capacitors of
10, 20, 40 and 80 fF (times cspread) set the bands.

**Output buffer.** a0 and b0 each drive half of a merging inverter, so a strike on one ring is
outvoted. A tap ahead of the mux clocks the divider, so the divider counts the ring even in
bypass. The bypass mux has a falling-edge select flip-flop on each side. The ring side is cleared
by the NOR of vco_en and the ring clock, so only while the ring clock is low, and a ring-enable
latch that is open only while the ring clock and a delayed copy of it are low gates the ring
clock. A reset or disable that drops vco_en together with raising bypass therefore cuts no
clk_out pulse, and the mux cannot wait on a stopped ring, since the parked rings hold the ring
clock low.

**Divider.** A 4-bit split-output down-counter loads N at its terminal state. Its flip-flops
(`hdffdual`) give both output phases, so the next state needs no complement gates, and the
terminal count and the borrows into bits 2 and 3 are registered one cycle early, so every D input
is one gate and its buffer behind a flip-flop (thesis, III-F). q0 and the terminal count are
stored inverted, so the clear leaves the terminal state and the first period after div_rst is N.
The split pair drives the PFD, and a CMOS merge whose every device carries at least 148 uA at ss,
three times a strike's 42 uA peak, drives div_clk for the logic. The static decodes of N are split
pairs, and each that a next-state NMOS takes has a second n copy driving a twin of that NMOS, so a
strike on one copy leaves the gate its full drive.

**Window comparators.** Four clocked comparators compare both controls against vhi_ref and
vlo_ref. Each input pair is 16 units of 4 fins a side and each latch pair 8 units, and each
reference level carries 1 pF against the comparators' kickback. The fifth compares vctrl_a
with vmid_ref, a fourth tap of the bias ladder at 0.545 vdd, and sets the pump
column (vmid). The comparators evaluate for a pulse after each vwin_clk rise (0.23 / 0.42 /
0.77 ns at ff / tt / ss), or until vwin_clk falls if that is sooner, and SR latches hold hi, lo and
mid until the next rise. The input pairs pull about 3 fC from vctrl_a and 2 fC from vctrl_b while
they evaluate and return it at precharge, so the controls are disturbed only for the pulse.

**Control logic.** wtr_ctrl runs from the reference. After reset it holds clk_out on the
reference. Once enabled it turns on the bias with the preset (0.5 us), searches the band with the
detector off (binary over 16 codes, 8 cycles to settle and 64 to count a code, the neighbouring
code counted too and the nearer kept), closes the loop by releasing div_rst on a reference edge,
and waits for lock (a running count error of 0 over 4 windows of 32 cycles) for at most 2 us
before one new search and then CAL_FAIL. Only in LOCKED does clk_out return to the ring. Loss of
lock is a running count error of two either way or no div_clk for 16 cycles; a held error of one
counts as a slip. In normal mode the window comparators are sampled every 16 cycles, and four
samples out of the window step band_a by one code toward the centre, then band_b once lock holds
two windows. No step goes back within 20 us, and a code at an end holds. The pump code follows
ICPTAB at the mean of the two band codes, rounded up, in one of two columns: ICPTAB while vctrl_a
lies below 0.545 vdd and ICPTAB_UPPER above it, the column changing after four samples of vmid
on the other side. The ring's gain falls about three times from the bottom of the window to the
top and falls again as the ring warms, and drift leaves the loop anywhere in the window, so the
pump current follows the control's half. Every state register and every control
output is three copies with a voter last.

**Phase model.** The model (`model/`, `doc/model.md`) holds the detector with its measured
on-times and lock offset, both pumps with their measured currents, both filters with r_tie solved
exactly between events, the oscillator from its measured table over both controls, both codes and
temperature, and the divider. It gives the loop's bandwidth and phase margin at every N, the
jitter estimate, the pump strike and, run against the RTL in Icarus, cold lock and the
temperature ramp.

### Divider flip-flop

Every gate of the divider's flip-flop (`spice/hdffdual.sp`, commit a5300eb) follows one rule
(DR-48): each follower or holder carries three strike peaks at ss (126 uA), and each main drive
beats the follower or holder that it must overcome. Currents are from .op at ss (0.665 V, 125 C)
with the held or driven node at vdd/2 and each gate at its driver's level: a p copy's low level
33 mV, an n copy's high level 0.634 V, a follower's gate at the rail. The last column gives the
device of commit 16e13b6, measured alike.

| gate | device | fins | current at ss | what it does | before |
|---|---|---|---|---|---|
| clear k (`hdffdual_inv`) | Nmp, PMOS pull-up from rp | 8 | 161 uA | beats Nmpd as kp rises | 2 fins, 40 uA |
| | Nmpd, PMOS follower | 21 | 131 uA | holds kp low while the clear is held | 2 fins, 12 uA |
| | Nmn, NMOS from rn | 6 | 164 uA | beats Nmnu as kn falls (Nmk is off then) | 2 fins, 55 uA |
| | Nmnu, NMOS follower | 16 | 127 uA | holds kn high | 2 fins, 16 uA |
| | Nmk, PMOS from rp | 6 | 121 uA | holds kn at the rail while the divider counts | 6 fins, 121 uA |
| o1 (`hdffdual_nand2`) | Nmpa, Nmpb, pull-ups from o4p, o2p | 8 each | 161 uA each | beat Nmpd | 4 fins, 81 uA |
| | Nmpd, PMOS follower | 21 | 131 uA | holds o1p low | 8 fins, 50 uA |
| | Nmna-Nmnb, series pair from o4n, o2n | 10 | 161 uA | beats Nmnu | 5 fins, 81 uA |
| | Nmnu, NMOS follower | 16 | 127 uA | holds o1n high | 3 fins, 24 uA |
| o2, o3, o4, qb (`hdffdual_nand3`) | Nmpa, Nmpb, Nmpc, pull-ups | 8 each | 161 uA each | beat Nmpd | 4 fins, 81 uA (o3, qb 8 fins) |
| | Nmpd, PMOS follower | 21 | 131 uA | holds o2p, o3p, o4p, qbp low | 8 fins, 50 uA (o3p, qbp 22 fins, 137 uA) |
| | Nmna-Nmnb-Nmnc, stack of three | 14 | 160 uA | beats Nmnu | 6 fins, 68 uA |
| | Nmnu, NMOS follower | 16 | 127 uA | holds o2n, o3n, o4n high (qbn) | 3 fins, 24 uA (qbn 6, 48 uA) |
| q (`hdffdual_aoi`) | Nmpr then Nmpa or Nmpb, PMOS pair | 14 + 14 | 154 uA | beats Nmpd | 6 + 5 fins, 60 uA |
| | Nmpd, PMOS follower | 21 | 131 uA | holds qp low | 6 fins, 37 uA |
| | Nmna-Nmnb, series pair from o2n, qbn | 10 | 161 uA | beats Nmnu | 5 fins, 81 uA |
| | Nmnr, NMOS from rn | 6 | 164 uA | beats Nmnu in the clear | 2 fins, 55 uA |
| | Nmnu, NMOS follower | 16 | 127 uA | holds qn high | 6 fins, 48 uA |
| div_g0 | Nnb, Nns, Nns2 above x2, Nna below | 5 | | x2 cut off from yn while b and the decode are 0 | x2 under a, floating |
| div_gz2, div_gz3 | Nns, Nns2 above x4, Nnt below | 4 | | x4 cut off from yn while the decode is 0 | x4 under t, floating |
| div_g1 | Nnh, NMOS from the decode's complement | 21 | 127 uA | holds x5 high while the bit of N is 0 | unchanged |
| clock and clear buffers (`div_clkbuf`) | pull-up, pull-down | 24 | 483 / 655 uA | sixteen clock gates or the clears of eight flops | 12 fins |
| | PMOS, NMOS followers | 24 | 150 / 190 uA | hold cp, cn, rp, rn | 12 fins, 75 / 95 uA |
| `div_clkin` into those buffers | all four devices | 6 | | | `div_inv`, 4 fins |

A follower holds its copy where it barely conducts, so a strike still moves the struck copy past
the slvt thresholds at ss (0.13 V n, 0.09 V p, by maximum transconductance at 50 mV): on a lone
flip-flop at ss, every node struck with 10 fC in each of four held states (q 0 or 1, clock low or
high), the struck p copy moves by up to 0.24 V and the struck n copy by up to 0.29 V (0.44 V
where it had been coupled above the rail), so the other copy's follower opens, but that copy's
main drive beats it and it moves by 0.10 V at most (0.15 V where o1n sat above the rail); no
state is lost. A 42 uA pull held for 300 ps gives the same figures. On the flip-flop of commit
16e13b6 the same strike moved o1n by 0.81 V and o1p by 0.30 V, and 5 of the 100 node-states lost
their state (o2n, o3n, qbn, xn3.x1 falling, qp rising). A 126 uA pull held for 300 ps, three
peaks for as long, brings a follower-held copy to about vdd/2 by the rule's own measure, and sets
or clears the output latch while it lasts in 10 of the 100 node-states: the rule's margin is
against the strike's 42 uA peak, not against a sustained pull of three peaks.

The divider's next-state gates, their D buffers and the output's first stage (`spice/divider.sp`,
commit 3739ad1) follow the same rule. With 3- to 5-fin followers there, the clean-clone run of
commit 24b323e lost 8 edges at ss through xdiv.xg3.x2 rising (a series node of bit 3's gate), and
the ss sweep of commit 15e4b3d found xdiv.e1n falling, xdiv.ez2p and xdiv.xgz2.x1 rising
miscounting. Currents as above; the further stacks from .op at ss: three PMOS in series 21 fins
157 uA, four PMOS 28 fins 159 uA, four NMOS 18 fins 158 uA.

| gate | main drive, fins | follower, fins | before (commit a5300eb) |
|---|---|---|---|
| `div_inv` (seven D buffers, o1) | PMOS 8, NMOS 6 | PMOS 21, NMOS 16 | 4 each |
| `div_g0`, not(a (b + s)) | PMOS a 8, pair b-s 14; NMOS pairs (b, s, s2 over a) 10 | 21, 16 | 4 to 5, followers 3 |
| `div_g1`, not(q1 q0 + b1 b0 + t s), bits 1 to 3 | PMOS three groups in series 21; NMOS pairs 10 | 21, 16 | 5 and 4, followers 5 |
| `div_gz2`, not(a b c + t s) | PMOS two groups in series 14; NMOS stack of three 14, pair t-s 10 | 21, 16 | 5 and 4, followers 3 |
| `div_gz3`, not(a b c d + t s) | PMOS two groups 14; NMOS stack of four 18, pair t-s 10 | 21, 16 | 5, 6 and 4, followers 3 |
| `div_nor4`, the terminal count's lookahead | PMOS stack of four 28; NMOS 6 each | 21, 16 | 6 and 3, followers 3 |

| figure (commit 3739ad1; a5300eb in brackets) | tt | ss | ff | bench |
|---|---|---|---|---|
| divider worst path with setup (180 ps allowed) | 105 ps (91.0) | 124.3 ps (113.5) | 87.1 ps (67.9) | divider |
| the same with doubled wires | | 134.6 ps (133.6) | | make divider-wires2 |
| divider latency, div_tap to divp | 86.4 ps (84.2) | 101.3 ps (99.8) | 71.5 ps (68.8) | divider |
| divider supply current at N = 16, 4.0 GHz | 522.3 uA (459.0) | | | benches/divider_power.py |
| divider power at N = 16, 4.0 GHz | 365.6 uW (321.3) | | | benches/divider_power.py |

On commit a5300eb against 16e13b6, the flip-flop's rule alone moved the worst path from 112.1,
134.2 and 90.1 ps to the bracketed figures, 158.1 to 133.6 ps with doubled wires, and the power
at tt from 242.1 to 321.3 uW.

The list `tests/cases/divider_nextstate_nodes.txt` (the four pairs that miscounted at ss first,
then both copies of every next-state gate's output, 16 nodes, 80 strikes), struck by the strike
bench's divider group at ss on commit 3739ad1, loses or adds no edge and needs no recovery cycle
(796 CPU s).

Struck in the divider on the strike deck (the strike bench's divider group, five instants a
reference cycle), the list `tests/cases/divider_flipflop_nodes.txt` (in each of the eight
flip-flops the n copies of o1 to o4 and of the clear and every series node under a steering stack,
96 nodes, 480 strikes) loses or adds no edge at tt or at ss, and needs no recovery cycle. The same
list on the divider of commit 16e13b6 at tt: 113 edges lost or added in all (the bench's screen: a
miscount moves every later strike's phase), from 17 strikes on 16 nodes of seven of the eight
flip-flops, the worst xdiv.xz3.xn4.x1 (19 edges), xdiv.xf0.xn1.x (17), xdiv.xz2.xn4.x2 and
xdiv.xfu.xn3.x1 (12), then n copies of o2, o3 and o4 (8 each on xf3.o2n, xz2.o3n, xz3.o4n). The p
copies of o1 to o4 and of the clear, struck rising in each flip-flop
(`tests/cases/divider_flipflop_pnodes.txt`, 40 nodes, 200 strikes; a rising o1p strike set the
flip-flop through the o1n holder tried on commit a0aecb0), lose or add no edge at tt or at ss
either.

## Characteristics

Figures are tt / ss / ff from the sign-off run of commit c741238, schematic unless marked model.
The two listed-strike rows come from the clean-clone run of commit 7574a14 that the README
names, and the outbuf strike, static phase, on-time, divider and bypass rows from the clean-clone
run of commit 619a3e3. The PFD, pump-node and bias strike rows
come at tt from the model bench with its strike step inside (commit 26ed87b), and at ss and ff
from that step alone on the parameter files of the clean-clone run of commit a30506a.

| item | tt | ss | ff | bench |
|---|---|---|---|---|
| lowest frequency in the window (-40 C, 125 C) | 1.62, 1.48 GHz | 1.08, 1.00 GHz | 2.34, 2.11 GHz | osc |
| highest frequency in the window (-40 C, 125 C) | 6.19, 4.99 GHz | 5.39, 4.38 GHz | 6.75, 5.43 GHz | osc |
| least band overlap (-40 C, 125 C) | 67, 53 % | 51, 34 % | 79, 70 % | osc |
| band and pump code for 4.0 GHz, control | 2, 4, 0.327 V | 0, 5, 0.323 V | 7, 3, 0.364 V | loop |
| gain of each control at 4.0 GHz | 3.07 GHz/V | 2.47 GHz/V | 3.02 GHz/V | loop |
| pump current at that code, UP / DN | 32.0 / 31.8 uA | 32.7 / 32.6 uA | 32.7 / 32.0 uA | loop |
| closed-loop bandwidth over the window: every band pair holding lock inside it, controls vlo to vhi, -40 to 125 C, N = 10 to 16 (model; `signoff sim` at each corner, commit 28753bf) | 5.04 to 19.30 MHz | 6.00 to 19.08 MHz | 5.02 to 17.78 MHz | model |
| least phase margin over the window (model, as above) | 58.8 deg | 54.3 deg | 56.4 deg | model |
| where the bandwidth is least (model, as above) | N 12, band 6, 125 C, 0.453 V, upper column | N 12, band 3, 115 C, 0.432 V, upper column | N 16, bands 6/5, 108 C, 0.478 V, upper column | model |
| mid comparator offset, 10 seeds (`signoff sim` vwin at tt, commit bf7e2fd) | -5.8 to +4.2 mV | | | vwin |
| integrated jitter, 10 kHz to 125 MHz, worst N (model estimate) | 1.33 ps | 1.61 ps | 1.05 ps | model |
| output phase moved by 10 fC on a pump (model) | 27.7 ps | 25.9 ps | 29.3 ps | model |
| output phase moved by 10 fC on a pump, transistors (make pump-strike) | 25.8 ps | | | benches/pump_strike.py |
| output phase moved by a 10 fC strike on a PFD node (model from the added charge) | 656.7 ps | 650.2 ps | 811.9 ps | make pfd-strike, limit 150 ps, not met |
| output phase moved by a 10 fC strike on a pump's internal node (model from the added charge) | 52.9 ps | 54.8 ps | 36.0 ps | make pfd-strike |
| output phase moved by a 10 fC strike on a bias node (model from the added charge) | 2.8 ps | 3.6 ps | 1.4 ps | make pfd-strike |
| clk_out cycles to recover after a listed strike, largest ring-strike period change | 0, 0.73 % | 0, 1.13 % | 0, 0.39 % | strike |
| clk_out cycles to recover, clk_out and div_tap edges lost, after an outbuf strike | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | outbuf_strike |
| divider edges lost or added after the listed strikes (list of the tt sweep of commit 3739ad1, clean-clone run of commit 92409c4) | 0 | 0 | 0 | strike, limit 0 |
| cold lock, band search included (model with the logic) | 2.62 us | 2.62 us | 2.62 us | model |
| static phase error, worst of 10 seeds over the window | 83.8 ps | 60.4 ps | 85.2 ps | pfdcp |
| reset-loop on-time, UP / DN | 67.6 / 74.1 ps | 78.6 / 86.2 ps | 54.4 / 60.0 ps | pfdcp |
| largest control difference over the seeds | 11.0 mV | 8.9 mV | 13.0 mV | pfdcp |
| phase error in lock, last 20 cycles (behavioural ring, vwin clocked; clean-clone run of commit 71539e1) | 3.74 ps | 11.43 ps | 3.06 ps | loop, settling run |
| peak-to-peak phase error over those cycles, a comparator decision among them (as above) | 2.18 ps | 1.99 ps | 1.75 ps | loop, settling run |
| comparators' evaluation pulse | 0.42 ns | 0.77 ns | 0.23 ns | deck of vwin and bias |
| supply power in lock at 4.0 GHz | 1.78 mW | 1.27 mW | 2.75 mW | loop, transistor run |
| divider worst path with setup (180 ps allowed), clean-clone run of commit 92409c4 | 105.0 ps | 124.3 ps | 87.1 ps | divider |
| divider latency, div_tap to divp, clean-clone run of commit 92409c4 | 86.4 ps | 101.3 ps | 71.5 ps | divider |
| shortest clk_out pulse through a handover | 109.9 ps | 110.4 ps | 110.2 ps | bypass |
| window comparator offset, worst of 10 seeds (clean-clone run of commit 71539e1) | 13.04 mV | 11.99 mV | 13.87 mV | vwin |
| preset settling of the C1 nodes | 203 ns | 302 ns | 124 ns | model |

Every local net carries 0.15 fF of wire load. Nothing analog is drawn on ASAP7. The README gives
every row's figure and margin with doubled wire loads (0.30 fF), from `make wires2`, and the
figures where the corners' ranges cross, from `make crossings`. The strike figures come from the
runs that the README's Strikes section names, and `doc/strike_tt.png` shows clk_out's period
through the ring strike that moved it most at tt.
