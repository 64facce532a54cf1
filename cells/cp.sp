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
* 10 pf against the divider's 20.7k is a 0.77 mhz low-pass, so the divider's noise stays out of the levels above it
Cvref vref vss {10p*cscale}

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
* pass device doubled with the levels, so ng keeps the headroom that it had at half the current
Nsink sk ng vs vss nmos_lvt nfin=432 adej={432*fin_area} asej={432*fin_area} pdej={432*fin_perimeter} psej={432*fin_perimeter}

* level tree: the branch of bit set s is on when every bit of s is set, and its conductance is the base's
* times the product of 1.11^(2^k) - 1 over s, so each code step multiplies the conductance by 1.11
* 16.4 ua at code 0 and 78.2 ua at code 15 at tt, twice the earlier levels, for a ring of half the gain
* every branch has its own switches, about 3 % of the branch at tt, and the base carries an always-on switch
* of the same share, so switch resistance scales every branch alike at any corner
* the levels were doubled by halving every resistor and doubling every switch, so each switch keeps its share,
* its fin density and its off-state leakage as a share of the level; resistors are the ideal values less each
* branch's switch resistance
Nbm_0 vs vdd bm_0 vss nmos_lvt nfin=40 adej={40*fin_area} asej={40*fin_area} pdej={40*fin_perimeter} psej={40*fin_perimeter}
Rbm bm_0 vss {4.8165k*rscale}
Nb3_0 vs t3 b3_0 vss nmos_lvt nfin=52 adej={52*fin_area} asej={52*fin_area} pdej={52*fin_perimeter} psej={52*fin_perimeter}
Rb3 b3_0 vss {3.692k*rscale}
Nb2_0 vs t2 b2_0 vss nmos_lvt nfin=20 adej={20*fin_area} asej={20*fin_area} pdej={20*fin_perimeter} psej={20*fin_perimeter}
Rb2 b2_0 vss {9.285k*rscale}
Nb1_0 vs t1 b1_0 vss nmos_lvt nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_perimeter} psej={10*fin_perimeter}
Rb1 b1_0 vss {20.795k*rscale}
Nb0_0 vs t0 b0_0 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Rb0 b0_0 vss {43.65k*rscale}
Nb32_0 vs t3 b32_0 vss nmos_lvt nfin=54 adej={54*fin_area} asej={54*fin_area} pdej={54*fin_perimeter} psej={54*fin_perimeter}
Nb32_1 b32_0 t2 b32_1 vss nmos_lvt nfin=54 adej={54*fin_area} asej={54*fin_area} pdej={54*fin_perimeter} psej={54*fin_perimeter}
Rb32 b32_1 vss {7.125k*rscale}
Nb31_0 vs t3 b31_0 vss nmos_lvt nfin=24 adej={24*fin_area} asej={24*fin_area} pdej={24*fin_perimeter} psej={24*fin_perimeter}
Nb31_1 b31_0 t1 b31_1 vss nmos_lvt nfin=24 adej={24*fin_area} asej={24*fin_area} pdej={24*fin_perimeter} psej={24*fin_perimeter}
Rb31 b31_1 vss {15.91k*rscale}
Nb30_0 vs t3 b30_0 vss nmos_lvt nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_perimeter} psej={12*fin_perimeter}
Nb30_1 b30_0 t0 b30_1 vss nmos_lvt nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_perimeter} psej={12*fin_perimeter}
Rb30 b30_1 vss {33.61k*rscale}
Nb21_0 vs t2 b21_0 vss nmos_lvt nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_perimeter} psej={10*fin_perimeter}
Nb21_1 b21_0 t1 b21_1 vss nmos_lvt nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_perimeter} psej={10*fin_perimeter}
Rb21 b21_1 vss {40.095k*rscale}
Nb20_0 vs t2 b20_0 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nb20_1 b20_0 t0 b20_1 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Rb20 b20_1 vss {84.15k*rscale}
Nb10_0 vs t1 b10_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nb10_1 b10_0 t0 b10_1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rb10 b10_1 vss {188.5k*rscale}
Nb321_0 vs t3 b321_0 vss nmos_lvt nfin=18 adej={18*fin_area} asej={18*fin_area} pdej={18*fin_perimeter} psej={18*fin_perimeter}
Nb321_1 b321_0 t2 b321_1 vss nmos_lvt nfin=18 adej={18*fin_area} asej={18*fin_area} pdej={18*fin_perimeter} psej={18*fin_perimeter}
Nb321_2 b321_1 t1 b321_2 vss nmos_lvt nfin=18 adej={18*fin_area} asej={18*fin_area} pdej={18*fin_perimeter} psej={18*fin_perimeter}
Rb321 b321_2 vss {30.665k*rscale}
Nb320_0 vs t3 b320_0 vss nmos_lvt nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_perimeter} psej={10*fin_perimeter}
Nb320_1 b320_0 t2 b320_1 vss nmos_lvt nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_perimeter} psej={10*fin_perimeter}
Nb320_2 b320_1 t0 b320_2 vss nmos_lvt nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_perimeter} psej={10*fin_perimeter}
Rb320 b320_2 vss {65k*rscale}
Nb310_0 vs t3 b310_0 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nb310_1 b310_0 t1 b310_1 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nb310_2 b310_1 t0 b310_2 vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Rb310 b310_2 vss {144.55k*rscale}
Nb210_0 vs t2 b210_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nb210_1 b210_0 t1 b210_1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nb210_2 b210_1 t0 b210_2 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rb210 b210_2 vss {364.45k*rscale}
Nb3210_0 vs t3 b3210_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nb3210_1 b3210_0 t2 b3210_1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nb3210_2 b3210_1 t1 b3210_2 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nb3210_3 b3210_2 t0 b3210_3 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rb3210 b3210_3 vss {276.15k*rscale}

