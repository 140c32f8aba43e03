* vco: twin cross-coupled starved rings
.subckt vco vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3 en a0 a1 a2 b0 b1 b2 vdd vss

* ring A
* en low holds a0 and b0 high, so the rest state is a0 a1 a2 = 1 0 1 in both rings.
Xa0 a2 b2 en a0 vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 vdd vss ringstage
Xa1 a0 b0 vdd a1 vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 vdd vss ringstage
Xa2 a1 b1 vdd a2 vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 vdd vss ringstage

* ring B
Xb0 b2 a2 en b0 vctrl_a vctrl_b band_b0 band_b1 band_b2 band_b3 vdd vss ringstage
Xb1 b0 a0 vdd b1 vctrl_a vctrl_b band_b0 band_b1 band_b2 band_b3 vdd vss ringstage
Xb2 b1 a1 vdd b2 vctrl_a vctrl_b band_b0 band_b1 band_b2 band_b3 vdd vss ringstage

* wire load
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
.ends vco
