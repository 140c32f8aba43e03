# Design failures

Each entry gives what failed, its cause and the fix. Runs named here are the benches under
`benches/` at the corner given.

## Split-output logic, PFD and divider

- **PFD reset loop too long.** The first PFD kept the pump on 120 ps (up_bp) and 100 ps (dn_n) at
  tt and 141 / 122 ps at ss with zero phase error, over the 120 ps budget. Cause: nine split gates
  around the loop (the clear went through an internal inverter, then two hinv of delay). Fix: the
  flip-flop's output gate takes the clear directly and the AND of two gates is the only delay:
  102 / 88 ps at ss.
- **PFD outputs too weak for two pumps.** An hinv of 2 fins on up_bp falls only to 0.15 to 0.2 V
  and slowly into both pumps' 40-fin switches and their dummy drivers; the pump delivered 3.7 fC
  against 4.4 fC for a 100 ps pulse (pump_tran.py, tt). Cause: the output stage was sized for one
  gate. Fix: four hinv in parallel on up_bp, and dn_n buffered by two stages ending in four hinv in
  parallel. DN now reaches the pumps one gate later than UP, and the loop settles with the divider
  about 12 ps late at tt (loop bench). The reset-loop on-time has not been measured again since
  the output stage was widened; the pfdcp bench will.
- **Divider too slow for a strike-shortened cycle (fixed).** The first divider miscounted one
  180 ps input cycle at ss with doubled wires (worst path 202 ps, without the flip-flop's setup).
  Cause: each split gate costs a direct stage plus a slow follower edge, and the first cut also had
  lvt devices, complement inverters, five PMOS in series in the bit-3 gate and a terminal count
  loading about 25 fins. Fix: a flip-flop with both output phases (`spice/hdffdual.sp`), so the
  counter needs no complement gates, the borrows into bits 2 and 3 and the terminal count
  registered a cycle early, slvt devices of 4 to 6 fins, a twin terminal-count flip-flop and
  stronger followers. The worst path with setup at ss with doubled wires fell from 187 ps (first
  cut of the new counter) through 177.7 ps to 160.8 ps (`make divider-wires2`), and with the
  flip-flop's one rule against strikes (commit a5300eb), whose followers are no longer the slow
  edge, to 133.6 ps.
- **First period after div_rst was 15 whatever N was (fixed).** The clear put the counter in a state
  that always counted down from 15. Fix: q0 and the terminal count are stored inverted, so the clear
  leaves the terminal state and the first period is N at every N.
- **Slow first cycle after release.** The first load cycle was 7 to 10 ps slower than later ones,
  because the clear settled slowly through its follower. A stronger clear driver took part of it;
  the divider bench's worst path includes the rest.
- **Divider bench counted a clock edge twice at ff.** The capturing flip-flop kicks the clock node
  back through mid-rail for a few ps. The bench takes one edge per cluster.
- **Detector flip-flops set again while the clock was high (fixed).** With mismatch, 5 of 10 seeds
  misfired at tt: seeds 1 and 9 gave 11 UP pulses a cycle 180 ps apart, and at ss without mismatch
  UP rose again 285 ps after its clear with the reference 12.6 ps ahead of the divider, carrying
  54 fC in the loop bench's transistor run. Cause: the reset, two gates from the AND, ended before
  the flip-flops' internal gates had settled, and their clear levels are slow and weak (the clear's
  p side falls only to 0.33 V at ff -40 C). Fix: the reset ends four hinv delays later, through a
  3-input NAND of its own in `spice/pfd.sp`. The on-time at ss moved from 76.7 / 84.6 ps to
  79.5 / 86.2 ps.
- **Divider operating point at ff -40 C.** The divider deck stopped with "Timestep too small" at
  the operating point, because the cross-coupled follower devices give the DC solution no clear
  start. Fix: the deck starts its transient from zero (uic) with div_rst held, and judges only the
  periods after the first one from reset release.

## Oscillator and output buffer

- **Floating band capacitor node.** A switch in series with a band capacitor, left open, failed the
  operating point (tt code 0; ss -40 C code 15 with a keeper). Cause: an isolated node, and the
  kit's models add no gmin. Fix: the switch on the ground side of the capacitor and a 1 MOhm bleed
  to vss.
- **Range lost to corner spread.** A lightly starved ring with an ideal fixed capacitor gave about
  2.5 times between ff -40 C and ss 125 C at one code, which binary bands could not span. Fix: a MOS
  gate load for the fixed part (it does not follow cspread), slvt starving devices and heavier
  starving. The oscillator gain is then about 28 % of f over the window, not the 12 % planned, so
  the filter was resized from the measured gain.
- **No temperature inversion at ss.** The ring is slowest at ss 125 C and fastest at ff -40 C, the
  reverse of the plan's assumption, so code 0 is sized for ss hot and code 15 for ff cold. The range
  rows run both temperature ends of every corner.
- **Time step collapse with logic in the deck.** Decks with the output buffer's mux logic, the
  split-output PFD or the divider fail with "Timestep too small" at steps of 6 ps or more (trap at
  any step above 2 ps); the node ngspice names is misleading. Tolerances, trtol, KLU, gmin and
  rshunt alone did not fix it. Fix: gear with a maximum step of 4 ps (6 ps in the settling run,
  which has no ring or mux logic); gear at 4 ps agrees with trap at 2 ps within 0.3 % on frequency.
- **Oscillator time step at -40 C.** At 4 ps about half the osc bench's points at tt -40 C and
  nearly all at ff -40 C collapse the time step ("trouble with node vctrl"). Split RC-fed
  controls, itl4, vntol and reltol did not help; the default abstol cured tt but not ff, and
  chgtol 1e-16 needed 2.2 times the points. The cause is not found. Each chain of the bench now
  starts at the step its corner needs (3.5 ps at tt -40 C, 3 ps at ff -40 C, 4 ps elsewhere), and
  the shared retry goes smaller from there.
- **The osc deck's own retry hid failures (fixed).** Its list of forgiven lines let "Error:
  measure" and missing vectors pass, a collapsed probe left a 0.3 ns default period, and at ss
  125 C a run that stopped 0.1 % short of its end was accepted. The bench now runs each point
  through the shared retry, and any other error fails it.
- **Parallel runs sharing a folder lost the model.** Each run rewrites `.spiceinit` in its folder,
  so a second worker in the same folder read "Unknown model type bsimcmg_va". Each chain now runs
  in a folder of its own.
- **Operating point at -40 C with the output buffer.** Stack nodes that the logic leaves floating
  fail the operating point because the models add no gmin. Fix: `rshunt=1e9` in every deck with
  logic.
- **Dropping vco_en while the ring clock is selected** cut one clk_out pulse short (38 ps, tt).
  The logic now raises bypass first, and a reset or disable in LOCKED, which drops vco_en at once,
  is made safe in the output buffer (next two entries).
- **Runt on clk_out with the select clear alone.** Clearing the ring select only while rc is low
  still gave a 72.5 ps pulse at tt with vco_en falling at 0.95 of the rc period: vco_en cuts ring
  stage 0 while a0 is still falling, so rc itself has a 77 ps pulse. Fix: a ring-enable latch that
  bypass reaches 60 to 90 ps before vco_en takes effect on the ring.
- **Setup race in the ring-enable latch.** With the latch on rc, pulses came out at 100.0 and
  100.7 ps because the latch closed while its input was mid-swing. Fix: the gate takes rc through
  two inverters, so the latch settles before the gate opens (108.8 ps at tt, bypass bench).

## Pump, bias, preset and window comparators

- **Pump switches too small.** A first cut with 6-fin UP and 4-fin DN switches dropped 0.27 V at
  100 uA and UP fell 41 % over 0.2 to 0.8 vdd: the switches were in saturation. Fix: a 40-fin slvt
  UP switch and a 16-fin DN switch.
- **Replica trim too weak.** With 2 kOhm and a 1.56 uA tail the steering node sat 43 to 133 mV from
  out. Fix: 20 kOhm with a one-unit tail; it now sits within 5 mV at tt.
- **Bias NMOS copy at the wrong drain voltage.** It saw 0.47 V against its diode's 0.25 V, so UP was
  about 8 % above DN. Fix: a diode-connected level shift so the copies see the diode's Vds.
- **Dummy switches driven at full swing.** up_bp from an hinv falls only to about 0.15 V, so
  full-swing dummy drivers switched late, the dummies stayed on through most of each pulse, and UP
  charge was 0.85 to 1.35 fC instead of 5. Fix: split-output dummy drivers whose resting level
  matches the switch gate, and 2-fin source units for a smaller pu node.
- **Pump too costly to simulate.** The first pump built every 6.25 uA unit from 8 devices (331
  devices a pump), which made the settling run take about 15 s a nanosecond. Fix: every leg is 8
  parallel devices sized by the leg's weight (155 devices a pump); each device still draws its own
  offset.
