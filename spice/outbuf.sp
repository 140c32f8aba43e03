* outbuf: twin merge, divider tap, bypass mux
.subckt outbuf a0 b0 ref bypass en clk_out div_tap vdd vss

* Every node past the merge is held by at least three strike peaks (126 uA at ss, drain at vdd/2),
* so a 10 fC strike neither flips a select nor adds a clk_out edge: a lone NMOS of 6 fins gives
* 152 uA, a lone PMOS of 8 fins 148 uA, a stack of two 9-fin NMOS 133 uA, of two 13-fin PMOS
* 130 uA and of three 20-fin PMOS 136 uA. The reference select is sized rather than twinned: a
* select taken only when two copies agree guards the ring side alone, and in bypass a falling
* strike on one copy would still cut a reference pulse.

* twin merge
* a0 and b0 each drive half of the merging inverter, so a strike on one ring is outvoted. Both
* rest high while en is low, so the ring clock rc rests low.
Nmpa m a0 vdd vdd pmos_lvt nfin=4 l=21n  $ small load on the ring node; both halves 148 uA
Nmna m a0 vss vss nmos_lvt nfin=4 l=21n  $ pull-down matches the a0 half; both halves 203 uA
Nmpb m b0 vdd vdd pmos_lvt nfin=4 l=21n  $ twin of the a0 half
Nmnb m b0 vss vss nmos_lvt nfin=4 l=21n  $ pull-down matches the b0 half

* ring clock
Nip1 mb m vdd vdd pmos_lvt nfin=8 l=21n  $ three strike peaks
Nin1 mb m vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nip2 rc mb vdd vdd pmos_lvt nfin=10 l=21n  $ drives the gate delay, the flop clock buffer and lopen
Nin2 rc mb vss vss nmos_lvt nfin=8 l=21n  $ matches the pull-up

* divider tap
Ntp div_tap mb vdd vdd pmos_lvt nfin=8 l=21n  $ four flop clock inputs
Ntn div_tap mb vss vss nmos_lvt nfin=8 l=21n  $ matches the pull-up

* control inversion
Nbp byb bypass vdd vdd pmos_lvt nfin=8 l=21n  $ three strike peaks
Nbn byb bypass vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks

* flop clocks
* Each select flop takes its clock through a buffer of its own, which carries the sized flop's
* gates and spares the reference pin and the ring clock that load.
Ncbp rcb rc vdd vdd pmos_lvt nfin=8 l=21n  $ three strike peaks
Ncbn rcb rc vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nckp rck rcb vdd vdd pmos_lvt nfin=10 l=21n  $ ring flop clock and its clear, about 80 fins of gate
Nckn rck rcb vss vss nmos_lvt nfin=8 l=21n  $ matches the pull-up
Nfbp refb ref vdd vdd pmos_lvt nfin=8 l=21n  $ three strike peaks, less load than the flop it spares
Nfbn refb ref vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nfrp fck refb vdd vdd pmos_lvt nfin=10 l=21n  $ reference flop clock, its clear and the gate
Nfrn fck refb vss vss nmos_lvt nfin=8 l=21n  $ matches the pull-up

* ring select input: NOR(bypass, qf)
Ndrp1 drx bypass vdd vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Ndrp2 dr qf drx vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Ndrn1 dr bypass vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Ndrn2 dr qf vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks

* reference select input: NOR(byb, qr)
Ndfp1 dfx byb vdd vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Ndfp2 df qr dfx vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Ndfn1 df byb vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Ndfn2 df qr vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks

* reference select clear: NOR(bypass, fck)
* The reference flop is cleared only while the reference is low, which keeps the mux glitch-free
* and releases the ring side even when the reference has stopped.
Nfcp1 fcx bypass vdd vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nfcp2 fclr fck fcx vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nfcn1 fclr bypass vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nfcn2 fclr fck vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks

* ring select clear: NOR(en, rck)
* The ring flop is cleared only while rc is low, as the reference flop only while ref is low, so a
* falling en never cuts a clk_out pulse. en low parks the rings with rc low, so the clear always comes.
Nrcp1 rcx en vdd vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nrcp2 rclr rck rcx vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nrcn1 rclr en vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nrcn2 rclr rck vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks

