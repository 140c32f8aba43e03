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
- **Divider too slow for a strike-shortened cycle (open).** `benches/divider_short.py` at ss with
  doubled wires and every second cycle cut to 180 ps (72 % of 250 ps) miscounts: counts_ok = 0,
  worst path 202 ps. Cause: each split gate is two transistor stages in series (the direct drive
  and the follower that completes the swing), about 25 to 28 ps a gate at ss; the six-NAND flip-flop
  has three gates from clock to a falling q and two for setup, and the binary next state needs
  complement inverters. Not fixed yet; the candidates are a flip-flop with both output phases (a
  port change of hdff) or a counter whose next state needs no complements. Listed in
  `signoff/pending` as divider_short.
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
- **Operating point at -40 C with the output buffer.** Stack nodes that the logic leaves floating
  fail the operating point because the models add no gmin. Fix: `rshunt=1e9` in every deck with
  logic.
- **Dropping vco_en while the ring clock is selected** cuts one clk_out pulse short (38 ps, tt).
  The logic must switch to bypass first (`signoff/pending`, bypass_handover).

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
- **Pump top-end compliance at ss (open).** UP current falls 14 to 17 % at 0.8 vdd at ss against the
  10 % aim (pump_dc.py); tt and ff are 9 to 11 %. The control window ends at 0.65 vdd.

## Loop benches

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
