.subckt cp vdd vss up upb dn dnb t0 t1 t2 t3 pb nb out cal va vb
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* cal inverter
Ncalbp calb cal vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ncalbn calb cal vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* reference, 0.16 of the supply, so the levels follow vdd/r and the bias spread stays out of them
Rrt vdd vref {168k*rscale}
Rrb vref vss {32k*rscale}

* sink amplifier holds vs at vref, so the level is vref times the tree's conductance
* two stages, because one stage's output swings with the level and leaves an offset that follows the code
* pmos input for the 0.11 v common mode; four split devices a side average their offsets
Nsat sta pb vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nsar1 so vref sta vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nsar2 so vref sta vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nsar3 so vref sta vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nsar4 so vref sta vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nsas1 sad vs sta vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nsas2 sad vs sta vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nsas3 sad vs sta vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nsas4 sad vs sta vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* degenerated load, so its offset counts for little against the input pair
Nsld sad sad sdd vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nslm so sad sdm vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Rsld sdd vss {10k*rscale}
Rslm sdm vss {10k*rscale}
* second stage at the load's density and degeneration, so so sits at sad without offset
Nsc ng so scs vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Rsc scs vss {5k*rscale}
Nsl ng pb vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* miller compensation
Cc ng sc {0.5p*cscale}
Rc sc so {20k*rscale}
* pass device, wide enough to stay regulated at 121 ua with out at 0.20 v
Nsink sk ng vs vss nmos_lvt nfin=384 adej={384*fin_area} asej={384*fin_area} pdej={384*fin_perimeter} psej={384*fin_perimeter}

* level tree: bit k adds a copy of the tree below it scaled by 1.11^(2^k) - 1, so each code step is 1.11
* resistors trimmed 3 to 4 % for switch resistance; switch fins balance on-resistance against leakage at 125 c
Rl vs vss {5.6k*rscale}
Nl0 vs t0 x0 vss nmos_lvt nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_perimeter} psej={6*fin_perimeter}
Rl0 x0 vss {48.87k*rscale}
Nl1 vs t1 y1 vss nmos_lvt nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_perimeter} psej={12*fin_perimeter}
Rl1 y1 vss {23.21k*rscale}
Nl10 y1 t0 x1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rl10 x1 vss {202.6k*rscale}
Nl2 vs t2 y2 vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Rl2 y2 vss {10.44k*rscale}
Nl20 y2 t0 x2 vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Rl20 x2 vss {91.12k*rscale}
Nl21 y2 t1 y21 vss nmos_lvt nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_perimeter} psej={6*fin_perimeter}
Rl21 y21 vss {43.28k*rscale}
Nl210 y21 t0 x21 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rl210 x21 vss {377.7k*rscale}
Nl3 vs t3 y3 vss nmos_lvt nfin=128 adej={128*fin_area} asej={128*fin_area} pdej={128*fin_perimeter} psej={128*fin_perimeter}
Rl3 y3 vss {4.19k*rscale}
Nl30 y3 t0 x3 vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Rl30 x3 vss {36.57k*rscale}
Nl31 y3 t1 y31 vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Rl31 y31 vss {17.37k*rscale}
Nl310 y31 t0 x31 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rl310 x31 vss {151.6k*rscale}
Nl32 y3 t2 y32 vss nmos_lvt nfin=48 adej={48*fin_area} asej={48*fin_area} pdej={48*fin_perimeter} psej={48*fin_perimeter}
Rl32 y32 vss {7.812k*rscale}
Nl320 y32 t0 x32 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Rl320 x32 vss {68.18k*rscale}
Nl321 y32 t1 y321 vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Rl321 y321 vss {32.38k*rscale}
Nl3210 y321 t0 x321 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rl3210 x321 vss {282.6k*rscale}

