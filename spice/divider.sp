* divider: synchronous split-output divide-by-N, N = 10..16
.subckt divider div_tap n0 n1 n2 n3 n4 div_rst divp divn div_clk vdd vss
* clock and clear into split pairs
Xck1 div_tap div_tap kbp kbn vdd vss hinv
Xck2 kbp kbn cp cn vdd vss div_buf
Xrs1 div_rst div_rst rbp rbn vdd vss hinv
Xrs2 rbp rbn rp rn vdd vss hinv
* count and terminal-count flops
Xf0 d0p d0n cp cn rp rn q0p q0n vdd vss hdff
Xf1 d1p d1n cp cn rp rn q1p q1n vdd vss hdff
Xf2 d2p d2n cp cn rp rn q2p q2n vdd vss hdff
Xf3 d3p d3n cp cn rp rn q3p q3n vdd vss hdff
Xft dtp dtn cp cn rp rn tcp tcn vdd vss hdff
* complements
Xb0 q0p q0n b0p b0n vdd vss hinv
Xb1 q1p q1n b1p b1n vdd vss hinv
Xb2 q2p q2n b2p b2n vdd vss hinv
Xb3 q3p q3n b3p b3n vdd vss hinv
* next state, inverted: not(count down or tc n_i)
Xg0 b0p b0n tcp tcn n0 e0p e0n vdd vss div_g0
Xg1 q1p q1n q0p q0n b1p b1n b0p b0n tcp tcn n1 e1p e1n vdd vss div_g1
Xg2 q2p q2n q1p q1n q0p q0n b2p b2n b1p b1n b0p b0n tcp tcn n2 e2p e2n vdd vss div_g2
Xg3 q3p q3n q2p q2n q1p q1n q0p q0n b3p b3n b2p b2n b1p b1n b0p b0n tcp tcn n3 e3p e3n vdd vss div_g3
* lookahead: state 0010 now means tc next cycle
Xgt b3p b3n b2p b2n q1p q1n b0p b0n etp etn vdd vss div_nand4
* D input buffers
Xd0 e0p e0n d0p d0n vdd vss hinv
Xd1 e1p e1n d1p d1n vdd vss hinv
Xd2 e2p e2n d2p d2n vdd vss hinv
Xd3 e3p e3n d3p d3n vdd vss hinv
Xdt etp etn dtp dtn vdd vss hinv
* outputs: split pair to the PFD, CMOS copy for the logic
Xo1 q3p q3n o1p o1n vdd vss hinv
Xo2 o1p o1n divp divn vdd vss hinv
Nmc1 c1 o1p vdd vdd pmos_lvt nfin=2 l=21n    $ merges the split pair into one CMOS node
Nnc1 c1 o1n vss vss nmos_lvt nfin=2 l=21n    $ merges the split pair into one CMOS node
Nmc2 c2 c1 vdd vdd pmos_lvt nfin=2 l=21n     $ buffer
Nnc2 c2 c1 vss vss nmos_lvt nfin=2 l=21n     $ buffer
Nmc3 div_clk c2 vdd vdd pmos_lvt nfin=4 l=21n  $ drives the logic's clock input
Nnc3 div_clk c2 vss vss nmos_lvt nfin=4 l=21n  $ drives the logic's clock input
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_div_clk div_clk vss {cwire}
.ends divider

* div_buf: split-output inverter, strong, drives the five flops' clock inputs
.subckt div_buf ap an yp yn vdd vss
Nmp yp ap vdd vdd pmos_lvt nfin=6 l=21n    $ ten clock gate inputs
Nmpd yp yn vss vdd pmos_slvt nfin=6 l=21n  $ pull-down follows yn
Nmn yn an vss vss nmos_lvt nfin=6 l=21n    $ ten clock gate inputs
Nmnu yn yp vdd vss nmos_slvt nfin=6 l=21n  $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends div_buf