- **Window comparator never set hi at 0.65 vdd.** The input pair discharged in about 20 ps and the
  SR latch loaded the two latch nodes unequally. Fix: a 1-fin tail and equal inverter loads on both
  latch nodes before a NOR latch.
- **Gated reference ladder.** Header and footer switches added about 500 Ohm and moved the levels to
  0.46 / 0.55 / 0.64 vdd. Fix: the ladder is not gated (it draws 350 uA at tt).
- **Preset too slow.** 16-fin gates settled the C1 nodes in 335 ns at ss. Fix: 32 fins (252 ns,
  leakage at most 0.11 nA at 125 C).
- **Comparator offsets over the window budget.** Single 4-fin input pairs gave about 21 mV sigma a
  comparator. With input pairs of 8 units the vwin bench still read 33.1 mV at tt (seed 7, whose
  control-side units averaged a 4-sigma draw), and kickback onto the 455 Ohm ladder moved every
  comparator by about -8 mV. Fix: 16 input units a side (about 5.3 mV sigma), latch pairs of 8
  units and 1 pF on each reference level: 13.1 mV at tt and 11.9 mV at ss.
- **Window comparators at ff -40 C.** The vwin bench's decks failed the operating point (source
  stepping fails) or collapsed the time step at -40 C for 6 of 10 seeds, while the same decks ran
  at ff 25 C. The bench now powers up from zero with the references at the ladder's ratios. In
  the macro, the new comparators with vwin_clk low also stopped the operating point from
  converging at ff -40 C; the loop bench holds vwin_clk high.
- **Window bench time step at ff -40 C (fixed).** Seed 8 still stopped at 4.6175 ns at 2, 1.5 and
  1 ps ("Timestep too small" naming xb.enb). One point earlier the accepted solution had put the
  bench's own inverter load on hi at 11 V: that node carried only 25 to 45 aF, mostly overlap to
  hi, and with chgtol at 1 fC the truncation check let errors of a few aC through, hundreds of mV
  on such a node. Fix: {cwire} on the bench's own nets and chgtol 1e-18; the step is then set by
  the truncation check up to 20 ps.
- **Window references off their levels at each decision (fixed).** With a 600 ps clock the
  precharge kick of the cycle before (455 Ohm on 1 pF) had not decayed at the next edge, so vhi
  and vlo sat 0.5 to 1.2 mV above the levels read before the first edge, and every offset read
  about 1 mV low. Fix: each decision is judged on the control less the reference, both read 10 ps
  before its clock edge, and a cycle goes unjudged before each reference. The worst offsets moved
  from 11.9 to 12.7 mV (tt), 11.9 to 12.9 mV (ss) and 13.1 to 14.0 mV (ff).
- **Window bench with doubled wire loads at ss.** With 0.30 fF on every net the vwin bench at ss
  failed its port check: in seeds 8 and 9 the hi or lo output disagreed once with the comparator
  that it follows. Cause: the bench read hi and lo 10 ps before the clock fell, while a decision
  within about 0.6 mV of its trip was still passing through them (seed 8, comparator la: qla
  crossed half supply 269 ps after the edge and lo 299 ps, read at 290 ps). Fix: each decision is
  judged, and hi and lo read, 20 ps before the next edge, as the logic samples them 4 ns later;
  the state before the clock falls only steers the bisection. ss with doubled wires gives 12.83 mV.
- **Static phase at the cold crossings (fixed).** At ss transistors, 0.665 V and -40 C the static
  phase bench read 142.86 ps (seed 9 at vhi), and at ff transistors, -40 C, R and C at 1.2 it read
  151.80 ps (seed 10 at vlo), against 100 ps (`make crossings`, commit cfc1030; 141.93 and 152.53 ps
  with the bench of commit 31fe867). At ss cold pump A's steering node sat at 0.043 V with the
  output at 0.332 V: DN's idle current exceeded UP's by more than the trim removes, since its tail
  was one 2-fin device carrying 0.22 uA there, and DN's drain swung about 0.3 V onto the output at
  every pulse, about 5 fC a cycle. At ff with R at 1.2 every pump current falls by 1.2, both pumps
  lost their trim and the controls differed by 21.3 mV. Fix (commit 8d89423): a 60 kOhm trim
  resistor and a tail of four 2-fin units, about 25 mV of reach on the DN gate at ss cold, at
  2.3 uA a pump and a trim pole at 150 ns instead of 50. The bench reads 97.18 ps at ss cold,
  42.79 ps at ff with R and C at 1.2, and 47.39 / 56.81 / 41.58 ps at tt / ss / ff
  (`doc/crossings.md`). The worst seed at ss cold now holds its steering node at the trim
  amplifier's own offset, 47 mV above the output.
- **Static phase bench: an end's operating point on the mended trim (fixed).** The first run of the
  mended pump at ff, -40 C, R and C at 1.2 stopped on the operating point of seed 8 at vhi: gmin and
  source stepping both failed, with the trim amplifier's tail 45 mV below vdd. Fix: each end's
  search starts from the node voltages of its seed's mid run, less the controls and C1 nodes, and
  converges in 2 s; the tt and ff ends read the same zeros within 0.15 ps.
- **Divider bench at ff, 0.665 V and 125 C.** The bench stopped with 5 releases and 5
  resets for 4 values of N: the deck starts from zero and div_rst's first point, 0.334 V against a
  0.3325 V threshold, crosses half supply twice in the first 4 ps. With div_rst's edges counted
  after 50 ps the divider counts every cycle (worst path 100.4 ps). Fix: the bench counts div_rst's
  edges only after 0.2 ns, before its first driven edge at 0.725 ns; the divider then meets its row
  there with the mended flip-flop (0 miscounts, worst path 103.4 ps), and tt is unchanged (115.9 ps).
- **Divider at ss cold with doubled wires.** It counts every cycle, but its worst path with setup is
  180.0 ps, no margin against the 180 ps short cycle (160.8 ps at the ss corner).
- **Static phase bench: the enable edge collapsed the step at ff.** The bench driver's own edge on
  pfd_en collapsed the step at 6 and 4 ps. Fix: pfd_en through 1 kOhm like the other control bits.
- **Static phase bench: DN set after the operating point.** With the detector enabled through the
  operating point, a flip-flop could settle at its balance point and set DN 0.2 ns into the run
  (tt seed 9 read 105.4 ps against 85 ps). The detector now stays cleared through the operating
  point, and a run fails if a pump conducts before the first edge.
- **Static phase bench: zero read across a bend.** A straight line through a pair of runs up to
  30 ps apart crossed the kink of the charge curve near zero offset, so a seed read -7.5 ps where
  the curve gives -0.7 ps and the tt nominal 19.2 ps against 16.8 ps. The search now splits a pair
  where the neighbouring slopes differ by more than 1.5 times.
- **Static phase error at ss with the first pump table.** The pfdcp bench read 187.6 ps at ss
  (seed 10 at vlo, pump code 2) against 100 ps, with 79.6 ps at tt (code 3) and 79.9 ps at ff
  (code 5). Causes, measured: while only DN conducts, the UP current still flows through its dummy
  switch into the steering node, which nothing else drives, and is dumped into the output when UP
  turns on, so the charge barely changes with offset when DN leads (about 4.5 uA a pump below zero
  offset at tt against 25 uA; 0.011 fC/ps for both pumps at ss seed 10 against about 0.04); pump
  charge offsets under mismatch (-0.44 and +2.24 fC for the two pumps of seed 10 at ss); and UP/DN
  width asymmetry of -31 to +55 ps over the seeds at tt. The present table gives the ss band code
  5, and the bench reads 99.2 ps at tt (code 4), 77.7 ps at ss (code 5) and 67.3 ps at ff (code 3).
  tt is within 0.8 ps of the limit. The steering node is mended below.
- **Steering node undriven (fixed in part).** While only DN conducted, UP's current had no sink on
  the steering node x, which rose from 0.34 to 0.77 V at ff, and pu dumped its charge into the
  output when UP turned on. On the detector deck the slope of net charge against offset was 0.17
  to 2.54 of the pumps' DC current over -90 to +110 ps, and each cycle carried 0.16 to 1.6 fC from
  the one before. Cause: x had a few fF, and slow followers set the dummy gate levels, so the
  dummies stayed half off for nanoseconds after each pulse. Fix: 2 pF on x and dummy gate levels
  held by small diodes. The slope is now 1.02 to 1.43 of DC and a cycle repeats within 0.03 fC
  (`benches/detector_curve.py` at the three corners). The nominal static phase error at tt fell
  from 19.2 to 9.0 ps, and the net current over 10 mismatch seeds at tt code 4 from 1.30 to
  0.65 uA rms.
- **Follower on the steering node rejected.** A unity-gain follower holding x at the output, with
  a replica branch for the trim, left 7.4 uA rms of net current over 10 seeds at tt code 4 (13.1 uA
  worst), because the replica cannot see the legs' own mismatch, and added about 66 uA a pump. The
  trim stays on x.
