* hinv: split-output hardened inverter
.subckt hinv ap an yp yn vdd vss
* yp side
Nmp yp ap vdd vdd pmos_lvt nfin=2 l=21n    $ pull-up, 2 fins for FO2 speed
Nmpd yp yn vss vdd pmos_slvt nfin=2 l=21n  $ pull-down follows yn; slvt brings yp low near |Vt|
* yn side
Nmn yn an vss vss nmos_lvt nfin=2 l=21n    $ pull-down, matches the pull-up
Nmnu yn yp vdd vss nmos_slvt nfin=2 l=21n  $ pull-up follows yp; 2 fins, it sits on every path
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends hinv
