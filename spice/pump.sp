* pump: current-steering charge pump, binary legs, replica trim
.subckt pump up_bp dn_n en icp0 icp1 icp2 icp3 pbias nbias out vdd vss

* steering switches
Nsup  pu up_bp out vdd pmos_slvt nfin=40 l=21n  $ UP to out, gate only from up_bp; slvt and wide: up_bp falls only to about 0.15 V
Nsupd pu up_i  x   vdd pmos_slvt nfin=40 l=21n  $ UP dummy, same size as the switch
Nsdn  pd dn_n  out vss nmos_slvt nfin=16 l=21n  $ DN to out, gate only from dn_n (rises to about vdd - 0.15 V); slvt for overdrive from that high
Nsdnd pd dn_i  x   vss nmos_slvt nfin=16 l=21n  $ DN dummy, same size as the switch
* dummy drive: each dummy gate is pulled to a held level near that of its switch's gate (a
* p-driven low near |Vtp|, an n-driven high near vdd - Vtn), so pu and pd sit at the same voltage
* between pulses as during them. The levels come from diodes, not from followers, so the dummies
* are back on within tens of ps after a pulse and no cycle carries the last one's state.
Niupu up_i  up_bp vdd  vdd pmos_slvt nfin=2 l=21n  $ strong pull-up: the dummy turns off early
Niupd up_i  up_bp plow vss nmos_lvt nfin=1 l=21n  $ 1 fin: loses to Niupu while up_bp falls
Nidnd dn_i  dn_n  vss  vss nmos_slvt nfin=2 l=21n  $ strong pull-down: the dummy turns off early
Nidnu dn_i  dn_n  nhigh vdd pmos_lvt nfin=1 l=21n  $ 1 fin: loses to Nidnd while dn_n rises
* held levels
Nplb plow pgu vdd vdd pmos_lvt nfin=2 l=42n  $ one UP device's current (0.78 uA)
Npld plow vss vss vdd pmos_slvt nfin=2 l=21n  $ diode of the hinv's slvt pull-down: the level of up_bp's low
Nnhb nhigh ngu vss vss nmos_lvt nfin=2 l=42n  $ one DN device's current
Nnhd nhigh vdd vdd vss nmos_slvt nfin=4 l=21n  $ diode of the hinv's slvt pull-up at half its current density: dn_n's high in lock
Cpl plow vss {0.3p*cspread}  $ takes the dummy gate's charge at each switching
Cnh nhigh vss {0.3p*cspread}

* leg enables: on = en and icp bit
Nenbp onb_u en vdd vdd pmos_lvt nfin=1 l=21n
Nenbn onb_u en vss vss nmos_lvt nfin=1 l=21n
Nenp on_u onb_u vdd vdd pmos_lvt nfin=1 l=21n
Nenn on_u onb_u vss vss nmos_lvt nfin=1 l=21n
Nnd0pa onb_0 en   vdd vdd pmos_lvt nfin=1 l=21n
Nnd0pb onb_0 icp0 vdd vdd pmos_lvt nfin=1 l=21n
Nnd0na onb_0 en   nd0 vss nmos_lvt nfin=1 l=21n
Nnd0nb nd0  icp0 vss  vss nmos_lvt nfin=1 l=21n
Non0p on_0 onb_0 vdd vdd pmos_lvt nfin=1 l=21n
Non0n on_0 onb_0 vss vss nmos_lvt nfin=1 l=21n
Nnd1pa onb_1 en   vdd vdd pmos_lvt nfin=1 l=21n
Nnd1pb onb_1 icp1 vdd vdd pmos_lvt nfin=1 l=21n
Nnd1na onb_1 en   nd1 vss nmos_lvt nfin=1 l=21n
Nnd1nb nd1  icp1 vss  vss nmos_lvt nfin=1 l=21n
Non1p on_1 onb_1 vdd vdd pmos_lvt nfin=1 l=21n
Non1n on_1 onb_1 vss vss nmos_lvt nfin=1 l=21n
Nnd2pa onb_2 en   vdd vdd pmos_lvt nfin=1 l=21n
Nnd2pb onb_2 icp2 vdd vdd pmos_lvt nfin=1 l=21n
Nnd2na onb_2 en   nd2 vss nmos_lvt nfin=1 l=21n
Nnd2nb nd2  icp2 vss  vss nmos_lvt nfin=1 l=21n
Non2p on_2 onb_2 vdd vdd pmos_lvt nfin=1 l=21n
Non2n on_2 onb_2 vss vss nmos_lvt nfin=1 l=21n
Nnd3pa onb_3 en   vdd vdd pmos_lvt nfin=1 l=21n
Nnd3pb onb_3 icp3 vdd vdd pmos_lvt nfin=1 l=21n
Nnd3na onb_3 en   nd3 vss nmos_lvt nfin=1 l=21n
Nnd3nb nd3  icp3 vss  vss nmos_lvt nfin=1 l=21n
Non3p on_3 onb_3 vdd vdd pmos_lvt nfin=1 l=21n
Non3n on_3 onb_3 vss vss nmos_lvt nfin=1 l=21n

