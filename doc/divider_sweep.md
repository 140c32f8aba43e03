# Divider strike sweep

The sweep strikes every node of the divider, in each polarity that its devices allow, at five
instants of the reference cycle, and counts the ring edges in each divider period at divp and at
div_clk. It is a schematic result, run outside CI with `make divider-sweep`, on a deck of the
divider alone by default. Its twenty worst node-polarity pairs at typical are the divider's listed
strikes, which the strike bench reads from `tests/cases/divider_worst.txt`.

## Decks

The divider-alone deck (`wtr/dividerdeck.py`, `DECK=divider`, the default) clocks the divider
through a copy of the outbuf's div_tap driver. The copy is read from `spice/outbuf.sp` as it
stands: the devices that drive div_tap, then those that drive their gates back to a0 and b0 (the
twin merge onto m, the inverter onto mb, the tap inverter), the rc inverter that mb also drives,
and the gates that rc drives, copied with drain and source on their bulk so that rc carries its
gate load alone. Each copied net keeps its wire load. The instance is named `xout`, so its nodes
carry the strike deck's names. Ring-sized inverters (a 16-fin pre-driver, a 64-fin output at
l = 42n, the ring stage's 408-fin gate load, as in `wtr/outbufdeck.py`) drive a0 and b0 at
4.0 GHz from a sine source through two bench drivers, so no ideal source touches a node that a
block takes. A pulse source was tried first: its four breakpoints a cycle added 18 % to the time
points of a clean run. divp and divn load a detector flip-flop and div_clk carries 2 fF, from the
same lines as in the strike deck. N is 16, and div_rst is released at 0.5 ns.

The full deck (`DECK=full`) is the strike bench's own (`wtr/strikedeck.py`): both rings, the outbuf
and the divider in open loop, with both filters charged to the corner's lock control for 4.0 GHz on
the band that the loop bench's search finds. It stays available for a check of the divider-alone
deck.

Each strike is the double exponential of 10 fC (tau_a 150 ps, tau_b 38 ps) as a plain current
source, which pulls the node down when an NMOS drain is struck and up when a PMOS drain is struck.
All strike currents return through one sense source, and each run checks that every strike
delivered its charge on time and that nothing else flowed.

### Check of the divider-alone deck

`benches/divider_deck_check.py` runs twelve strikes, each alone in a run of its own as the sweep's
lone reruns are, on both decks, and compares them pair by pair. The cases are the six pairs that
the partial tt sweep of commit 95be4ee found miscounting, at their worst instant, and six that
counted right: the decodes (s3n, n0bp), the merge (c1, div_clk) and the clock buffer (cn, kbp).

Run: `python3 benches/divider_deck_check.py --deck full --workers 2` and `--deck divider
--workers 1` side by side, then `--compare`, at tt_0v70_25C on the divider of commit 16e13b6 with
the decks of commit d864b6b (schematic). The divider period is 4005.1 ps on the full deck and
4000.0 ps on the divider alone.

