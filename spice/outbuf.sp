* outbuf: twin merge, divider tap, bypass mux
.subckt outbuf a0 b0 ref bypass en clk_out div_tap vdd vss

* twin merge
* a0 and b0 each drive half of the merging inverter, so a strike on one ring is outvoted. Both
* rest high while en is low, so the ring clock rc rests low.
Nmpa m a0 vdd vdd pmos_lvt nfin=4 l=21n  $ small load on the ring node
Nmna m a0 vss vss nmos_lvt nfin=4 l=21n  $ pull-down matches the a0 half
Nmpb m b0 vdd vdd pmos_lvt nfin=4 l=21n  $ twin of the a0 half
Nmnb m b0 vss vss nmos_lvt nfin=4 l=21n  $ pull-down matches the b0 half

* ring clock
Nip1 mb m vdd vdd pmos_lvt nfin=6 l=21n  $ drives rc and the tap buffer
Nin1 mb m vss vss nmos_lvt nfin=6 l=21n  $ matches the pull-up
Nip2 rc mb vdd vdd pmos_lvt nfin=6 l=21n  $ drives the mux gate and its flop
Nin2 rc mb vss vss nmos_lvt nfin=6 l=21n  $ matches the pull-up

* divider tap
Ntp div_tap mb vdd vdd pmos_lvt nfin=8 l=21n  $ four flop clock inputs
Ntn div_tap mb vss vss nmos_lvt nfin=8 l=21n  $ matches the pull-up

* control inversion
Nbp byb bypass vdd vdd pmos_lvt nfin=1 l=21n  $ static control, minimum
Nbn byb bypass vss vss nmos_lvt nfin=1 l=21n  $ static control, minimum

* ring select input: NOR(bypass, qf)
Ndrp1 drx bypass vdd vdd pmos_lvt nfin=2 l=21n  $ static select logic, series pair doubled
Ndrp2 dr qf drx vdd pmos_lvt nfin=2 l=21n  $ static select logic, series pair doubled
Ndrn1 dr bypass vss vss nmos_lvt nfin=1 l=21n  $ static select logic, minimum
Ndrn2 dr qf vss vss nmos_lvt nfin=1 l=21n  $ static select logic, minimum

* reference select input: NOR(byb, qr)
Ndfp1 dfx byb vdd vdd pmos_lvt nfin=2 l=21n  $ static select logic, series pair doubled
Ndfp2 df qr dfx vdd pmos_lvt nfin=2 l=21n  $ static select logic, series pair doubled
Ndfn1 df byb vss vss nmos_lvt nfin=1 l=21n  $ static select logic, minimum
Ndfn2 df qr vss vss nmos_lvt nfin=1 l=21n  $ static select logic, minimum

* reference select clear: NOR(bypass, ref)
* The reference flop is cleared only while ref is low, which keeps the mux glitch-free and
* releases the ring side even when ref has stopped.
Nfcp1 fcx bypass vdd vdd pmos_lvt nfin=2 l=21n  $ clear logic, minimum or doubled in series
Nfcp2 fclr ref fcx vdd pmos_lvt nfin=2 l=21n  $ clear logic, minimum or doubled in series
Nfcn1 fclr bypass vss vss nmos_lvt nfin=1 l=21n  $ clear logic, minimum or doubled in series
Nfcn2 fclr ref vss vss nmos_lvt nfin=1 l=21n  $ clear logic, minimum or doubled in series

* ring select clear: NOR(en, rc)
* The ring flop is cleared only while rc is low, as the reference flop only while ref is low, so a
* falling en never cuts a clk_out pulse. en low parks the rings with rc low, so the clear always comes.
Nrcp1 rcx en vdd vdd pmos_lvt nfin=2 l=21n  $ clear logic, series pair doubled
Nrcp2 rclr rc rcx vdd pmos_lvt nfin=2 l=21n  $ clear logic, series pair doubled
Nrcn1 rclr en vss vss nmos_lvt nfin=1 l=21n  $ clear logic, minimum
Nrcn2 rclr rc vss vss nmos_lvt nfin=1 l=21n  $ clear logic, minimum

