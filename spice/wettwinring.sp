* wettwinring: twin-ring clock generator macro
.subckt wettwinring ref_in clk_out div_clk n0 n1 n2 n3 n4
+ band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3 icp0 icp1 icp2 icp3
+ bias_en vco_en pre pfd_en div_rst bypass vwin_clk vhi vlo vmid vdd vss

* reference and detector
Xref ref_in refp refn vdd vss refbuf
Xpfd refp refn divp divn pfd_en up_bp dn_n up_p up_n dn_p vdd vss pfd

* bias, one branch a pump
Xbias bias_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b
+ vpre vhi_ref vmid_ref vlo_ref vdd vss bias

* twin pumps and filters
Xpump_a up_bp dn_n pfd_en icp0 icp1 icp2 icp3 pbias_a nbias_a vctrl_a vdd vss pump
Xpump_b up_bp dn_n pfd_en icp0 icp1 icp2 icp3 pbias_b nbias_b vctrl_b vdd vss pump
Xfilter_a vctrl_a c1node_a vdd vss filter
Xfilter_b vctrl_b c1node_b vdd vss filter

* C1 tie: bounds the twin difference, slow against a strike
Rtie c1node_a c1node_b {10k*rspread}

* preset and window
Xpreset pre vpre c1node_a c1node_b vdd vss preset
Xvwin vctrl_a vctrl_b vwin_clk vhi_ref vmid_ref vlo_ref vhi vlo vmid vdd vss vwin

* twin rings, output and divider
Xvco vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3
+ vco_en a0 a1 a2 b0 b1 b2 vdd vss vco
Xout a0 b0 ref_in bypass vco_en clk_out div_tap vdd vss outbuf
Xdiv div_tap n0 n1 n2 n3 n4 div_rst divp divn div_clk vdd vss divider
.ends wettwinring
