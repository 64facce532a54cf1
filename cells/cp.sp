.subckt cp vdd vss up upb dn dnb t0 t1 t2 t3 pb nb out
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* coarse decode, thermometer from t3 t2
Nd1p1 dx1 t2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nd1p2 e1b t3 dx1 vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nd1n1 e1b t2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nd1n2 e1b t3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nd2p e2b t3 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nd2n e2b t3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nd3p1 e3b t2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nd3p2 e3b t3 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nd3n1 e3b t2 dx3 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nd3n2 dx3 t3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* fine stage: 8 + 1*t0 + 2*t1 fins on nb, 1 to 1.375
Nf0a f0 nb f0m vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nf0b f0m nb vss vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nf0s p1 vdd f0 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nf1a f1 nb f1m vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nf1b f1m nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nf1s p1 t0 f1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nf2a f2 nb f2m vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nf2b f2m nb vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nf2s p1 t1 f2 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Np1a p1 p1 p1m vdd pmos_lvt nfin=11 adej={11*fin_area} asej={11*fin_area} pdej={11*fin_perimeter} psej={11*fin_perimeter}
Np1b p1m p1 vdd vdd pmos_lvt nfin=11 adej={11*fin_area} asej={11*fin_area} pdej={11*fin_perimeter} psej={11*fin_perimeter}

* coarse stage: 11, +6, +9, +14 fins on p1, 1 to 3.64
* the weights run about 2 % above the ideal geometric steps to offset the compression of both stages at high current
Nc0a c0m p1 vdd vdd pmos_lvt nfin=11 adej={11*fin_area} asej={11*fin_area} pdej={11*fin_perimeter} psej={11*fin_perimeter}
Nc0b c0 p1 c0m vdd pmos_lvt nfin=11 adej={11*fin_area} asej={11*fin_area} pdej={11*fin_perimeter} psej={11*fin_perimeter}
Nc0s nr vss c0 vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nc1a c1m p1 vdd vdd pmos_lvt nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_perimeter} psej={6*fin_perimeter}
Nc1b c1 p1 c1m vdd pmos_lvt nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_perimeter} psej={6*fin_perimeter}
Nc1s nr e1b c1 vdd pmos_lvt nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_perimeter} psej={5*fin_perimeter}
Nc2a c2m p1 vdd vdd pmos_lvt nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_perimeter} psej={9*fin_perimeter}
Nc2b c2 p1 c2m vdd pmos_lvt nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_perimeter} psej={9*fin_perimeter}
Nc2s nr e2b c2 vdd pmos_lvt nfin=7 adej={7*fin_area} asej={7*fin_area} pdej={7*fin_perimeter} psej={7*fin_perimeter}
Nc3a c3m p1 vdd vdd pmos_lvt nfin=14 adej={14*fin_area} asej={14*fin_area} pdej={14*fin_perimeter} psej={14*fin_perimeter}
Nc3b c3 p1 c3m vdd pmos_lvt nfin=14 adej={14*fin_area} asej={14*fin_area} pdej={14*fin_perimeter} psej={14*fin_perimeter}
Nc3s nr e3b c3 vdd pmos_lvt nfin=11 adej={11*fin_area} asej={11*fin_area} pdej={11*fin_perimeter} psej={11*fin_perimeter}
* the diode sees the sink switch drop through its own always-on copy
Nnrs nr vdd nrd vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nnra nrd nr nrm vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nnrb nrm nr vss vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}

* sink, 2x nr, steered by up
Nska sk nr skm vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Nskb skm nr vss vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Nsku out up sk vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nskd dummy upb sk vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}

* source on pg, steered by dn
Nsra srm pg vdd vdd pmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Nsrb sr pg srm vdd pmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Nsru out dnb sr vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nsrd dummy dn sr vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}

* quarter-size replica with its switches held on
Nrka rk nr rkm vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nrkb rkm nr vss vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nrks rep vdd rk vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nrra rrm pg vdd vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nrrb rr pg rrm vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nrrs rep vss rr vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}

* replica amplifier: pg moves until rep sits at out, so source matches sink at that voltage
* nmos and pmos pairs in parallel because neither pair alone covers 0.2 to 0.45 v at 0.7 v
Nant at nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1 ax1 rep at vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nan2 pg out at vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl1 ax1 ax1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl2 pg ax1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napt bt pb vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1 bx1 rep bt vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nap2 pg out bt vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl1 bx1 bx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl2 pg bx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Cpg pg vdd {0.5p*cscale}

* dummy buffer, same pair scheme, tails scale with the pump level
Nbnt dt nr vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nbn1 gx out dt vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nbn2 dummy dummy dt vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nbnl1 gx gx vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nbnl2 dummy gx vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nbpt et pg vdd vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nbp1 hx out et vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nbp2 dummy dummy et vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nbpl1 hx hx vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nbpl2 dummy hx vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
* holds the dummy through one-sided pulses longer than the buffer can follow
Cdummy dummy vss {0.5p*cscale}

Cw_dx3 dx3 vss {cw}
Cw_e1b e1b vss {cw}
Cw_e2b e2b vss {cw}
Cw_e3b e3b vss {cw}
Cw_f0 f0 vss {cw}
Cw_f0m f0m vss {cw}
Cw_f1 f1 vss {cw}
Cw_f1m f1m vss {cw}
Cw_f2 f2 vss {cw}
Cw_f2m f2m vss {cw}
Cw_p1 p1 vss {cw}
Cw_p1m p1m vss {cw}
Cw_c0 c0 vss {cw}
Cw_c0m c0m vss {cw}
Cw_c1 c1 vss {cw}
Cw_c1m c1m vss {cw}
Cw_c2 c2 vss {cw}
Cw_c2m c2m vss {cw}
Cw_c3 c3 vss {cw}
Cw_c3m c3m vss {cw}
Cw_nr nr vss {cw}
Cw_nrd nrd vss {cw}
Cw_nrm nrm vss {cw}
Cw_sk sk vss {cw}
Cw_skm skm vss {cw}
Cw_sr sr vss {cw}
Cw_srm srm vss {cw}
Cw_dummy dummy vss {cw}
Cw_rk rk vss {cw}
Cw_rkm rkm vss {cw}
Cw_rr rr vss {cw}
Cw_rrm rrm vss {cw}
Cw_rep rep vss {cw}
Cw_pg pg vss {cw}
Cw_at at vss {cw}
Cw_ax1 ax1 vss {cw}
Cw_bt bt vss {cw}
Cw_bx1 bx1 vss {cw}
Cw_dt dt vss {cw}
Cw_gx gx vss {cw}
Cw_hx hx vss {cw}
Cw_et et vss {cw}
.ends cp