* ring select flop, falling edge of rc
Nrkp rckb rc vdd vdd pmos_lvt nfin=1 l=21n  $ local clock inversion, minimum
Nrkn rckb rc vss vss nmos_lvt nfin=1 l=21n  $ local clock inversion, minimum
Nr1p1 ra1 dr vdd vdd pmos_lvt nfin=1 l=21n  $ master input, on while rc is high
Nr1p2 rm1 rckb ra1 vdd pmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr1n2 rm1 rc rb1 vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr1n1 rb1 dr vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr2p1 rc2 rm1 vdd vdd pmos_lvt nfin=2 l=21n  $ master NOR with the clear
Nr2p2 rm2 rclr rc2 vdd pmos_lvt nfin=2 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr2n1 rm2 rm1 vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr2n2 rm2 rclr vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr3p1 ra3 rm2 vdd vdd pmos_lvt nfin=1 l=21n  $ master keeper, on while rc is low
Nr3p2 rm1 rc ra3 vdd pmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr3n2 rm1 rckb rb3 vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr3n1 rb3 rm2 vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr4p1 ra4 rm2 vdd vdd pmos_lvt nfin=1 l=21n  $ slave input, on while rc is low
Nr4p2 rs1 rc ra4 vdd pmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr4n2 rs1 rckb rb4 vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr4n1 rb4 rm2 vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr5p1 rc5 rs1 vdd vdd pmos_lvt nfin=2 l=21n  $ slave NOR with the clear
Nr5p2 qr rclr rc5 vdd pmos_lvt nfin=2 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr5n1 qr rs1 vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr5n2 qr rclr vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr6p1 ra6 qr vdd vdd pmos_lvt nfin=1 l=21n  $ slave keeper, on while rc is high
Nr6p2 rs1 rckb ra6 vdd pmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr6n2 rs1 rc rb6 vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nr6n1 rb6 qr vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled

* reference select flop, falling edge of ref
Nfkp fckb ref vdd vdd pmos_lvt nfin=1 l=21n  $ local clock inversion, minimum
Nfkn fckb ref vss vss nmos_lvt nfin=1 l=21n  $ local clock inversion, minimum
Nf1p1 fa1 df vdd vdd pmos_lvt nfin=1 l=21n  $ master input, on while ref is high
Nf1p2 fm1 fckb fa1 vdd pmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf1n2 fm1 ref fb1 vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf1n1 fb1 df vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf2p1 fc2 fm1 vdd vdd pmos_lvt nfin=2 l=21n  $ master NOR with the clear
Nf2p2 fm2 fclr fc2 vdd pmos_lvt nfin=2 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf2n1 fm2 fm1 vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf2n2 fm2 fclr vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf3p1 fa3 fm2 vdd vdd pmos_lvt nfin=1 l=21n  $ master keeper, on while ref is low
Nf3p2 fm1 ref fa3 vdd pmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf3n2 fm1 fckb fb3 vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf3n1 fb3 fm2 vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf4p1 fa4 fm2 vdd vdd pmos_lvt nfin=1 l=21n  $ slave input, on while ref is low
Nf4p2 fs1 ref fa4 vdd pmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf4n2 fs1 fckb fb4 vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf4n1 fb4 fm2 vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf5p1 fc5 fs1 vdd vdd pmos_lvt nfin=2 l=21n  $ slave NOR with the clear
Nf5p2 qf fclr fc5 vdd pmos_lvt nfin=2 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf5n1 qf fs1 vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf5n2 qf fclr vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf6p1 fa6 qf vdd vdd pmos_lvt nfin=1 l=21n  $ slave keeper, on while ref is high
Nf6p2 fs1 fckb fa6 vdd pmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf6n2 fs1 ref fb6 vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled
Nf6n1 fb6 qf vss vss nmos_lvt nfin=1 l=21n  $ flop, minimum; NOR series pull-up doubled

