* divider: synchronous split-output divide-by-N, N = 10..16
.subckt divider div_tap n0 n1 n2 n3 n4 div_rst divp divn div_clk vdd vss
* clock and clear into split pairs
Xck1 div_tap div_tap kbp kbn vdd vss div_inv
Xck2 kbp kbn cp cn vdd vss div_clkbuf
Xrs1 div_rst div_rst rbp rbn vdd vss div_inv
Xrs2 rbp rbn rp rn vdd vss div_clkbuf

* count flops
* q0 and the terminal count are stored inverted, so the clear leaves state 0001 with tc high:
* the first edge after release loads N, and the first period is N like every later one.
Xf0 d0p d0n cp cn rp rn b0p b0n q0p q0n vdd vss hdffdual
Xf1 d1p d1n cp cn rp rn q1p q1n b1p b1n vdd vss hdffdual
Xf2 d2p d2n cp cn rp rn q2p q2n b2p b2n vdd vss hdffdual
Xf3 d3p d3n cp cn rp rn q3p q3n b3p b3n vdd vss hdffdual
Xft dtp dtn cp cn rp rn tbp tbn tcp tcn vdd vss hdffdual

* twin of the terminal-count flop
* tc alone loads the load terms of bits 1 to 3; the twin u feeds the rest. With the load
* halved, tc's p node falls about 25 ps sooner, and the load cycle was the worst path.
Xfu dtp dtn cp cn rp rn ubp ubn ucp ucn vdd vss hdffdual

* borrow flops: z2 holds q1 q0 = 00, z3 holds q2 q1 q0 = 000, each set a cycle early
Xz2 dz2p dz2n cp cn rp rn z2p z2n y2p y2n vdd vss hdffdual
Xz3 dz3p dz3n cp cn rp rn z3p z3n y3p y3n vdd vss hdffdual

* static decodes of N for the load
Nnbp n0b n0 vdd vdd pmos_lvt nfin=1 l=21n  $ static, minimum
Nnbn n0b n0 vss vss nmos_lvt nfin=1 l=21n
Ns2p1 s2x n0 vdd vdd pmos_lvt nfin=1 l=21n
Ns2p2 s2 n1 s2x vdd pmos_lvt nfin=1 l=21n
Ns2n1 s2 n0 vss vss nmos_lvt nfin=1 l=21n
Ns2n2 s2 n1 vss vss nmos_lvt nfin=1 l=21n
Ns3p1 s3x n2 vdd vdd pmos_lvt nfin=1 l=21n
Ns3p2 s3 s2b s3x vdd pmos_lvt nfin=1 l=21n
Ns3n1 s3 n2 vss vss nmos_lvt nfin=1 l=21n
Ns3n2 s3 s2b vss vss nmos_lvt nfin=1 l=21n
Ns2bp s2b s2 vdd vdd pmos_lvt nfin=1 l=21n
Ns2bn s2b s2 vss vss nmos_lvt nfin=1 l=21n
Cw_n0b n0b vss {cwire}
Cw_s2x s2x vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_s3x s3x vss {cwire}
Cw_s3 s3 vss {cwire}

* next state from both flop phases and the borrows
* The counter's gates and flops use slvt devices of 4 to 6 fins: at ss with doubled wires they
* switch about a quarter faster than lvt, which the 180 ps cycle needs.
Xg0 q0p q0n ubp ubn n0b e0p e0n vdd vss div_g0
Xg1 q1p q1n q0p q0n b1p b1n b0p b0n tcp tcn n1 e1p e1n vdd vss div_g1
Xg2 q2p q2n y2p y2n b2p b2n z2p z2n tcp tcn n2 e2p e2n vdd vss div_g1
Xg3 q3p q3n y3p y3n b3p b3n z3p z3n tcp tcn n3 e3p e3n vdd vss div_g1
Xgz2 b1p b1n q0p q0n ubp ubn ucp ucn s2 ez2p ez2n vdd vss div_gz2
Xgz3 b2p b2n b1p b1n q0p q0n ubp ubn ucp ucn s3 ez3p ez3n vdd vss div_gz3

* lookahead: state 0010 now means tc next cycle, in both terminal-count flops
Xgt q3p q3n q2p q2n b1p b1n q0p q0n etp etn vdd vss div_nor4

