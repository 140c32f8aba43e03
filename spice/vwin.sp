* vwin: four clocked comparators for the control window
.subckt vwin vctrl_a vctrl_b clk vhi_ref vlo_ref hi lo vdd vss

* clock buffer
Nc1p clkb clk  vdd vdd pmos_lvt nfin=2 l=21n
Nc1n clkb clk  vss vss nmos_lvt nfin=1 l=21n
Nc2p clki clkb vdd vdd pmos_lvt nfin=6 l=21n  $ drives four latch tails and precharges
Nc2n clki clkb vss vss nmos_lvt nfin=4 l=21n

* comparator ha: q_ha = (vctrl_a > vhi_ref)
Ntha  sha clki vss vss nmos_lvt nfin=1 l=21n  $ small clocked tail: slow enough to integrate at 0.65 vdd
Nihap dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n  $ slvt pair: inputs down to 0.35 vdd at 0.665 V
Niham dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Nxhap oham ohap dhap vss nmos_lvt nfin=2 l=21n  $ cross-coupled pair
Nxham ohap oham dham vss nmos_lvt nfin=2 l=21n
Nyhap oham ohap vdd vdd pmos_lvt nfin=2 l=21n
Nyham ohap oham vdd vdd pmos_lvt nfin=2 l=21n
Nrha1 oham clki vdd vdd pmos_lvt nfin=1 l=21n  $ precharge, clk low
Nrha2 ohap clki vdd vdd pmos_lvt nfin=1 l=21n
Nrha3 dhap clki vdd vdd pmos_lvt nfin=1 l=21n
Nrha4 dham clki vdd vdd pmos_lvt nfin=1 l=21n
* equal loads on both latch nodes, then a NOR SR latch (rham rises when vctrl_a > vhi_ref)
Nbha1p rham oham vdd vdd pmos_lvt nfin=1 l=21n
Nbha1n rham oham vss vss nmos_lvt nfin=1 l=21n
Nbha2p rhap ohap vdd vdd pmos_lvt nfin=1 l=21n
Nbha2n rhap ohap vss vss nmos_lvt nfin=1 l=21n
Nsha1p tha1 rhap vdd vdd pmos_lvt nfin=1 l=21n
Nsha2p qha qbha tha1 vdd pmos_lvt nfin=1 l=21n
Nsha1n qha rhap vss vss nmos_lvt nfin=1 l=21n
Nsha2n qha qbha vss vss nmos_lvt nfin=1 l=21n
Nsha3p tha2 rham vdd vdd pmos_lvt nfin=1 l=21n
Nsha4p qbha qha tha2 vdd pmos_lvt nfin=1 l=21n
Nsha3n qbha rham vss vss nmos_lvt nfin=1 l=21n
Nsha4n qbha qha vss vss nmos_lvt nfin=1 l=21n

* comparator hb: q_hb = (vctrl_b > vhi_ref)
Nthb  shb clki vss vss nmos_lvt nfin=1 l=21n
Nihbp dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbm dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nxhbp ohbm ohbp dhbp vss nmos_lvt nfin=2 l=21n
Nxhbm ohbp ohbm dhbm vss nmos_lvt nfin=2 l=21n
Nyhbp ohbm ohbp vdd vdd pmos_lvt nfin=2 l=21n
Nyhbm ohbp ohbm vdd vdd pmos_lvt nfin=2 l=21n
Nrhb1 ohbm clki vdd vdd pmos_lvt nfin=1 l=21n
Nrhb2 ohbp clki vdd vdd pmos_lvt nfin=1 l=21n
Nrhb3 dhbp clki vdd vdd pmos_lvt nfin=1 l=21n
Nrhb4 dhbm clki vdd vdd pmos_lvt nfin=1 l=21n
* equal loads on both latch nodes, then a NOR SR latch (rhbm rises when vctrl_b > vhi_ref)
Nbhb1p rhbm ohbm vdd vdd pmos_lvt nfin=1 l=21n
Nbhb1n rhbm ohbm vss vss nmos_lvt nfin=1 l=21n
Nbhb2p rhbp ohbp vdd vdd pmos_lvt nfin=1 l=21n
Nbhb2n rhbp ohbp vss vss nmos_lvt nfin=1 l=21n
Nshb1p thb1 rhbp vdd vdd pmos_lvt nfin=1 l=21n
Nshb2p qhb qbhb thb1 vdd pmos_lvt nfin=1 l=21n
Nshb1n qhb rhbp vss vss nmos_lvt nfin=1 l=21n
Nshb2n qhb qbhb vss vss nmos_lvt nfin=1 l=21n
Nshb3p thb2 rhbm vdd vdd pmos_lvt nfin=1 l=21n
Nshb4p qbhb qhb thb2 vdd pmos_lvt nfin=1 l=21n
Nshb3n qbhb rhbm vss vss nmos_lvt nfin=1 l=21n
Nshb4n qbhb qhb vss vss nmos_lvt nfin=1 l=21n