* switch drive
* each switch gate has its own two inverters, so the detector's four outputs see equal loads and the two
* output switches get matched edges (driven straight, an earlier cut's 128-fin dummy gates made dn 8 to 22 ps wider)
* first stages 4 fins, which keeps the detector's reset pulse above 30 ps at ff (8 fins gave 29.6 ps)
* second stages a quarter of their switch, 16 fins for the 64-fin output and dummy switches
Nsku_p1 sku_pre up vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsku_n1 sku_pre up vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsku_p2 sku_gate sku_pre vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nsku_n2 sku_gate sku_pre vss vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
* dummy gates carry the cal steering, so each dummy path has one switch like its output path
* nand and nor keep 4-fin inputs, so the detector's four outputs still see equal loads
Nskd_p1 skd_pre upb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nskd_p1c skd_pre calb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nskd_n1 skd_pre upb skd_mid vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nskd_n1c skd_mid calb vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nskd_p2 skd_gate skd_pre vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nskd_n2 skd_gate skd_pre vss vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nsru_p1 sru_pre dnb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsru_n1 sru_pre dnb vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsru_p2 sru_gate sru_pre vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nsru_n2 sru_gate sru_pre vss vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nsrd_p1 srd_mid dn vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsrd_p1c srd_pre cal srd_mid vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsrd_n1 srd_pre dn vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsrd_n1c srd_pre cal vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nsrd_p2 srd_gate srd_pre vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nsrd_n2 srd_gate srd_pre vss vss nmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}

* sink steering: out on up, dummy otherwise, va while cal is high
* the dummy switch matches the out switch, so both drop alike
Nsku out sku_gate sk vss nmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nskd dummy skd_gate sk vss nmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nska va cal sk vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}

* source, two high for output resistance; pg comes from the balance amplifier
* 96 fins each, the density of the earlier 48 at half the current, so the stack keeps its drop at 0.45 v
Nsra srm pg vdd vdd pmos_lvt nfin=96 adej={96*fin_area} asej={96*fin_area} pdej={96*fin_perimeter} psej={96*fin_perimeter}
Nsrb sr pg srm vdd pmos_lvt nfin=96 adej={96*fin_area} asej={96*fin_area} pdej={96*fin_perimeter} psej={96*fin_perimeter}

* source steering: out on dn, dummy otherwise, vb while cal is high
Nsru out sru_gate sr vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nsrd dummy srd_gate sr vdd pmos_lvt nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_perimeter} psej={64*fin_perimeter}
Nsrv vb calb sr vdd pmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}

* r_d = 4.675k across the gain taps, so dv = i_cal * r_d is 0.16 v at code 7 (34.0 ua); its middle is the dummy node
Rda va dummy {2.3375k*rscale}
Rdb dummy vb {2.3375k*rscale}

