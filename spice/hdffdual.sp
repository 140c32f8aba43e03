* hdffdual: split-output resettable flip-flop with both output phases
*
* Every gate follows one rule (DR-48). Each follower or holder carries three strike peaks at ss
* (126 uA, .op at ss with the held node at vdd/2 and the gate at its driver's level): a PMOS
* follower holding a p copy low is 21 fins (131 uA), an NMOS follower holding an n copy high is
* 16 fins (127 uA). Each main drive beats the follower that it must overcome: a lone PMOS pull-up
* 8 fins (161 uA), two PMOS in series 14 fins (154 uA), a lone NMOS 6 fins (164 uA), two NMOS in
* series 10 fins (161 uA), three 14 fins (160 uA); gates of the pull-ups at the p copy's low level
* (33 mV), of the NMOS at the n copy's high level (0.634 V). A follower holds its copy where it
* barely conducts, so a 10 fC strike still moves a p copy by up to 0.24 V and an n copy by up to
* 0.29 V (0.44 V from a level coupled above the rail) at ss, past the slvt thresholds there
* (0.13 V n, 0.09 V p): the other copy's follower opens, but that copy's main drive beats it, and
* the other copy moves by 0.10 V at most (lone flop, every node in four held states, no state lost). A
* strike on a series node reaches its output only through a device that is on, against the
* output's holder. With 3-fin n-copy followers o1n moved by 0.81 V and o1p by 0.30 V.
.subckt hdffdual dp dn cp cn rp rn qp qn qbp qbn vdd vss
* active-low clear for the steering gates
Xclr rp rn kp kn vdd vss hdffdual_inv

* clock steering: o2 low sets, o3 low clears
Xn1 o4p o4n o2p o2n o1p o1n vdd vss hdffdual_nand2
Xn2 o1p o1n cp cn kp kn o2p o2n vdd vss hdffdual_nand3
Xn3 o2p o2n cp cn o4p o4n o3p o3n vdd vss hdffdual_nand3
Xn4 o3p o3n dp dn kp kn o4p o4n vdd vss hdffdual_nand3

* output latch, both phases out
Xn5 o2p o2n qbp qbn rp rn qp qn vdd vss hdffdual_aoi
Xn6 qp qn o3p o3n kp kn qbp qbn vdd vss hdffdual_nand3
.ends hdffdual

* hdffdual_inv: split-output inverter for the clear, private to hdffdual
.subckt hdffdual_inv ap an yp yn vdd vss
Nmp yp ap vdd vdd pmos_slvt nfin=8 l=21n    $ 161 uA, beats the 21-fin follower
Nmpd yp yn vss vdd pmos_slvt nfin=21 l=21n  $ holds kp low in the clear: 131 uA, three strike peaks
Nmn yn an vss vss nmos_slvt nfin=6 l=21n    $ 164 uA, beats the 16-fin follower
Nmnu yn yp vdd vss nmos_slvt nfin=16 l=21n  $ holds kn high: 127 uA, three strike peaks
* kn also takes a PMOS from the clear's p phase, so it sits at the rail while the divider counts
* and the steering stacks have their full drive; it is off while the clear is held.
Nmk yn ap vdd vdd pmos_slvt nfin=6 l=21n    $ 121 uA more at ss on kn, drain at vdd/2
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends hdffdual_inv

* hdffdual_nand2: split-output 2-input NAND, private to hdffdual
.subckt hdffdual_nand2 ap an bp bn yp yn vdd vss
Nmpa yp ap vdd vdd pmos_slvt nfin=8 l=21n   $ 161 uA, beats the 21-fin follower
Nmpb yp bp vdd vdd pmos_slvt nfin=8 l=21n
Nmpd yp yn vss vdd pmos_slvt nfin=21 l=21n  $ holds yp low: 131 uA, three strike peaks
Nmna yn an x vss nmos_slvt nfin=10 l=21n    $ series pair, 161 uA, beats the 16-fin follower
Nmnb x bn vss vss nmos_slvt nfin=10 l=21n
Nmnu yn yp vdd vss nmos_slvt nfin=16 l=21n  $ holds yn high: 127 uA, three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x x vss {cwire}
.ends hdffdual_nand2

* hdffdual_nand3: split-output 3-input NAND, private to hdffdual (o2, o3, o4 and qb)
.subckt hdffdual_nand3 ap an bp bn cp cn yp yn vdd vss
Nmpa yp ap vdd vdd pmos_slvt nfin=8 l=21n   $ parallel pull-ups, 161 uA, beat the 21-fin follower
Nmpb yp bp vdd vdd pmos_slvt nfin=8 l=21n
Nmpc yp cp vdd vdd pmos_slvt nfin=8 l=21n
Nmpd yp yn vss vdd pmos_slvt nfin=21 l=21n  $ holds yp low: 131 uA, three strike peaks
Nmna yn an x1 vss nmos_slvt nfin=14 l=21n   $ stack of three, 160 uA, beats the 16-fin follower
Nmnb x1 bn x2 vss nmos_slvt nfin=14 l=21n
Nmnc x2 cn vss vss nmos_slvt nfin=14 l=21n
Nmnu yn yp vdd vss nmos_slvt nfin=16 l=21n  $ holds yn high: 127 uA, three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends hdffdual_nand3

* hdffdual_aoi: split-output y = not(a b + r), private to hdffdual
.subckt hdffdual_aoi ap an bp bn rp rn yp yn vdd vss
Nmpr xp rp vdd vdd pmos_slvt nfin=14 l=21n  $ clear cuts the pull-up; in series with a or b
Nmpa yp ap xp vdd pmos_slvt nfin=14 l=21n   $ set side, pair 154 uA, beats the 21-fin follower
Nmpb yp bp xp vdd pmos_slvt nfin=14 l=21n   $ hold side
Nmpd yp yn vss vdd pmos_slvt nfin=21 l=21n  $ holds qp low: 131 uA, three strike peaks
Nmna yn an xn vss nmos_slvt nfin=10 l=21n   $ series pair, 161 uA, beats the 16-fin follower
Nmnb xn bn vss vss nmos_slvt nfin=10 l=21n
Nmnr yn rn vss vss nmos_slvt nfin=6 l=21n   $ clear pulls q low in one gate: 164 uA
Nmnu yn yp vdd vss nmos_slvt nfin=16 l=21n  $ holds qn high: 127 uA, three strike peaks
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
.ends hdffdual_aoi
