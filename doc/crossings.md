# Crossings of the corners

The three locked corners pair slow transistors with low supply, heat and high resistors and
capacitors, and fast transistors with high supply, cold and low resistors and capacitors. A block
can also fail where the ranges cross, for example a starved stage that is slowest where low
supply meets cold, or an RC time that meets transistors of the other extreme. Before the corners
count as closed, each block's shortest bench is run once at four crossings, outside CI.

## Crossings

Each crossing moves a locked corner with `--at`. The override reaches the deck's `.temp` and
`.param` lines and the bench's `SIGNOFF_VDD`, `SIGNOFF_TEMP`, `SIGNOFF_RSPREAD` and
`SIGNOFF_CSPREAD`, while the corner keeps its name.

| crossing | transistors | vdd | temperature | rspread, cspread | options of `signoff sim` |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | 1.2 | `--corner ss_0v665_125C --at temp=-40` |
| ff_hot | ff | 0.665 V | 125 C | 0.8 | `--corner ff_0v735_m40C --at vdd=0.665 --at temp=125` |
| ss_rc_low | ss | 0.665 V | 125 C | 0.8 | `--corner ss_0v665_125C --at temp=125 --at rspread=0.8 --at cspread=0.8` |
| ff_rc_high | ff | 0.735 V | -40 C | 1.2 | `--corner ff_0v735_m40C --at temp=-40 --at rspread=1.2 --at cspread=1.2` |

The osc and twin rows sweep -40 and 125 C at each locked corner. With `--at temp` they run at the
crossing's temperature alone, so the passive crossings name the corner's own temperature. The
sign-off already runs the rings at ss and -40 C, so their ss_cold figures repeat it.

Resistors and capacitors act in every bench except the divider's: the band capacitors in the
rings (osc, twin, bypass), the ladder and the reference capacitors (vwin), and the bias resistor,
filters and steering capacitors (pfdcp). The divider holds only wire loads, which do not follow
cspread, so it runs at ss_cold and ff_hot alone.

## Running them

`make crossings` runs the 22 benches one after the other, each into its own folder
`build/crossings/BENCH_CROSSING` (its rows in `spec/table.md` and `spec/values.csv`, and each run's
deck and log below), and ends with the list of benches that failed. A bench that misses a row
fails, and the target goes on to the next one.

## Results

The figures below are from the schematic, at 0.15 fF a net, from one run of each bench on
commit cfc1030 (a clean export of it, with the commands of `make crossings`). Because the
machine's cores were shared, the vwin bench ran one seed at a time (`WTR_WORKERS=1`) and the osc
bench ran at ss_cold and ff_hot with one worker (the same command with `--workers 1`). Neither
changes a figure, since every seed and every point is a run of its own.

| bench | row | limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high | least margin |
|---|---|---|---|---|---|---|---|
| twin | twin_start | at most 0 | 0 | 0 | 0 | 0 | 0 |
| divider | divider_count | at most 0 | 0 | no figure (bench), 0 with the mend below | not run | not run | 0 |
| divider | worst path with setup | 180 ps allowed | 156.7 ps | 100.4 ps with the mend below | not run | not run | 23.3 ps |
| bypass | bypass_pulse | at least 100 ps | 113.0 | 112.2 | 112.5 | 108.9 | 8.9 ps |
| bypass | bypass_handover | at most 3 cycles | 2 | 2 | 2 | 2 | 1 cycle |
| vwin | vwin_offset | at most 15 mV | 14.65 | 12.76 | 12.56 | 13.03 | 0.35 mV |
| osc | range_low | at most 2.5 GHz | 1.0802 | 1.8667 | 1.3215 | 1.8384 | 0.6333 GHz |
| osc | range_high | at least 4.0 GHz | 5.3863 | 4.9888 | 4.3738 | 6.7472 | 0.3738 GHz |
| osc | band_overlap | at least 10 % | 51.43 | 68.35 | 55.16 | 68.79 | 41.43 % |
| pfdcp | static_phase | at most 100 ps | **142.86** | 54.89 | 53.51 | **151.80** | missed by 51.80 ps |
| pfdcp, trim of commit 8d89423 | static_phase | at most 100 ps | 97.18 | 49.40 | 49.11 | 42.79 | 2.82 ps |