* ring enable latch: ren = NOR(bypass, qrb), open only while rc and rcd are both low
* bypass reaches this latch tens of ps before a falling en parks the rings, because en drives the
* enable device of every ring stage. The latch drops ren while rc is still low, so an rc pulse cut
* short by the parking never starts on clk_out. The gate takes rcd, rc delayed by two inverters,
* while the latch closes on rc itself: a latch that closes just as bypass arrives has that delay to
* settle, so clk_out gets a whole pulse or none.
Nqbp qrb qr vdd vdd pmos_lvt nfin=1 l=21n  $ static, minimum
Nqbn qrb qr vss vss nmos_lvt nfin=1 l=21n  $ static, minimum
Nd1p rcm rc vdd vdd pmos_lvt nfin=2 l=21n  $ gate clock delay
Nd1n rcm rc vss vss nmos_lvt nfin=2 l=21n  $ gate clock delay
Nd2p rcd rcm vdd vdd pmos_lvt nfin=4 l=21n  $ drives the gate and the latch clock
Nd2n rcd rcm vss vss nmos_lvt nfin=4 l=21n  $ drives the gate and the latch clock
Nlop1 lox rc vdd vdd pmos_lvt nfin=2 l=21n  $ lopen = NOR(rc, rcd), series pair doubled
Nlop2 lopen rcd lox vdd pmos_lvt nfin=2 l=21n  $ lopen = NOR(rc, rcd), series pair doubled
Nlon1 lopen rc vss vss nmos_lvt nfin=2 l=21n  $ closes the latch fast on rc rising
Nlon2 lopen rcd vss vss nmos_lvt nfin=2 l=21n  $ closes the latch fast on rc rising
Nlcp lshut lopen vdd vdd pmos_lvt nfin=1 l=21n  $ latch clock inversion, minimum
Nlcn lshut lopen vss vss nmos_lvt nfin=1 l=21n  $ latch clock inversion, minimum
Nl1p1 la1 bypass vdd vdd pmos_lvt nfin=2 l=21n  $ latch input, on while lopen is high
Nl1p2 la2 qrb la1 vdd pmos_lvt nfin=2 l=21n  $ slow pull-up only reselects the ring
Nl1p3 ren lshut la2 vdd pmos_lvt nfin=2 l=21n  $ slow pull-up only reselects the ring
Nl1n3 ren lopen lb1 vss nmos_lvt nfin=2 l=21n  $ fast pull-down, the deselect path
Nl1n1 lb1 bypass vss vss nmos_lvt nfin=2 l=21n  $ fast pull-down, the deselect path
Nl1n2 lb1 qrb vss vss nmos_lvt nfin=2 l=21n  $ fast pull-down, the deselect path
Nl2p renk ren vdd vdd pmos_lvt nfin=1 l=21n  $ keeper inverter, minimum
Nl2n renk ren vss vss nmos_lvt nfin=1 l=21n  $ keeper inverter, minimum
Nl3p1 la3 renk vdd vdd pmos_lvt nfin=1 l=21n  $ keeper, on while lopen is low
Nl3p2 ren lopen la3 vdd pmos_lvt nfin=1 l=21n  $ keeper, minimum
Nl3n2 ren lshut lb3 vss nmos_lvt nfin=1 l=21n  $ keeper, minimum
Nl3n1 lb3 renk vss vss nmos_lvt nfin=1 l=21n  $ keeper, minimum

* clock gates
Ngrp1 gr rcd vdd vdd pmos_lvt nfin=4 l=21n  $ NAND(rcd, ren)
Ngrp2 gr ren vdd vdd pmos_lvt nfin=4 l=21n  $ clock gate, one fan-out of four to mx
Ngrn1 gr rcd grx vss nmos_lvt nfin=4 l=21n  $ clock gate, one fan-out of four to mx
Ngrn2 grx ren vss vss nmos_lvt nfin=4 l=21n  $ clock gate, one fan-out of four to mx
Ngfp1 gf ref vdd vdd pmos_lvt nfin=4 l=21n  $ NAND(ref, qf)
Ngfp2 gf qf vdd vdd pmos_lvt nfin=4 l=21n  $ clock gate, one fan-out of four to mx
Ngfn1 gf ref gfx vss nmos_lvt nfin=4 l=21n  $ clock gate, one fan-out of four to mx
Ngfn2 gfx qf vss vss nmos_lvt nfin=4 l=21n  $ clock gate, one fan-out of four to mx
Nmxp1 mx gr vdd vdd pmos_lvt nfin=4 l=21n  $ NAND(gr, gf), the selected clock
Nmxp2 mx gf vdd vdd pmos_lvt nfin=4 l=21n  $ drives the first output inverter
Nmxn1 mx gr mxx vss nmos_lvt nfin=4 l=21n  $ drives the first output inverter
Nmxn2 mxx gf vss vss nmos_lvt nfin=4 l=21n  $ drives the first output inverter

