.subckt pfd vdd vss rst ref fb up upb dn dnb
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* input inverters, nfin=2 to sharpen edges that arrive through a source resistance
Nmp_ref refn ref vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_ref refn ref vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp_fb fbn fb vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_fb fbn fb vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* up latch
* minimum pull-ups, pull-downs doubled for the two-high stack
* up_set = nand(refn, upn)
Nmp_us1 up_set refn vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_us2 up_set upn vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_us1 up_set refn up_s1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_us2 up_s1 upn vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* up_ready = nand(up_set, up_clear)
Nmp_ur1 up_ready up_set vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_ur2 up_ready up_clear vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_ur1 up_ready up_set up_r1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_ur2 up_r1 up_clear vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* up_clear = nand(up_ready, clearn)
Nmp_uc1 up_clear up_ready vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_uc2 up_clear clearn vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_uc1 up_clear up_ready up_c1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_uc2 up_c1 clearn vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* upn = nand(up_set, up_ready, clearn)
* wider, since it drives both output paths and the set gate
Nmp_un1 upn up_set vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp_un2 upn up_ready vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp_un3 upn clearn vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_un1 upn up_set up_n1 vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmn_un2 up_n1 up_ready up_n2 vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmn_un3 up_n2 clearn vss vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}

* dn latch, a copy of the up latch on fbn
Nmp_ds1 dn_set fbn vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_ds2 dn_set dnn vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_ds1 dn_set fbn dn_s1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_ds2 dn_s1 dnn vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

Nmp_dr1 dn_ready dn_set vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_dr2 dn_ready dn_clear vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_dr1 dn_ready dn_set dn_r1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_dr2 dn_r1 dn_clear vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

Nmp_dc1 dn_clear dn_ready vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_dc2 dn_clear clearn vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_dc1 dn_clear dn_ready dn_c1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_dc2 dn_c1 clearn vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

Nmp_dn1 dnn dn_set vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp_dn2 dnn dn_ready vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp_dn3 dnn clearn vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_dn1 dnn dn_set dn_n1 vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmn_dn2 dn_n1 dn_ready dn_n2 vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmn_dn3 dn_n2 clearn vss vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}

* reset detect
* both = nor(nand(up_set, up_ready), nand(dn_set, dn_ready))
* two levels in place of one four-high stack, which widened the overlap by 5 ps on coincident edges
Nmp_xu1 up_both up_set vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_xu2 up_both up_ready vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_xu1 up_both up_set up_x1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_xu2 up_x1 up_ready vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp_xd1 dn_both dn_set vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_xd2 dn_both dn_ready vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_xd1 dn_both dn_set dn_x1 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_xd2 dn_x1 dn_ready vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* mirrored pull-up stacks keep the overlap the same whichever side arrives last
Nmp_b1 both up_both both_u vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_b2 both_u dn_both vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_b3 both dn_both both_d vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_b4 both_d up_both vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_b1 both up_both vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_b2 both dn_both vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* reset delay
* only the edge that starts the reset is slowed, by the stacked pull-up of the second stage
* with junction areas the first stage's stacked pull-down made 73.5 ps at ss, so it is a single device now
Nmp_d1 delay1 both vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_d1a delay1 both vss vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmp_d2a delay2 delay1 delay2p vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_d2b delay2p delay1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_d2a delay2 delay1 delay2n vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn_d2b delay2n delay1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* clearn = nor(delay2, rst)
* rst clears both latches and then lets them follow their inputs, so the release emits no pulse
Nmp_c1 clear_p rst vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp_c2 clearn delay2 clear_p vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_c1 clearn delay2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_c2 clearn rst vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* up outputs
* the always-on pass gate stands in for the extra inverter on upb, aligning the pair within 1 ps
Nmp_ui up_mid upn vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_ui up_mid upn vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_ut up_pass vdd upn vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_ut up_pass vss upn vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* nfin=3 drivers for 1 fF of wire and the pump's 4-fin first drive stage
Nmp_uo up up_pass vdd vdd pmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmn_uo up up_pass vss vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmp_ubo upb up_mid vdd vdd pmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmn_ubo upb up_mid vss vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}

* dn outputs
Nmp_di dn_mid dnn vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_di dn_mid dnn vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn_dt dn_pass vdd dnn vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_dt dn_pass vss dnn vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmp_do dn dn_pass vdd vdd pmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmn_do dn dn_pass vss vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmp_dbo dnb dn_mid vdd vdd pmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nmn_dbo dnb dn_mid vss vss nmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}

* wire loads
Cw_refn refn vss {cw}
Cw_fbn fbn vss {cw}
Cw_up_set up_set vss {cw}
Cw_up_s1 up_s1 vss {cw}
Cw_up_ready up_ready vss {cw}
Cw_up_r1 up_r1 vss {cw}
Cw_up_clear up_clear vss {cw}
Cw_up_c1 up_c1 vss {cw}
Cw_upn upn vss {cw}
Cw_up_n1 up_n1 vss {cw}
Cw_up_n2 up_n2 vss {cw}
Cw_dn_set dn_set vss {cw}
Cw_dn_s1 dn_s1 vss {cw}
Cw_dn_ready dn_ready vss {cw}
Cw_dn_r1 dn_r1 vss {cw}
Cw_dn_clear dn_clear vss {cw}
Cw_dn_c1 dn_c1 vss {cw}
Cw_dnn dnn vss {cw}
Cw_dn_n1 dn_n1 vss {cw}
Cw_dn_n2 dn_n2 vss {cw}
Cw_both both vss {cw}
Cw_up_both up_both vss {cw}
Cw_dn_both dn_both vss {cw}
Cw_up_x1 up_x1 vss {cw}
Cw_dn_x1 dn_x1 vss {cw}
Cw_both_u both_u vss {cw}
Cw_both_d both_d vss {cw}
Cw_delay1 delay1 vss {cw}
Cw_delay2 delay2 vss {cw}
Cw_delay2p delay2p vss {cw}
Cw_delay2n delay2n vss {cw}
Cw_clear_p clear_p vss {cw}
Cw_clearn clearn vss {cw}
Cw_up_mid up_mid vss {cw}
Cw_up_pass up_pass vss {cw}
Cw_dn_mid dn_mid vss {cw}
Cw_dn_pass dn_pass vss {cw}

.ends pfd
