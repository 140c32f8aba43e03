* bias: reference current, one mirror branch per pump, window ladder
.subckt bias en icp_a0 icp_a1 icp_a2 icp_a3 icp_b0 icp_b1 icp_b2 icp_b3 pbias_a nbias_a pbias_b nbias_b vpre vhi_ref vmid_ref vlo_ref vdd vss

* enable
Nenp enb en vdd vdd pmos_lvt nfin=1 l=21n
Nenn enb en vss vss nmos_lvt nfin=1 l=21n

* ratiometric ladder: 0.35, 0.5, 0.545, 0.65 vdd; not gated by en, vpre holds the preset from power-up
Rl1 vdd vhi_ref {700*rspread}  $ 2 kOhm in all: vpre stiff enough to preset two 25 pF C1
Rl2 vhi_ref vmid_ref {210*rspread}  $ mid comparator's level 0.545 vdd, where the ring's gain bends
Rl5 vmid_ref vpre {90*rspread}
Rl3 vpre vlo_ref {300*rspread}
Rl4 vlo_ref vss {700*rspread}

* reference: amplifier holds rtop at vpre
Naia ada rtop atail vss nmos_slvt nfin=2 l=42n  $ slvt pair: inputs at 0.5 vdd
Naib pm  vpre atail vss nmos_slvt nfin=2 l=42n
Nala ada ada vdd vdd pmos_lvt nfin=2 l=42n
Nalb pm  ada vdd vdd pmos_lvt nfin=2 l=42n
Rat atail aten {100k*rspread}  $ resistor tail, about 2 uA: no start-up state at zero
Nat aten en vss vss nmos_lvt nfin=2 l=21n  $ tail switch
Npmu pm en vdd vdd pmos_lvt nfin=1 l=21n  $ en low: masters off
Rref rtop vss {56k*rspread}  $ i_ref = 0.35 V / 56 kOhm = 6.25 uA at tt
Nm0 rtop pm vdd vdd pmos_lvt nfin=2 l=42n  $ master: pump UP unit, 8 of them carry i_ref
Nm1 rtop pm vdd vdd pmos_lvt nfin=2 l=42n
Nm2 rtop pm vdd vdd pmos_lvt nfin=2 l=42n
Nm3 rtop pm vdd vdd pmos_lvt nfin=2 l=42n
Nm4 rtop pm vdd vdd pmos_lvt nfin=2 l=42n
Nm5 rtop pm vdd vdd pmos_lvt nfin=2 l=42n
Nm6 rtop pm vdd vdd pmos_lvt nfin=2 l=42n
Nm7 rtop pm vdd vdd pmos_lvt nfin=2 l=42n
Cpm pm vss {2.5p*cspread}  $ dominant pole of the reference loop; strike hold

* branch a: PMOS copy into the nbias_a diode
Nca0 nbias_a pm vdd vdd pmos_lvt nfin=2 l=42n  $ copy of i_ref
Nca1 nbias_a pm vdd vdd pmos_lvt nfin=2 l=42n
Nca2 nbias_a pm vdd vdd pmos_lvt nfin=2 l=42n
Nca3 nbias_a pm vdd vdd pmos_lvt nfin=2 l=42n
Nca4 nbias_a pm vdd vdd pmos_lvt nfin=2 l=42n
Nca5 nbias_a pm vdd vdd pmos_lvt nfin=2 l=42n
Nca6 nbias_a pm vdd vdd pmos_lvt nfin=2 l=42n
Nca7 nbias_a pm vdd vdd pmos_lvt nfin=2 l=42n
Ndna0 nbias_a nbias_a vss vss nmos_lvt nfin=2 l=42n  $ pump DN unit, diode
Ndna1 nbias_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Ndna2 nbias_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Ndna3 nbias_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Ndna4 nbias_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Ndna5 nbias_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Ndna6 nbias_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Ndna7 nbias_a nbias_a vss vss nmos_lvt nfin=2 l=42n
* branch a: NMOS copy into the pbias_a diode
Nka0 kx_a nbias_a vss vss nmos_lvt nfin=2 l=42n  $ copy of i_ref
Nka1 kx_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Nka2 kx_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Nka3 kx_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Nka4 kx_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Nka5 kx_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Nka6 kx_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Nka7 kx_a nbias_a vss vss nmos_lvt nfin=2 l=42n
Nlva pbias_a pbias_a kx_a vss nmos_lvt nfin=8 l=21n  $ level shift: the copies see the diode's Vds
Ndpa0 pbias_a pbias_a vdd vdd pmos_lvt nfin=2 l=42n  $ pump UP unit, diode
Ndpa1 pbias_a pbias_a vdd vdd pmos_lvt nfin=2 l=42n
Ndpa2 pbias_a pbias_a vdd vdd pmos_lvt nfin=2 l=42n
Ndpa3 pbias_a pbias_a vdd vdd pmos_lvt nfin=2 l=42n
Ndpa4 pbias_a pbias_a vdd vdd pmos_lvt nfin=2 l=42n
Ndpa5 pbias_a pbias_a vdd vdd pmos_lvt nfin=2 l=42n
Ndpa6 pbias_a pbias_a vdd vdd pmos_lvt nfin=2 l=42n
Ndpa7 pbias_a pbias_a vdd vdd pmos_lvt nfin=2 l=42n
Noffpa pbias_a en vdd vdd pmos_lvt nfin=1 l=21n  $ en low: off
Noffna nbias_a enb vss vss nmos_lvt nfin=1 l=21n
Cpa pbias_a vss {2.5p*cspread}  $ 10 fC moves it 4 mV
Cna nbias_a vss {2.5p*cspread}