On commit cfc1030 every row holds at every crossing except static_phase at ss_cold and at
ff_rc_high, both cold, and the divider bench gives no figure at ff_hot. The pump's trim of commit
8d89423 meets static_phase at all four crossings (below). The rings keep their range because code 0 has no
switched capacitor, so the top of the range does not follow cspread (4.3738 GHz at ss_rc_low against
4.38 GHz at the ss corner in the sign-off run of commit c741238). The window comparators have the
least margin at ss_cold, 0.35 mV, which is inside the bisection's 1.25 mV grid. The divider's worst
path is longer at ss_cold (156.7 ps) than at the ss corner (135.7 ps in the sign-off run of commit
c741238).

Because of that, the divider also ran once at ss_cold with doubled wire loads (`-D
wires=spice/wires2.sp`, the same export). It still counts every cycle (miscounts 0,
first_period_errors 0), but its worst path with setup is 180.0 ps (151.1 ps to the latest D input
and 28.9 ps of setup), which leaves no margin against the 180 ps cycle that a strike can leave.
The ss corner with doubled wire loads gave 160.8 ps (`make divider-wires2`).

| bench | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| twin | 0.3 min | 0.3 min | 0.4 min | 0.5 min |
| divider | 3.4 min | 3.1 min | | |
| bypass | 2.6 min | 1.9 min | 2.8 min | 2.9 min |
| vwin (one seed at a time) | 10.4 min | 8.1 min | 7.3 min | 10.6 min |
| osc | 5.9 min (one worker) | 4.2 min (one worker) | 3.0 min | 2.8 min |
| pfdcp (four workers on two cores) | 8.4 min | 8.5 min | 9.3 min | 11.9 min |

The wall times are those of the runs above, with the machine shared.

### Static phase with the pump's trim mended

The trim of commit 8d89423 has a 60 kOhm resistor and a tail of four 2-fin units (8 fins), against
20 kOhm and one 2-fin unit before. Its static phase error was measured with the same commands as
`make crossings`, each bench run by hand with two workers (`WTR_WORKERS=2`), for example

    signoff sim signoff/wettwinring.toml pfdcp --corner ss_0v665_125C --at temp=-40 --out build/crossings/pfdcp_ss_cold

and at the three locked corners with `--corner NAME` alone. The figures are from the schematic, at
0.15 fF a net. The column "before" is the pfdcp bench of commit 8d89423 run on the pump of commit
31fe867, on the same machine, except at ff_hot and ss_rc_low, which give the run of commit cfc1030
above.

| run | static_phase before | with the mend | worst seed and point | vctrl difference | runs | ngspice CPU before, after |
|---|---|---|---|---|---|---|
| ss_cold | 141.93 ps | 97.18 ps | 8 at vlo (-97.2 ps) | 2.68 mV | 44, 42 | 16.33, 16.53 min |
| ff_rc_high | 152.53 ps | 42.79 ps | 8 at vhi (-42.8 ps) | 1.31 mV | 44, 41 | 17.95, 18.89 min |
| ff_hot | 54.89 ps (commit cfc1030) | 49.40 ps | 8 at vhi | 2.35 mV | 40 | 13.20 min after |
| ss_rc_low | 53.51 ps (commit cfc1030) | 49.11 ps | 8 at vhi | 2.19 mV | 43 | 13.49 min after |
| tt_0v70_25C | 83.77 ps | 47.39 ps | 8 at vhi (-47.4 ps) | 1.57 mV | 42, 40 | 15.65, 15.63 min |
| ss_0v665_125C | 60.37 ps | 56.81 ps | 9 at vhi | 3.65 mV | 42, 41 | 15.10, 14.41 min |
| ff_0v735_m40C | 85.24 ps | 41.58 ps | 8 at vlo | 1.07 mV | 42, 40 | 17.08, 18.06 min |

