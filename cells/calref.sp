.subckt calref vdd vss pb nb cal sel0 sel1 sel2 pre vc vf vtune va vb
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* tap ladder, 40k for about 10k at v_m
* v_high 0.608 vdd and v_low 0.305 vdd stay inside 0.20 to 0.45 v from 0.665 to 0.735 v
Rth vdd vhi {15.68k*rscale}
Rhm vhi vm {5.76k*rscale}
Rml vm vlo {6.36k*rscale}
Rlb vlo vss {12.2k*rscale}

* precharge ladder, the same v_m ratio on its own resistors so that filling c1 never moves the v_m tap
Rpt vdd vp {12.86k*rscale}
Rpb vp vss {11.14k*rscale}

* input inverters
Ncalbp calb cal vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ncalbn calb cal vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns0bp sel0b sel0 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns0bn sel0b sel0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns1bp sel1b sel1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns1bn sel1b sel1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns2bp sel2b sel2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ns2bn sel2b sel2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nprebp preb pre vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nprebn preb pre vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* tap tree, four fins a gate so that four in series settle 0.3 pf within 16 reference cycles
* on sel0: m0 = v_m or v_a, m1 = v_b or v_low, m4 = v_high or v_m
Nm0an m0 sel0b vm vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm0ap m0 sel0 vm vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm0bn m0 sel0 va vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm0bp m0 sel0b va vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm1an m1 sel0b vb vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm1ap m1 sel0 vb vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm1bn m1 sel0 vlo vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm1bp m1 sel0b vlo vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm4an m4 sel0b vhi vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm4ap m4 sel0 vhi vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm4bn m4 sel0 vm vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm4bp m4 sel0b vm vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}

* on sel1: m2 = m0 or m1, m5 = m4 or v_m
Nm2an m2 sel1b m0 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm2ap m2 sel1 m0 vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm2bn m2 sel1 m1 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm2bp m2 sel1b m1 vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm5an m5 sel1b m4 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm5ap m5 sel1 m4 vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm5bn m5 sel1 vm vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm5bp m5 sel1b vm vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}

* on sel2, then onto vtune while cal is high
Nm6an m6 sel2b m2 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm6ap m6 sel2 m2 vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm6bn m6 sel2 m5 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nm6bp m6 sel2b m5 vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Ntapn vtune cal m6 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Ntapp vtune calb m6 vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}

* series switch vf to vtune, part of r3, twice its first size so that it keeps its share of the halved r3
Nsern vf calb vtune vss nmos_lvt nfin=48 adej={48*fin_area} asej={48*fin_area} pdej={48*fin_perimeter} psej={48*fin_perimeter}
Nserp vf cal vtune vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}

* precharge of vc from vp, eight fins against the ladder's 6k
Nprn vp pre vc vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nprp vp preb vc vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}

Cw_vhi vhi vss {cw}
Cw_vm vm vss {cw}
Cw_vlo vlo vss {cw}
Cw_vp vp vss {cw}
Cw_calb calb vss {cw}
Cw_sel0b sel0b vss {cw}
Cw_sel1b sel1b vss {cw}
Cw_sel2b sel2b vss {cw}
Cw_preb preb vss {cw}
Cw_m0 m0 vss {cw}
Cw_m1 m1 vss {cw}
Cw_m2 m2 vss {cw}
Cw_m4 m4 vss {cw}
Cw_m5 m5 vss {cw}
Cw_m6 m6 vss {cw}
.ends calref