- **Detector gain above 1.25 near zero offset (open).** Within about 20 ps of zero offset the
  slope is 1.32 to 1.43 of the DC current. The PFD's own width gain there is 1.12 to 1.17, and pu
  and pd follow the slowly settling low of up_bp and high of dn_n for the rest.
- **Tilt of the net charge across the window.** With the held dummy levels the pump_tran net at
  code 7 spreads over 10.7 ps from 0.35 to 0.65 vdd at tt, against 3.6 ps before, because the held
  levels match the switch gates' levels only near the middle of the window.
- **Pump top-end compliance at ss (open).** UP current falls 14 to 17 % at 0.8 vdd at ss against the
  10 % aim (pump_dc.py); tt and ff are 9 to 11 %. The control window ends at 0.65 vdd.
- **Window comparators' kick moved the loop's phase in lock (fixed).** With vwin_clk driven as the
  logic drives it (high for one reference cycle in 16), the loop bench's settling run read
  lock_wander 13.29 ps at tt against 10 ps, with jumps of 11 to 12 ps at the reference edge after
  each vwin_clk rise. Before, the bench held vwin_clk high and left vwin out of the settling run, so
  no comparator ever evaluated in it. Cause: as the clocked tails switch, the 16-unit input pairs
  pull charge from the controls. At tt vctrl_a stepped by -2.9 mV and vctrl_b by -1.9 mV (three and
  two comparators) and stayed there, decaying into C1, until precharge 4 ns later, and the rings ran
  slow for that time (open loop, about 10.5 ps at tt, 8.3 ps at ss and 11.3 ps at ff, on a deck of
  vwin, bias, both filters and 40 fF of gate load). Fix: the comparators evaluate for a pulse after
  each clk rise (0.23 / 0.42 / 0.77 ns at ff / tt / ss, a three-high PMOS stack into 12 fF), and the
  SR latches hold the decision for the rest of the cycle. The kick is undone after the pulse, and
  the same deck reads 0.8 / 1.2 / 1.8 ps. The pulse is longer than the vwin bench's 300 ps high
  phase except at ff, where a decision 1 mV from the nominal trip took 74 ps on a deck of vwin and
  bias. The pulse generator follows the comparators in the netlist, so each mismatch seed draws the
  comparators' offsets as before, and the vwin bench reads the same per-seed offsets at tt (13.04 mV
  worst). With the generator ahead of the comparators every later device drew another offset, and
  the same 10 seeds read 15.40 mV at tt and 15.61 mV at ss against 15 mV, so vwin_offset holds with
  little margin over a fresh draw (the input pairs alone give about 5.3 mV sigma).
- **Operating point and step with the comparators precharged.** With the pulse, vwin rests
  precharged while vwin_clk is held, and the loop bench's operating point of the whole macro at ff
  -40 C (band 7, code 3) failed in gmin and source stepping, as it had with vwin_clk low. Neither
  .nodeset lines on the SR latches nor .nodeset lines of a whole precharged state helped. The
  settling run's operating point failed in the same way at ff with the controls at 0.327 V and band
  2. Both now find their operating point with vwin's pulse node held low, so that the comparators
  are deciding, as the old clock buffer left them with vwin_clk high. The macro's rest point then
  runs with the ring off past the pulse, and every later macro run holds vwin's nodes at that state
  (.ic) for its operating point. Started deciding instead, the transistor run carried the pulse's
  returned charge in its first cycle (3.1 fC at ss) and transistor_drift read 1.68 ps at ss against
  0.34 ps. With every node of the macro held at the rest state, whose C1 nodes sit at 0.5 vdd, the
  pumps' slow nodes started away from the run's own controls, and model_error_pct read 26.44 % at tt
  and 22.32 % at ff (clean-clone run of commit e36127f). In the settling run the step collapsed 29
  ps in at ff, and at 6 and 4 ps as the comparators decided at tt, with the default chgtol of 10 fC.
  At 10 aC each of these ran through (0.1 fC still collapsed at ff, and 1 aC took a third more CPU).
- **Model agreement at ff: the ring runs faster in the transistor run (fixed in the bench; cause
  open).** In the clean-clone run of commit 8d9db49 model_agreement read 20.74 % at ff against
  20 % (14.45 % at tt, 9.61 % at ss). The transistor run's step decayed from 22.5 to 0.2 ps over
  five cycles and the model's from 22.4 to 6.4 ps. The same bench on commit 3818900, rerun at ff
  (`signoff sim ... loop --corner ff_0v735_m40C`), read 19.27 %, so the row was already close to its
  limit there. Two causes were examined on these runs:
  1. The settling run's detector slope read 88.75 uA against 92.83 uA on commit 3818900. Settling
     runs at ff on one change at a time give 88.48 uA with vwin_clk held high, 89.06 uA with it held
     high at the default chgtol, 87.66 uA without vwin at chgtol 10 aC and 92.18 uA without vwin at
     the default chgtol. So the tighter chgtol moves the slope, and the comparators' decisions do not.
     With the slope scaled back to 92.83 uA, the step comparison still read 19.21 %.
  2. At ff the ring in the transistor run runs 0.06 % faster at the same mean control than in the
     free runs with the pumps off: +5.6 to +7.1 parts in 10^4 in every divider period after the
     first, on commit 8d9db49 and on commit 3818900 alike, and every one of the 16 ring periods in a
     reference cycle is about 0.15 ps short, not only those next to the pump pulses. The model,
     started from the step's state with the free run's frequency, drifted 2.4 ps a cycle from the
     run. Moving the
     model's ring by 4 or 6 parts in 10^4 brought the step comparison to 4.57 or 4.21 % (3.47 or
     5.64 % on the run of commit 3818900).

  Fix (commit 71539e1): the model beside the step takes the ring's frequency over the transistor
  run's lock cycles ahead of the step (divider edges 1 to 4, moved to v0 along the fit's gain, as the
  free run's frequency is). On the two ff runs' own data this gives 5.68 % (7.89 % on commit
  3818900's). The clean-clone run of commit 71539e1 reads model_agreement 11.07 / 9.61 / 5.68 % at
  tt / ss / ff (step 11.07 / 7.85 / 5.68 %), with the ring in the transistor run -0.009 / -0.004 /
  +0.064 % off the free run's frequency, so the speed-up is seen at ff alone. The settling
  comparison keeps the free run's frequency, which its behavioural ring runs at. The cause of the
  speed-up is not found: the supply is ideal, the ring's only analog inputs are the controls, and
  the free runs differ from the transistor run in pfd_en and the pumps' and detector's activity.
- **vwin bench ran past a stop (fixed).** The bench steps its bisection with `stop when time =` and
  `resume`. In a run of seed 8 at ss one such stop did not fire, the run went on to its end, and
  every later decision read the same last point ("every sample lies on one side of the trip"). Each
  stop is now `stop when time ge`, deleted once it has fired, and lands on its breakpoint.

## Loop and pump-current table

- **Pump-current table from the wrong gain.** The first ICPTAB kept Icp Kvco of each band at its tt
  value at N = 16. A band serves N = f / 250 MHz and its Kvco grows with f, so that table drove the
  slow bands too hard, and at ff, where 4.0 GHz is band 7, it gave 1.5 times the tt current. The
  model bench then read 19.3 to 38.3 MHz at ff (limit 20 MHz), no lock at N = 10 at ff, and
  4.27 MHz at ss N = 15, where the coarse ss bands put the lock high in the window and Kvco is half
  its value at the low end. Fix: each band's code now keeps the model's bandwidth nearest 10 MHz at
  the N that the band serves at tt, ss and ff (`rtl/wtr_icptab.svh`).
- **Landing margin at ss.** The model bench read -9.5 mV at ss: the least overlap of codes 0 and 1
  at 125 C is 30.3 % of the window (the osc bench gave 34.4 %), less two comparators at the 25 mV
  first budgeted and the 20 mV twin bound. Fix: the comparators were measured at 13.1 mV at most,
  and the window row now holds them to 15 mV, which the landing margin subtracts.
- **Bandwidth over the window.** The bandwidth rows were judged only where a cold lock lands, but
  drift leaves the loop anywhere in the window (DR-33). On the model bench's parameter files of
  commit 31fe867 at the three corners, the linear analysis over every band pair that holds lock
  inside the window, at its controls from vlo to vhi and -40 to 125 C, gave 3.54 to 18.13 MHz at
  tt and 4.00 to 21.98 MHz at ss with the table as it stood. The ring's gain falls about three
  times from about 0.3 V to vhi, and at one control it falls again by up to 1.7 times from -40 to
  125 C. Three attempts were worked out on those files with `benches/icptab_fit.py`: the best
  single column (4.25 to 21.00 MHz), two columns split at the preset level, 0.5 vdd (4.33 to
  21.12 MHz), and two columns split at 0.545 vdd, where the gain curve bends (5.02 to 19.31 MHz,
  phase margin 54.3 deg or more). Fix (commit d7dfc85 and the ones after it): a fifth comparator
  in vwin compares vctrl_a with 0.545 vdd, and ICPTAB_UPPER serves the upper column. The split
  leaves 0.4 % of margin at the lowest point, so a mid comparator offset above the 15 mV assumed,
  or a new measurement, can take it away. Three columns (two comparators at 0.52 and 0.58 vdd) would
  leave 7.8 % of margin (5.39 to 18.47 MHz).
- **Mid comparator's level from a divider in vwin.** The first mid level was a 200 kOhm divider
  between vhi_ref and vlo_ref inside vwin, with 1 pF as on the other references. Its 45 ns time
  constant left the vwin bench reading the mid comparator 110 to 122 mV off at tt (commit
  2210160): the level had not settled from power-up, and each decision's kick stayed on it. Fix
  (commit bf7e2fd): a fourth tap of the bias ladder (210 and 90 Ohm in place of 300), as stiff as
  the window's own levels; the mid comparator then reads -5.8 to +4.2 mV over the ten seeds.
- **Slips in the temperature ramp at ss.** With the fitted table's code 3 in the lower column of
  bands 0 and 1, the model bench at ss (commit 28753bf) counted 3 slips in the ramp from -40 to
  125 C at N = 16 (1 in the model, 2 in the logic), where the loop steps from band 1 to band 0 and
  must pull its control from the top of the window to the bottom. The old table gave those bands
  code 5. Fix: bands 0 and 1 hold codes 5 and 4 in the lower column, which keep them within 12.06
  to 18.88 and 8.23 to 18.75 MHz over the window; the four ramps at ss, and N = 16 at tt and ff,
  then count 0 slips (`tb/cosim.py` ramp on the parameter files of that run).

## Loop benches

- **Settling run collapsed at a large quiet step.** A plain 50 ps maximum step, with or without
  trtol=1, collapsed the settling run's time step about 1 ns in, and so did windows of -100 to
  +300 ps around the reference edges with 100 ps between them. Breakpoints every 15 ps in the edge
  windows ran, but moved the lock offset by 0.92 ps and the lock error by 0.94 ps against the 6 ps
  run, beyond the 0.5 and 0.2 ps allowed. Fix (commit 3b82502): a step bound of 6 ps from 200 ps
  before to 400 ps after each reference edge and 50 ps between, set by a Verilog-A module that
  only calls $bound_step on a control node and carries no current (wtr/stepbound.va); a run that
  still collapses at every step reruns at one step throughout (commit 28b800f).
- **Stepped oscillator codes at ss.** The first osc bench that steps the 16 codes of a share in one
  transient bounded each code's period by a fixed growth of 0.13 a code, and at ss -40 C 9 of 16
  codes at 0.35 vdd fell back to runs of their own, because ss spreads its bands further. Fix
  (commit 731ea6a): the first and last codes are probed and each code is bounded on the line
  between them; ss then runs with no fall-back.

- **Operating point with the pumps disabled.** The settling deck did not converge with pfd_en low
  (PFD held in reset and pumps off). Cause not isolated; every block alone converges. The loop
  benches start with the detector and pumps on, which a run started in lock needs anyway.
- **Behavioural phase integrator at the operating point.** The first integrator (1 F, current in
  Hz) carried an enormous current at the operating point before the controls took their initial
  values. Fix: scale it to 1 pF and switch it on after time zero.
- **Settling run too short at ss.** With 45 reference cycles the ss settling run still moved by
  12.6 ps peak to peak over its last 20 cycles (limit 10 ps): at ss the pump current and the
  oscillator gain are lower, and the error first grew from 100 to 196 ps before it fell. Fix: 70
  cycles.
- **Time step collapse at the divider edge of the settling run.** A bench inverter pair between the
  behavioural divider and the split pair gave an edge of a few ps, and the step collapsed at each
  divider edge. Fix: the behavioural edge reaches the split inverter through 2 kOhm.
- **Transistor run not started in lock.** Its phase error grew 1.8 ps a cycle at tt and 8.8 ps at
  ss and reached 105.9 ps at ss. Cause: the ring's frequency depends on the maximum time step (in
  the macro at tt 3.9942 GHz at 4 ps and 4.0008 GHz at 2.5 ps, at one control), and the settling
  run's behavioural ring was fitted on the osc deck at 4 ps. Fix: the behavioural ring is fitted to
  the whole macro running free at 2.5 ps, and the transistor run starts from the settling run's C1
  voltages at 2.5 ps. The transistor run now costs about 1150 s against 808 s.
