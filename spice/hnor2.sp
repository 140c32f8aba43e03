* hnor2: split-output hardened 2-input NOR
.subckt hnor2 ap an bp bn yp yn vdd vss
* yp side
Nmpa x ap vdd vdd pmos_lvt nfin=3 l=21n    $ series stack, 3 fins
Nmpb yp bp x vdd pmos_lvt nfin=3 l=21n     $ series stack, 3 fins
Nmpd yp yn vss vdd pmos_slvt nfin=2 l=21n  $ pull-down follows yn
* yn side
Nmna yn an vss vss nmos_lvt nfin=2 l=21n   $ parallel pull-down
Nmnb yn bn vss vss nmos_lvt nfin=2 l=21n   $ parallel pull-down
Nmnu yn yp vdd vss nmos_slvt nfin=2 l=21n  $ pull-up follows yp
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_x x vss {cwire}
.ends hnor2
