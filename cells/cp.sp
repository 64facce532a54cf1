.subckt cp vdd vss up upb dn dnb t0 t1 t2 t3 pb nb out cal va vb
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* cal inverter
Ncalbp calb cal vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ncalbn calb cal vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* reference, 0.117 of the supply, so the levels follow vdd/r and the bias spread stays out of them
* the levels were lowered by raising the tree's resistance, not by lowering vref: at 0.066 of the supply the
* input pair and the second stage ran out of headroom at ss and the steps fell to 9.9 % (pump failure notes)
Rrt vdd vref {176.6k*rscale}
Rrb vref vss {23.4k*rscale}

* sink amplifier holds vs at vref, so the level is vref times the tree's conductance
* two stages, because one stage's output swings with the level and leaves an offset that follows the code
* pmos input for the 0.11 v common mode; four split devices a side average their offsets
Nsat sta pb vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nsar1 so vref sta vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nsar2 so vref sta vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nsar3 so vref sta vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nsar4 so vref sta vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nsas1 sad vs sta vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nsas2 sad vs sta vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nsas3 sad vs sta vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nsas4 sad vs sta vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* degenerated load, so its offset counts for little against the input pair
Nsld sad sad sdd vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nslm so sad sdm vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Rsld sdd vss {10k*rscale}
Rslm sdm vss {10k*rscale}
* second stage at the load's density and degeneration, so so sits at sad without offset
Nsc ng so scs vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Rsc scs vss {5k*rscale}
Nsl1 ng pb slm vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsl2 slm pb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
* miller compensation
Cc ng sc {0.5p*cscale}
Rc sc so {20k*rscale}
* pass device at the density of the earlier 384 fins for levels 1.77 times higher, so ng keeps its headroom
Nsink sk ng vs vss nmos_lvt nfin=216 adej={216*fin_area} asej={216*fin_area} pdej={216*fin_perimeter} psej={216*fin_perimeter}

