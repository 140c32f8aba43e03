* pfd: split-output phase-frequency detector
.subckt pfd refp refn divp divn en up_bp dn_n up_p up_n dn_p vdd vss
* the two flip-flops
Xfu vdd vdd refp refn rp rn up_p up_n vdd vss hdff
Xfd vdd vdd divp divn rp rn dq_p dq_n vdd vss hdff
* AND of UP and DN, or en low: clear
* The clear rises with ab but falls only once ab has passed four more gates: the flip-flops'
* steering gates take that long to settle, and a shorter clear let 15 mV mismatch set them
* again while the clock was still high.
Xa1 up_p up_n dq_p dq_n ab_p ab_n vdd vss hnand2
Xd1 ab_p ab_n abd1_p abd1_n vdd vss hinv
Xd2 abd1_p abd1_n abd2_p abd2_n vdd vss hinv
Xd3 abd2_p abd2_n abd3_p abd3_n vdd vss hinv
Xd4 abd3_p abd3_n abd4_p abd4_n vdd vss hinv
Xa2 ab_p ab_n abd4_p abd4_n en en rp rn vdd vss pfd_nand3
* pump PMOS gate drive
* Both pumps' UP switches and their dummies load up_bp: four gates in parallel drive it.
Xub1 up_p up_n up_bp up_bn vdd vss hinv
Xub2 up_p up_n up_bp up_bn vdd vss hinv
Xub3 up_p up_n up_bp up_bn vdd vss hinv
Xub4 up_p up_n up_bp up_bn vdd vss hinv
* pump NMOS gate drive, two stages to keep the polarity
* DN reaches the pumps one gate later than UP, so the loop settles about one gate delay early.
Xdb0 dq_p dq_n dqb_p dqb_n vdd vss hinv
Xdb1 dqb_p dqb_n dn_p dn_n vdd vss hinv
Xdb2 dqb_p dqb_n dn_p dn_n vdd vss hinv
Xdb3 dqb_p dqb_n dn_p dn_n vdd vss hinv
Xdb4 dqb_p dqb_n dn_p dn_n vdd vss hinv
.ends pfd

* pfd_nand3: split-output 3-input NAND for the clear, private to pfd
.subckt pfd_nand3 ap an bp bn cp cn yp yn vdd vss
* yp side
Nmpa yp ap vdd vdd pmos_lvt nfin=2 l=21n   $ parallel pull-up
Nmpb yp bp vdd vdd pmos_lvt nfin=2 l=21n   $ parallel pull-up
Nmpc yp cp vdd vdd pmos_lvt nfin=2 l=21n   $ parallel pull-up
Nmpd yp yn vss vdd pmos_slvt nfin=2 l=21n  $ pull-down follows yn
* yn side
Nmna yn an x1 vss nmos_lvt nfin=3 l=21n    $ stack of three, 3 fins
Nmnb x1 bn x2 vss nmos_lvt nfin=3 l=21n    $ stack of three, 3 fins
Nmnc x2 cn vss vss nmos_lvt nfin=3 l=21n   $ stack of three, 3 fins
Nmnu yn yp vdd vss nmos_slvt nfin=4 l=21n  $ pull-up follows yp; 4 fins keep the on-time as with two inputs
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends pfd_nand3