Each figure below was the same on both decks; the ring phase (the strike's place in the ring cycle, after the last rising div_tap edge of the clean run) is given as full / divider alone.

| node | polarity | instant | lost / added at divp | lost / added at div_clk | cycles until right | ring phase |
|---|---|---|---|---|---|---|
| `xdiv.xf0.o1n` | fall | 2 | 11 / 0 | 11 / 0 | 2 | 0.826 / 0.822 |
| `xdiv.xf3.o2n` | fall | 3 | 8 / 0 | 8 / 0 | 2 | 0.026 / 0.023 |
| `xdiv.xz3.o2n` | fall | 3 | 8 / 0 | 8 / 0 | 2 | 0.026 / 0.023 |
| `xdiv.xf2.o4n` | fall | 2 | 4 / 0 | 4 / 0 | 1 | 0.826 / 0.822 |
| `xdiv.xf2.xn2.x1` | fall | 1 | 0 / 4 | 0 / 4 | 1 | 0.626 / 0.624 |
| `xdiv.xf0.xn3.x1` | fall | 0 | 0 / 1 | 0 / 1 | 2 | 0.427 / 0.422 |
| `xdiv.s3n` | fall | 2 | 0 / 0 | 0 / 0 | 0 | 0.826 / 0.822 |
| `xdiv.n0bp` | rise | 4 | 0 / 0 | 0 / 0 | 0 | 0.226 / 0.225 |
| `xdiv.c1` | rise | 1 | 0 / 0 | 0 / 0 | 0 | 0.626 / 0.624 |
| `div_clk` | fall | 3 | 0 / 0 | 0 / 0 | 0 | 0.026 / 0.023 |
| `xdiv.cn` | fall | 0 | 0 / 0 | 0 / 0 | 0 | 0.427 / 0.422 |
| `xdiv.kbp` | rise | 2 | 0 / 0 | 0 / 0 | 0 | 0.826 / 0.822 |

Every figure repeats on both decks, lost and added edges at divp and at div_clk and the cycles
until right, so the divider-alone deck is the sweep's default. The strikes fall at the same place
in the ring cycle on both decks, within 0.005 of a cycle. Four of the six miscounting pairs were
still wrong one period after the strike and were rerun with six clean cycles after it, on both
decks alike. The pairs of commit 95be4ee miscount just as much on commit 16e13b6, whose o3p holder
came after that sweep.

| deck (sixteen runs) | simulated ns | CPU s | CPU s a simulated ns |
|---|---|---|---|
| full | 303.1 | 1755 | 5.79 |
| divider alone | 292.4 | 1203 | 4.11 |

The divider alone costs 0.71 of the full deck for the same strikes. The saving is smaller than the
blocks left out suggest, because the divider is 618 of the full deck's 910 devices (712 on the
divider alone) and both decks run at the 4 ps maximum step almost throughout (a lone run of
13.3 ns took 3333 time points on the divider alone). Its lone runs are 5 % shorter, since the
divider is released sooner, and it needs no lock point search.

## Targets

`wtr/nodes.py` walks the divider's netlist (the divider, hdffdual and its private gates, the
divider's own gates and hinv) and lists every net that a transistor's drain or source reaches, by
the name that ngspice gives it in the flattened deck (`xdiv.xf1.xn2.x1`). A port is the net of the
level above, so each net is struck once, under its highest name (`xdiv.q3p` rather than
`xdiv.xf3.qp`, and `div_clk` for the merge output). Nets that only gates reach are no targets.
Nothing else is folded as symmetric: the flops hold different states, the twin terminal-count flops
drive different loads, and the p and n sides of a split pair take strikes of opposite sign. Both
decks give the same targets.

The divider of commit a5300eb has 299 struck nets. Split-output nets are reached by one device type
only, so they take one polarity, and the static nets (the merge into div_clk among them) take both:
310 node-polarity pairs and 1550 strikes in all.

## Schedule

A strike on its own in each reference cycle would take 1550 cycles, 6.2 us of simulated time and
about 7.1 CPU hours at tt on the divider alone (4.1 CPU s a simulated ns on one thread), so the
sweep screens first.

1. A clean run gives the divider's period at the corner (4000.0 ps at tt on the divider alone) and
   the time of its divp edges. Instant j of a struck cycle lies j/5 of a period after the cycle's
   divp rising edge, so the instants are 0.8 ns apart and fall at five different phases of the
   ring cycle.
2. Screening packs five strikes into each cycle, one at each instant, on five different pairs far
   apart in the netlist. Each pair is struck once at each instant over 310 cycles, in runs of 24
   struck cycles followed by two clean ones.
3. A period whose count is wrong at divp or at div_clk is charged to every strike in it and in the
   period before. Each charged strike is rerun alone, followed by one clean cycle. A strike whose
   count is still wrong at the next strike is rerun again with six clean cycles after it.
4. The figures of a strike come from its lone rerun where it was charged, and from screening
   otherwise. A strike in screening counted right in its own period and the next one, so its
   figures are zero lost and added edges and zero cycles until right.