* level tree: the branch of bit set s is on when every bit of s is set, and its conductance is the base's
* times the product of 1.11^(2^k) - 1 over s, so each code step multiplies the conductance by 1.11
* 8.2 ua at code 0 sits 1.3 steps below the least that the flat ring needs for 4 mhz (ff with large
* passives, n = 19) and code 15 near twice the most (ss, n = 21.5), from the ring's measured gain
* every branch has its own switches, about 3 % of the branch at tt, and the base carries an always-on switch
* of the same share, so switch resistance scales every branch alike at any corner
* the switches keep the fin density of levels 1.77 times higher, so off-switch leakage at 125 c stays the
* same share of the level; resistors are the ideal values less each branch's switch resistance
Nbm_0 vs vdd bm_0 vss nmos_lvt nfin=20 adej={20*fin_area} asej={20*fin_area} pdej={20*fin_perimeter} psej={20*fin_perimeter}
Rbm bm_0 vss {9.633k*rscale}
Nb3_0 vs t3 b3_0 vss nmos_lvt nfin=26 adej={26*fin_area} asej={26*fin_area} pdej={26*fin_perimeter} psej={26*fin_perimeter}
Rb3 b3_0 vss {7.384k*rscale}
Nb2_0 vs t2 b2_0 vss nmos_lvt nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_perimeter} psej={10*fin_perimeter}
Rb2 b2_0 vss {18.57k*rscale}
Nb1_0 vs t1 b1_0 vss nmos_lvt nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_perimeter} psej={5*fin_perimeter}
Rb1 b1_0 vss {41.59k*rscale}
Nb0_0 vs t0 b0_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rb0 b0_0 vss {87.3k*rscale}
Nb32_0 vs t3 b32_0 vss nmos_lvt nfin=27 adej={27*fin_area} asej={27*fin_area} pdej={27*fin_perimeter} psej={27*fin_perimeter}
Nb32_1 b32_0 t2 b32_1 vss nmos_lvt nfin=27 adej={27*fin_area} asej={27*fin_area} pdej={27*fin_perimeter} psej={27*fin_perimeter}
Rb32 b32_1 vss {14.25k*rscale}
Nb31_0 vs t3 b31_0 vss nmos_lvt nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_perimeter} psej={12*fin_perimeter}
Nb31_1 b31_0 t1 b31_1 vss nmos_lvt nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_perimeter} psej={12*fin_perimeter}
Rb31 b31_1 vss {31.82k*rscale}
Nb30_0 vs t3 b30_0 vss nmos_lvt nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_perimeter} psej={6*fin_perimeter}
Nb30_1 b30_0 t0 b30_1 vss nmos_lvt nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_perimeter} psej={6*fin_perimeter}
Rb30 b30_1 vss {67.22k*rscale}
Nb21_0 vs t2 b21_0 vss nmos_lvt nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_perimeter} psej={5*fin_perimeter}
Nb21_1 b21_0 t1 b21_1 vss nmos_lvt nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_perimeter} psej={5*fin_perimeter}
Rb21 b21_1 vss {80.19k*rscale}
Nb20_0 vs t2 b20_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nb20_1 b20_0 t0 b20_1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rb20 b20_1 vss {168.3k*rscale}
Nb10_0 vs t1 b10_0 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nb10_1 b10_0 t0 b10_1 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rb10 b10_1 vss {377k*rscale}
Nb321_0 vs t3 b321_0 vss nmos_lvt nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_perimeter} psej={9*fin_perimeter}
Nb321_1 b321_0 t2 b321_1 vss nmos_lvt nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_perimeter} psej={9*fin_perimeter}
Nb321_2 b321_1 t1 b321_2 vss nmos_lvt nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_perimeter} psej={9*fin_perimeter}
Rb321 b321_2 vss {61.33k*rscale}
Nb320_0 vs t3 b320_0 vss nmos_lvt nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_perimeter} psej={5*fin_perimeter}
Nb320_1 b320_0 t2 b320_1 vss nmos_lvt nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_perimeter} psej={5*fin_perimeter}
Nb320_2 b320_1 t0 b320_2 vss nmos_lvt nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_perimeter} psej={5*fin_perimeter}
Rb320 b320_2 vss {130k*rscale}
Nb310_0 vs t3 b310_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nb310_1 b310_0 t1 b310_1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nb310_2 b310_1 t0 b310_2 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rb310 b310_2 vss {289.1k*rscale}
Nb210_0 vs t2 b210_0 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nb210_1 b210_0 t1 b210_1 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nb210_2 b210_1 t0 b210_2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rb210 b210_2 vss {728.9k*rscale}
Nb3210_0 vs t3 b3210_0 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nb3210_1 b3210_0 t2 b3210_1 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nb3210_2 b3210_1 t1 b3210_2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nb3210_3 b3210_2 t0 b3210_3 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rb3210 b3210_3 vss {552.3k*rscale}

* switch drive
* each switch gate has its own two inverters, so the detector's four outputs see equal loads and the two
* output switches get matched edges (driven straight, dn's 128-fin dummy gate made up 8 to 22 ps wider)
* first stages 4 fins, which keeps the detector's reset pulse above 30 ps at ff (8 fins gave 29.6 ps)
* second stages a quarter of their switch, 16 fins for the 64-fin output switches and 32 for the dummies
Nsku_p1 sku_pre up vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsku_n1 sku_pre up vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsku_p2 sku_gate sku_pre vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nsku_n2 sku_gate sku_pre vss vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nskd_p1 skd_pre upb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nskd_n1 skd_pre upb vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nskd_p2 skd_gate skd_pre vdd vdd pmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Nskd_n2 skd_gate skd_pre vss vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Nsru_p1 sru_pre dnb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsru_n1 sru_pre dnb vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsru_p2 sru_gate sru_pre vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nsru_n2 sru_gate sru_pre vss vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nsrd_p1 srd_pre dn vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsrd_n1 srd_pre dn vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsrd_p2 srd_gate srd_pre vdd vdd pmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Nsrd_n2 srd_gate srd_pre vss vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}

* sink steering: out on up, dummy otherwise, va while cal is high
* the dummy path's two switches at twice the fins drop what the out switch drops
Nsku out sku_gate sk vss nmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nskd skx skd_gate sk vss nmos_lvt nfin=128 adej={128*fin_area} asej={128*fin_area} pdej={128*fin_perimeter} psej={128*fin_perimeter}
Nskc dummy calb skx vss nmos_lvt nfin=128 adej={128*fin_area} asej={128*fin_area} pdej={128*fin_perimeter} psej={128*fin_perimeter}
Nska va cal sk vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}