* div_g0: y = not(b0 + t s), split-output
.subckt div_g0 b0p b0n tp tn s yp yn vdd vss
Npb0 x1 b0p vdd vdd pmos_lvt nfin=3 l=21n   $ series with the tc-or-s pair
Npt yp tp x1 vdd pmos_lvt nfin=3 l=21n      $ parallel pair
Nps yp s x1 vdd pmos_lvt nfin=3 l=21n       $ parallel pair, static
Npd yp yn vss vdd pmos_slvt nfin=2 l=21n    $ pull-down follows yn
Nnb0 yn b0n vss vss nmos_lvt nfin=2 l=21n   $ single device
Nnt yn tn x2 vss nmos_lvt nfin=3 l=21n      $ load branch
Nns x2 s vss vss nmos_lvt nfin=3 l=21n      $ load branch, static
Nnu yn yp vdd vss nmos_slvt nfin=2 l=21n    $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends div_g0

* div_g1: y = not(q1 q0 + b1 b0 + t s), split-output
.subckt div_g1 q1p q1n q0p q0n b1p b1n b0p b0n tp tn s yp yn vdd vss
* yp side: (q1|q0)(b1|b0)(t|s)
Npq1 x1 q1p vdd vdd pmos_lvt nfin=3 l=21n   $ stack of three groups, 3 fins
Npq0 x1 q0p vdd vdd pmos_lvt nfin=3 l=21n
Npb1 x2 b1p x1 vdd pmos_lvt nfin=3 l=21n
Npb0 x2 b0p x1 vdd pmos_lvt nfin=3 l=21n
Npt yp tp x2 vdd pmos_lvt nfin=3 l=21n
Nps yp s x2 vdd pmos_lvt nfin=3 l=21n
Npd yp yn vss vdd pmos_slvt nfin=2 l=21n    $ pull-down follows yn
* yn side: q1 q0 + b1 b0 + t s
Nnq1 yn q1n x3 vss nmos_lvt nfin=3 l=21n    $ pairs in series, 3 fins
Nnq0 x3 q0n vss vss nmos_lvt nfin=3 l=21n
Nnb1 yn b1n x4 vss nmos_lvt nfin=3 l=21n
Nnb0 x4 b0n vss vss nmos_lvt nfin=3 l=21n
Nnt yn tn x5 vss nmos_lvt nfin=3 l=21n
Nns x5 s vss vss nmos_lvt nfin=3 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=2 l=21n    $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
.ends div_g1

* div_g2: y = not(q2 (q1 + q0) + b2 b1 b0 + t s), split-output
.subckt div_g2 q2p q2n q1p q1n q0p q0n b2p b2n b1p b1n b0p b0n tp tn s yp yn vdd vss
* yp side: (q2 | q1 q0)(b2|b1|b0)(t|s)
Npq2 x1 q2p vdd vdd pmos_lvt nfin=3 l=21n   $ stack of three groups, 3 fins
Npq1 x6 q1p vdd vdd pmos_lvt nfin=3 l=21n
Npq0 x1 q0p x6 vdd pmos_lvt nfin=3 l=21n
Npb2 x2 b2p x1 vdd pmos_lvt nfin=3 l=21n
Npb1 x2 b1p x1 vdd pmos_lvt nfin=3 l=21n
Npb0 x2 b0p x1 vdd pmos_lvt nfin=3 l=21n
Npt yp tp x2 vdd pmos_lvt nfin=3 l=21n
Nps yp s x2 vdd pmos_lvt nfin=3 l=21n
Npd yp yn vss vdd pmos_slvt nfin=2 l=21n    $ pull-down follows yn
* yn side
Nnq2 yn q2n x3 vss nmos_lvt nfin=3 l=21n    $ 3 fins, stacks of two and three
Nnq1 x3 q1n vss vss nmos_lvt nfin=3 l=21n
Nnq0 x3 q0n vss vss nmos_lvt nfin=3 l=21n
Nnb2 yn b2n x4 vss nmos_lvt nfin=3 l=21n
Nnb1 x4 b1n x7 vss nmos_lvt nfin=3 l=21n
Nnb0 x7 b0n vss vss nmos_lvt nfin=3 l=21n
Nnt yn tn x5 vss nmos_lvt nfin=3 l=21n
Nns x5 s vss vss nmos_lvt nfin=3 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=2 l=21n    $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_x6 x6 vss {cwire}
Cw_x7 x7 vss {cwire}
.ends div_g2