Lone reruns start with the strike nearest before the end of each wrong period, then the next
nearest, so that the strikes that set the count come first if a sweep is stopped. Runs that an
earlier sweep finished with the same deck are read again rather than repeated, so a stopped sweep
can be started again with other workers. The sweep has no random input, so a rerun of the same
commit gives the same figures.

The disturbance figure is the struck node's excursion beyond its clean waveform, in volts: the
highest level (rise) or lowest level (fall) within 0.75 ns of the strike, less that of the same
node at the same instant in a clean period. It ranks the pairs that never miscount.

## Running it

```
make divider-sweep                     # tt_0v70_25C, 4 workers, the divider alone
make divider-sweep CORNER=all WORKERS=3
make divider-sweep DECK=full           # on the strike bench's deck
```

Each corner writes `build/divider_sweep/DECK/CORNER/results.csv` and `summary.txt`, which are
rewritten after each run, so a stopped sweep leaves its state. At typical it also writes the worst
list.

| column | meaning |
|---|---|
| node, polarity | the struck net and the strike's sign (fall or rise) |
| instant | 0 to 4, the planned fifth of the period |
| phase | the strike's measured place in its divider period |
| lost_divp, added_divp | ring edges lost or added at divp over the periods from the strike to the next one |
| lost_clk, added_clk | the same at div_clk |
| cycles | divider periods from the one holding the strike until the count is N at both outputs and stays so |
| disturbance | the struck node's excursion beyond its clean waveform (V) |
| source | screen, lone or lone_long |

divp is counted as the detector's flip-flop takes the pair: an edge needs both divp and divn to
move, so a strike on one side alone is no edge there.

The worst list ranks each pair by its worst instant: first by the edges lost or added at divp or
at div_clk, then by the cycles until right, then by the disturbance.

## Results

### Every corner on commit 3739ad1, the next-state gates under the rule

Commit 3739ad1 puts the divider's next-state gates, their D buffers and the output's first stage
under the flip-flop's rule (`doc/datasheet.md`), after the ss sweep below and the clean-clone run
of commit 24b323e found strikes on them that miscount at ss. Both corners were run side by side
from 15:26 UTC, `make divider-sweep CORNER=tt_0v70_25C WORKERS=3` and
`make divider-sweep CORNER=ss_0v665_125C WORKERS=3` (schematic, divider-alone deck), beside a
strike bench run of two workers and the divider power bench.

| corner | strikes judged | screening runs with a wrong period | lone reruns | pairs that miscount | runs, simulated ns | CPU s | wall |
|---|---|---|---|---|---|---|---|
| tt_0v70_25C | 1550 of 1550 | 0 of 13 | 0 | 0 | 14, 1430 | 6091 (4.26 a ns) | 2296 s |
| ss_0v665_125C | 1550 of 1550 | 0 of 13 | 0 | 0 | 14, 1431 | 5699 (3.98 a ns) | 2187 s |
| ff_0v735_m40C | 1550 of 1550 | 0 of 13 | 0 | 0 | 14, 1430 | 7555 (5.28 a ns) | 2255 s |

At ss the three pairs of commit 15e4b3d (`xdiv.e1n` falling, `xdiv.ez2p` and `xdiv.xgz2.x1`
rising) and `xdiv.xg3.x2` rising now count right. The tt sweep's twenty worst pairs, ranked by
disturbance alone, are the new `tests/cases/divider_worst.txt`: divp rising (0.58 V beyond its
clean level) first, then the terminal-count flops' series nodes (`xft`, `xfu`, 0.52 to 0.58 V),
the decode copy `xdiv.n3p` rising (0.57 V); the twentieth, `xdiv.xf2.xn3.x2` falling, moves
0.36 V.

The ff sweep, `make divider-sweep CORNER=ff_0v735_m40C WORKERS=4`, ran from 17:34 UTC on commit
92409c4, whose spice/ files are those of commit 3739ad1, beside no other bench after the
clean-clone run had ended; it finished at 18:13 UTC.

