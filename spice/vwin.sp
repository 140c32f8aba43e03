* vwin: clocked comparators for the control window and its middle
.subckt vwin vctrl_a vctrl_b clk vhi_ref vmid_ref vlo_ref hi lo mid vdd vss

* reference decoupling
* The ladder node kicks back as each input pair evaluates, while the control sits on the filter's
* 1 pF C2. An equal capacitor on each reference makes the kick common to both inputs.
Chi vhi_ref vss {1p*cspread}
Clo vlo_ref vss {1p*cspread}
Cmid vmid_ref vss {1p*cspread}

* clock buffer, clki from the evaluation pulse pb below
Nc1p clkb clk  vdd vdd pmos_lvt nfin=2 l=21n
Nc1n clkb clk  vss vss nmos_lvt nfin=1 l=21n
Nc2p clki pb vdd vdd pmos_lvt nfin=6 l=21n  $ drives five tails and twenty precharge gates
Nc2n clki pb vss vss nmos_lvt nfin=4 l=21n

* comparator ha: q_ha = (vctrl_a > vhi_ref)
Ntha sha clki vss vss nmos_lvt nfin=1 l=21n  $ small clocked tail: the pair integrates before the latch regenerates
Nihap0 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n  $ 16 units a side, each with its own offset: about 5.3 mV sigma
Nihap1 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap2 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap3 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap4 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap5 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap6 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap7 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap8 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap9 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap10 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap11 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap12 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap13 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap14 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Nihap15 dhap vctrl_a sha vss nmos_slvt nfin=4 l=21n
Niham0 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n  $ slvt: inputs down to 0.35 vdd at 0.665 V
Niham1 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham2 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham3 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham4 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham5 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham6 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham7 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham8 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham9 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham10 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham11 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham12 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham13 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham14 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Niham15 dham vhi_ref sha vss nmos_slvt nfin=4 l=21n
Nxhap0 oham ohap dhap vss nmos_lvt nfin=2 l=21n  $ latch pair, 8 units a side: its offset is divided by the gain of the input pair
Nxhap1 oham ohap dhap vss nmos_lvt nfin=2 l=21n
Nxhap2 oham ohap dhap vss nmos_lvt nfin=2 l=21n
Nxhap3 oham ohap dhap vss nmos_lvt nfin=2 l=21n
Nxhap4 oham ohap dhap vss nmos_lvt nfin=2 l=21n
Nxhap5 oham ohap dhap vss nmos_lvt nfin=2 l=21n
Nxhap6 oham ohap dhap vss nmos_lvt nfin=2 l=21n
Nxhap7 oham ohap dhap vss nmos_lvt nfin=2 l=21n
Nxham0 ohap oham dham vss nmos_lvt nfin=2 l=21n
Nxham1 ohap oham dham vss nmos_lvt nfin=2 l=21n
Nxham2 ohap oham dham vss nmos_lvt nfin=2 l=21n
Nxham3 ohap oham dham vss nmos_lvt nfin=2 l=21n
Nxham4 ohap oham dham vss nmos_lvt nfin=2 l=21n
Nxham5 ohap oham dham vss nmos_lvt nfin=2 l=21n
Nxham6 ohap oham dham vss nmos_lvt nfin=2 l=21n
Nxham7 ohap oham dham vss nmos_lvt nfin=2 l=21n
Nyhap0 oham ohap vdd vdd pmos_lvt nfin=2 l=21n  $ latch loads, 8 units a side
Nyhap1 oham ohap vdd vdd pmos_lvt nfin=2 l=21n
Nyhap2 oham ohap vdd vdd pmos_lvt nfin=2 l=21n
Nyhap3 oham ohap vdd vdd pmos_lvt nfin=2 l=21n
Nyhap4 oham ohap vdd vdd pmos_lvt nfin=2 l=21n
Nyhap5 oham ohap vdd vdd pmos_lvt nfin=2 l=21n
Nyhap6 oham ohap vdd vdd pmos_lvt nfin=2 l=21n
Nyhap7 oham ohap vdd vdd pmos_lvt nfin=2 l=21n
Nyham0 ohap oham vdd vdd pmos_lvt nfin=2 l=21n
Nyham1 ohap oham vdd vdd pmos_lvt nfin=2 l=21n
Nyham2 ohap oham vdd vdd pmos_lvt nfin=2 l=21n
Nyham3 ohap oham vdd vdd pmos_lvt nfin=2 l=21n
Nyham4 ohap oham vdd vdd pmos_lvt nfin=2 l=21n
Nyham5 ohap oham vdd vdd pmos_lvt nfin=2 l=21n
Nyham6 ohap oham vdd vdd pmos_lvt nfin=2 l=21n
Nyham7 ohap oham vdd vdd pmos_lvt nfin=2 l=21n
Nrha1 oham clki vdd vdd pmos_lvt nfin=1 l=21n  $ precharge while clk is low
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
Nthb shb clki vss vss nmos_lvt nfin=1 l=21n
Nihbp0 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp1 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp2 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp3 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp4 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp5 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp6 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp7 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp8 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp9 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp10 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp11 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp12 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp13 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp14 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbp15 dhbp vctrl_b shb vss nmos_slvt nfin=4 l=21n
Nihbm0 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm1 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm2 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm3 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm4 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm5 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm6 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm7 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm8 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm9 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm10 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm11 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm12 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm13 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm14 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nihbm15 dhbm vhi_ref shb vss nmos_slvt nfin=4 l=21n
Nxhbp0 ohbm ohbp dhbp vss nmos_lvt nfin=2 l=21n
Nxhbp1 ohbm ohbp dhbp vss nmos_lvt nfin=2 l=21n
Nxhbp2 ohbm ohbp dhbp vss nmos_lvt nfin=2 l=21n
Nxhbp3 ohbm ohbp dhbp vss nmos_lvt nfin=2 l=21n
Nxhbp4 ohbm ohbp dhbp vss nmos_lvt nfin=2 l=21n
Nxhbp5 ohbm ohbp dhbp vss nmos_lvt nfin=2 l=21n
Nxhbp6 ohbm ohbp dhbp vss nmos_lvt nfin=2 l=21n
Nxhbp7 ohbm ohbp dhbp vss nmos_lvt nfin=2 l=21n
Nxhbm0 ohbp ohbm dhbm vss nmos_lvt nfin=2 l=21n
Nxhbm1 ohbp ohbm dhbm vss nmos_lvt nfin=2 l=21n
Nxhbm2 ohbp ohbm dhbm vss nmos_lvt nfin=2 l=21n
Nxhbm3 ohbp ohbm dhbm vss nmos_lvt nfin=2 l=21n
Nxhbm4 ohbp ohbm dhbm vss nmos_lvt nfin=2 l=21n
Nxhbm5 ohbp ohbm dhbm vss nmos_lvt nfin=2 l=21n
Nxhbm6 ohbp ohbm dhbm vss nmos_lvt nfin=2 l=21n
Nxhbm7 ohbp ohbm dhbm vss nmos_lvt nfin=2 l=21n
Nyhbp0 ohbm ohbp vdd vdd pmos_lvt nfin=2 l=21n
Nyhbp1 ohbm ohbp vdd vdd pmos_lvt nfin=2 l=21n
Nyhbp2 ohbm ohbp vdd vdd pmos_lvt nfin=2 l=21n
Nyhbp3 ohbm ohbp vdd vdd pmos_lvt nfin=2 l=21n
Nyhbp4 ohbm ohbp vdd vdd pmos_lvt nfin=2 l=21n
Nyhbp5 ohbm ohbp vdd vdd pmos_lvt nfin=2 l=21n
Nyhbp6 ohbm ohbp vdd vdd pmos_lvt nfin=2 l=21n
Nyhbp7 ohbm ohbp vdd vdd pmos_lvt nfin=2 l=21n
Nyhbm0 ohbp ohbm vdd vdd pmos_lvt nfin=2 l=21n
Nyhbm1 ohbp ohbm vdd vdd pmos_lvt nfin=2 l=21n
Nyhbm2 ohbp ohbm vdd vdd pmos_lvt nfin=2 l=21n
Nyhbm3 ohbp ohbm vdd vdd pmos_lvt nfin=2 l=21n
Nyhbm4 ohbp ohbm vdd vdd pmos_lvt nfin=2 l=21n
Nyhbm5 ohbp ohbm vdd vdd pmos_lvt nfin=2 l=21n
Nyhbm6 ohbp ohbm vdd vdd pmos_lvt nfin=2 l=21n
Nyhbm7 ohbp ohbm vdd vdd pmos_lvt nfin=2 l=21n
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
Ntla sla clki vss vss nmos_lvt nfin=1 l=21n
Nilap0 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap1 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap2 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap3 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap4 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap5 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap6 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap7 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap8 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap9 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap10 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap11 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap12 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap13 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap14 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilap15 dlap vlo_ref sla vss nmos_slvt nfin=4 l=21n
Nilam0 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam1 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam2 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam3 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam4 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam5 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam6 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam7 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam8 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam9 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam10 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam11 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam12 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam13 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam14 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nilam15 dlam vctrl_a sla vss nmos_slvt nfin=4 l=21n
Nxlap0 olam olap dlap vss nmos_lvt nfin=2 l=21n
Nxlap1 olam olap dlap vss nmos_lvt nfin=2 l=21n
Nxlap2 olam olap dlap vss nmos_lvt nfin=2 l=21n
Nxlap3 olam olap dlap vss nmos_lvt nfin=2 l=21n
Nxlap4 olam olap dlap vss nmos_lvt nfin=2 l=21n
Nxlap5 olam olap dlap vss nmos_lvt nfin=2 l=21n
Nxlap6 olam olap dlap vss nmos_lvt nfin=2 l=21n
Nxlap7 olam olap dlap vss nmos_lvt nfin=2 l=21n
Nxlam0 olap olam dlam vss nmos_lvt nfin=2 l=21n
Nxlam1 olap olam dlam vss nmos_lvt nfin=2 l=21n
Nxlam2 olap olam dlam vss nmos_lvt nfin=2 l=21n
Nxlam3 olap olam dlam vss nmos_lvt nfin=2 l=21n
Nxlam4 olap olam dlam vss nmos_lvt nfin=2 l=21n
Nxlam5 olap olam dlam vss nmos_lvt nfin=2 l=21n
Nxlam6 olap olam dlam vss nmos_lvt nfin=2 l=21n
Nxlam7 olap olam dlam vss nmos_lvt nfin=2 l=21n
Nylap0 olam olap vdd vdd pmos_lvt nfin=2 l=21n
Nylap1 olam olap vdd vdd pmos_lvt nfin=2 l=21n
Nylap2 olam olap vdd vdd pmos_lvt nfin=2 l=21n
Nylap3 olam olap vdd vdd pmos_lvt nfin=2 l=21n
Nylap4 olam olap vdd vdd pmos_lvt nfin=2 l=21n
Nylap5 olam olap vdd vdd pmos_lvt nfin=2 l=21n
Nylap6 olam olap vdd vdd pmos_lvt nfin=2 l=21n
Nylap7 olam olap vdd vdd pmos_lvt nfin=2 l=21n
Nylam0 olap olam vdd vdd pmos_lvt nfin=2 l=21n
Nylam1 olap olam vdd vdd pmos_lvt nfin=2 l=21n
Nylam2 olap olam vdd vdd pmos_lvt nfin=2 l=21n
Nylam3 olap olam vdd vdd pmos_lvt nfin=2 l=21n
Nylam4 olap olam vdd vdd pmos_lvt nfin=2 l=21n
Nylam5 olap olam vdd vdd pmos_lvt nfin=2 l=21n
Nylam6 olap olam vdd vdd pmos_lvt nfin=2 l=21n
Nylam7 olap olam vdd vdd pmos_lvt nfin=2 l=21n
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
Ntlb slb clki vss vss nmos_lvt nfin=1 l=21n
Nilbp0 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp1 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp2 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp3 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp4 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp5 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp6 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp7 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp8 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp9 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp10 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp11 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp12 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp13 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp14 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbp15 dlbp vlo_ref slb vss nmos_slvt nfin=4 l=21n
Nilbm0 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm1 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm2 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm3 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm4 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm5 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm6 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm7 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm8 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm9 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm10 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm11 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm12 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm13 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm14 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nilbm15 dlbm vctrl_b slb vss nmos_slvt nfin=4 l=21n
Nxlbp0 olbm olbp dlbp vss nmos_lvt nfin=2 l=21n
Nxlbp1 olbm olbp dlbp vss nmos_lvt nfin=2 l=21n
Nxlbp2 olbm olbp dlbp vss nmos_lvt nfin=2 l=21n
Nxlbp3 olbm olbp dlbp vss nmos_lvt nfin=2 l=21n
Nxlbp4 olbm olbp dlbp vss nmos_lvt nfin=2 l=21n
Nxlbp5 olbm olbp dlbp vss nmos_lvt nfin=2 l=21n
Nxlbp6 olbm olbp dlbp vss nmos_lvt nfin=2 l=21n
Nxlbp7 olbm olbp dlbp vss nmos_lvt nfin=2 l=21n
Nxlbm0 olbp olbm dlbm vss nmos_lvt nfin=2 l=21n
Nxlbm1 olbp olbm dlbm vss nmos_lvt nfin=2 l=21n
Nxlbm2 olbp olbm dlbm vss nmos_lvt nfin=2 l=21n
Nxlbm3 olbp olbm dlbm vss nmos_lvt nfin=2 l=21n
Nxlbm4 olbp olbm dlbm vss nmos_lvt nfin=2 l=21n
Nxlbm5 olbp olbm dlbm vss nmos_lvt nfin=2 l=21n
Nxlbm6 olbp olbm dlbm vss nmos_lvt nfin=2 l=21n
Nxlbm7 olbp olbm dlbm vss nmos_lvt nfin=2 l=21n
Nylbp0 olbm olbp vdd vdd pmos_lvt nfin=2 l=21n
Nylbp1 olbm olbp vdd vdd pmos_lvt nfin=2 l=21n
Nylbp2 olbm olbp vdd vdd pmos_lvt nfin=2 l=21n
Nylbp3 olbm olbp vdd vdd pmos_lvt nfin=2 l=21n
Nylbp4 olbm olbp vdd vdd pmos_lvt nfin=2 l=21n
Nylbp5 olbm olbp vdd vdd pmos_lvt nfin=2 l=21n
Nylbp6 olbm olbp vdd vdd pmos_lvt nfin=2 l=21n
Nylbp7 olbm olbp vdd vdd pmos_lvt nfin=2 l=21n
Nylbm0 olbp olbm vdd vdd pmos_lvt nfin=2 l=21n
Nylbm1 olbp olbm vdd vdd pmos_lvt nfin=2 l=21n
Nylbm2 olbp olbm vdd vdd pmos_lvt nfin=2 l=21n
Nylbm3 olbp olbm vdd vdd pmos_lvt nfin=2 l=21n
Nylbm4 olbp olbm vdd vdd pmos_lvt nfin=2 l=21n
Nylbm5 olbp olbm vdd vdd pmos_lvt nfin=2 l=21n
Nylbm6 olbp olbm vdd vdd pmos_lvt nfin=2 l=21n
Nylbm7 olbp olbm vdd vdd pmos_lvt nfin=2 l=21n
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

