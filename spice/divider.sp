* divider: synchronous split-output divide-by-N, N = 10..16
.subckt divider div_tap n0 n1 n2 n3 n4 div_rst divp divn div_clk vdd vss
* clock and clear into split pairs
Xck1 div_tap div_tap kbp kbn vdd vss div_clkin
Xck2 kbp kbn cp cn vdd vss div_clkbuf
Xrs1 div_rst div_rst rbp rbn vdd vss div_clkin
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

* static decodes of N for the load, as split pairs
* Each p copy drives only PMOS gates and each n copy only NMOS gates, so a strike, which can only
* raise a p copy or lower an n copy, only turns a load device off. The followers that hold a p copy
* low and an n copy high are the devices such a strike fights: each carries three strike peaks.
* Even so a falling strike's peak (42 uA at ss) pulls an n copy from 0.650 to 0.407 V against
* its follower (.op at ss), which takes most of the drive of the NMOS on it. So each decode that
* a next-state gate's NMOS takes has a second n copy with its own follower, and that NMOS a twin
* on it: a strike reaches one copy, and the other device alone is as strong as the one device
* was unstruck.
Xn0b n0 n0 n0bp n0bn n0bn2 vdd vss div_dec_inv2
Xn1b n1 n1 n1bp n1bn vdd vss div_dec_inv
Xn1 n1bp n1bn n1p n1n n1n2 vdd vss div_dec_inv2
Xn2b n2 n2 n2bp n2bn vdd vss div_dec_inv
Xn2 n2bp n2bn n2p n2n n2n2 vdd vss div_dec_inv2
Xn3b n3 n3 n3bp n3bn vdd vss div_dec_inv
Xn3 n3bp n3bn n3p n3n n3n2 vdd vss div_dec_inv2
Xs2 n0 n1 s2p s2n s2n2 vdd vss div_dec_nor2
Xs3 n0 n1 n2 s3p s3n s3n2 vdd vss div_dec_nor3