### tt_0v70_25C on commit bef2091, the flip-flop built by one rule

Run: `make divider-sweep CORNER=tt_0v70_25C WORKERS=3 DECK=divider` on commit bef2091 (schematic,
divider-alone deck), whose spice/ files are those of the rebuilt flip-flop and divider of commit
a5300eb. The clean run and the first four screening runs were made by the same sweep with two
workers on commit 61bd32e (the merge of a5300eb, with the same deck and netlists), which was stopped
once they were done and started again with three workers on bef2091, where it read them again.

All 1550 strikes were judged, and no period at divp or at div_clk held other than 16 ring edges in
any of the 13 screening runs. No strike was charged to a wrong period, so none was rerun alone, and
every strike's figures are zero lost and added edges and zero cycles until right. The divider period
is 4000.0 ps.

The worst list (`tests/cases/divider_worst.txt`) therefore ranks the pairs by disturbance alone. The
largest are a rising strike on the lookahead NOR's series node `xdiv.xgt.x2` (0.63 V beyond its
clean level), on divp itself (0.59 V), and falling strikes on the series nodes of the
terminal-count flops' steering NANDs and output gates (`xft` and `xfu`, 0.52 to 0.58 V). The
twentieth pair, `xdiv.etp` rising, moves 0.43 V.

| part | runs | simulated ns | time |
|---|---|---|---|
| clean run and screening runs 0 to 3, two workers | 5 | 455 | 1855 s of run wall time, about as many CPU s |
| screening runs 4 to 12, three workers | 9 | 975 | 3751 CPU s (3.85 CPU s a simulated ns), 1273 s wall |
| whole sweep | 14 | 1430 | about 5600 CPU s, 42 minutes of wall time from 06:08 to 06:50 UTC |

The strike bench's divider group was run once on that list as a check:
`WTR_CORNER=tt_0v70_25C SIGNOFF_DIR=build/strike_div_tt python3 benches/strike.py --groups divider`
on commit 15e4b3d (schematic, the full strike deck with the rings and outbuf, outside signoff). Its
100 strikes (the twenty pairs at five instants, in three runs of 45 to 47 ns) gave
`missed_edges = 0` (row strike_edges) and `recovery_cycles = 0` (row strike_recovery); the largest
change of the clk_out period was 0.45 %, after divp rising at 0.55 of the reference cycle. The bench
took 418 s of wall time and 1016 CPU s (6.6 CPU s a simulated ns in its strike runs).

### ss_0v665_125C and ff_0v735_m40C on commit 15e4b3d

Both corners were started at 07:01 UTC on commit 15e4b3d at the lowest CPU priority,
`nice -n 19 make divider-sweep CORNER=ss_0v665_125C WORKERS=2` and
`nice -n 19 make divider-sweep CORNER=ff_0v735_m40C WORKERS=1` (schematic, divider-alone deck),
three runs side by side in all, and both finished.

#### ss_0v665_125C

The sweep finished at 08:04 UTC: all 1550 strikes judged. Two of the 13 screening runs had wrong
periods and charged 35 strikes, each rerun alone, three of them again with six clean cycles. Three
pairs miscount, each at one instant, and all are outputs or series nodes of the next-state gates,
whose followers are 3 fins in div_gz2 and 5 fins in div_g1:

| node | polarity | instant | lost / added at divp | lost / added at div_clk | cycles until right |
|---|---|---|---|---|---|
| `xdiv.e1n` | fall | 4 | 10 / 0 | 10 / 0 | 2 |
| `xdiv.ez2p` | rise | 3 | 0 / 4 | 0 / 4 | 1 |
| `xdiv.xgz2.x1` | rise | 3 | 0 / 4 | 0 / 4 | 1 |

None of the three is on the tt list, where they count right, so the strike bench does not strike
them. The sweep made 52 runs, 1996 simulated ns and 6974 CPU s (3.49 CPU s a simulated ns), 3774 s
of wall time with two workers at the lowest priority.

