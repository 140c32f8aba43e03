* refbuf: reference pad input to a split pair
.subckt refbuf ref_in refp refn vdd vss
* pad input stage
Nmp1 a ref_in vdd vdd pmos_lvt nfin=3 l=21n  $ pad stage, sharpens the 30 ps edge
Nmn1 a ref_in vss vss nmos_lvt nfin=3 l=21n  $ pad stage
Cw_a a vss {cwire}
* split pair to both PFD clock inputs
Xo a a refp refn vdd vss hinv
.ends refbuf