* D input buffers
Xd0 e0p e0n d0p d0n vdd vss div_inv
Xd1 e1p e1n d1p d1n vdd vss div_inv
Xd2 e2p e2n d2p d2n vdd vss div_inv
Xd3 e3p e3n d3p d3n vdd vss div_inv
Xdt etp etn dtp dtn vdd vss div_inv
Xdz2 ez2p ez2n dz2p dz2n vdd vss div_inv
Xdz3 ez3p ez3n dz3p dz3n vdd vss div_inv

* outputs: split pair to the PFD, CMOS copy for the logic
Xo1 q3p q3n o1p o1n vdd vss div_inv
Xo2 o1p o1n divp divn vdd vss hinv
* Each merge device carries three times a strike's 42 uA peak at ss, so a strike on c1, c2 or
* div_clk adds no edge. Currents from .op at ss, drain held at vdd/2, gate at its driver's on level.
Nmc1 c1 o1p vdd vdd pmos_lvt nfin=10 l=21n    $ 171 uA, gate at the split low level (33 mV)
Nnc1 c1 o1n vss vss nmos_lvt nfin=8 l=21n     $ 189 uA, gate at the split high level (0.634 V)
Nmc2 c2 c1 vdd vdd pmos_lvt nfin=8 l=21n      $ 148 uA
Nnc2 c2 c1 vss vss nmos_lvt nfin=8 l=21n      $ 203 uA
Nmc3 div_clk c2 vdd vdd pmos_lvt nfin=8 l=21n  $ 148 uA
Nnc3 div_clk c2 vss vss nmos_lvt nfin=8 l=21n  $ 203 uA
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_div_clk div_clk vss {cwire}
.ends divider

* div_inv: split-output inverter
.subckt div_inv ap an yp yn vdd vss
Nmp yp ap vdd vdd pmos_slvt nfin=4 l=21n    $ 4 fins against the doubled wire load
Nmpd yp yn vss vdd pmos_slvt nfin=4 l=21n  $ pull-down follows yn, as strong as the pull-up
Nmn yn an vss vss nmos_slvt nfin=4 l=21n    $ matches the pull-up
Nmnu yn yp vdd vss nmos_slvt nfin=4 l=21n  $ pull-up follows yp, as strong as the pull-down
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends div_inv

* div_clkbuf: split-output inverter for the flops' clock and clear
.subckt div_clkbuf ap an yp yn vdd vss
Nmp yp ap vdd vdd pmos_slvt nfin=12 l=21n  $ sixteen clock gates, or the clears, of the eight flops
Nmpd yp yn vss vdd pmos_slvt nfin=12 l=21n  $ pull-down follows yn
Nmn yn an vss vss nmos_slvt nfin=12 l=21n  $ matches the pull-up
Nmnu yn yp vdd vss nmos_slvt nfin=12 l=21n  $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends div_clkbuf

* div_g0: y = not(a (b + s)), split-output
.subckt div_g0 ap an bp bn s yp yn vdd vss
Npa yp ap vdd vdd pmos_slvt nfin=4 l=21n    $ alone
Npb x1 bp vdd vdd pmos_slvt nfin=4 l=21n    $ series pair
Nps yp s x1 vdd pmos_slvt nfin=4 l=21n      $ series pair, static
Npd yp yn vss vdd pmos_slvt nfin=3 l=21n    $ pull-down follows yn
Nna yn an x2 vss nmos_slvt nfin=5 l=21n     $ stack of two, 5 fins
Nnb x2 bn vss vss nmos_slvt nfin=5 l=21n    $ parallel pair
Nns x2 s vss vss nmos_slvt nfin=5 l=21n     $ parallel pair, static
Nnu yn yp vdd vss nmos_slvt nfin=3 l=21n    $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends div_g0