* leg gate switches: pass the bias when on, pull the sources off otherwise
Ntpun pbias on_u  pgu vss nmos_lvt nfin=1 l=21n  $ pass pbias
Ntpup pbias onb_u pgu vdd pmos_lvt nfin=1 l=21n
Nopu  pgu on_u vdd vdd pmos_lvt nfin=1 l=21n  $ off: gate to vdd
Ntnun ngate on_u  ngu vss nmos_lvt nfin=1 l=21n  $ pass ngate
Ntnup ngate onb_u ngu vdd pmos_lvt nfin=1 l=21n
Nonux ngu onb_u vss vss nmos_lvt nfin=1 l=21n  $ off: gate to vss
Ntp0n pbias on_0  pg0 vss nmos_lvt nfin=1 l=21n  $ pass pbias
Ntp0p pbias onb_0 pg0 vdd pmos_lvt nfin=1 l=21n
Nop0  pg0 on_0 vdd vdd pmos_lvt nfin=1 l=21n  $ off: gate to vdd
Ntn0n ngate on_0  ng0 vss nmos_lvt nfin=1 l=21n  $ pass ngate
Ntn0p ngate onb_0 ng0 vdd pmos_lvt nfin=1 l=21n
Non0x ng0 onb_0 vss vss nmos_lvt nfin=1 l=21n  $ off: gate to vss
Ntp1n pbias on_1  pg1 vss nmos_lvt nfin=1 l=21n  $ pass pbias
Ntp1p pbias onb_1 pg1 vdd pmos_lvt nfin=1 l=21n
Nop1  pg1 on_1 vdd vdd pmos_lvt nfin=1 l=21n  $ off: gate to vdd
Ntn1n ngate on_1  ng1 vss nmos_lvt nfin=1 l=21n  $ pass ngate
Ntn1p ngate onb_1 ng1 vdd pmos_lvt nfin=1 l=21n
Non1x ng1 onb_1 vss vss nmos_lvt nfin=1 l=21n  $ off: gate to vss
Ntp2n pbias on_2  pg2 vss nmos_lvt nfin=1 l=21n  $ pass pbias
Ntp2p pbias onb_2 pg2 vdd pmos_lvt nfin=1 l=21n
Nop2  pg2 on_2 vdd vdd pmos_lvt nfin=1 l=21n  $ off: gate to vdd
Ntn2n ngate on_2  ng2 vss nmos_lvt nfin=1 l=21n  $ pass ngate
Ntn2p ngate onb_2 ng2 vdd pmos_lvt nfin=1 l=21n
Non2x ng2 onb_2 vss vss nmos_lvt nfin=1 l=21n  $ off: gate to vss
Ntp3n pbias on_3  pg3 vss nmos_lvt nfin=1 l=21n  $ pass pbias
Ntp3p pbias onb_3 pg3 vdd pmos_lvt nfin=1 l=21n
Nop3  pg3 on_3 vdd vdd pmos_lvt nfin=1 l=21n  $ off: gate to vdd
Ntn3n ngate on_3  ng3 vss nmos_lvt nfin=1 l=21n  $ pass ngate
Ntn3p ngate onb_3 ng3 vdd pmos_lvt nfin=1 l=21n
Non3x ng3 onb_3 vss vss nmos_lvt nfin=1 l=21n  $ off: gate to vss