- **Settling run started with DN on.** The behavioural divider had an edge exactly at time zero, so
  the operating point left the detector's DN flip-flop set and the control fell to 0.19 V. Fix: the
  phase origin is at time zero, where the divider rests at a rail.
- **The ring slows after vco_en.** Its period moves from 249.3 to 250.0 ps over about 15 ns at tt,
  and the divider's first edge after div_rst comes a few ps late, so the first transistor cycles
  wander by 3 to 7 ps. The fit averages it. Running ring and divider for several reference periods
  before the first reference edge is the next step; it is not made yet.
- **Model against transistors at ff.** The row model_agreement (at most 20 %) was missed at ff
  three times, each recorded here.
  1. With the first pump-current table the model overshot the settling run at ff
     (model_error_pct 29.45 %); with the present table it read 30.03 % at ff, 15.08 % at tt and
     11.26 % at ss.
  2. A single measured detector gain, scaling both pumps' currents in the model, was tried on the
     same ff settling run: 30.0 % at a gain of 1.0, 36.5 % at 0.9, 44.2 % at 0.8 and 53.0 % at 0.7
     (at tt 9.0 % at 0.9). No single gain fits, because the detector's slope was about 1.5 of the
     DC current within 20 ps of lock and 0.2 to 0.6 of it beyond, so the transistor loop
     undershot to -19 ps and crept back for tens of cycles.
  3. The cause was the pump's undriven steering node (above). With x held, the ff settling run of
     the first mended pump gave 11.83 %.
- **Loop bench over its time budget (open).** The bench takes 29 to 35 minutes a corner against 30
  CPU minutes, nearly all of it in three macro transients at a 2.5 ps step (about 58 ms a time
  point for 896 devices). KLU made a free run 8 % faster, and the settling run collapses its step
  at 10 ps, so neither was taken. The two free runs now run side by side, and so do the control
  search's first two runs. The settling and transistor runs cannot overlap, since the transistor
  run starts from the settling run's state. Running band codes ahead cost more CPU than it saved.
  A 5 ps first step for the static phase bench at ff was tried and not taken: 9 of 42 runs still
  collapsed at 5 ps, its CPU rose 26 % and its figures moved by up to 0.55 ps.
- **Transistor run drifting at the start.** With the first pump the ff transistor run's error went
  2.3, 2.8, 6.3, 8.4, 9.6 ps over its first cycles (2.03 ps a cycle against 2 ps), with -3.0 fC of
  net charge in its first cycle. About -2 fC of it is the controls' share of the ring's start: at
  vco_en both controls drop by 1 mV within 0.5 ns and recover through R1. The first cycle of a
  pump whose dummies start half off added the rest, and the settling run at ff was still creeping
  toward its balance point (1.1, 3.0, 4.3 ps at cycles 40, 50 and 60), so its lock offset sat
  below the transistor loop's.
## Logic

- **Icarus cannot read ICPTAB.** It rejects array parameters, packed and unpacked. The logic bench
  writes the same table as a variable into its build folder from `wtr/icptab.py`; Yosys and the
  flow read `rtl/wtr_icptab.svh`, and a synthesis test checks the table read back over APB
  against the parsed file.
- **Yosys merged the triplicated copies.** The three flip-flops share an input, and a keep attribute
  on the wires did not stop the merge. Fix: `(* keep *)` on each copy's always_ff and
  `(* keep_hierarchy *)` on the voter, read with `--keep-hierarchy`. `tests/test_rtl.py` catches
  either slip.
- **Logic loop through loss of lock.** Driving the lock detector from the sequencer's next state
  closed a combinational loop, which the synthesis test's `check -assert` found. Lock now falls one
  cycle after the state leaves LOCKED on a disable.
- **Reachable target failed at ff -40 C.** The search failed an end code when its count at the
  preset was more than 8 of 64 off, half a band's span taken from the tt bands alone. At ff -40 C,
  N = 10 needs code 15, which counts 73.7 at the preset, yet locks at 0.292 V inside the window, so
  cold lock and the temperature ramp failed there. From the model bench's tables an end code
  reaches up to 12 counts from the preset toward vlo and up to 9 toward vhi. Fix: the search fails
  at once only beyond 13 counts above (code 15) or 10 below (code 0); a target between these and
  the window's reach ends in CAL_FAIL through the acquisition time-outs.
- **band_b followed too early.** The first drift tracker counted window ends, so band_b could follow
  after one window and one cycle. It now counts 64 cycles in lock.
- **Drift cases without a step.** Over -40 to 125 C the measured tt ring keeps the 4.0 GHz control
  inside the window, so the drift cases stepped no band once the typical file came from the model
  bench. They now take a ring whose temperature drift is twice the measured one, named in each
  case's title.