The added tail units take draws of their own, so the devices after them in the netlist (the trim
amplifier's pair and mirror, and all of pump b) draw other offsets for the same seed, and a seed
is not quite the same circuit in both columns. Seed 9, which lost its trim at ss_cold (135.8 ps at
mid), reads 62.1 ps at mid. The worst is now seed 8, with the other sign: at mid its steering
nodes sit 47 mV (pump a) and 33 mV (pump b) above the output, while its DN gates stand 9.6 and
3.5 mV below nbias, inside the trim's reach. The trim there holds x at the amplifier's own input
offset, whose pair and mirror are single devices. ss_cold keeps 2.82 ps of margin, the least of
any run. The on-times do not move (107.9 ps at ss_cold).

The CPU minutes depend on the machine's load more than on the bench, since the machine was shared
by other runs (load 4 to 9 on 8 cores). The same tt deck took 11.28 and 15.63 CPU minutes in two
runs an hour apart. The number of ngspice runs falls by one to three a bench, because the seeds'
zeros lie nearer the search's first offset.

The first run at ff_rc_high on the mended pump stopped on the operating point of seed 8 at vhi,
which converged neither by gmin nor by source stepping, while every run at mid had converged. The
trim amplifier's tail sits at 0.69 V there, 45 mV below vdd at 0.735 V, so the tail is near its
edge. Started from the node voltages of the same seed's mid run (less the controls and the C1
nodes that the point sets), the operating point converges in 2 s, and the bench's ends now start
that way. At tt and ff the ends read the same zeros within 0.15 ps as from scratch.

Measured and not taken: the amplifier's pair and mirror as 8 parallel 1-fin units each, in place of
two 4-fin and two 2-fin devices, so that their offsets average as those of the other matched
devices do. It gave 82.43 ps at ss_cold (seed 8 at vlo, pfdcp bench on a copy of commit 8d89423
with that pump, 42 runs), 14.8 ps better, at 28 more devices a pump (186 against 158). Those
devices would lengthen every bench that holds the pumps (pfdcp, model, loop), and no cut pays for
them yet.

On the mended pump the model bench at tt (`signoff sim signoff/wettwinring.toml model --corner
tt_0v70_25C`, commit 8d89423, two workers) meets every row that it gives: pump_node_strike
50.41 ps (53.28 before, the worst a strike on pg0), bias_strike 1.97 ps, phase margin 62.41 deg
and bandwidth 9.24 to 14.32 MHz. A strike on the trim's node ngate adds at most 1.20 fC to pump a.
The trim now recovers over 150 ns, and that strike's figure is its largest running sum over the
bench's ten-cycle window (40 ns).

## Misses and their causes

### Static phase error at the cold crossings

On commit cfc1030, with the trim as first drawn, the pfdcp bench reads 142.86 ps at ss_cold (seed 9
at vhi) against 100 ps, while the nominal deck reads 11.42 ps. Seeds 9, 2 and 10 read 136.7, 103.3 and 77.7 ps at mid. The ss corner read 59.8 ps
in the sign-off run of commit c741238.

The loss is in pump A of seed 9. Between pulses its steering node x sits at 0.043 V while the
output is held at 0.332 V (operating point of the deck at mid, +30 ps). The DN legs' idle current
exceeds the UP legs' by more than the replica trim can take off, so the trim amplifier is driven
to one side. Its tail, a single 2-fin device, carries only 0.22 uA in this pump at ss_cold (0.51 uA
in pump B), which moves the DN gate by 4.1 mV through the 20 kOhm trim resistor. With x and pd near
ground, pd swings about 0.3 V onto the output at every pulse, and the charge that it shares is a
fixed error of about 5 fC a cycle, which the loop cancels with phase. At -40 C the source devices
sit deeper in weak inversion, so the 15 mV offsets give larger current errors, and the swing is
larger than at 125 C (x at 0.13 V in the same pump at 125 C).