* UP sources, unit leg, always on with en (8 devices)
Nuu_0 pu pgu vdd vdd pmos_lvt nfin=2 l=42n  $ 0.78 uA each: 2 fins, a small pu against charge sharing
Nuu_1 pu pgu vdd vdd pmos_lvt nfin=2 l=42n
Nuu_2 pu pgu vdd vdd pmos_lvt nfin=2 l=42n
Nuu_3 pu pgu vdd vdd pmos_lvt nfin=2 l=42n
Nuu_4 pu pgu vdd vdd pmos_lvt nfin=2 l=42n
Nuu_5 pu pgu vdd vdd pmos_lvt nfin=2 l=42n
Nuu_6 pu pgu vdd vdd pmos_lvt nfin=2 l=42n
Nuu_7 pu pgu vdd vdd pmos_lvt nfin=2 l=42n
* DN sources, unit leg, always on with en (8 devices)
Ndu_0 pd ngu vss vss nmos_lvt nfin=2 l=42n  $ 0.78 uA each, l=42n for output resistance
Ndu_1 pd ngu vss vss nmos_lvt nfin=2 l=42n
Ndu_2 pd ngu vss vss nmos_lvt nfin=2 l=42n
Ndu_3 pd ngu vss vss nmos_lvt nfin=2 l=42n
Ndu_4 pd ngu vss vss nmos_lvt nfin=2 l=42n
Ndu_5 pd ngu vss vss nmos_lvt nfin=2 l=42n
Ndu_6 pd ngu vss vss nmos_lvt nfin=2 l=42n
Ndu_7 pd ngu vss vss nmos_lvt nfin=2 l=42n
* UP sources, leg 0: 1 unit current in 8 devices
Nu0_0 pu pg0 vdd vdd pmos_lvt nfin=2 l=42n  $ 1 unit currents over 8 devices
Nu0_1 pu pg0 vdd vdd pmos_lvt nfin=2 l=42n
Nu0_2 pu pg0 vdd vdd pmos_lvt nfin=2 l=42n
Nu0_3 pu pg0 vdd vdd pmos_lvt nfin=2 l=42n
Nu0_4 pu pg0 vdd vdd pmos_lvt nfin=2 l=42n
Nu0_5 pu pg0 vdd vdd pmos_lvt nfin=2 l=42n
Nu0_6 pu pg0 vdd vdd pmos_lvt nfin=2 l=42n
Nu0_7 pu pg0 vdd vdd pmos_lvt nfin=2 l=42n
* DN sources, leg 0: 1 unit current in 8 devices
Nd0_0 pd ng0 vss vss nmos_lvt nfin=2 l=42n  $ 1 unit currents over 8 devices
Nd0_1 pd ng0 vss vss nmos_lvt nfin=2 l=42n
Nd0_2 pd ng0 vss vss nmos_lvt nfin=2 l=42n
Nd0_3 pd ng0 vss vss nmos_lvt nfin=2 l=42n
Nd0_4 pd ng0 vss vss nmos_lvt nfin=2 l=42n
Nd0_5 pd ng0 vss vss nmos_lvt nfin=2 l=42n
Nd0_6 pd ng0 vss vss nmos_lvt nfin=2 l=42n
Nd0_7 pd ng0 vss vss nmos_lvt nfin=2 l=42n
* UP sources, leg 1: 2 unit currents in 8 devices
Nu1_0 pu pg1 vdd vdd pmos_lvt nfin=4 l=42n  $ 2 unit currents over 8 devices
Nu1_1 pu pg1 vdd vdd pmos_lvt nfin=4 l=42n
Nu1_2 pu pg1 vdd vdd pmos_lvt nfin=4 l=42n
Nu1_3 pu pg1 vdd vdd pmos_lvt nfin=4 l=42n
Nu1_4 pu pg1 vdd vdd pmos_lvt nfin=4 l=42n
Nu1_5 pu pg1 vdd vdd pmos_lvt nfin=4 l=42n
Nu1_6 pu pg1 vdd vdd pmos_lvt nfin=4 l=42n
Nu1_7 pu pg1 vdd vdd pmos_lvt nfin=4 l=42n
* DN sources, leg 1: 2 unit currents in 8 devices
Nd1_0 pd ng1 vss vss nmos_lvt nfin=4 l=42n  $ 2 unit currents over 8 devices
Nd1_1 pd ng1 vss vss nmos_lvt nfin=4 l=42n
Nd1_2 pd ng1 vss vss nmos_lvt nfin=4 l=42n
Nd1_3 pd ng1 vss vss nmos_lvt nfin=4 l=42n
Nd1_4 pd ng1 vss vss nmos_lvt nfin=4 l=42n
Nd1_5 pd ng1 vss vss nmos_lvt nfin=4 l=42n
Nd1_6 pd ng1 vss vss nmos_lvt nfin=4 l=42n
Nd1_7 pd ng1 vss vss nmos_lvt nfin=4 l=42n
* UP sources, leg 2: 4 unit currents in 8 devices
Nu2_0 pu pg2 vdd vdd pmos_lvt nfin=8 l=42n  $ 4 unit currents over 8 devices
Nu2_1 pu pg2 vdd vdd pmos_lvt nfin=8 l=42n
Nu2_2 pu pg2 vdd vdd pmos_lvt nfin=8 l=42n
Nu2_3 pu pg2 vdd vdd pmos_lvt nfin=8 l=42n
Nu2_4 pu pg2 vdd vdd pmos_lvt nfin=8 l=42n
Nu2_5 pu pg2 vdd vdd pmos_lvt nfin=8 l=42n
Nu2_6 pu pg2 vdd vdd pmos_lvt nfin=8 l=42n
Nu2_7 pu pg2 vdd vdd pmos_lvt nfin=8 l=42n
* DN sources, leg 2: 4 unit currents in 8 devices
Nd2_0 pd ng2 vss vss nmos_lvt nfin=8 l=42n  $ 4 unit currents over 8 devices
Nd2_1 pd ng2 vss vss nmos_lvt nfin=8 l=42n
Nd2_2 pd ng2 vss vss nmos_lvt nfin=8 l=42n
Nd2_3 pd ng2 vss vss nmos_lvt nfin=8 l=42n
Nd2_4 pd ng2 vss vss nmos_lvt nfin=8 l=42n
Nd2_5 pd ng2 vss vss nmos_lvt nfin=8 l=42n
Nd2_6 pd ng2 vss vss nmos_lvt nfin=8 l=42n
Nd2_7 pd ng2 vss vss nmos_lvt nfin=8 l=42n
* UP sources, leg 3: 8 unit currents in 8 devices
Nu3_0 pu pg3 vdd vdd pmos_lvt nfin=16 l=42n  $ 8 unit currents over 8 devices
Nu3_1 pu pg3 vdd vdd pmos_lvt nfin=16 l=42n
Nu3_2 pu pg3 vdd vdd pmos_lvt nfin=16 l=42n
Nu3_3 pu pg3 vdd vdd pmos_lvt nfin=16 l=42n
Nu3_4 pu pg3 vdd vdd pmos_lvt nfin=16 l=42n
Nu3_5 pu pg3 vdd vdd pmos_lvt nfin=16 l=42n
Nu3_6 pu pg3 vdd vdd pmos_lvt nfin=16 l=42n
Nu3_7 pu pg3 vdd vdd pmos_lvt nfin=16 l=42n
* DN sources, leg 3: 8 unit currents in 8 devices
Nd3_0 pd ng3 vss vss nmos_lvt nfin=16 l=42n  $ 8 unit currents over 8 devices
Nd3_1 pd ng3 vss vss nmos_lvt nfin=16 l=42n
Nd3_2 pd ng3 vss vss nmos_lvt nfin=16 l=42n
Nd3_3 pd ng3 vss vss nmos_lvt nfin=16 l=42n
Nd3_4 pd ng3 vss vss nmos_lvt nfin=16 l=42n
Nd3_5 pd ng3 vss vss nmos_lvt nfin=16 l=42n
Nd3_6 pd ng3 vss vss nmos_lvt nfin=16 l=42n
Nd3_7 pd ng3 vss vss nmos_lvt nfin=16 l=42n

