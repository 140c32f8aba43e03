* hdff: split-output resettable rising-edge D flip-flop
.subckt hdff dp dn cp cn rp rn qp qn vdd vss
* active-low clear for the steering gates
Xclr rp rn kp kn vdd vss hinv
* clock steering: o2 low sets, o3 low clears
Xn1 o4p o4n o2p o2n o1p o1n vdd vss hnand2
Xn2 o1p o1n cp cn kp kn o2p o2n vdd vss hdff_nand3
Xn3 o2p o2n cp cn o4p o4n o3p o3n vdd vss hdff_nand3
Xn4 o3p o3n dp dn kp kn o4p o4n vdd vss hdff_nand3
* output latch
Xn5 o2p o2n qbp qbn rp rn qp qn vdd vss hdff_aoi
Xn6 qp qn o3p o3n kp kn qbp qbn vdd vss hdff_nand3
.ends hdff

* hdff_nand3: split-output 3-input NAND, private to hdff
.subckt hdff_nand3 ap an bp bn cp cn yp yn vdd vss
* yp side
Nmpa yp ap vdd vdd pmos_lvt nfin=2 l=21n   $ parallel pull-up
Nmpb yp bp vdd vdd pmos_lvt nfin=2 l=21n   $ parallel pull-up
Nmpc yp cp vdd vdd pmos_lvt nfin=2 l=21n   $ parallel pull-up
Nmpd yp yn vss vdd pmos_slvt nfin=2 l=21n  $ pull-down follows yn
* yn side
Nmna yn an x1 vss nmos_lvt nfin=3 l=21n    $ stack of three, 3 fins
Nmnb x1 bn x2 vss nmos_lvt nfin=3 l=21n    $ stack of three, 3 fins
Nmnc x2 cn vss vss nmos_lvt nfin=3 l=21n   $ stack of three, 3 fins
Nmnu yn yp vdd vss nmos_slvt nfin=2 l=21n  $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends hdff_nand3

* hdff_aoi: split-output y = not(a b + r), the output gate, private to hdff
.subckt hdff_aoi ap an bp bn rp rn yp yn vdd vss
* yp side
Nmpr xp rp vdd vdd pmos_lvt nfin=4 l=21n   $ clear cuts the pull-up; 4 fins, in series with q's rise
Nmpa yp ap xp vdd pmos_lvt nfin=3 l=21n    $ set side, 3 fins for the output load
Nmpb yp bp xp vdd pmos_lvt nfin=3 l=21n    $ hold side
Nmpd yp yn vss vdd pmos_slvt nfin=3 l=21n  $ pull-down follows yn, 3 fins for the output load
* yn side
Nmna yn an xn vss nmos_lvt nfin=3 l=21n    $ series pair
Nmnb xn bn vss vss nmos_lvt nfin=3 l=21n   $ series pair
Nmnr yn rn vss vss nmos_lvt nfin=2 l=21n   $ clear pulls q low in one gate
Nmnu yn yp vdd vss nmos_slvt nfin=3 l=21n  $ pull-up follows yp, 3 fins for the output load
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
.ends hdff_aoi