* div_g1: y = not(q1 q0 + b1 b0 + t s), split-output
* Bits 2 and 3 use it as y = not(q z' + b z + t s) with their registered borrow z.
.subckt div_g1 q1p q1n q0p q0n b1p b1n b0p b0n tp tn s yp yn vdd vss
* yp side: (q1|q0)(b1|b0)(t|s)
Npq1 x1 q1p vdd vdd pmos_slvt nfin=5 l=21n   $ stack of three groups, 5 fins
Npq0 x1 q0p vdd vdd pmos_slvt nfin=5 l=21n
Npb1 x2 b1p x1 vdd pmos_slvt nfin=5 l=21n
Npb0 x2 b0p x1 vdd pmos_slvt nfin=5 l=21n
Npt yp tp x2 vdd pmos_slvt nfin=5 l=21n
Nps yp s x2 vdd pmos_slvt nfin=5 l=21n
Npd yp yn vss vdd pmos_slvt nfin=5 l=21n    $ pull-down follows yn, 5 fins: this gate sets the worst path
* yn side: q1 q0 + b1 b0 + t s
Nnq1 yn q1n x3 vss nmos_slvt nfin=4 l=21n    $ pairs in series, 4 fins
Nnq0 x3 q0n vss vss nmos_slvt nfin=4 l=21n
Nnb1 yn b1n x4 vss nmos_slvt nfin=4 l=21n
Nnb0 x4 b0n vss vss nmos_slvt nfin=4 l=21n
Nnt yn tn x5 vss nmos_slvt nfin=4 l=21n
Nns x5 s vss vss nmos_slvt nfin=4 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=5 l=21n    $ pull-up follows yp, 5 fins
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
.ends div_g1

* div_gz2: y = not(a b c + t s), split-output
.subckt div_gz2 ap an bp bn cp cn tp tn s yp yn vdd vss
Npa x1 ap vdd vdd pmos_slvt nfin=5 l=21n    $ two groups in series, 5 fins
Npb x1 bp vdd vdd pmos_slvt nfin=5 l=21n
Npc x1 cp vdd vdd pmos_slvt nfin=5 l=21n
Npt yp tp x1 vdd pmos_slvt nfin=5 l=21n
Nps yp s x1 vdd pmos_slvt nfin=5 l=21n
Npd yp yn vss vdd pmos_slvt nfin=3 l=21n    $ pull-down follows yn
Nna yn an x2 vss nmos_slvt nfin=5 l=21n     $ stack of three, 5 fins
Nnb x2 bn x3 vss nmos_slvt nfin=5 l=21n
Nnc x3 cn vss vss nmos_slvt nfin=5 l=21n
Nnt yn tn x4 vss nmos_slvt nfin=4 l=21n
Nns x4 s vss vss nmos_slvt nfin=4 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=3 l=21n    $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
.ends div_gz2

* div_gz3: y = not(a b c d + t s), split-output
.subckt div_gz3 ap an bp bn cp cn dp dn tp tn s yp yn vdd vss
Npa x1 ap vdd vdd pmos_slvt nfin=5 l=21n    $ two groups in series, 5 fins
Npb x1 bp vdd vdd pmos_slvt nfin=5 l=21n
Npc x1 cp vdd vdd pmos_slvt nfin=5 l=21n
Npd x1 dp vdd vdd pmos_slvt nfin=5 l=21n
Npt yp tp x1 vdd pmos_slvt nfin=5 l=21n
Nps yp s x1 vdd pmos_slvt nfin=5 l=21n
Npr yp yn vss vdd pmos_slvt nfin=3 l=21n    $ pull-down follows yn
Nna yn an x2 vss nmos_slvt nfin=6 l=21n     $ stack of four, 6 fins
Nnb x2 bn x3 vss nmos_slvt nfin=6 l=21n
Nnc x3 cn x5 vss nmos_slvt nfin=6 l=21n
Nnd x5 dn vss vss nmos_slvt nfin=6 l=21n
Nnt yn tn x4 vss nmos_slvt nfin=4 l=21n
Nns x4 s vss vss nmos_slvt nfin=4 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=3 l=21n    $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
.ends div_gz3

* div_nor4: split-output 4-input NOR
.subckt div_nor4 ap an bp bn cp cn dp dn yp yn vdd vss
Npa x1 ap vdd vdd pmos_slvt nfin=6 l=21n     $ stack of four, 6 fins
Npb x2 bp x1 vdd pmos_slvt nfin=6 l=21n
Npc x3 cp x2 vdd pmos_slvt nfin=6 l=21n
Npd yp dp x3 vdd pmos_slvt nfin=6 l=21n
Npr yp yn vss vdd pmos_slvt nfin=3 l=21n    $ pull-down follows yn
Nna yn an vss vss nmos_slvt nfin=3 l=21n     $ parallel pull-downs
Nnb yn bn vss vss nmos_slvt nfin=3 l=21n
Nnc yn cn vss vss nmos_slvt nfin=3 l=21n
Nnd yn dn vss vss nmos_slvt nfin=3 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=3 l=21n    $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
.ends div_nor4