- **Frequency errors below 1/32 kept lock.** A held count error of one was only counted as a slip
  and the window restarted, so div_clk 0.5 % fast stayed LOCKED with eleven slips in 9 us. Fix
  (commit dfdc035): a second slip of the same sign within 16 windows loses lock and counts as a
  failed attempt, so the next step is a new search, or CAL_FAIL after the second attempt; an
  attempt counts as good once lock has held 32 windows. The first build read the slip's sign after
  the count had been cleared; it now reads it from the running sum. In band-hold at code 0 with a
  target just beyond its reach (oscillator table x0.6598 at N = 16) the loop still enters LOCKED
  twice, at most 2.56 us each, before CAL_FAIL: lock needs four clean windows, which a 0.4 %
  error leaves, and band-hold has no search to rule the code out first. In normal mode the same
  target ends in CAL_FAIL without LOCKED.
- **One reset transient cleared every copy.** The voted reset net fed all three copies. Fix (commit
  dfdc035): rst_n passes three synchronisers, one a copy, each kept through synthesis; the
  synthesis test now expects exactly three two-stage synchronisers beside the triplicated
  registers.
- **Band-hold and BAND writes moved the ring in lock.** Entering band-hold in lock loaded the
  host's BAND at once, and a BAND write in LOCKED returned to LOCKED on the old lock flag with the
  ring on new codes. Fix (commit dfdc035): band-hold entered with the loop closed copies the present
  codes into BAND, and a BAND write with the loop closed raises bypass, clears lock and the running
  count, and goes through CLOSE with the PFD off, the codes changing after the handover. The first
  cases timed clk_out from before the write and caught the ring's last cycles; they now start at
  the write's clock edge.
- **The reset test could not see 40 of the 69 bits it counted.** With psel low prdata read zero,
  and the concatenation was zero-padded. Fix (commit dfdc035): the test reads every register over APB after
  release and sizes each count by $bits; a copy of the RTL with the slip count left unreset reads
  8 unknowns (`tests/test_reset_test.py`). The planted running-count fault was rebuilt around the
  lock detector's new ports (commit bad051b) and is still caught.

## Model and its bench

- **Slips missed or miscounted.** The first slip counter looked for two edges of one input between
  two of the other, which missed an extra divider edge beside a locked edge, and dropped lock on any
  large phase error, so a slip in a band-step transient did not count. The counter now counts moves
  of the edge balance read at mid-cycle, and lock holds until the detector is disabled or a slip is
  counted.
- **Spurious error at every CLOSE.** The modelled detector caught the reference edge at which it was
  enabled. The logic changes its outputs after its clock edge, so that edge is now missed.
- **Floating band capacitors.** When a band switch opens, its capacitor floats on its 1 MOhm bleed
  and the ring runs up to 1.3 % fast for about 2 ns (code 0 at tt, 5.13 then 5.06 GHz). The table
  sweeps wait 1.6 ns at the start and 0.8 ns after an opening switch. The osc bench's 4 ns points
  may read slightly high for the same reason; this was not checked.
- **Frequency read from a moving control** depends on the sweep's direction. Each sweep is aligned
  to the static preset-level point of its own code.
- **A pump cycle's net charge carries up to 0.3 fC from the cycle before** (about 7 ps of offset at
  tt), so each detector run repeats its offset for a warm-up cycle, and the pfdcp bench holds one
  offset a run.
- **Seeds ignored under signoff.** signoff's header carries its own `.option seed`, which ngspice
  keeps over a later one, so every mismatch seed drew the same offsets. The vwin and pfdcp decks
  remove the header's seed option.
- **ISF read from a drifting period.** A fit of the period with a step per kick read a false ISF dc
  (-0.60 at 2 % of qmax), because the open band capacitors settle for tens of ns. The noise bench
  now differences each kicked run against a run with the same breakpoints and no charge, reads the
  merged clock (a0 + b0) / 2, which settles within a cycle, and groups edges by the kicked run's own
  edges.

- **Model bench crashed in its strike step.** In the clean-clone run of commit a30506a the model
  bench printed every figure and then stopped with "TypeError: object of type 'Run' has no len()",
  so no model row got a figure. Cause: the strike planner had come to return run objects, a log
  line still took their length, and no test ran that path. Fix: the line mended (commit 57988f4),
  and the strike bench's runner, conversion and figures split into small functions with tests
  (tests/test_pfd_strike_bench.py); a failed strike run or conversion ends the bench non-zero and
  prints no strike figure.

## Sign check of the transistor run

- **Corrections read as wrong near lock.** With the run started in lock, the sign was judged about
  the settling run's lock offset with a 1 ps deadband, and the CI run counted 2 wrong cycles at ss
  and 1 at ff. In those cycles the error was within 7 ps of that offset, and the charge rose with
  the error about the transistor loop's own balance point (ss: +0.1 fC at 17.6 ps to +0.7 fC at
  31.2 ps, against a settling-run offset of 24.3 ps). The two runs' balance points differ by up to
  8 ps, so such cycles have no definite expected sign. Fix: a cycle is judged only when its error is
  more than half the applied 30 ps step from the lock offset, which leaves the five cycles after
  the step at every corner (each with the right sign in that run) and would catch any cycle before
  it that strays as far.


## Strikes

- **Divider flip-flops miscount after a single strike (open).** The strike bench at tt with the
  twenty listed divider nodes (commit 8fa98c5) lost or added 20 edges: a falling strike on
  xdiv.xf0.kn, the n-node of bit 0's clear pair, gave periods of 17 and 5 ring edges at both divp
  and div_clk, and a rising strike on xdiv.xfu.o4p, a steering node of the terminal-count twin, a
  period of 8. At ss, with an earlier list, a rising strike on xdiv.q0p 11 ps after a clock edge left
  bit 0's output latch mid-rail (b0p 0.49 V, b0n 0.31 V at the next edge), and xdiv.xz2.o1n falling
  gave a period of 20. The divider sweep at tt adds the steering nodes o3p and o2p of bits 0 and 1
  and of the borrow flop z2, and z2's clear node kn. Cause: a split-output node's weak level is held
  only by a follower (an NMOS pulling an n-node up, a PMOS pulling a p-node down), so a strike toward
  that side holds one half of a pair off for hundreds of picoseconds; when that spans a clock edge,
  the flip-flop takes a wrong state or settles mid-rail. A strike on kn held it below half supply for
  248 ps across a clock edge with only a 2-fin NMOS follower restoring it, and one on o3p held it
  near 0.55 V through the clock's high phase with a 3-fin PMOS follower. Fix (spice/hdffdual.sp,
  commit 48d4923): kn also gets a 6-fin PMOS gated by the clear's p phase (129 uA at ss, three strike
  peaks; kn is static while the divider counts), and the steering gates' p-node followers grow from
  3 to 8 fins, as much as the 180 ps path allows. The kn, o2p and o3p strikes then lose no edge,
  alone or in the strike bench at tt; the divider's worst path at ss with doubled wires goes from
  160.8 to 167.5 ps and its power rises by 20 uW. Still open: a falling strike on xdiv.s3, the
  static decode of N for bit 3 (1-fin devices, a series 1-fin PMOS pull-up), holds it low across
  the load edge and bit 3 loads wrong by 8, a 24-edge period.
- **Static decodes of N held by 1-fin devices (fixed).** s2, s3 and n0b were single nodes held by
  10 to 25 uA and each drove both halves of a split gate, so one strike reached both. Fix (commit
  14feedb): n0b, n1, n2, n3, s2 and s3 are split pairs, the p copy driving only PMOS gates and held
  low by a 21-fin PMOS follower (131 uA at ss), the n copy driving only NMOS gates and held high by
  a 16-fin NMOS follower (127 uA), with pull networks sized to overcome the followers as the pair
  switches. Every decode copy struck at tt then loses no edge (100 strikes, outside the run).
- **Divider flip-flop set through o1p (fixed at tt and ff).** With the decodes mended, the strike
  bench at tt lost 8 edges: a rising strike on xdiv.xz3.o1p at 0.47 of the reference cycle lifted
  o1p against its 3-fin follower, o1n's follower then raised o1n, and the flip-flop was set while
  its clock was high. Fix (commit 0abe9fe): the o1p follower grows to 8 fins, as on the steering
  nodes. The bench then loses no edge at tt and ff.
- **Divider miscounts at ss through qbp (fixed).** On commit 0abe9fe the strike bench at ss lost 20
  edges (40 in the clean-clone run of commit a30506a). A rising strike on xdiv.b3p 14.5 ps after
  the divp edge lifted b3p, which had just fallen, from 0.12 to 0.59 V in 75 ps: it was held by a
  6-fin device (about 35 uA, under one 42 uA strike peak). The output gate's follower then raised
  b3n, and once the clock fell the latch's hold pair on o2n and b3n cleared q3, giving periods of 1
  then 15. Fix (commit 6fc3ad6): qbp held low by a 22-fin follower (128 uA at ss, three strike
  peaks), with the three pull-ups grown from 5 to 8 fins to overcome it. The divider's worst path
  fell by 6 to 9 ps and its latency rose by 1.2 to 1.6 ps.