* balance amplifier: in idle source and sink meet at the dummy, and pg moves until the dummy sits at out
* while cal is high the same loop balances them through r_d, with out held at v_m by the precharge
* nmos and pmos pairs in parallel, because neither alone covers 0.20 to 0.45 v at 0.665 v
* the pmos pair works through nmos mirrors, its dummy side onto pg and its out side into ax1, so no pair
* device sits at pg, which comes within 60 mv of the pmos tail at the low end of the window
* sixteen 1-fin inputs a side average their offsets and keep the nmos pair in weak inversion at 0.20 v
* every mirror is two strings of two stacked 2-fin devices: one 2-fin drive at twice the length, for gain
Nant at nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* nmos pair and its mirror
Nan1_0 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_1 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_2 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_3 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_4 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_5 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_6 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_7 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_8 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_9 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_10 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_11 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_12 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_13 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_14 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan1_15 ax1 dummy at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_0 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_1 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_2 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_3 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_4 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_5 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_6 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_7 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_8 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_9 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_10 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_11 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_12 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_13 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_14 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nan2_15 pg out at vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nanl1_0_0 ax1 ax1 anl1_0_0 vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl1_0_1 anl1_0_0 ax1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl1_1_0 ax1 ax1 anl1_1_0 vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl1_1_1 anl1_1_0 ax1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl2_0_0 pg ax1 anl2_0_0 vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl2_0_1 anl2_0_0 ax1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl2_1_0 pg ax1 anl2_1_0 vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nanl2_1_1 anl2_1_0 ax1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* pmos pair and its mirrors
Napt bt pb vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_0 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_1 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_2 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_3 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_4 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_5 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_6 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_7 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_8 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_9 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_10 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_11 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_12 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_13 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_14 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap1_15 bx1 dummy bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_0 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_1 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_2 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_3 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_4 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_5 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_6 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_7 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_8 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_9 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_10 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_11 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_12 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_13 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_14 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nap2_15 cx1 out bt vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Napl1_0_0 bx1 bx1 apl1_0_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl1_0_1 apl1_0_0 bx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl1_1_0 bx1 bx1 apl1_1_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl1_1_1 apl1_1_0 bx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl2_0_0 pg bx1 apl2_0_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl2_0_1 apl2_0_0 bx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl2_1_0 pg bx1 apl2_1_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl2_1_1 apl2_1_0 bx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl3_0_0 cx1 cx1 apl3_0_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl3_0_1 apl3_0_0 cx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl3_1_0 cx1 cx1 apl3_1_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl3_1_1 apl3_1_0 cx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl4_0_0 ax1 cx1 apl4_0_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl4_0_1 apl4_0_0 cx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl4_1_0 ax1 cx1 apl4_1_0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Napl4_1_1 apl4_1_0 cx1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* integrator on pg, so pg slews at the tail current over cpg whichever side is held
* 2 pf for the source of twice the fins, so the source's gm over cpg, and the balance loop with it, stay as
* they were; it also lowers the amplifier's noise in the source by about 40 % at 1 mhz
Cpg pg vdd {2p*cscale}
* the loop's zero sits at the dummy, rdz against cdummy; cdhold keeps the dummy through short pulses
Rdz dummy dz {5k*rscale}
Cdummy dz vss {2p*cscale}
Cdhold dummy vss {0.3p*cscale}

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
Cw_srm srm vss {cw}
Cw_sr sr vss {cw}
Cw_sku_pre sku_pre vss {cw}
Cw_sku_gate sku_gate vss {cw}
Cw_skd_pre skd_pre vss {cw}
Cw_skd_gate skd_gate vss {cw}
Cw_sru_pre sru_pre vss {cw}
Cw_sru_gate sru_gate vss {cw}
Cw_srd_pre srd_pre vss {cw}
Cw_skd_mid skd_mid vss {cw}
Cw_srd_mid srd_mid vss {cw}
Cw_srd_gate srd_gate vss {cw}
Cw_pg pg vss {cw}
Cw_dz dz vss {cw}
Cw_dummy dummy vss {cw}
Cw_at at vss {cw}
Cw_ax1 ax1 vss {cw}
Cw_bt bt vss {cw}
Cw_bx1 bx1 vss {cw}
Cw_cx1 cx1 vss {cw}
Cw_anl1_0_0 anl1_0_0 vss {cw}
Cw_anl1_1_0 anl1_1_0 vss {cw}
Cw_anl2_0_0 anl2_0_0 vss {cw}
Cw_anl2_1_0 anl2_1_0 vss {cw}
Cw_apl1_0_0 apl1_0_0 vss {cw}
Cw_apl1_1_0 apl1_1_0 vss {cw}
Cw_apl2_0_0 apl2_0_0 vss {cw}
Cw_apl2_1_0 apl2_1_0 vss {cw}
Cw_apl3_0_0 apl3_0_0 vss {cw}
Cw_apl3_1_0 apl3_1_0 vss {cw}
Cw_apl4_0_0 apl4_0_0 vss {cw}
Cw_apl4_1_0 apl4_1_0 vss {cw}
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
