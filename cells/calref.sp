.subckt calref vdd vss pb nb cal sel0 sel1 pre vc vf vtune
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* v_m ladder, 30k total for 7.5k at the tap
Rtop vdd vm {16.08k*rscale}
Rbot vm vss {13.92k*rscale}

* unit-current replica through r_d, centred on v_m
Nics1 icsm pb vdd vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nics2 vb pb icsm vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
* r_d = 17.4k, so dv = i_unit * r_d is 0.16 v
Rdb vb vm {8.7k*rscale}
Rda vm va {8.7k*rscale}
Nick1 va nb ickm vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nick2 ickm nb vss vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}

* input inverters
Ncalbp calb cal vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ncalbn calb cal vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns0bp sel0b sel0 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns0bn sel0b sel0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns1bp sel1b sel1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns1bn sel1b sel1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nprebp preb pre vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nprebn preb pre vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* tap decode: 00 v_m, 01 v_a, 1x v_b, only while cal is high
Ngmp1 gmx1 calb vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngmp2 gmx2 sel0 gmx1 vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngmp3 gm sel1 gmx2 vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngmn1 gm calb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngmn2 gm sel0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngmn3 gm sel1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngap1 gax1 calb vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngap2 gax2 sel0b gax1 vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngap3 ga sel1 gax2 vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngan1 ga calb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngan2 ga sel0b vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngan3 ga sel1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngbp1 gbx1 calb vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngbp2 gb sel1b gbx1 vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngbn1 gb calb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngbn2 gb sel1b vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngmbp gmb gm vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngmbn gmb gm vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngabp gab ga vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngabn gab ga vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngbbp gbb gb vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ngbbn gbb gb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* tap switches to vtune; the taps are low enough in impedance to settle 0.3 pF without a buffer
Ntmn vm gm vtune vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Ntmp vm gmb vtune vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Ntan va ga vtune vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Ntap va gab vtune vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Ntbn vb gb vtune vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Ntbp vb gbb vtune vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* series switch vf to vtune, part of r3
Nsern vf calb vtune vss nmos_lvt nfin=24 adej={24*fin_area} asej={24*fin_area} pdej={24*fin_perimeter} psej={24*fin_perimeter}
Nserp vf cal vtune vdd pmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}

* precharge of vc to v_m
Nprn vm pre vc vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nprp vm preb vc vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}

Cw_vm vm vss {cw}
Cw_va va vss {cw}
Cw_vb vb vss {cw}
Cw_icsm icsm vss {cw}
Cw_ickm ickm vss {cw}
Cw_calb calb vss {cw}
Cw_sel0b sel0b vss {cw}
Cw_sel1b sel1b vss {cw}
Cw_preb preb vss {cw}
Cw_gmx1 gmx1 vss {cw}
Cw_gmx2 gmx2 vss {cw}
Cw_gm gm vss {cw}
Cw_gax1 gax1 vss {cw}
Cw_gax2 gax2 vss {cw}
Cw_ga ga vss {cw}
Cw_gbx1 gbx1 vss {cw}
Cw_gb gb vss {cw}
Cw_gmb gmb vss {cw}
Cw_gab gab vss {cw}
Cw_gbb gbb vss {cw}
.ends calref