- **Bit 2 loaded wrongly through a floating x5 (fixed).** With b3p mended, one period of 12 was
  left at ss. At N = 16 bit 2 of N is 0, so the series node x5 of the next-state gate xdiv.xg2
  floats and leaks down to about 0.03 V; a falling strike on x5 at 0.87 of the cycle pulled e2n to
  0.10 V when tc rose, and bit 2 loaded a 1. The bench charged that period to the nearest strike,
  divp rising, which cannot move div_clk. Fix (commit 6da6e5d): a 21-fin NMOS from the decode's
  complement holds x5 high while the bit of N is 0 (127 uA at ss); the same strike then takes x5
  only to 0.40 V.
- **Bit 3 not set through o1n (fixed by the one rule, commit a5300eb, below).** With no miscount
  earlier in the run, later strikes landed at their planned instants, and a falling strike on
  xdiv.xf3.o1n 89 ps before bit 3's borrow edge gave a period of 24 (8 edges at ss on the divider
  strikes alone, commit 6da6e5d). Probable cause, from the sizes and not yet confirmed by a probe
  run: o1n is held high by a 3-fin device (about 24 uA), and when it falls the 8-fin follower
  added on o1p overpowers o1p's 4-fin pull-up, so the master reads 0. A 21-fin holder on o1n with
  its series pair at 10 fins (tried on commit a0aecb0 and not applied) kept divider_count at ss
  (132.3 ps) but lost 27 edges at ss on the divider strikes alone: the holder is an NMOS that
  follows o1p, so a rising strike on o1p now raises o1n at once and sets the flip-flop
  (xdiv.xz3.o1p 10 edges, xdiv.xf3.o1p 8). o1n needs a holder that a strike on o1p does not drive.
  The flip-flop's o2, o3 and o4 holders (8 fins on the p copies, 3 on the n copies) and the
  floating series nodes x4 of div_gz2 and div_gz3 and x2 of div_g0 are below three strike peaks as
  well. The one rule below holds o1p by 21 fins and o1n by 16, with a 10-fin pair that beats the
  16-fin holder; xdiv.xf3.o1n falling then loses no edge at tt or ss.
- **Decode n copies sag under a strike (mended; not the cause of the edges lost).** In the
  clean-clone run of commit 619a3e3 the two periods of 15 at ss were charged to falling strikes on
  xdiv.n0bn and xdiv.s3n at 0.75 of the reference cycle. A follower holds an n copy only a threshold below the rail, and a strike's
  peak (42 uA at ss) pulls it from 0.650 to 0.407 V (.op at ss), so the next-state NMOS that it
  drives loses most of its drive in the load cycle. Fix (commit 95be4ee): each decode that a
  next-state NMOS takes has a second n copy with its own follower, and that NMOS a twin on it, so
  a strike reaches one copy and the other device alone is as strong as the one was unstruck.
  divider_count is unchanged (108.6 ps at tt, 130.2 ps at ss). The whole strike bench at ss on it
  (commit e87ae4c) still gave the same two periods of 15, again charged to n0bn and s3n: the bench
  charges a wrong period to the last strike in it, and both periods also held a rising strike on
  bit 0's xdiv.xf0.o3p, which the divider strikes alone charged at 0.97 of the cycle (1 edge).
- **Bit 0 lost an edge through o3p at ss (fixed).** o3p, the clear-steering node of the flip-flop,
  is held low by an 8-fin follower, and a rising strike lifted it enough to clear bit 0. Fix
  (commit f87ba88): o3p held by a 22-fin follower (128 uA at ss, three strike peaks) with 8-fin
  pull-ups, as qbp. divider_count holds (worst path 112.1 / 134.2 / 90.1 ps, 158.1 ps at ss with
  doubled wires), and the whole strike bench at ss loses no edge.
- **A period of 20 at ss, not from x5 (open; not repeated on commit a5300eb).** With div_g1's
  static term moved next to yn, so that x5 is cut off from yn while the bit of N is 0 and needs no
  holder, the divider strikes alone at ss gave the same period of 20 from 29.5 ns, again charged
  to xdiv.xg3.x5 (divider_count met: 111.9 / 134.9 / 89.6 ps, 159.7 ps at ss with doubled wires;
  not applied). The strike bench charges a wrong period to the last strike in it, and bit 2 (a
  count off by 4) was struck earlier in the same period: xdiv.xf2.o4p rising at 1.00 of the cycle
  and xdiv.q2p rising at 0.25. Those nodes, not x5, are the likelier cause; no run has yet struck
  them alone. The same period of 20 is left in the divider strikes alone at ss on commit f87ba88,
  after the o3p mend, while the whole strike bench, whose plan lays the listed strikes at other
  instants, loses no edge there. On commit a5300eb (the flip-flop's one rule, below) the divider
  strikes alone on the listed twenty lose or add no edge at ss or at tt.
- **Divider flip-flop's n copies and series nodes under one strike peak (fixed by one rule, commit
  a5300eb).** The tt sweep on commit 95be4ee stopped with six miscounting pairs, all falling
  strikes on flip-flop nodes (xdiv.xf0.o1n 11 edges, xdiv.xf3.o2n and xdiv.xz3.o2n 8, xdiv.xf2.o4n
  4, xdiv.xf2.xn2.x1 4 added, xdiv.xf0.xn3.x1 1 added), and twelve falling strikes of those kinds
  lost 56 edges at tt and 137 at ss in the strike bench's divider group (DR-48). Cause: every n
  copy of o1 to o4 was held high by a 3-fin follower (24 uA at ss, under one 42 uA peak), the p
  copies o1p, o2p and o4p by 8 fins (50 uA), and each of the ten attempts before this one mended
  one node, which moved the fault to its partner: where a p copy got a 22-fin follower (o3p, qbp),
  a sag on its n copy opened that follower against 8-fin pull-ups of about the same strength
  (xn3.x1 falling pulled o3n down, o3p followed, the flop cleared), and, by the sizes, the 21-fin
  o1n holder gated by o1p (attempt on commit a0aecb0) lost because o1p, held by only 8 fins, rose
  under a strike and opened the holder against a 10-fin series pair weaker than it (161 against
  166 uA at ss). Fix: one rule for every gate of hdffdual at once. Each follower carries three
  peaks at ss (a 21-fin PMOS on each p copy, 131 uA; a 16-fin NMOS on each n copy, 127 uA), and
  each main drive beats the follower that it overcomes (lone pull-ups 8 fins, 161 uA; the AOI's
  PMOS pair 14 + 14, 154 uA; NMOS pairs 10 fins, 161 uA; NMOS stacks of three 14 fins, 160 uA;
  lone NMOS 6 fins, 164 uA), all measured by .op at ss with the node at vdd/2 and each gate at its
  driver's level; o2, o3, o4 and qb now share one NAND3. The structure kept is "both copies held
  by three peaks, main drives sized to beat them": an n-copy holder gated from elsewhere was not
  needed once the p copy that gates it is itself held by three peaks and the stack beats the
  holder. The series nodes under the steering stacks need no holder of their own: a strike there
  reaches the output only through a device that is on, against the output's 127 uA holder. The
  divider's floating series nodes (x2 of div_g0, x4 of div_gz2 and div_gz3) now sit under their
  static term, so while the decode is 0 they are cut off from yn; div_g1's x5 keeps its 21-fin
  holder (127 uA). The clock and clear buffers grew from 12 to 24 fins behind 6-fin input
  inverters, since their loads grew (cn from 96 to 224 NMOS fins, rp from 112 to 224 PMOS fins, rn
  from 32 to 96). Results: divider_count met with the worst path falling, since the followers'
  slow edges were the gates' slow part (91.0 / 113.5 / 67.9 ps at tt / ss / ff against 112.1 /
  134.2 / 90.1, 133.6 ps at ss with doubled wires against 158.1); the divider's power at tt, N =
  16, 4.0 GHz rose from 242.1 to 321.3 uW (345.9 to 459.0 uA, benches/divider_power.py). A lone
  flip-flop struck at ss on every node in four held states keeps its state (the flop of commit
  16e13b6 lost it in 5 of the 100), and the strike bench's divider group on
  tests/cases/divider_flipflop_nodes.txt (the n copies of o1 to o4 and of the clear and every
  series node under a steering stack, 96 nodes, 480 strikes) loses or adds no edge at tt and at
  ss, against 113 edges on the divider of commit 16e13b6 at tt (17 strikes on 16 nodes of seven of
  the eight flip-flops, the worst xdiv.xz3.xn4.x1 with 19 edges). The p copies of o1 to o4 and of
  the clear struck rising in every flip-flop (tests/cases/divider_flipflop_pnodes.txt, 40 nodes,
  200 strikes) lose or add no edge at tt or ss either, so the rising o1p strike that set the
  flip-flop through the a0aecb0 holder no longer does.