* comparator ma: q_ma = (vctrl_a > vmid_ref), sized as comparator ha
Ntma sma clki vss vss nmos_lvt nfin=1 l=21n
Nimap0 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap1 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap2 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap3 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap4 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap5 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap6 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap7 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap8 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap9 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap10 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap11 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap12 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap13 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap14 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimap15 dmap vctrl_a sma vss nmos_slvt nfin=4 l=21n
Nimam0 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam1 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam2 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam3 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam4 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam5 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam6 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam7 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam8 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam9 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam10 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam11 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam12 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam13 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam14 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nimam15 dmam vmid_ref sma vss nmos_slvt nfin=4 l=21n
Nxmap0 omam omap dmap vss nmos_lvt nfin=2 l=21n
Nxmap1 omam omap dmap vss nmos_lvt nfin=2 l=21n
Nxmap2 omam omap dmap vss nmos_lvt nfin=2 l=21n
Nxmap3 omam omap dmap vss nmos_lvt nfin=2 l=21n
Nxmap4 omam omap dmap vss nmos_lvt nfin=2 l=21n
Nxmap5 omam omap dmap vss nmos_lvt nfin=2 l=21n
Nxmap6 omam omap dmap vss nmos_lvt nfin=2 l=21n
Nxmap7 omam omap dmap vss nmos_lvt nfin=2 l=21n
Nxmam0 omap omam dmam vss nmos_lvt nfin=2 l=21n
Nxmam1 omap omam dmam vss nmos_lvt nfin=2 l=21n
Nxmam2 omap omam dmam vss nmos_lvt nfin=2 l=21n
Nxmam3 omap omam dmam vss nmos_lvt nfin=2 l=21n
Nxmam4 omap omam dmam vss nmos_lvt nfin=2 l=21n
Nxmam5 omap omam dmam vss nmos_lvt nfin=2 l=21n
Nxmam6 omap omam dmam vss nmos_lvt nfin=2 l=21n
Nxmam7 omap omam dmam vss nmos_lvt nfin=2 l=21n
Nymap0 omam omap vdd vdd pmos_lvt nfin=2 l=21n
Nymap1 omam omap vdd vdd pmos_lvt nfin=2 l=21n
Nymap2 omam omap vdd vdd pmos_lvt nfin=2 l=21n
Nymap3 omam omap vdd vdd pmos_lvt nfin=2 l=21n
Nymap4 omam omap vdd vdd pmos_lvt nfin=2 l=21n
Nymap5 omam omap vdd vdd pmos_lvt nfin=2 l=21n
Nymap6 omam omap vdd vdd pmos_lvt nfin=2 l=21n
Nymap7 omam omap vdd vdd pmos_lvt nfin=2 l=21n
Nymam0 omap omam vdd vdd pmos_lvt nfin=2 l=21n
Nymam1 omap omam vdd vdd pmos_lvt nfin=2 l=21n
Nymam2 omap omam vdd vdd pmos_lvt nfin=2 l=21n
Nymam3 omap omam vdd vdd pmos_lvt nfin=2 l=21n
Nymam4 omap omam vdd vdd pmos_lvt nfin=2 l=21n
Nymam5 omap omam vdd vdd pmos_lvt nfin=2 l=21n
Nymam6 omap omam vdd vdd pmos_lvt nfin=2 l=21n
Nymam7 omap omam vdd vdd pmos_lvt nfin=2 l=21n
Nrma1 omam clki vdd vdd pmos_lvt nfin=1 l=21n
Nrma2 omap clki vdd vdd pmos_lvt nfin=1 l=21n
Nrma3 dmap clki vdd vdd pmos_lvt nfin=1 l=21n
Nrma4 dmam clki vdd vdd pmos_lvt nfin=1 l=21n
Nbma1p rmam omam vdd vdd pmos_lvt nfin=1 l=21n
Nbma1n rmam omam vss vss nmos_lvt nfin=1 l=21n
Nbma2p rmap omap vdd vdd pmos_lvt nfin=1 l=21n
Nbma2n rmap omap vss vss nmos_lvt nfin=1 l=21n
Nsma1p tma1 rmap vdd vdd pmos_lvt nfin=1 l=21n
Nsma2p qma qbma tma1 vdd pmos_lvt nfin=1 l=21n
Nsma1n qma rmap vss vss nmos_lvt nfin=1 l=21n
Nsma2n qma qbma vss vss nmos_lvt nfin=1 l=21n
Nsma3p tma2 rmam vdd vdd pmos_lvt nfin=1 l=21n
Nsma4p qbma qma tma2 vdd pmos_lvt nfin=1 l=21n
Nsma3n qbma rmam vss vss nmos_lvt nfin=1 l=21n
Nsma4n qbma qma vss vss nmos_lvt nfin=1 l=21n