* comparator la: q_la = (vlo_ref > vctrl_a)
Ntla  sla clki vss vss nmos_lvt nfin=1 l=21n
Nilap dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilam dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nxlap olam olap dlap vss nmos_lvt nfin=2 l=21n
Nxlam olap olam dlam vss nmos_lvt nfin=2 l=21n
Nylap olam olap vdd vdd pmos_lvt nfin=2 l=21n
Nylam olap olam vdd vdd pmos_lvt nfin=2 l=21n
Nrla1 olam clki vdd vdd pmos_lvt nfin=1 l=21n
Nrla2 olap clki vdd vdd pmos_lvt nfin=1 l=21n
Nrla3 dlap clki vdd vdd pmos_lvt nfin=1 l=21n
Nrla4 dlam clki vdd vdd pmos_lvt nfin=1 l=21n
* equal loads on both latch nodes, then a NOR SR latch (rlam rises when vlo_ref > vctrl_a)
Nbla1p rlam olam vdd vdd pmos_lvt nfin=1 l=21n
Nbla1n rlam olam vss vss nmos_lvt nfin=1 l=21n
Nbla2p rlap olap vdd vdd pmos_lvt nfin=1 l=21n
Nbla2n rlap olap vss vss nmos_lvt nfin=1 l=21n
Nsla1p tla1 rlap vdd vdd pmos_lvt nfin=1 l=21n
Nsla2p qla qbla tla1 vdd pmos_lvt nfin=1 l=21n
Nsla1n qla rlap vss vss nmos_lvt nfin=1 l=21n
Nsla2n qla qbla vss vss nmos_lvt nfin=1 l=21n
Nsla3p tla2 rlam vdd vdd pmos_lvt nfin=1 l=21n
Nsla4p qbla qla tla2 vdd pmos_lvt nfin=1 l=21n
Nsla3n qbla rlam vss vss nmos_lvt nfin=1 l=21n
Nsla4n qbla qla vss vss nmos_lvt nfin=1 l=21n

* comparator lb: q_lb = (vlo_ref > vctrl_b)
Ntlb  slb clki vss vss nmos_lvt nfin=1 l=21n
Nilbp dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbm dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nxlbp olbm olbp dlbp vss nmos_lvt nfin=2 l=21n
Nxlbm olbp olbm dlbm vss nmos_lvt nfin=2 l=21n
Nylbp olbm olbp vdd vdd pmos_lvt nfin=2 l=21n
Nylbm olbp olbm vdd vdd pmos_lvt nfin=2 l=21n
Nrlb1 olbm clki vdd vdd pmos_lvt nfin=1 l=21n
Nrlb2 olbp clki vdd vdd pmos_lvt nfin=1 l=21n
Nrlb3 dlbp clki vdd vdd pmos_lvt nfin=1 l=21n
Nrlb4 dlbm clki vdd vdd pmos_lvt nfin=1 l=21n
* equal loads on both latch nodes, then a NOR SR latch (rlbm rises when vlo_ref > vctrl_b)
Nblb1p rlbm olbm vdd vdd pmos_lvt nfin=1 l=21n
Nblb1n rlbm olbm vss vss nmos_lvt nfin=1 l=21n
Nblb2p rlbp olbp vdd vdd pmos_lvt nfin=1 l=21n
Nblb2n rlbp olbp vss vss nmos_lvt nfin=1 l=21n
Nslb1p tlb1 rlbp vdd vdd pmos_lvt nfin=1 l=21n
Nslb2p qlb qblb tlb1 vdd pmos_lvt nfin=1 l=21n
Nslb1n qlb rlbp vss vss nmos_lvt nfin=1 l=21n
Nslb2n qlb qblb vss vss nmos_lvt nfin=1 l=21n
Nslb3p tlb2 rlbm vdd vdd pmos_lvt nfin=1 l=21n
Nslb4p qblb qlb tlb2 vdd pmos_lvt nfin=1 l=21n
Nslb3n qblb rlbm vss vss nmos_lvt nfin=1 l=21n
Nslb4n qblb qlb vss vss nmos_lvt nfin=1 l=21n