* next state from both flop phases and the borrows
* The counter's gates use slvt devices: at ss with doubled wires they switch
* about a quarter faster than lvt, which the 180 ps cycle needs. The flops follow one rule of
* their own (hdffdual.sp). A series node that a static term of N can leave floating sits under
* that term, so while the decode is 0 it is cut off from yn (div_g0's x2, div_gz2's and div_gz3's
* x4), or is held by three strike peaks (div_g1's x5).
Xg0 q0p q0n ubp ubn n0bp n0bn n0bn2 e0p e0n vdd vss div_g0
Xg1 q1p q1n q0p q0n b1p b1n b0p b0n tcp tcn n1p n1n n1n2 n1bn e1p e1n vdd vss div_g1
Xg2 q2p q2n y2p y2n b2p b2n z2p z2n tcp tcn n2p n2n n2n2 n2bn e2p e2n vdd vss div_g1
Xg3 q3p q3n y3p y3n b3p b3n z3p z3n tcp tcn n3p n3n n3n2 n3bn e3p e3n vdd vss div_g1
Xgz2 b1p b1n q0p q0n ubp ubn ucp ucn s2p s2n s2n2 ez2p ez2n vdd vss div_gz2
Xgz3 b2p b2n b1p b1n q0p q0n ubp ubn ucp ucn s3p s3n s3n2 ez3p ez3n vdd vss div_gz3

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

* The next-state gates and their buffers follow the flip-flop's one rule (DR-48, hdffdual.sp): each
* follower carries three strike peaks at ss (PMOS 21 fins, 131 uA; NMOS 16 fins, 127 uA), and each
* main drive beats the follower that it must overcome. Currents from .op at ss with the driven node
* at vdd/2, PMOS gates at the p copy's low level (33 mV), NMOS gates at the n copy's high level
* (0.634 V): PMOS lone 8 fins 161 uA, two in series 14 fins 154 uA, three 21 fins 157 uA, four
* 28 fins 159 uA; NMOS lone 6 fins 164 uA, two 10 fins 161 uA, three 14 fins 160 uA, four 18 fins
* 158 uA. A strike on a series node reaches the output only through a device that is on, against
* the output's follower. With 3- to 5-fin followers, strikes on e1n, ez2p and the series nodes of
* bit 3's and the borrow's gates miscounted at ss.

* div_inv: split-output inverter (D buffers, the output's first stage)
.subckt div_inv ap an yp yn vdd vss
Nmp yp ap vdd vdd pmos_slvt nfin=8 l=21n    $ 161 uA, beats the 21-fin follower
Nmpd yp yn vss vdd pmos_slvt nfin=21 l=21n  $ holds yp low: 131 uA, three strike peaks
Nmn yn an vss vss nmos_slvt nfin=6 l=21n    $ 164 uA, beats the 16-fin follower
Nmnu yn yp vdd vss nmos_slvt nfin=16 l=21n  $ holds yn high: 127 uA, three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends div_inv

* div_clkin: split-output inverter into the clock and clear buffers
.subckt div_clkin ap an yp yn vdd vss
Nmp yp ap vdd vdd pmos_slvt nfin=6 l=21n    $ 6 fins into the 24-fin buffer; div_tap sees 12
Nmpd yp yn vss vdd pmos_slvt nfin=6 l=21n  $ pull-down follows yn
Nmn yn an vss vss nmos_slvt nfin=6 l=21n    $ matches the pull-up
Nmnu yn yp vdd vss nmos_slvt nfin=6 l=21n  $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends div_clkin

* div_clkbuf: split-output inverter for the flops' clock and clear
.subckt div_clkbuf ap an yp yn vdd vss
* Sixteen clock gates of the eight flops (8 PMOS and 14 NMOS fins each), or their clears (8 + 14
* PMOS and 6 + 6 NMOS fins a flop), as the flops' one rule sizes them: 24 fins, twice the 12 before.
Nmp yp ap vdd vdd pmos_slvt nfin=24 l=21n  $ 483 uA at ss, drain at vdd/2
Nmpd yp yn vss vdd pmos_slvt nfin=24 l=21n  $ pull-down follows yn, 150 uA
Nmn yn an vss vss nmos_slvt nfin=24 l=21n  $ 655 uA
Nmnu yn yp vdd vss nmos_slvt nfin=24 l=21n  $ pull-up follows yp, 190 uA
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends div_clkbuf

* div_g0: y = not(a (b + s)), split-output
.subckt div_g0 ap an bp bn sp sn sn2 yp yn vdd vss
Npa yp ap vdd vdd pmos_slvt nfin=8 l=21n    $ alone, 161 uA
Npb x1 bp vdd vdd pmos_slvt nfin=14 l=21n   $ series pair, 154 uA
Nps yp sp x1 vdd pmos_slvt nfin=14 l=21n    $ series pair, static
Npd yp yn vss vdd pmos_slvt nfin=21 l=21n   $ holds yp low: 131 uA, three strike peaks
* The static term sits next to yn, a at the bottom: while s is 0 and b is 0, x2 floats cut off
* from yn, so a strike there moves nothing; while s or b is on, x2 is yn's own node.
Nnb yn bn x2 vss nmos_slvt nfin=10 l=21n    $ parallel, each in a pair with a: 161 uA
Nns yn sn x2 vss nmos_slvt nfin=10 l=21n    $ static
Nns2 yn sn2 x2 vss nmos_slvt nfin=10 l=21n  $ twin on the decode's second n copy
Nna x2 an vss vss nmos_slvt nfin=10 l=21n   $ stack of two
Nnu yn yp vdd vss nmos_slvt nfin=16 l=21n   $ holds yn high: 127 uA, three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends div_g0

* div_g1: y = not(q1 q0 + b1 b0 + t s), split-output
* Bits 2 and 3 use it as y = not(q z' + b z + t s) with their registered borrow z.
.subckt div_g1 q1p q1n q0p q0n b1p b1n b0p b0n tp tn sp sn sn2 sbn yp yn vdd vss
* yp side: (q1|q0)(b1|b0)(t|s)
Npq1 x1 q1p vdd vdd pmos_slvt nfin=21 l=21n  $ stack of three groups, 157 uA with one on in each
Npq0 x1 q0p vdd vdd pmos_slvt nfin=21 l=21n
Npb1 x2 b1p x1 vdd pmos_slvt nfin=21 l=21n
Npb0 x2 b0p x1 vdd pmos_slvt nfin=21 l=21n
Npt yp tp x2 vdd pmos_slvt nfin=21 l=21n
Nps yp sp x2 vdd pmos_slvt nfin=21 l=21n
Npd yp yn vss vdd pmos_slvt nfin=21 l=21n   $ holds yp low: 131 uA, three strike peaks
* yn side: q1 q0 + b1 b0 + t s
Nnq1 yn q1n x3 vss nmos_slvt nfin=10 l=21n   $ pairs in series, 161 uA
Nnq0 x3 q0n vss vss nmos_slvt nfin=10 l=21n
Nnb1 yn b1n x4 vss nmos_slvt nfin=10 l=21n
Nnb0 x4 b0n vss vss nmos_slvt nfin=10 l=21n
Nnt yn tn x5 vss nmos_slvt nfin=10 l=21n
Nns x5 sn vss vss nmos_slvt nfin=10 l=21n
Nns2 x5 sn2 vss vss nmos_slvt nfin=10 l=21n  $ twin on the decode's second n copy
* Hold x5 high from the decode's complement while the bit of N is 0. Left floating, x5 leaked to
* ground, and when tc rose it took yn's charge; at ss a falling strike there in the load cycle
* took the rest, and the bit loaded a 1.
Nnh x5 sbn vdd vss nmos_slvt nfin=21 l=21n   $ 127 uA, three strike peaks, gate at 0.634 V
Nnu yn yp vdd vss nmos_slvt nfin=16 l=21n   $ holds yn high: 127 uA, three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
.ends div_g1

* div_gz2: y = not(a b c + t s), split-output
.subckt div_gz2 ap an bp bn cp cn tp tn sp sn sn2 yp yn vdd vss
Npa x1 ap vdd vdd pmos_slvt nfin=14 l=21n   $ two groups in series, 154 uA
Npb x1 bp vdd vdd pmos_slvt nfin=14 l=21n
Npc x1 cp vdd vdd pmos_slvt nfin=14 l=21n
Npt yp tp x1 vdd pmos_slvt nfin=14 l=21n
Nps yp sp x1 vdd pmos_slvt nfin=14 l=21n
Npd yp yn vss vdd pmos_slvt nfin=21 l=21n   $ holds yp low: 131 uA, three strike peaks
Nna yn an x2 vss nmos_slvt nfin=14 l=21n    $ stack of three, 160 uA
Nnb x2 bn x3 vss nmos_slvt nfin=14 l=21n
Nnc x3 cn vss vss nmos_slvt nfin=14 l=21n
* The static term sits next to yn: while the decode is 0, x4 is cut off from yn.
Nns yn sn x4 vss nmos_slvt nfin=10 l=21n    $ pair with t, 161 uA
Nns2 yn sn2 x4 vss nmos_slvt nfin=10 l=21n  $ twin on the decode's second n copy
Nnt x4 tn vss vss nmos_slvt nfin=10 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=16 l=21n   $ holds yn high: 127 uA, three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
.ends div_gz2

* div_gz3: y = not(a b c d + t s), split-output
.subckt div_gz3 ap an bp bn cp cn dp dn tp tn sp sn sn2 yp yn vdd vss
Npa x1 ap vdd vdd pmos_slvt nfin=14 l=21n   $ two groups in series, 154 uA
Npb x1 bp vdd vdd pmos_slvt nfin=14 l=21n
Npc x1 cp vdd vdd pmos_slvt nfin=14 l=21n
Npd x1 dp vdd vdd pmos_slvt nfin=14 l=21n
Npt yp tp x1 vdd pmos_slvt nfin=14 l=21n
Nps yp sp x1 vdd pmos_slvt nfin=14 l=21n
Npr yp yn vss vdd pmos_slvt nfin=21 l=21n   $ holds yp low: 131 uA, three strike peaks
Nna yn an x2 vss nmos_slvt nfin=18 l=21n    $ stack of four, 158 uA
Nnb x2 bn x3 vss nmos_slvt nfin=18 l=21n
Nnc x3 cn x5 vss nmos_slvt nfin=18 l=21n
Nnd x5 dn vss vss nmos_slvt nfin=18 l=21n
* The static term sits next to yn: while the decode is 0, x4 is cut off from yn.
Nns yn sn x4 vss nmos_slvt nfin=10 l=21n    $ pair with t, 161 uA
Nns2 yn sn2 x4 vss nmos_slvt nfin=10 l=21n  $ twin on the decode's second n copy
Nnt x4 tn vss vss nmos_slvt nfin=10 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=16 l=21n   $ holds yn high: 127 uA, three strike peaks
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
Npa x1 ap vdd vdd pmos_slvt nfin=28 l=21n    $ stack of four, 159 uA
Npb x2 bp x1 vdd pmos_slvt nfin=28 l=21n
Npc x3 cp x2 vdd pmos_slvt nfin=28 l=21n
Npd yp dp x3 vdd pmos_slvt nfin=28 l=21n
Npr yp yn vss vdd pmos_slvt nfin=21 l=21n   $ holds yp low: 131 uA, three strike peaks
Nna yn an vss vss nmos_slvt nfin=6 l=21n     $ parallel pull-downs, 164 uA each
Nnb yn bn vss vss nmos_slvt nfin=6 l=21n
Nnc yn cn vss vss nmos_slvt nfin=6 l=21n
Nnd yn dn vss vss nmos_slvt nfin=6 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=16 l=21n   $ holds yn high: 127 uA, three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
.ends div_nor4

* div_dec_inv: split-output inverter for the static decodes
* The followers hold the copies against strikes, and the pull-up and pull-down are sized to
* overcome them while the other copy is still moving. Currents from .op at ss with the struck
* copy at vdd/2 and each gate at its driver's level.
.subckt div_dec_inv ap an yp yn vdd vss
Nmp yp ap vdd vdd pmos_slvt nfin=8 l=21n    $ 172 uA, above the follower's 131
Nmpd yp yn vss vdd pmos_slvt nfin=21 l=21n  $ holds yp low: 131 uA, three strike peaks
Nmn yn an vss vss nmos_slvt nfin=6 l=21n    $ 173 uA, above the follower's 127
Nmnu yn yp vdd vss nmos_slvt nfin=16 l=21n  $ holds yn high: 127 uA, three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends div_dec_inv

* div_dec_inv2: div_dec_inv with a second n copy for a next-state gate's twin NMOS
.subckt div_dec_inv2 ap an yp yn yn2 vdd vss
Nmp yp ap vdd vdd pmos_slvt nfin=8 l=21n    $ 172 uA, above the follower's 131
Nmpd yp yn vss vdd pmos_slvt nfin=21 l=21n  $ holds yp low: 131 uA, three strike peaks
Nmn yn an vss vss nmos_slvt nfin=6 l=21n    $ 173 uA, above the follower's 127
Nmnu yn yp vdd vss nmos_slvt nfin=16 l=21n  $ holds yn high: 127 uA, three strike peaks
Nmn2 yn2 an vss vss nmos_slvt nfin=6 l=21n  $ second n copy, as yn
Nmnu2 yn2 yp vdd vss nmos_slvt nfin=16 l=21n
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_yn2 yn2 vss {cwire}
.ends div_dec_inv2

* div_dec_nor2: split-output 2-input NOR for the static decodes
.subckt div_dec_nor2 a b yp yn yn2 vdd vss
Npa x a vdd vdd pmos_slvt nfin=16 l=21n     $ stack of two, 189 uA
Npb yp b x vdd pmos_slvt nfin=16 l=21n
Npd yp yn vss vdd pmos_slvt nfin=21 l=21n   $ holds yp low: 131 uA
Nna yn a vss vss nmos_slvt nfin=6 l=21n     $ 173 uA each
Nnb yn b vss vss nmos_slvt nfin=6 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=16 l=21n   $ holds yn high: 127 uA
Nna2 yn2 a vss vss nmos_slvt nfin=6 l=21n   $ second n copy, as yn
Nnb2 yn2 b vss vss nmos_slvt nfin=6 l=21n
Nnu2 yn2 yp vdd vss nmos_slvt nfin=16 l=21n
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_yn2 yn2 vss {cwire}
Cw_x x vss {cwire}
.ends div_dec_nor2

* div_dec_nor3: split-output 3-input NOR for the static decodes
.subckt div_dec_nor3 a b c yp yn yn2 vdd vss
Npa x1 a vdd vdd pmos_slvt nfin=22 l=21n    $ stack of three, 178 uA
Npb x2 b x1 vdd pmos_slvt nfin=22 l=21n
Npc yp c x2 vdd pmos_slvt nfin=22 l=21n
Npd yp yn vss vdd pmos_slvt nfin=21 l=21n   $ holds yp low: 131 uA
Nna yn a vss vss nmos_slvt nfin=6 l=21n     $ 173 uA each
Nnb yn b vss vss nmos_slvt nfin=6 l=21n
Nnc yn c vss vss nmos_slvt nfin=6 l=21n
Nnu yn yp vdd vss nmos_slvt nfin=16 l=21n   $ holds yn high: 127 uA
Nna2 yn2 a vss vss nmos_slvt nfin=6 l=21n   $ second n copy, as yn
Nnb2 yn2 b vss vss nmos_slvt nfin=6 l=21n
Nnc2 yn2 c vss vss nmos_slvt nfin=6 l=21n
Nnu2 yn2 yp vdd vss nmos_slvt nfin=16 l=21n
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_yn2 yn2 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends div_dec_nor3
