.subckt cp vdd vss up upb dn dnb t0 t1 t2 t3 pb nb out

* coarse decode, thermometer from t3 t2
Nd1p1 dx1 t2 vdd vdd pmos_lvt nfin=1
Nd1p2 e1b t3 dx1 vdd pmos_lvt nfin=1
Nd1n1 e1b t2 vss vss nmos_lvt nfin=1
Nd1n2 e1b t3 vss vss nmos_lvt nfin=1
Nd2p e2b t3 vdd vdd pmos_lvt nfin=1
Nd2n e2b t3 vss vss nmos_lvt nfin=1
Nd3p1 e3b t2 vdd vdd pmos_lvt nfin=1
Nd3p2 e3b t3 vdd vdd pmos_lvt nfin=1
Nd3n1 e3b t2 dx3 vss nmos_lvt nfin=1
Nd3n2 dx3 t3 vss vss nmos_lvt nfin=1

* fine stage: 8 + 1*t0 + 2*t1 fins on nb, 1 to 1.375
Nf0a f0 nb f0m vss nmos_lvt nfin=8
Nf0b f0m nb vss vss nmos_lvt nfin=8
Nf0s p1 vdd f0 vss nmos_lvt nfin=4
Nf1a f1 nb f1m vss nmos_lvt nfin=1
Nf1b f1m nb vss vss nmos_lvt nfin=1
Nf1s p1 t0 f1 vss nmos_lvt nfin=2
Nf2a f2 nb f2m vss nmos_lvt nfin=2
Nf2b f2m nb vss vss nmos_lvt nfin=2
Nf2s p1 t1 f2 vss nmos_lvt nfin=2
Np1a p1 p1 p1m vdd pmos_lvt nfin=11
Np1b p1m p1 vdd vdd pmos_lvt nfin=11

* coarse stage: 11, +6, +9, +14 fins on p1, 1 to 3.64
* the weights run about 2 % above the ideal geometric steps to offset the compression of both stages at high current
Nc0a c0m p1 vdd vdd pmos_lvt nfin=11
Nc0b c0 p1 c0m vdd pmos_lvt nfin=11
Nc0s nr vss c0 vdd pmos_lvt nfin=8
Nc1a c1m p1 vdd vdd pmos_lvt nfin=6
Nc1b c1 p1 c1m vdd pmos_lvt nfin=6
Nc1s nr e1b c1 vdd pmos_lvt nfin=5
Nc2a c2m p1 vdd vdd pmos_lvt nfin=9
Nc2b c2 p1 c2m vdd pmos_lvt nfin=9
Nc2s nr e2b c2 vdd pmos_lvt nfin=7
Nc3a c3m p1 vdd vdd pmos_lvt nfin=14
Nc3b c3 p1 c3m vdd pmos_lvt nfin=14
Nc3s nr e3b c3 vdd pmos_lvt nfin=11
* the diode sees the sink switch drop through its own always-on copy
Nnrs nr vdd nrd vss nmos_lvt nfin=8
Nnra nrd nr nrm vss nmos_lvt nfin=16
Nnrb nrm nr vss vss nmos_lvt nfin=16

* sink, 2x nr, steered by up
Nska sk nr skm vss nmos_lvt nfin=32
Nskb skm nr vss vss nmos_lvt nfin=32
Nsku out up sk vss nmos_lvt nfin=16
Nskd dummy upb sk vss nmos_lvt nfin=16

* source on pg, steered by dn
Nsra srm pg vdd vdd pmos_lvt nfin=32
Nsrb sr pg srm vdd pmos_lvt nfin=32
Nsru out dnb sr vdd pmos_lvt nfin=16
Nsrd dummy dn sr vdd pmos_lvt nfin=16

* quarter-size replica with its switches held on
Nrka rk nr rkm vss nmos_lvt nfin=8
Nrkb rkm nr vss vss nmos_lvt nfin=8
Nrks rep vdd rk vss nmos_lvt nfin=4
Nrra rrm pg vdd vdd pmos_lvt nfin=8
Nrrb rr pg rrm vdd pmos_lvt nfin=8
Nrrs rep vss rr vdd pmos_lvt nfin=4

* replica amplifier: pg moves until rep sits at out, so source matches sink at that voltage
* nmos and pmos pairs in parallel because neither pair alone covers 0.2 to 0.45 v at 0.7 v
Nant at nb vss vss nmos_lvt nfin=1
Nan1 ax1 rep at vss nmos_lvt nfin=2
Nan2 pg out at vss nmos_lvt nfin=2
Nanl1 ax1 ax1 vdd vdd pmos_lvt nfin=2
Nanl2 pg ax1 vdd vdd pmos_lvt nfin=2
Napt bt pb vdd vdd pmos_lvt nfin=1
Nap1 bx1 rep bt vdd pmos_lvt nfin=2
Nap2 pg out bt vdd pmos_lvt nfin=2
Napl1 bx1 bx1 vss vss nmos_lvt nfin=2
Napl2 pg bx1 vss vss nmos_lvt nfin=2
Cpg pg vdd {0.5p*cscale}

* dummy buffer, same pair scheme, tails scale with the pump level
Nbnt dt nr vss vss nmos_lvt nfin=4
Nbn1 gx out dt vss nmos_lvt nfin=4
Nbn2 dummy dummy dt vss nmos_lvt nfin=4
Nbnl1 gx gx vdd vdd pmos_lvt nfin=4
Nbnl2 dummy gx vdd vdd pmos_lvt nfin=4
Nbpt et pg vdd vdd pmos_lvt nfin=8
Nbp1 hx out et vdd pmos_lvt nfin=8
Nbp2 dummy dummy et vdd pmos_lvt nfin=8
Nbpl1 hx hx vss vss nmos_lvt nfin=4
Nbpl2 dummy hx vss vss nmos_lvt nfin=4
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