- **A strike still moves a follower-held copy past a threshold (measured; the count holds).** The
  rule asks that a strike move one copy by less than a threshold, so that the other copy's follower
  stays off. A follower holds its copy where it barely conducts, so the strike's 42 uA peak moves
  it until the follower carries that current: on the lone flip-flop at ss a struck p copy rises by
  up to 0.24 V and a struck n copy falls by up to 0.29 V (0.44 V from a level coupled above the
  rail), where the slvt thresholds at ss are 0.13 V (n) and 0.09 V (p) by maximum
  transconductance. The other copy's follower therefore opens, but the main drive beats it and that
  copy moves by 0.10 V at most (0.15 V for o1n returning from above the rail). Keeping the struck
  copy within a threshold would take a follower that carries 42 uA there: about 59 fins on an n
  copy (0.72 uA a fin with the copy at 0.50 V) and 110 on a p copy (0.38 uA a fin at 0.12 V), four
  and five times the 16 and 21 fins, with main drives grown to beat them. A 126 uA pull held for 300 ps brings a
  follower-held copy to about vdd/2 by the rule's own measure and sets or clears the output latch
  while it lasts in 10 of the 100 node-states; a 42 uA pull held as long gives the strike's
  figures. The rule's margin of three is against the strike's peak, not a sustained pull of three
  peaks.
- **A strike on divp alone is no edge for the PFD.** The sweep first ranked divp rising worst: the
  strike lifts divp above 0.6 V, but the PFD takes divp and divn as a pair and DN stays off until the
  real edge. The strike bench counts an edge at the pair only once both have crossed.
- **PFD flip-flop set by a single strike (open).** A rising strike on xpfd.xfu.kp, the p-node of the
  reference flip-flop's clear pair, 0.1 ns before the reference edge lets the UP pulse through, then
  sets UP again 0.32 ns after the edge while the clock is high, until the next reset 3.85 ns later:
  about 119 fC on each pump, 564 ps at tt (model bench on commit 876156c). At ss kn falling does the
  same (652 ps), and with the clock high o1p, o2n and o4n set the flip-flop outright (about 97 fC
  each); at ff only kp does (706 ps). The steering gates' clear and state do not hold against an
  upset of one half of their pairs: the clear of the steering gates rests on kp alone, and kp's only
  pull-down is its follower, which got it to 0.36 to 0.49 V during the clear against the strike's
  tail. With the clock high o2 and o4 are held high by their first input alone, and a strike on
  o1p, o2n or o4n opens a stack against a follower at cut-off. Attempt 1 (branch pfd-hard, commit
  effbbd2, in spice/hdff.sp and spice/pfd.sp): both clear phases get a pull-up and a pull-down of
  about two strike peaks, the set and clear steering gates a 6-fin PMOS holder on yn from their
  first input's p phase, and the reset NAND is upsized to win back the on-time. The listed
  strikes then add at most 0.06 fC at ss and tt (kp 121 fC before). A rising strike on o2p still
  adds 12 fC, and on o2n, now reached by both device types, 8.7 fC at ss. The on-time grew from
  67.7 / 73.9 to 70.5 / 75.5 ps at tt and the static phase bench read 101.38 ps against 100, so the
  mend was not taken. The next attempt must keep the on-time or add less load on rp and rn.
- **PFD flip-flop struck at every instant (open).** Striking every PFD pair at each of its four
  instants (0.1 ns before the reference edge, 0.03 ns after it, in the pulse and in the quiet half)
  finds about 141 / 143 / 144 fC on each pump at tt / ss / ff, from xn2.x1 or xn4.x1 falling 0.03 ns
  after the edge, and 22 of the 160 strikes above 30 fC. kp rising, o2n, o4n falling and o4p rising
  set the flip-flop again or keep it from setting, and o3p rising in the quiet half sets it (about
  92 fC). Cause: in each steering gate a follower, or a strong holder, overpowers the main drive of
  the other half (a struck o3p lets the NAND3's 2-fin follower out-pull its stack of three 3-fin
  devices). Attempt 2 (the 12-fin yn follower on the steering NANDs, a private clear inverter with
  a 16-fin holder on kp, on-times 66.2 / 76.3 ps) cures kp and o4n, but o4p rising gives 141 fC, kn
  falling 127 fC through the stronger kp follower, and o3p rising 114 fC. Attempt 3 (12-fin
  followers on both sides of every steering gate, or a stronger Xn4 stack) leaves o4p rising at
  127 fC and o3p rising at 93 fC, with on-times of 73.6 to 79.9 / 79.9 to 83.2 ps. No attempt beats
  the design as drawn, which is kept. A working fix must hold each follower-held half within about
  0.2 V of its level, so that the other half's follower stays below threshold, and give the main
  drives the strength to beat the followers; its cost in on-time has not been measured.
- **Bias strikes act slowly.** A strike on a bias node rings through the pump trim for about 25
  cycles, so a two-cycle window caught a third of its largest running charge. The bias strikes are
  judged over ten cycles; the largest gives 3.6 ps.
- **Strike deck step at ff.** The ff runs collapsed the step at 4 ps as the ring started and at
  3.5 ps where some strikes land (a0 at 1.8 ns, divider nodes past 100 ns). The deck carries 5 fF on
  each band bit and starts ff at 2.5 ps, which makes the ff bench cost about 87 CPU minutes.
- **A strike source on an instance's port.** ngspice accepts a top-level source on a node inside an
  instance (xdiv.xf1.o2p), but a port name such as xvco.xa0.out silently makes a new floating node.
  The deck checks every strike node against the flattened circuit, and each run reads every strike's
  charge and timing back from one current-sense source.
- **Strike bench over its CPU budget.** The listed strikes took about 360 simulated ns a corner:
  57 CPU minutes at tt under load (29 on a light machine) and about 87 at ff, against 40. The
  outbuf's own row was 650 strikes on the same 836-device deck, about 110 CPU minutes a corner. Fix:
  ring strikes 6 output periods apart and divider strikes 4 apart, both groups end to end in one run
  a worker with one lead-in, and KLU (commit 83f5722), about 218 simulated ns; and the outbuf's row
  on a deck of its own (below). The bench is now in the sign-off run at 35 to 55 CPU minutes a
  corner under load, still above the 25 budgeted.
- **The loop's chain waits for a core.** In the clean-clone run of commit 619a3e3 the loop's ff
  job got its slot about 20 minutes in, behind the osc, model, pfdcp and strike jobs, and then took
  65 minutes for 53 CPU minutes: its runs follow one another, and each waited its turn beside the
  other benches' workers. It ended last, with the machine nearly idle for its last 20 minutes. Fix
  (commit d5877c9): every other bench lowers its CPU priority by 10 at its start, so the loop's
  runs take a core whenever they have work and the others fill the rest. No figure depends on it.
  In the clean-clone run of commit 7574a14 the ff loop job got its slot 32 minutes in and took 44
  minutes for 47 CPU minutes, and the whole run took 79 minutes (554 CPU minutes) against 100; the
  loop still ends last.
- **Strike and loop benches resist a larger step.** To cut their CPU, the strike deck was run at a
  5 ps step (50 steps a ring cycle): at tt the period before the strikes moved by 0.15 % and the run
  stopped with "Timestep too small" at band_a0 on a div_tap edge, and at ff every step from 4 ps up
  stopped at 0.23 ns whatever the options (itl4, gmin, reltol, abstol, trtol, the default solver,
  20 fF on the band bits). chgtol=1e-16 got through at ff but took 2.2 times as long. The loop
  bench's macro runs at trap with a 5 ps step cost 30.1 against 40.2 CPU minutes at tt, but moved
  lock_wander by 0.24 ps, over the 0.2 ps allowed for a cut, because the settling run is still
  settling in its last 20 cycles and follows the free run's frequency; trap also collapsed one free
  run. Neither cut was taken; both benches stay at their steps.