* ring select flop, falling edge of rck
Nrkp rckb rck vdd vdd pmos_lvt nfin=8 l=21n  $ local clock inversion, three strike peaks
Nrkn rckb rck vss vss nmos_lvt nfin=6 l=21n  $ local clock inversion, three strike peaks
Nr1p1 ra1 dr vdd vdd pmos_lvt nfin=13 l=21n  $ master input, on while rck is high
Nr1p2 rm1 rckb ra1 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nr1n2 rm1 rck rb1 vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nr1n1 rb1 dr vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nr2p1 rc2 rm1 vdd vdd pmos_lvt nfin=13 l=21n  $ master NOR with the clear
Nr2p2 rm2 rclr rc2 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nr2n1 rm2 rm1 vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nr2n2 rm2 rclr vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nr3p1 ra3 rm2 vdd vdd pmos_lvt nfin=13 l=21n  $ master keeper, on while rck is low
Nr3p2 rm1 rck ra3 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nr3n2 rm1 rckb rb3 vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nr3n1 rb3 rm2 vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nr4p1 ra4 rm2 vdd vdd pmos_lvt nfin=13 l=21n  $ slave input, on while rck is low
Nr4p2 rs1 rck ra4 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nr4n2 rs1 rckb rb4 vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nr4n1 rb4 rm2 vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nr5p1 rc5 rs1 vdd vdd pmos_lvt nfin=13 l=21n  $ slave NOR with the clear
Nr5p2 qr rclr rc5 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nr5n1 qr rs1 vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nr5n2 qr rclr vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nr6p1 ra6 qr vdd vdd pmos_lvt nfin=13 l=21n  $ slave keeper, on while rck is high
Nr6p2 rs1 rckb ra6 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nr6n2 rs1 rck rb6 vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nr6n1 rb6 qr vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks

* reference select flop, falling edge of fck
Nfkp fckb fck vdd vdd pmos_lvt nfin=8 l=21n  $ local clock inversion, three strike peaks
Nfkn fckb fck vss vss nmos_lvt nfin=6 l=21n  $ local clock inversion, three strike peaks
Nf1p1 fa1 df vdd vdd pmos_lvt nfin=13 l=21n  $ master input, on while fck is high
Nf1p2 fm1 fckb fa1 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nf1n2 fm1 fck fb1 vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nf1n1 fb1 df vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nf2p1 fc2 fm1 vdd vdd pmos_lvt nfin=13 l=21n  $ master NOR with the clear
Nf2p2 fm2 fclr fc2 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nf2n1 fm2 fm1 vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nf2n2 fm2 fclr vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nf3p1 fa3 fm2 vdd vdd pmos_lvt nfin=13 l=21n  $ master keeper, on while fck is low
Nf3p2 fm1 fck fa3 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nf3n2 fm1 fckb fb3 vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nf3n1 fb3 fm2 vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nf4p1 fa4 fm2 vdd vdd pmos_lvt nfin=13 l=21n  $ slave input, on while fck is low
Nf4p2 fs1 fck fa4 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nf4n2 fs1 fckb fb4 vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nf4n1 fb4 fm2 vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nf5p1 fc5 fs1 vdd vdd pmos_lvt nfin=13 l=21n  $ slave NOR with the clear
Nf5p2 qf fclr fc5 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nf5n1 qf fs1 vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nf5n2 qf fclr vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nf6p1 fa6 qf vdd vdd pmos_lvt nfin=13 l=21n  $ slave keeper, on while fck is high
Nf6p2 fs1 fckb fa6 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nf6n2 fs1 fck fb6 vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nf6n1 fb6 qf vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks

* ring enable latch: ren = NOR(bypass, qrb), open only while rc and rcd are both low
* bypass reaches this latch tens of ps before a falling en parks the rings, because en drives the
* enable device of every ring stage. The latch drops ren while rc is still low, so an rc pulse cut
* short by the parking never starts on clk_out. The gate takes rcd, rc delayed by two inverters,
* while the latch closes on rc itself: a latch that closes just as bypass arrives has that delay to
* settle, so clk_out gets a whole pulse or none.
Nqbp qrb qr vdd vdd pmos_lvt nfin=8 l=21n  $ three strike peaks
Nqbn qrb qr vss vss nmos_lvt nfin=6 l=21n  $ three strike peaks
Nd1p rcm rc vdd vdd pmos_lvt nfin=8 l=21n  $ gate clock delay, three strike peaks
Nd1n rcm rc vss vss nmos_lvt nfin=6 l=21n  $ gate clock delay, three strike peaks
Nd2p rcd rcm vdd vdd pmos_lvt nfin=10 l=21n  $ drives the gate and the latch clock
Nd2n rcd rcm vss vss nmos_lvt nfin=8 l=21n  $ drives the gate and the latch clock
Nlop1 lox rc vdd vdd pmos_lvt nfin=13 l=21n  $ lopen = NOR(rc, rcd), series pair, three strike peaks
Nlop2 lopen rcd lox vdd pmos_lvt nfin=13 l=21n  $ lopen = NOR(rc, rcd), series pair, three strike peaks
Nlon1 lopen rc vss vss nmos_lvt nfin=6 l=21n  $ closes the latch fast on rc rising
Nlon2 lopen rcd vss vss nmos_lvt nfin=6 l=21n  $ closes the latch fast on rc rising
Nlcp lshut lopen vdd vdd pmos_lvt nfin=8 l=21n  $ latch clock inversion, three strike peaks
Nlcn lshut lopen vss vss nmos_lvt nfin=6 l=21n  $ latch clock inversion, three strike peaks
Nl1p1 la1 bypass vdd vdd pmos_lvt nfin=20 l=21n  $ latch input, on while lopen is high
Nl1p2 la2 qrb la1 vdd pmos_lvt nfin=20 l=21n  $ stack of three, three strike peaks
Nl1p3 ren lshut la2 vdd pmos_lvt nfin=20 l=21n  $ stack of three, three strike peaks
Nl1n3 ren lopen lb1 vss nmos_lvt nfin=9 l=21n  $ deselect path, series pair, three strike peaks
Nl1n1 lb1 bypass vss vss nmos_lvt nfin=9 l=21n  $ deselect path, series pair, three strike peaks
Nl1n2 lb1 qrb vss vss nmos_lvt nfin=9 l=21n  $ deselect path, series pair, three strike peaks
Nl2p renk ren vdd vdd pmos_lvt nfin=8 l=21n  $ keeper inverter, three strike peaks
Nl2n renk ren vss vss nmos_lvt nfin=6 l=21n  $ keeper inverter, three strike peaks
Nl3p1 la3 renk vdd vdd pmos_lvt nfin=13 l=21n  $ keeper, on while lopen is low
Nl3p2 ren lopen la3 vdd pmos_lvt nfin=13 l=21n  $ series pair, three strike peaks
Nl3n2 ren lshut lb3 vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nl3n1 lb3 renk vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks

* clock gates
Ngrp1 gr rcd vdd vdd pmos_lvt nfin=8 l=21n  $ NAND(rcd, ren), three strike peaks
Ngrp2 gr ren vdd vdd pmos_lvt nfin=8 l=21n  $ three strike peaks
Ngrn1 gr rcd grx vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Ngrn2 grx ren vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Ngfp1 gf fck vdd vdd pmos_lvt nfin=8 l=21n  $ NAND(fck, qf), three strike peaks
Ngfp2 gf qf vdd vdd pmos_lvt nfin=8 l=21n  $ three strike peaks
Ngfn1 gf fck gfx vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Ngfn2 gfx qf vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nmxp1 mx gr vdd vdd pmos_lvt nfin=8 l=21n  $ NAND(gr, gf), the selected clock, three strike peaks
Nmxp2 mx gf vdd vdd pmos_lvt nfin=8 l=21n  $ three strike peaks
Nmxn1 mx gr mxx vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks
Nmxn2 mxx gf vss vss nmos_lvt nfin=9 l=21n  $ series pair, three strike peaks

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
Cw_rcb rcb vss {cwire}
Cw_rck rck vss {cwire}
Cw_refb refb vss {cwire}
Cw_fck fck vss {cwire}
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