#### ff_0v735_m40C

All 1550 strikes were judged, and none miscounts: no screening run had a wrong period at divp or at
div_clk, so no strike was rerun alone. The clean run and screening runs 0 to 10 were made with one
worker on commit 15e4b3d; the sweep was then started again with three workers,
`nice -n 19 make divider-sweep CORNER=ff_0v735_m40C WORKERS=3` on commit bc551bf (the same deck and
netlists), which read them again and made runs 11 and 12. It finished at 08:32 UTC. Its 14 runs
simulated 1430 ns in 5650 s of run wall time (748 CPU s, 3.55 CPU s a simulated ns, for the last
two).

### History: earlier dividers on the full deck

The sections below are results of the full strike deck on dividers that have since been rebuilt.
They describe those dividers only.

#### tt_0v70_25C on commit 95be4ee, full deck (stopped during the lone reruns)

Run: `make divider-sweep CORNER=tt_0v70_25C WORKERS=4` on commit 95be4ee (schematic): the decodes
as split pairs with second n copies, the o1p follower, the qbp and x5 holders, and o3p still held
by 8 fins (its 22-fin holder came after, in commit f87ba88). The lock point is band 2 at 0.3268 V
(3.9997 GHz), and the divider period in the strike deck is 4005.1 ps. The deck has 299 struck
nets, 310 node-polarity pairs and 1550 strikes. All 13 screening runs finished (about 32 minutes
each with four side by side) and charged 242 strikes to wrong periods. 48 of those were rerun
alone before the sweep was stopped, after 8550 s, to free the machine; for the last hour it ran
at the lowest CPU priority beside other benches. 1356 strikes have figures, 194 charged strikes
have none yet.

Rerun alone, six pairs miscount, all falling strikes on flip-flop nodes:

| node | polarity | instant | lost / added at divp | lost / added at div_clk | cycles until right |
|---|---|---|---|---|---|
| `xdiv.xf0.o1n` | fall | 2 | 11 / 0 | 11 / 0 | 2 |
| `xdiv.xf3.o2n` | fall | 3 | 8 / 0 | 8 / 0 | 2 |
| `xdiv.xz3.o2n` | fall | 3 | 8 / 0 | 8 / 0 | 2 |
| `xdiv.xf2.o4n` | fall | 2 | 4 / 0 | 4 / 0 | 1 |
| `xdiv.xf2.xn2.x1` | fall | 1 | 0 / 4 | 0 / 4 | 1 |
| `xdiv.xf0.xn3.x1` | fall | 0 | 0 / 1 | 0 / 1 | 2 |

The n copies o1n, o2n and o4n are held high by 3-fin followers, and x1 is the series node under
the steering NANDs' top device, so these are the flip-flop's holders below three strike peaks
that `doc/failures.md` names as open. No decode, merge, clock or clear node miscounts among the
strikes judged. The worst list that this stopped sweep wrote was never committed. The same six
pairs miscount by the same counts on commit 16e13b6 (see the check of the divider-alone deck), and
none of them miscounts on the flip-flop built by one rule.

The results below are for the divider of commit 347440a. The flip-flop has since been changed
against strikes (a PMOS restore on the clear phase kn in 71778a5, an 8-fin follower on the steering
p-nodes in 48d4923), so they describe the flop before those changes.

#### tt_0v70_25C on commit 347440a, full deck

Run: `make divider-sweep CORNER=tt_0v70_25C WORKERS=4` on commit 347440a (schematic). The lock point
is band 2 at 0.3267 V (3.999 GHz on the oscillator deck), and the divider period in the strike deck
is 4006.1 ps. The twelve screening runs were made by the same command on commit 5b26c3f, whose lone
reruns were set two clean cycles apart and would have taken about three hours. That sweep was
stopped when screening ended. The sweep on 347440a read its twelve screening runs again (their
decks are the same line for line, apart from the list of written vectors) and made the lone reruns.