* source, two high for output resistance; pg comes from the balance amplifier
Nsra srm pg vdd vdd pmos_lvt nfin=48 adej={48*fin_area} asej={48*fin_area} pdej={48*fin_perimeter} psej={48*fin_perimeter}
Nsrb sr pg srm vdd pmos_lvt nfin=48 adej={48*fin_area} asej={48*fin_area} pdej={48*fin_perimeter} psej={48*fin_perimeter}

* source steering: out on dn, dummy otherwise, vb while cal is high
Nsru out sru_gate sr vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nsrd srx srd_gate sr vdd pmos_lvt nfin=128 adej={128*fin_area} asej={128*fin_area} pdej={128*fin_perimeter} psej={128*fin_perimeter}
Nsrc dummy cal srx vdd pmos_lvt nfin=128 adej={128*fin_area} asej={128*fin_area} pdej={128*fin_perimeter} psej={128*fin_perimeter}
Nsrv vb calb sr vdd pmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}

* r_d = 9.35k across the gain taps, so dv = i_cal * r_d is 0.16 v at code 7 (17.1 ua); its middle is the dummy node
Rda va dummy {4.675k*rscale}
Rdb dummy vb {4.675k*rscale}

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
Rz pg pz {5k*rscale}
Cpg pz vdd {4p*cscale}
Cdummy dummy vss {2p*cscale}

Cw_calb calb vss {cw}
Cw_vref vref vss {cw}
Cw_sta sta vss {cw}
Cw_sad sad vss {cw}
Cw_sdd sdd vss {cw}
Cw_sdm sdm vss {cw}
Cw_scs scs vss {cw}
Cw_slm slm vss {cw}
Cw_ng ng vss {cw}
Cw_so so vss {cw}
Cw_sc sc vss {cw}
Cw_vs vs vss {cw}
Cw_sk sk vss {cw}
Cw_skx skx vss {cw}
Cw_srm srm vss {cw}
Cw_sr sr vss {cw}
Cw_srx srx vss {cw}
Cw_sku_pre sku_pre vss {cw}
Cw_sku_gate sku_gate vss {cw}
Cw_skd_pre skd_pre vss {cw}
Cw_skd_gate skd_gate vss {cw}
Cw_sru_pre sru_pre vss {cw}
Cw_sru_gate sru_gate vss {cw}
Cw_srd_pre srd_pre vss {cw}
Cw_srd_gate srd_gate vss {cw}
Cw_pg pg vss {cw}
Cw_pz pz vss {cw}
Cw_dummy dummy vss {cw}
Cw_at at vss {cw}
Cw_ax1 ax1 vss {cw}
Cw_bt bt vss {cw}
Cw_bx1 bx1 vss {cw}
Cw_bm_0 bm_0 vss {cw}
Cw_b3_0 b3_0 vss {cw}
Cw_b2_0 b2_0 vss {cw}
Cw_b1_0 b1_0 vss {cw}
Cw_b0_0 b0_0 vss {cw}
Cw_b32_0 b32_0 vss {cw}
Cw_b32_1 b32_1 vss {cw}
Cw_b31_0 b31_0 vss {cw}
Cw_b31_1 b31_1 vss {cw}
Cw_b30_0 b30_0 vss {cw}
Cw_b30_1 b30_1 vss {cw}
Cw_b21_0 b21_0 vss {cw}
Cw_b21_1 b21_1 vss {cw}
Cw_b20_0 b20_0 vss {cw}
Cw_b20_1 b20_1 vss {cw}
Cw_b10_0 b10_0 vss {cw}
Cw_b10_1 b10_1 vss {cw}
Cw_b321_0 b321_0 vss {cw}
Cw_b321_1 b321_1 vss {cw}
Cw_b321_2 b321_2 vss {cw}
Cw_b320_0 b320_0 vss {cw}
Cw_b320_1 b320_1 vss {cw}
Cw_b320_2 b320_2 vss {cw}
Cw_b310_0 b310_0 vss {cw}
Cw_b310_1 b310_1 vss {cw}
Cw_b310_2 b310_2 vss {cw}
Cw_b210_0 b210_0 vss {cw}
Cw_b210_1 b210_1 vss {cw}
Cw_b210_2 b210_2 vss {cw}
Cw_b3210_0 b3210_0 vss {cw}
Cw_b3210_1 b3210_1 vss {cw}
Cw_b3210_2 b3210_2 vss {cw}
Cw_b3210_3 b3210_3 vss {cw}
.ends cp