* branch b: PMOS copy into the nbias_b diode
Ncb0 nbias_b pm vdd vdd pmos_lvt nfin=2 l=42n  $ copy of i_ref
Ncb1 nbias_b pm vdd vdd pmos_lvt nfin=2 l=42n
Ncb2 nbias_b pm vdd vdd pmos_lvt nfin=2 l=42n
Ncb3 nbias_b pm vdd vdd pmos_lvt nfin=2 l=42n
Ncb4 nbias_b pm vdd vdd pmos_lvt nfin=2 l=42n
Ncb5 nbias_b pm vdd vdd pmos_lvt nfin=2 l=42n
Ncb6 nbias_b pm vdd vdd pmos_lvt nfin=2 l=42n
Ncb7 nbias_b pm vdd vdd pmos_lvt nfin=2 l=42n
Ndnb0 nbias_b nbias_b vss vss nmos_lvt nfin=2 l=42n  $ pump DN unit, diode
Ndnb1 nbias_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Ndnb2 nbias_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Ndnb3 nbias_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Ndnb4 nbias_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Ndnb5 nbias_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Ndnb6 nbias_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Ndnb7 nbias_b nbias_b vss vss nmos_lvt nfin=2 l=42n
* branch b: NMOS copy into the pbias_b diode
Nkb0 kx_b nbias_b vss vss nmos_lvt nfin=2 l=42n  $ copy of i_ref
Nkb1 kx_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Nkb2 kx_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Nkb3 kx_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Nkb4 kx_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Nkb5 kx_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Nkb6 kx_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Nkb7 kx_b nbias_b vss vss nmos_lvt nfin=2 l=42n
Nlvb pbias_b pbias_b kx_b vss nmos_lvt nfin=8 l=21n  $ level shift: the copies see the diode's Vds
Ndpb0 pbias_b pbias_b vdd vdd pmos_lvt nfin=2 l=42n  $ pump UP unit, diode
Ndpb1 pbias_b pbias_b vdd vdd pmos_lvt nfin=2 l=42n
Ndpb2 pbias_b pbias_b vdd vdd pmos_lvt nfin=2 l=42n
Ndpb3 pbias_b pbias_b vdd vdd pmos_lvt nfin=2 l=42n
Ndpb4 pbias_b pbias_b vdd vdd pmos_lvt nfin=2 l=42n
Ndpb5 pbias_b pbias_b vdd vdd pmos_lvt nfin=2 l=42n
Ndpb6 pbias_b pbias_b vdd vdd pmos_lvt nfin=2 l=42n
Ndpb7 pbias_b pbias_b vdd vdd pmos_lvt nfin=2 l=42n
Noffpb pbias_b en vdd vdd pmos_lvt nfin=1 l=21n  $ en low: off
Noffnb nbias_b enb vss vss nmos_lvt nfin=1 l=21n
Cpb pbias_b vss {2.5p*cspread}  $ 10 fC moves it 4 mV
Cnb nbias_b vss {2.5p*cspread}

* wire load
Cw_enb enb vss {cwire}
Cw_ada ada vss {cwire}
Cw_atail atail vss {cwire}
Cw_aten aten vss {cwire}
Cw_pm pm vss {cwire}
Cw_rtop rtop vss {cwire}
Cw_pbias_a pbias_a vss {cwire}
Cw_nbias_a nbias_a vss {cwire}
Cw_pbias_b pbias_b vss {cwire}
Cw_nbias_b nbias_b vss {cwire}
Cw_kx_a kx_a vss {cwire}
Cw_kx_b kx_b vss {cwire}
Cw_vpre vpre vss {cwire}
Cw_vhi_ref vhi_ref vss {cwire}
Cw_vmid_ref vmid_ref vss {cwire}
Cw_vlo_ref vlo_ref vss {cwire}
.ends bias