* steering node: the dummies steer the idle currents into x, which the trim holds at out. Cx takes
* a lone pulse's charge (3 fC moves x 1.5 mV), so pu and pd barely move when the switches steer.
* x is not driven by a follower: that would hide the legs' own DN to UP mismatch from the trim, and
* a separate replica left 7.4 uA rms net current at code 4 under 15 mV offsets against 0.6 uA here.
Cx x vss {2p*cspread}

* replica amplifier: PMOS pair, out against x; its output current trims ngate
* tail of four UP units (3.1 uA at tt), off with en: one unit carried 0.22 uA at ss -40 C and
* the trim lost the steering node
Nat0_0 tail pgu vdd vdd pmos_lvt nfin=2 l=42n  $ units, so their offsets average
Nat0_1 tail pgu vdd vdd pmos_lvt nfin=2 l=42n
Nat0_2 tail pgu vdd vdd pmos_lvt nfin=2 l=42n
Nat0_3 tail pgu vdd vdd pmos_lvt nfin=2 l=42n
Naia  ada x   tail vdd pmos_slvt nfin=4 l=42n  $ slvt pair: input range down to 0.3 vdd
Naib  ngate out tail vdd pmos_slvt nfin=4 l=42n
Nala  ada ada vss vss nmos_lvt nfin=2 l=42n  $ mirror at the DN unit's gate voltage
Nalb  ngate ada vss vss nmos_lvt nfin=2 l=42n
Rtrim ngate nbias {60k*rspread}  $ 60k: about 25 mV of reach on the DN gate at ss -40 C, where 20k gave 4 mV
Cng ngate vss {2.5p*cspread}  $ holds the DN gate through a strike; dominant pole of the trim loop