- **PFD strikes too costly for the run.** Back inside the model bench, the PFD, pump-node and bias
  strikes (215 strikes in 24 runs) took the bench to 76.6 CPU minutes at tt (commit 26ed87b), 36 to
  44 of them the strikes, with breakpoints thinned around each strike (within 0.29 fC of the dense
  runs). Gaps of 160 ps collapsed the step on up_p, larger runs moved single strikes by up to
  19 fC because a quiet-half strike is judged up to the next edge, and the slow pump and bias
  strikes packed ten cycles apart spilled up to 0.61 fC into the next. Together they would have
  brought the clean-clone run to about the landing's 120 minutes, so they stay in `make
  pfd-strike` with their rows in signoff/pending.
- **Pump-node and bias strikes on a deck of their own.** On the static phase deck the 55
  pump-node and bias strikes (17 runs) took 10.1 CPU minutes at tt (`benches/pfd_strike.py PARAMS
  pump bias` on the parameter file of the model bench's tt run of commit b42ca57), most of it 15
  slow strikes in runs of 13 cycles each, while refbuf and the PFD's flip-flops and clear, which
  these strikes do not reach, cost time in every cycle. Fix (commits b031a5c to a4ce305): the pump
  deck (`wtr/pumpstrike.py`) holds the bias cell, both pumps, their filters and r_tie, with up_bp
  and dn_n from the PFD's own output stage, lifted from spice/pfd.sp, whose inputs come from each
  flip-flop's output gate, driven through its clear by a source with real edges and loaded as in
  the PFD. The model bench's detector now also gives each pulse's delay from the reference edge,
  and two or three unstruck runs move the sources until every pulse edge at the pump gates lies
  within 0.5 ps of the detector's; a struck run whose unstruck cycles lie more than 1.5 ps off
  fails. The strikes run inside the model bench at every corner. On the same parameter files
  (the model bench's runs of commit a4ce305, then `benches/pfd_strike.py PARAMS pump bias` on the
  static phase deck) the two decks' added charges differ by at most 0.89 fC on pump a at tt (0.15
  fC on average) and 1.41 fC at ss (xpump_a.pg3 falling 0.1 ns before the reference edge, 22.56
  against 21.15 fC, 0.37 fC on average), by at most 0.07 fC on pump b, and by at most 0.08 fC on the
  bias strikes. pump_node_strike reads 53.28 against 53.02 ps at tt and 58.54 against 54.84 ps at
  ss, bias_strike 2.92 against 2.82 and 3.86 against 3.59 ps: the pump deck reads up to 7.5 % high.
  The difference is the pulses: the pump deck takes the detector's, while the static phase deck's
  own pulses at the same offset run 1.3 to 1.4 ps shorter on UP and 1.9 to 2.2 ps longer on DN
  (its divider edge comes through refbuf, not through the divider's output stage), and with the
  static deck's pulse edges the pump deck came within 0.35 fC of it at tt. The ff corner was not
  compared.
- **A split inverter drove the pump deck's output stage too hard (fixed).** The first pump deck
  (commit b031a5c) drove up_p and dq_p from a split inverter. Its edges were faster than the
  flip-flop's (up_p 20 to 80 % in 9.6 ps against 23.5 ps at tt) and its levels fuller (up_p 0.702
  against 0.683 V, up_n 0.535 against 0.495 V), so up_bp fell to 0.170 V against 0.186 V, the UP
  switches conducted harder, and the leg-gate strikes added up to 1.55 fC (8.6 %) more than on the
  static phase deck, 1.04 fC with the static deck's own pulse edges (runs of `wtr/pumpstrike.py`
  at tt outside the benches, lock offset 5.44 ps, icp code 4). Fix (commit bccb3df): the flip-flop's
  output gate (hdff_aoi) drives the stage, with the AND gate, the flip-flop's hold gate and the
  clear inverter as loads; with the static deck's pulse edges the largest difference is then
  0.35 fC (1.9 %) on pump a and 0.03 fC on pump b.
- **The pump-node and bias strikes grow the model bench (open).** Each corner was run with
  `WTR_WORKERS=1 signoff sim signoff/wettwinring.toml model --corner C` on a machine shared with
  other runs, so each figure may move by a minute or so with the load. Without the strikes (commit
  16e13b6) the bench took 13.92, 12.91 and 14.02 CPU minutes at tt, ss and ff; with them (commit
  a4ce305) 19.41, 16.59 and 19.68. The strikes and the calibration take 4.7, 4.6 and about 5
  CPU minutes of ngspice, their conversion by the model about half a minute. Cuts taken, each
  checked at tt against the run before with every row's figure unchanged: the detector's quiet
  time crossed at the static phase deck's large step (27 against 45 s at tt; lock offset 5.21
  against 5.44 ps at tt, 3.38 against 3.35 at ss, 3.91 against 3.86 at ff; on-times within 0.36,
  0.32 and 0.65 ps), KLU in the noise bench's path deck (54 against 59 s at tt, the same spectrum to
  four digits), and the pump deck's flip-flop gates driven through their clears alone (18 % fewer
  time points). Measured and not taken: the path deck at the static phase deck's step and options
  (105 against 59 s), the -40 C oscillator sweeps at 4 ps with breakpoints every 4 ps through the
  ring's start (no collapse and 13 against 20 s, but the frequency moved by up to 0.36 % over eight
  cycles against the 2.5 ps run), looser trtol and chgtol on the pump deck (its pulse edges moved
  by 1.5 ps from run to run and the calibration failed), one unstruck model loop shared by every
  strike at an N (the same figures and no time saved) and the charges' conversion over 1 us (the
  peak lies within 20 ns, so 200 ns give the same excursion at 40 % less time). Together the cuts
  pay for about half a CPU minute a corner, so the run grows by about 16 CPU minutes over
  the three corners measured this way.
- **Outbuf select flip-flops dropped clk_out (fixed).** On the outbuf before commit 934d331 a
  rising strike on qf or a falling one on fs1 dropped clk_out for about 2 ns (up to 7 edges, 10
  cycles to recover, tt), rm1 rising and ren falling lost one or two edges at every instant, and gf
  falling lost one. Cause: holders of 1 to 2 fins (10 to 25 uA, the ren latch input a stack of three
  2-fin PMOS) against the strike's 42 uA peak. Fix: every holder of both select flip-flops, the
  select NORs and clears, the ring-enable latch, the gates, the mux and the gate-clock delay carries
  at least three strike peaks at ss (a lone 6-fin NMOS 152 uA, a lone 8-fin PMOS 148 uA, stacks
  sized to 130 uA or more), and each flip-flop takes its clock through a buffer of its own. A
  twinned reference select was not taken, because it would guard the ring side only and a strike
  on one copy would still cut a reference pulse in bypass. The outbuf strike bench then finds no
  lost edge and no recovery cycle at any corner.
- **PFD strike decks collapsed at a large quiet step.** With the static phase deck's quiet time at
  16 times the step, the strike runs collapsed the time step at the strikes ("trouble with node
  icp0"), and trtol=5 collapsed seed 10 at the enable. Fix (commit 5d8c3a2): trtol=2, and
  breakpoints every 15 ps through the enable and from 30 ps before to 400 ps after each strike.
  Breakpoints every 2.5 steps around every edge cost more than a plain 6 ps step, since ngspice
  restarts at a tenth of the gap after each breakpoint, and were dropped.
- **A miscounting pair left out of the worst list.** In the tt divider sweep, xdiv.xf1.o3p rising
  miscounts alone (2 edges added), but its longer rerun shared a run with another miscounting strike,
  which moved its phase from 0.60 to 0.41 of the period, and the results kept that later run. Fix
  (commit 5df7c95): each longer rerun gets a run of its own. tests/cases/divider_worst.txt of commit
  347440a lacks that pair; the next sweep writes the list again.
- **Screening errors that a lone strike does not repeat.** About half of the tt sweep's wrong periods
  did not come back when their strikes ran alone. Each came later in its run than an earlier
  miscount that had moved the divider's phase by whole ring cycles, so its strike landed at another
  phase than planned. The lone reruns cover only the planned instants; this explanation is not
  proven.
- **The divider alone saves less than its deck leaves out.** The divider sweep moved to a deck of
  the divider alone behind a copy of the outbuf's div_tap driver, to make it affordable. On twelve
  lone strikes at tt (commit 16e13b6) it took 4.1 CPU s a simulated ns against 5.8 on the strike
  deck, 0.71 of the cost, because the divider is 618 of that deck's 910 devices (712 on its own
  deck) and both run at the 4 ps maximum step almost throughout. A pulse source on the ring drivers
  first added 18 % to the time points with its breakpoints, and a sine source through the bench
  drivers replaced it. A sweep's cost is then set by its lone reruns, about 55 CPU s each on the
  divider alone; the tt sweep of the flip-flop built by one rule needed none and took about
  5600 CPU s.
- **Next-state gates miscount at ss.** The divider sweep at ss on the flip-flop built by one rule
  (commit 15e4b3d) finds three pairs that miscount: `xdiv.e1n` falling at 0.8 of the period loses
  10 edges over two periods, `xdiv.ez2p` and `xdiv.xgz2.x1` rising at 0.6 add 4, and the
  clean-clone run of commit 24b323e lost 8 edges at ss through `xdiv.xg3.x2` rising, a series node
  of bit 3's gate, once the strike bench's list came from the finished tt sweep. These are outputs
  and series nodes of div_g1 and div_gz2, whose followers were 3 and 5 fins, below the three strike
  peaks that the flip-flop's rule asks of every holder; a struck p series node rises with the
  output through the device that joins them. Fix (commit 3739ad1): the next-state gates, their D
  buffers and the output's first stage follow the same rule (21-fin PMOS and 16-fin NMOS
  followers, main drives that beat them, table in `doc/datasheet.md`). The sweeps of
  that divider at tt, ss and ff find no miscounting strike in 1550 each, and the four pairs struck at ss by the strike
  bench lose no edge. Cost: worst path at ss 124.3 ps against 113.5 (134.6 ps with doubled wires,
  against 180), divider power at tt 365.6 uW against 321.3.