* hi = qha or qhb
Nhi1p him qha vdd vdd pmos_lvt nfin=2 l=21n
Nhi2p hib qhb him vdd pmos_lvt nfin=2 l=21n
Nhi1n hib qha vss vss nmos_lvt nfin=1 l=21n
Nhi2n hib qhb vss vss nmos_lvt nfin=1 l=21n
Nhi3p hi hib vdd vdd pmos_lvt nfin=2 l=21n
Nhi3n hi hib vss vss nmos_lvt nfin=2 l=21n

* lo = qla or qlb
Nlo1p lom qla vdd vdd pmos_lvt nfin=2 l=21n
Nlo2p lob qlb lom vdd pmos_lvt nfin=2 l=21n
Nlo1n lob qla vss vss nmos_lvt nfin=1 l=21n
Nlo2n lob qlb vss vss nmos_lvt nfin=1 l=21n
Nlo3p lo lob vdd vdd pmos_lvt nfin=2 l=21n
Nlo3n lo lob vss vss nmos_lvt nfin=2 l=21n

* wire load
Cw_clkb clkb vss {cwire}
Cw_clki clki vss {cwire}
Cw_sha sha vss {cwire}
Cw_dhap dhap vss {cwire}
Cw_dham dham vss {cwire}
Cw_ohap ohap vss {cwire}
Cw_oham oham vss {cwire}
Cw_rhap rhap vss {cwire}
Cw_rham rham vss {cwire}
Cw_qha qha vss {cwire}
Cw_qbha qbha vss {cwire}
Cw_tha1 tha1 vss {cwire}
Cw_tha2 tha2 vss {cwire}
Cw_shb shb vss {cwire}
Cw_dhbp dhbp vss {cwire}
Cw_dhbm dhbm vss {cwire}
Cw_ohbp ohbp vss {cwire}
Cw_ohbm ohbm vss {cwire}
Cw_rhbp rhbp vss {cwire}
Cw_rhbm rhbm vss {cwire}
Cw_qhb qhb vss {cwire}
Cw_qbhb qbhb vss {cwire}
Cw_thb1 thb1 vss {cwire}
Cw_thb2 thb2 vss {cwire}
Cw_sla sla vss {cwire}
Cw_dlap dlap vss {cwire}
Cw_dlam dlam vss {cwire}
Cw_olap olap vss {cwire}
Cw_olam olam vss {cwire}
Cw_rlap rlap vss {cwire}
Cw_rlam rlam vss {cwire}
Cw_qla qla vss {cwire}
Cw_qbla qbla vss {cwire}
Cw_tla1 tla1 vss {cwire}
Cw_tla2 tla2 vss {cwire}
Cw_slb slb vss {cwire}
Cw_dlbp dlbp vss {cwire}
Cw_dlbm dlbm vss {cwire}
Cw_olbp olbp vss {cwire}
Cw_olbm olbm vss {cwire}
Cw_rlbp rlbp vss {cwire}
Cw_rlbm rlbm vss {cwire}
Cw_qlb qlb vss {cwire}
Cw_qblb qblb vss {cwire}
Cw_tlb1 tlb1 vss {cwire}
Cw_tlb2 tlb2 vss {cwire}
Cw_him him vss {cwire}
Cw_hib hib vss {cwire}
Cw_hi hi vss {cwire}
Cw_lom lom vss {cwire}
Cw_lob lob vss {cwire}
Cw_lo lo vss {cwire}
.ends vwin
