* hdffdual: split-output resettable flip-flop with both output phases
.subckt hdffdual dp dn cp cn rp rn qp qn qbp qbn vdd vss
* active-low clear for the steering gates
Xclr rp rn kp kn vdd vss hdffdual_inv

* clock steering: o2 low sets, o3 low clears
Xn1 o4p o4n o2p o2n o1p o1n vdd vss hdffdual_nand2
Xn2 o1p o1n cp cn kp kn o2p o2n vdd vss hdffdual_nand3
Xn3 o2p o2n cp cn o4p o4n o3p o3n vdd vss hdffdual_nand3h
Xn4 o3p o3n dp dn kp kn o4p o4n vdd vss hdffdual_nand3

* output latch, both phases out
Xn5 o2p o2n qbp qbn rp rn qp qn vdd vss hdffdual_aoi
Xn6 qp qn o3p o3n kp kn qbp qbn vdd vss hdffdual_nand3q
.ends hdffdual

* hdffdual_inv: split-output inverter for the clear, private to hdffdual
.subckt hdffdual_inv ap an yp yn vdd vss
Nmp yp ap vdd vdd pmos_slvt nfin=2 l=21n    $ static clear, minimum split inverter
Nmpd yp yn vss vdd pmos_slvt nfin=2 l=21n
Nmn yn an vss vss nmos_slvt nfin=2 l=21n
Nmnu yn yp vdd vss nmos_slvt nfin=2 l=21n
* A strike on kn cut the steering stacks for about 300 ps while the follower alone held it
* high, so kn also gets a PMOS from the clear's p phase. A strike can then lift kn only while
* the clear is held, when the output gates clear the flop as well.
Nmk yn ap vdd vdd pmos_slvt nfin=6 l=21n    $ 129 uA at ss, drain at vdd/2: three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends hdffdual_inv

* hdffdual_nand2: split-output 2-input NAND, private to hdffdual
.subckt hdffdual_nand2 ap an bp bn yp yn vdd vss
Nmpa yp ap vdd vdd pmos_slvt nfin=4 l=21n   $ o1 sets the setup time: 4 fins against the wire load
Nmpb yp bp vdd vdd pmos_slvt nfin=4 l=21n
* Size the follower at 8 fins, as in the steering NANDs: with 3 fins a rising strike on o1p while
* the clock was high lifted it far enough for yn's follower to raise o1n, which set the flop.
Nmpd yp yn vss vdd pmos_slvt nfin=8 l=21n  $ pull-down follows yn
Nmna yn an x vss nmos_slvt nfin=5 l=21n     $ series pair, 5 fins
Nmnb x bn vss vss nmos_slvt nfin=5 l=21n
Nmnu yn yp vdd vss nmos_slvt nfin=3 l=21n  $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x x vss {cwire}
.ends hdffdual_nand2

* hdffdual_nand3: split-output 3-input NAND, private to hdffdual
.subckt hdffdual_nand3 ap an bp bn cp cn yp yn vdd vss
Nmpa yp ap vdd vdd pmos_slvt nfin=4 l=21n   $ parallel pull-ups, 4 fins against the wire load
Nmpb yp bp vdd vdd pmos_slvt nfin=4 l=21n
Nmpc yp cp vdd vdd pmos_slvt nfin=4 l=21n
* Size the follower at 8 fins, twice the pull-ups: it alone brings o2p and o3p low at the clock
* edge, and with 3 fins a strike held o3p near 0.55 V through the high phase, so q kept its value.
Nmpd yp yn vss vdd pmos_slvt nfin=8 l=21n  $ pull-down follows yn
Nmna yn an x1 vss nmos_slvt nfin=6 l=21n    $ stack of three, 6 fins
Nmnb x1 bn x2 vss nmos_slvt nfin=6 l=21n
Nmnc x2 cn vss vss nmos_slvt nfin=6 l=21n
Nmnu yn yp vdd vss nmos_slvt nfin=3 l=21n  $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends hdffdual_nand3

* hdffdual_nand3h: hdffdual_nand3 with o3p held low by three strike peaks, private to hdffdual
* With an 8-fin follower a rising strike on bit 0's o3p at ss lost an edge; the pull-ups grow
* with the holder, so that they still win while yn is low.
.subckt hdffdual_nand3h ap an bp bn cp cn yp yn vdd vss
Nmpa yp ap vdd vdd pmos_slvt nfin=8 l=21n  $ parallel pull-ups, 145 uA, above the holder's 128
Nmpb yp bp vdd vdd pmos_slvt nfin=8 l=21n
Nmpc yp cp vdd vdd pmos_slvt nfin=8 l=21n
Nmpd yp yn vss vdd pmos_slvt nfin=22 l=21n  $ holds o3p low: 128 uA, three strike peaks
Nmna yn an x1 vss nmos_slvt nfin=6 l=21n    $ stack of three, 6 fins
Nmnb x1 bn x2 vss nmos_slvt nfin=6 l=21n
Nmnc x2 cn vss vss nmos_slvt nfin=6 l=21n
Nmnu yn yp vdd vss nmos_slvt nfin=3 l=21n  $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends hdffdual_nand3h

* hdffdual_aoi: split-output y = not(a b + r), private to hdffdual
.subckt hdffdual_aoi ap an bp bn rp rn yp yn vdd vss
Nmpr xp rp vdd vdd pmos_slvt nfin=6 l=21n   $ clear cuts the pull-up; 6 fins, in series with q's rise
Nmpa yp ap xp vdd pmos_slvt nfin=5 l=21n    $ set side, 5 fins for the outside load
Nmpb yp bp xp vdd pmos_slvt nfin=5 l=21n    $ hold side
Nmpd yp yn vss vdd pmos_slvt nfin=6 l=21n  $ pull-down follows yn, 6 fins for the outside load
Nmna yn an xn vss nmos_slvt nfin=5 l=21n    $ series pair
Nmnb xn bn vss vss nmos_slvt nfin=5 l=21n
Nmnr yn rn vss vss nmos_slvt nfin=2 l=21n   $ clear pulls q low in one gate
Nmnu yn yp vdd vss nmos_slvt nfin=6 l=21n  $ pull-up follows yp, 6 fins for the outside load
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
.ends hdffdual_aoi

* hdffdual_nand3q: split-output 3-input NAND for qb, private to hdffdual
.subckt hdffdual_nand3q ap an bp bn cp cn yp yn vdd vss
* Hold qbp low with three strike peaks. With a 6-fin follower a rising strike on qbp at ss lifted
* it past 0.5 V, its NMOS follower raised qbn, and once the clock fell the latch cleared q.
Nmpa yp ap vdd vdd pmos_slvt nfin=8 l=21n  $ parallel pull-ups, 145 uA, above the holder's 128
Nmpb yp bp vdd vdd pmos_slvt nfin=8 l=21n
Nmpc yp cp vdd vdd pmos_slvt nfin=8 l=21n
Nmpd yp yn vss vdd pmos_slvt nfin=22 l=21n  $ holds qbp low: 128 uA, three strike peaks
Nmna yn an x1 vss nmos_slvt nfin=6 l=21n   $ stack of three, 6 fins
Nmnb x1 bn x2 vss nmos_slvt nfin=6 l=21n
Nmnc x2 cn vss vss nmos_slvt nfin=6 l=21n
Nmnu yn yp vdd vss nmos_slvt nfin=6 l=21n  $ pull-up follows yp, 6 fins for the outside load
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends hdffdual_nand3q