* sink steering: out on up, dummy otherwise, va while cal is high
* the dummy path's two switches at twice the fins drop what the out switch drops
Nsku out up sk vss nmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nskd skx upb sk vss nmos_lvt nfin=128 adej={128*fin_area} asej={128*fin_area} pdej={128*fin_perimeter} psej={128*fin_perimeter}
Nskc dummy calb skx vss nmos_lvt nfin=128 adej={128*fin_area} asej={128*fin_area} pdej={128*fin_perimeter} psej={128*fin_perimeter}
Nska va cal sk vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}

* source, two high for output resistance; pg comes from the balance amplifier
Nsra srm pg vdd vdd pmos_lvt nfin=48 adej={48*fin_area} asej={48*fin_area} pdej={48*fin_perimeter} psej={48*fin_perimeter}
Nsrb sr pg srm vdd pmos_lvt nfin=48 adej={48*fin_area} asej={48*fin_area} pdej={48*fin_perimeter} psej={48*fin_perimeter}

* source steering: out on dn, dummy otherwise, vb while cal is high
Nsru out dnb sr vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nsrd srx dn sr vdd pmos_lvt nfin=128 adej={128*fin_area} asej={128*fin_area} pdej={128*fin_perimeter} psej={128*fin_perimeter}
Nsrc dummy cal srx vdd pmos_lvt nfin=128 adej={128*fin_area} asej={128*fin_area} pdej={128*fin_perimeter} psej={128*fin_perimeter}
Nsrv vb calb sr vdd pmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}

* r_d = 3.86k across the gain taps, so dv = i_cal * r_d is 0.16 v at code 7; its middle is the dummy node
Rda va dummy {1.93k*rscale}
Rdb dummy vb {1.93k*rscale}

* balance amplifier: in idle source and sink meet at the dummy, and pg moves until the dummy sits at out
* while cal is high the same loop balances them through r_d, with out held at v_m by the precharge
* nmos and pmos pairs in parallel, because neither alone covers 0.20 to 0.45 v at 0.665 v
Nant at nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1 ax1 dummy at vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nan2 pg out at vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl1 ax1 ax1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl2 pg ax1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napt bt pb vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1 bx1 dummy bt vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nap2 pg out bt vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl1 bx1 bx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl2 pg bx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* integrator with a zero; cdummy holds the dummy through the short one-sided pulses of lock
Rz pg pz {10k*rscale}
Cpg pz vdd {2p*cscale}
Cdummy dummy vss {1p*cscale}

Cw_calb calb vss {cw}
Cw_vref vref vss {cw}
Cw_sta sta vss {cw}
Cw_sad sad vss {cw}
Cw_sdd sdd vss {cw}
Cw_sdm sdm vss {cw}
Cw_scs scs vss {cw}
Cw_ng ng vss {cw}
Cw_so so vss {cw}
Cw_sc sc vss {cw}
Cw_vs vs vss {cw}
Cw_sk sk vss {cw}
Cw_skx skx vss {cw}
Cw_srm srm vss {cw}
Cw_sr sr vss {cw}
Cw_srx srx vss {cw}
Cw_pg pg vss {cw}
Cw_pz pz vss {cw}
Cw_dummy dummy vss {cw}
Cw_at at vss {cw}
Cw_ax1 ax1 vss {cw}
Cw_bt bt vss {cw}
Cw_bx1 bx1 vss {cw}
Cw_x0 x0 vss {cw}
Cw_x1 x1 vss {cw}
Cw_x2 x2 vss {cw}
Cw_x21 x21 vss {cw}
Cw_x3 x3 vss {cw}
Cw_x31 x31 vss {cw}
Cw_x32 x32 vss {cw}
Cw_x321 x321 vss {cw}
Cw_y1 y1 vss {cw}
Cw_y2 y2 vss {cw}
Cw_y21 y21 vss {cw}
Cw_y3 y3 vss {cw}
Cw_y31 y31 vss {cw}
Cw_y32 y32 vss {cw}
Cw_y321 y321 vss {cw}
.ends cp