* mid = qma
Nmi1p mib qma vdd vdd pmos_lvt nfin=2 l=21n
Nmi1n mib qma vss vss nmos_lvt nfin=1 l=21n
Nmi2p mid mib vdd vdd pmos_lvt nfin=2 l=21n
Nmi2n mid mib vss vss nmos_lvt nfin=2 l=21n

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

* evaluation pulse
* The input pairs kick both controls as their tails switch, and the kick stands until precharge.
* pb ends each evaluation a fixed delay after clk rises, and the SR latches hold the decision
* for the rest of the clock cycle. These devices follow the comparators in the netlist, so that
* each mismatch seed draws the comparators' offsets as before.
Ndp1 dly1 clkb vdd vdd pmos_lvt nfin=1 l=21n  $ three-high stack: slow rise of dly sets the pulse
Ndp2 dly2 clkb dly1 vdd pmos_lvt nfin=1 l=21n
Ndp3 dly clkb dly2 vdd pmos_lvt nfin=1 l=21n
Ndn dly clkb vss vss nmos_lvt nfin=2 l=21n  $ fast reset, ready within 300 ps of clk falling
Cdly dly vss {12f*cspread}  $ sets the pulse: 0.23 / 0.42 / 0.77 ns at ff / tt / ss
Nep dlyb dly vdd vdd pmos_lvt nfin=2 l=21n
Nen dlyb dly vss vss nmos_lvt nfin=1 l=21n
Ngp1 pb clk vdd vdd pmos_lvt nfin=2 l=21n
Ngp2 pb dlyb vdd vdd pmos_lvt nfin=2 l=21n
Ngn1 pb clk ng vss nmos_lvt nfin=2 l=21n
Ngn2 ng dlyb vss vss nmos_lvt nfin=2 l=21n

* wire load
Cw_clkb clkb vss {cwire}
Cw_dly1 dly1 vss {cwire}
Cw_dly2 dly2 vss {cwire}
Cw_dly dly vss {cwire}
Cw_dlyb dlyb vss {cwire}
Cw_pb pb vss {cwire}
Cw_ng ng vss {cwire}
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
Cw_sma sma vss {cwire}
Cw_dmap dmap vss {cwire}
Cw_dmam dmam vss {cwire}
Cw_omap omap vss {cwire}
Cw_omam omam vss {cwire}
Cw_rmap rmap vss {cwire}
Cw_rmam rmam vss {cwire}
Cw_qma qma vss {cwire}
Cw_qbma qbma vss {cwire}
Cw_tma1 tma1 vss {cwire}
Cw_tma2 tma2 vss {cwire}
Cw_mib mib vss {cwire}
Cw_mid mid vss {cwire}
.ends vwin