* output chain
Nop1 o1 mx vdd vdd pmos_lvt nfin=8 l=21n  $ taper of four
Non1 o1 mx vss vss nmos_lvt nfin=8 l=21n  $ matches the pull-up
Nop2 clk_out o1 vdd vdd pmos_lvt nfin=32 l=21n  $ 50 fF with edges near 15 ps
Non2 clk_out o1 vss vss nmos_lvt nfin=32 l=21n  $ matches the pull-up

* wire load
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_rc rc vss {cwire}
Cw_byb byb vss {cwire}
Cw_drx drx vss {cwire}
Cw_dr dr vss {cwire}
Cw_dfx dfx vss {cwire}
Cw_df df vss {cwire}
Cw_fcx fcx vss {cwire}
Cw_fclr fclr vss {cwire}
Cw_rcx rcx vss {cwire}
Cw_rclr rclr vss {cwire}
Cw_rckb rckb vss {cwire}
Cw_ra1 ra1 vss {cwire}
Cw_rb1 rb1 vss {cwire}
Cw_rm1 rm1 vss {cwire}
Cw_rc2 rc2 vss {cwire}
Cw_rm2 rm2 vss {cwire}
Cw_ra3 ra3 vss {cwire}
Cw_rb3 rb3 vss {cwire}
Cw_ra4 ra4 vss {cwire}
Cw_rb4 rb4 vss {cwire}
Cw_rs1 rs1 vss {cwire}
Cw_rc5 rc5 vss {cwire}
Cw_ra6 ra6 vss {cwire}
Cw_rb6 rb6 vss {cwire}
Cw_qr qr vss {cwire}
Cw_qrb qrb vss {cwire}
Cw_rcm rcm vss {cwire}
Cw_rcd rcd vss {cwire}
Cw_lox lox vss {cwire}
Cw_lopen lopen vss {cwire}
Cw_lshut lshut vss {cwire}
Cw_la1 la1 vss {cwire}
Cw_la2 la2 vss {cwire}
Cw_lb1 lb1 vss {cwire}
Cw_ren ren vss {cwire}
Cw_renk renk vss {cwire}
Cw_la3 la3 vss {cwire}
Cw_lb3 lb3 vss {cwire}
Cw_fckb fckb vss {cwire}
Cw_fa1 fa1 vss {cwire}
Cw_fb1 fb1 vss {cwire}
Cw_fm1 fm1 vss {cwire}
Cw_fc2 fc2 vss {cwire}
Cw_fm2 fm2 vss {cwire}
Cw_fa3 fa3 vss {cwire}
Cw_fb3 fb3 vss {cwire}
Cw_fa4 fa4 vss {cwire}
Cw_fb4 fb4 vss {cwire}
Cw_fs1 fs1 vss {cwire}
Cw_fc5 fc5 vss {cwire}
Cw_fa6 fa6 vss {cwire}
Cw_fb6 fb6 vss {cwire}
Cw_qf qf vss {cwire}
Cw_gr gr vss {cwire}
Cw_grx grx vss {cwire}
Cw_gf gf vss {cwire}
Cw_gfx gfx vss {cwire}
Cw_mx mx vss {cwire}
Cw_mxx mxx vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_clk_out clk_out vss {cwire}
Cw_div_tap div_tap vss {cwire}
.ends outbuf