A wider trim was tried on the two decks of seed 9 at mid (+30 and +130 ps) at ss_cold. Each change
keeps every device's draw. The zero-charge offset here is interpolated between the two decks from
the charge into the holding sources over the last cycle, which gives 135 ps where the bench's
search gives 136.7 ps.

| trim of both pumps | x of pump A | DN gate of pump A against nbias | zero-charge offset |
|---|---|---|---|
| as drawn (20 kOhm, tail of 2 fins) | 0.043 V | -4.1 mV | 135 ps |
| 60 kOhm | 0.056 V | -12.2 mV | 115 ps |
| tail of 8 fins | 0.065 V | -15.3 mV | 106 ps |
| 60 kOhm and a tail of 8 fins | 0.294 V | -23.8 mV | 71 ps |

The mend gives the trim about 25 mV of reach on the DN gate at ss and -40 C: a tail of 8 fins, as
four 2-fin units that average the tail's own offset, and 60 kOhm. It costs 2.3 uA a pump, and the
DN gate's pole (the trim resistor with Cng) moves from 50 to 150 ns, so the trim settles about
three times slower after power-up and after a change of icp at a band step. Commit 8d89423
applies it, and the whole bench's figures are given above. Of the other benches that use the
pump, the model bench has run on it at tt; the loop, pump_dc and pump_tran benches have not.

At ff_rc_high the bench reads 151.80 ps (seed 10 at vlo, -151.8 ps) against 100 ps, and 85.6 ps at
the ff corner in the sign-off run of commit c741238. The reference current is half the supply over
a resistor, so rspread at 1.2 lowers every pump current by 1.2, and the sources and the trim's tail
sit deeper in weak inversion at -40 C. Both pumps of seed 10 lose their trim there (operating point
of the deck at vlo, -120.5 ps): x of pump A sits at 0.128 V and x of pump B at 0.681 V, with the
output held at 0.257 V, and the two tails carry 0.09 and 0.36 uA. The vctrl difference reaches
21.3 mV, past the 20 mV that r_tie is meant to hold. With the mend the bench reads 42.79 ps there
and 1.31 mV.

### Divider bench at ff_hot

The divider bench stops with "5 releases and 5 resets for 4 N" at ff_hot, and the divider itself
is not at fault. The deck starts from zero (uic), and at 0.665 V and 125 C the first point of
div_rst lies at 0.334 V, just above half the supply (0.3325 V). It dips through that level and
rises again within the first 4 ps, so the bench counts a release and a reset that never happened.
The first driven edge of div_rst comes at 725 ps. With the edge count started at 50 ps, in a
patched copy of `benches/divider.py` run on the same export, the divider meets its row at ff_hot
(miscounts 0, first_period_errors 0, worst path 100.4 ps, latency 87.6 ps). The proposed mend of
the bench counts the crossings of div_rst only after its first driven edge.

## Not covered

- The divider at the passive crossings, since it holds no resistor or capacitor.
- The pfdcp bench takes its band and pump code from the process (ss band 0 and code 5, ff band 7
  and code 3). The band for 4.0 GHz, from the osc runs above, is 1 at ss_cold, 0 at ss_rc_low and
  4 at ff_rc_high, which give the same codes. At ff_hot it is band 2, whose code is 4, so ff_hot
  ran at code 3.
- The model, loop and strike benches, which are not their blocks' shortest benches. The landing
  margin is computed from the window offsets at the locked corners, not from 14.65 mV at ss_cold.
- The crossings with doubled wire loads, except the divider at ss_cold.
- The crossings of the twin, divider, bypass, vwin and osc benches on the hardened divider and
  outbuf. Only the pfdcp bench has run again, on the mended pump.