All 1425 strikes were judged. Screening found 16 wrong events in 9 of its 12 runs and charged 165
strikes to them. Rerun alone, 9 strikes on 7 pairs miscount.

| node | polarity | instants | lost / added at divp | lost / added at div_clk | cycles until right |
|---|---|---|---|---|---|
| `divp` | rise | 3, 4 | 16 / 0 | 0 / 0 | 2 |
| `xdiv.xf0.kn` | fall | 2 | 11 / 0 | 11 / 0 | 2 |
| `xdiv.xf2.o3p` | rise | 1 | 0 / 4 | 0 / 4 | 1 |
| `xdiv.xz2.kn` | fall | 2 | 4 / 0 | 4 / 0 | 1 |
| `xdiv.xz2.o2p` | rise | 2 | 4 / 0 | 4 / 0 | 1 |
| `xdiv.xf1.o3p` | rise | 3 | 0 / 2 | 0 / 2 | 1 |
| `xdiv.xf0.o3p` | rise | 1, 3 | 1 / 0 | 1 / 0 | 2 |
| `xdiv.xf1.o3p` | rise | 3 | 0 / 2 | 0 / 2 | still wrong at the next strike |

A strike on divp itself splits a divider period in two, whose counts add up to 16, so it reads as
16 ring edges lost over two periods at divp and nothing at div_clk. The other pairs are nodes of the
count and borrow flops (`xf0`, `xf1`, `xf2`, `xz2`) where the strike flips the stored state. The
count is then off by 2, 3, 4 or 11 in one or two periods and is right again after the next load. No
strike on div_clk, c1, c2, the clock and clear buffers or the static decodes miscounts. The worst
recovery is 2 divider periods.

`xdiv.xf1.o3p` rise at instant 3 added 2 edges at both outputs in its first lone rerun and was
still wrong at the next strike. Its rerun with six clean cycles shared a run with another
miscounting strike, which moved its phase from 0.60 to 0.41 of the period, and it counted right
there. The results file keeps that later rerun, so the worst list of 347440a leaves the pair out.
Commit 5df7c95 gives each longer rerun a run of its own.

About half of the screening's wrong events did not come back when their strikes ran alone. Each
came later in its run than an event that had moved the divider's phase by whole ring cycles, so its
strikes met other counter states than those of the planned instants, which the lone reruns keep.

That sweep's worst list, which the strike bench read until commit 15e4b3d, named the six pairs that
miscount in the results file, then the fourteen with the largest disturbance. These are the static decodes of N
(`xdiv.s2`, `xdiv.s3` and `xdiv.n0b`, whose single-fin devices let a strike swing them about 1.1 V)
and then flop and gate nodes that move 0.4 to 0.6 V. The decodes have since been rebuilt as split
pairs (commit 14feedb), so the list names their n copies (`xdiv.s2n`, `xdiv.s3n`, `xdiv.n0bn`),
the only copies that a falling strike can reach.

The machine carried 10 to 12 runs on its 8 cores. Screening (twelve runs of 110 ns) took 4240 s of
wall time with four runs side by side. The lone reruns (22 runs, 1508 ns) took 5880 s and
12990 CPU s, which is 8.6 CPU s a simulated ns.

#### ss_0v665_125C on commit 347440a, full deck

Run: `make divider-sweep CORNER=ss_0v665_125C WORKERS=3` on commit 347440a (schematic), started at
02:56 UTC and stopped at 03:30 UTC. The lock point is band 0 at 0.3227 V, and the divider period in
the strike deck is 4015.9 ps. The clean run counted 16 at both outputs. Six of the twelve screening
runs finished (about 13 minutes each with three side by side), and three more were stopped
unfinished. Every one of the six finished runs had wrong periods, and they charged 285 of their
720 strikes, against 165 of 1425 at tt. No lone rerun was made, so no strike at ss has its own
figures yet, and no pair is named as miscounting at this corner.

#### ff_0v735_m40C on commit 347440a

This corner was not run on that divider.