* wire load
Cw_pu pu vss {cwire}
Cw_pd pd vss {cwire}
Cw_x x vss {cwire}
Cw_up_i up_i vss {cwire}
Cw_plow plow vss {cwire}
Cw_dn_i dn_i vss {cwire}
Cw_nhigh nhigh vss {cwire}
Cw_onb_u onb_u vss {cwire}
Cw_on_u on_u vss {cwire}
Cw_onb_0 onb_0 vss {cwire}
Cw_onb_1 onb_1 vss {cwire}
Cw_onb_2 onb_2 vss {cwire}
Cw_onb_3 onb_3 vss {cwire}
Cw_on_0 on_0 vss {cwire}
Cw_on_1 on_1 vss {cwire}
Cw_on_2 on_2 vss {cwire}
Cw_on_3 on_3 vss {cwire}
Cw_nd0 nd0 vss {cwire}
Cw_nd1 nd1 vss {cwire}
Cw_nd2 nd2 vss {cwire}
Cw_nd3 nd3 vss {cwire}
Cw_pgu pgu vss {cwire}
Cw_pg0 pg0 vss {cwire}
Cw_pg1 pg1 vss {cwire}
Cw_pg2 pg2 vss {cwire}
Cw_pg3 pg3 vss {cwire}
Cw_ngu ngu vss {cwire}
Cw_ng0 ng0 vss {cwire}
Cw_ng1 ng1 vss {cwire}
Cw_ng2 ng2 vss {cwire}
Cw_ng3 ng3 vss {cwire}
Cw_tail tail vss {cwire}
Cw_ada ada vss {cwire}
Cw_ngate ngate vss {cwire}
Cw_out out vss {cwire}
.ends pump
