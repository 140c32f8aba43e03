* ringstage: one node of the twin rings
.subckt ringstage in_own in_twin en out vctrl_a vctrl_b band0 band1 band2 band3 vdd vss
* ring inverter of the thesis on a radiation-tolerant PLL, III-C, single-ended

* own-ring inverter
Npo out in_own vdd vdd pmos_lvt nfin=64 l=42n  $ long for flicker, sets the rise
Nno out in_own x vss nmos_lvt nfin=64 l=42n    $ long for flicker, matches the pull-up

* twin-fed inverter
* The twin-fed inverters alone form a six-inversion loop, a latch (ring A 111, ring B 000).
* They are kept at 3/8 of the own inverter and share its starved tail, so the own ring always wins.
Npt out in_twin vdd vdd pmos_lvt nfin=24 l=42n  $ 3/8 of the own pull-up
Nnt out in_twin x vss nmos_lvt nfin=24 l=42n    $ 3/8 of the own pull-down

* enable
Nen x en tail vss nmos_lvt nfin=160 l=21n  $ wide, little drop in the stack
Npe out en vdd vdd pmos_lvt nfin=2 l=21n   $ holds out high at rest, nothing opposes it

* starved tail
Nsa tail vctrl_a vss vss nmos_slvt nfin=32 l=42n  $ half the starving, slvt for a low-supply window
Nsb tail vctrl_b vss vss nmos_slvt nfin=32 l=42n  $ the other half, same size
Nsf tail vdd vss vss nmos_slvt nfin=24 l=42n      $ fixed floor, sets the gain to about 30 % of f

* gate load
* MOS load rather than ideal C: it does not follow cspread, so code 0 still reaches 4 GHz at ss hot.
Ncn vss out vss vss nmos_lvt nfin=408 l=42n  $ sets code 0 near 4.4 GHz at ss hot
Ncp vdd out vdd vdd pmos_lvt nfin=408 l=42n  $ the same for the low half of the swing

* switched-capacitor band
Nb0 c0 band0 vss vss nmos_lvt nfin=16 l=21n   $ on-resistance times C under 10 ps
Nb1 c1 band1 vss vss nmos_lvt nfin=32 l=21n   $ scaled with its C
Nb2 c2 band2 vss vss nmos_lvt nfin=64 l=21n   $ scaled with its C
Nb3 c3 band3 vss vss nmos_lvt nfin=128 l=21n  $ scaled with its C
Cb0 out c0 {10f*cspread}
Cb1 out c1 {20f*cspread}
Cb2 out c2 {40f*cspread}
Cb3 out c3 {80f*cspread}

* bleed for the open switch
* An open switch leaves its C node floating and the operating point fails, so a large R defines it.
Rb0 c0 vss {1meg*rspread}
Rb1 c1 vss {1meg*rspread}
Rb2 c2 vss {1meg*rspread}
Rb3 c3 vss {1meg*rspread}

* wire load
Cw_x x vss {cwire}
Cw_tail tail vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_out out vss {cwire}
.ends ringstage
