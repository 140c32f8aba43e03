* preset: transmission gates from vpre to both C1 nodes
.subckt preset pre vpre c1node_a c1node_b vdd vss
* pre_b
Nip pre_b pre vdd vdd pmos_lvt nfin=2 l=21n
Nin pre_b pre vss vss nmos_lvt nfin=2 l=21n
* gate to C1 of pump A
Nan c1node_a pre   vpre vss nmos_rvt nfin=32 l=21n  $ rvt: lower leakage; width for the 0.3 us preset at ss
Nap c1node_a pre_b vpre vdd pmos_rvt nfin=32 l=21n
* gate to C1 of pump B
Nbn c1node_b pre   vpre vss nmos_rvt nfin=32 l=21n
Nbp c1node_b pre_b vpre vdd pmos_rvt nfin=32 l=21n
Cw_pre_b pre_b vss {cwire}
Cw_c1node_a c1node_a vss {cwire}
Cw_c1node_b c1node_b vss {cwire}
.ends preset
