.subckt calref vdd vss pb nb cal sel0 sel1 sel2 pre vc vf vtune va vb
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* window-edge ladder, 40k
* v_high 0.608 vdd and v_low 0.305 vdd stay inside 0.20 to 0.45 v from 0.665 to 0.735 v
Rth vdd vhi {15.68k*rscale}
Rhl vhi vlo {12.12k*rscale}
Rlb vlo vss {12.2k*rscale}

* v_m follows the header's gain peak, which moves about 0.3 mv/k with temperature and 0.8 v/v with the
* supply. A pmos diode in weak inversion over a 32 times weaker nmos diode sits about 0.25 v under vdd and
* rises with temperature, and a divider of 0.665 puts it near 0.30 v at tt. The divider current is a sixth
* of the diodes' so that the resistors' spread hardly moves it.
* two units of four devices, so their offsets average
Nvmp0a vmp0 vmx vdd vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvmp0b vmx vmx vmp0 vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvmn0a vmx vmx vmn0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvmn0b vmn0 vmx vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvmp1a vmp1 vmx vdd vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvmp1b vmx vmx vmp1 vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvmn1a vmx vmx vmn1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvmn1b vmn1 vmx vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rvmt vmx vm {26.8k*rscale}
Rvmb vm vss {53.2k*rscale}

* precharge tap, the same law from its own diodes so that filling c1 never moves the v_m tap
* twice the units and half the divider, for 9k into vc
Nvpp0a vpp0 vpx vdd vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvpp0b vpx vpx vpp0 vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvpn0a vpx vpx vpn0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvpn0b vpn0 vpx vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvpp1a vpp1 vpx vdd vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvpp1b vpx vpx vpp1 vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvpn1a vpx vpx vpn1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvpn1b vpn1 vpx vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvpp2a vpp2 vpx vdd vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvpp2b vpx vpx vpp2 vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvpn2a vpx vpx vpn2 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvpn2b vpn2 vpx vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvpp3a vpp3 vpx vdd vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvpp3b vpx vpx vpp3 vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nvpn3a vpx vpx vpn3 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nvpn3b vpn3 vpx vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rvpt vpx vp {13.4k*rscale}
Rvpb vp vss {26.6k*rscale}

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
Cw_vmx vmx vss {cw}
Cw_vmp0 vmp0 vss {cw}
Cw_vmp1 vmp1 vss {cw}
Cw_vmn0 vmn0 vss {cw}
Cw_vmn1 vmn1 vss {cw}
Cw_vpx vpx vss {cw}
Cw_vpp0 vpp0 vss {cw}
Cw_vpp1 vpp1 vss {cw}
Cw_vpp2 vpp2 vss {cw}
Cw_vpp3 vpp3 vss {cw}
Cw_vpn0 vpn0 vss {cw}
Cw_vpn1 vpn1 vss {cw}
Cw_vpn2 vpn2 vss {cw}
Cw_vpn3 vpn3 vss {cw}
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