* div_g3: y = not(q3 (q2 + q1 + q0) + b3 b2 b1 b0 + t s), split-output
.subckt div_g3 q3p q3n q2p q2n q1p q1n q0p q0n b3p b3n b2p b2n b1p b1n b0p b0n tp tn s yp yn vdd vss
* yp side: (q3 | q2 q1 q0)(b3|b2|b1|b0)(t|s)
Npq3 x1 q3p vdd vdd pmos_lvt nfin=3 l=21n   $ stack of three groups, 3 fins
Npq2 x6 q2p vdd vdd pmos_lvt nfin=3 l=21n
Npq1 x8 q1p x6 vdd pmos_lvt nfin=3 l=21n
Npq0 x1 q0p x8 vdd pmos_lvt nfin=3 l=21n
Npb3 x2 b3p x1 vdd pmos_lvt nfin=3 l=21n
Npb2 x2 b2p x1 vdd pmos_lvt nfin=3 l=21n
Npb1 x2 b1p x1 vdd pmos_lvt nfin=3 l=21n
Npb0 x2 b0p x1 vdd pmos_lvt nfin=3 l=21n
Npt yp tp x2 vdd pmos_lvt nfin=3 l=21n
Nps yp s x2 vdd pmos_lvt nfin=3 l=21n
Npd yp yn vss vdd pmos_slvt nfin=2 l=21n    $ pull-down follows yn
* yn side
Nnq3 yn q3n x3 vss nmos_lvt nfin=3 l=21n    $ 3 fins, stacks of two and four
Nnq2 x3 q2n vss vss nmos_lvt nfin=3 l=21n
Nnq1 x3 q1n vss vss nmos_lvt nfin=3 l=21n
Nnq0 x3 q0n vss vss nmos_lvt nfin=3 l=21n
Nnb3 yn b3n x4 vss nmos_lvt nfin=3 l=21n
Nnb2 x4 b2n x7 vss nmos_lvt nfin=3 l=21n
Nnb1 x7 b1n x9 vss nmos_lvt nfin=3 l=21n
Nnb0 x9 b0n vss vss nmos_lvt nfin=3 l=21n
Nnt yn tn x5 vss nmos_lvt nfin=3 l=21n
Nns x5 s vss vss nmos_lvt nfin=3 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=2 l=21n    $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_x6 x6 vss {cwire}
Cw_x7 x7 vss {cwire}
Cw_x8 x8 vss {cwire}
Cw_x9 x9 vss {cwire}
.ends div_g3

* div_nand4: split-output 4-input NAND
.subckt div_nand4 ap an bp bn cp cn dp dn yp yn vdd vss
Npa yp ap vdd vdd pmos_lvt nfin=2 l=21n     $ parallel pull-ups
Npb yp bp vdd vdd pmos_lvt nfin=2 l=21n
Npc yp cp vdd vdd pmos_lvt nfin=2 l=21n
Npd yp dp vdd vdd pmos_lvt nfin=2 l=21n
Npr yp yn vss vdd pmos_slvt nfin=2 l=21n    $ pull-down follows yn
Nna yn an x1 vss nmos_lvt nfin=3 l=21n      $ stack of four, 3 fins
Nnb x1 bn x2 vss nmos_lvt nfin=3 l=21n
Nnc x2 cn x3 vss nmos_lvt nfin=3 l=21n
Nnd x3 dn vss vss nmos_lvt nfin=3 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=2 l=21n    $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
.ends div_nand4
