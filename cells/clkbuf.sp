.subckt clkbuf vdd vss in out
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* taper of three, so the input loads vco.out with four fins
Nbuf0_p s1 in vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nbuf0_n s1 in vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nbuf1_p s2 s1 vdd vdd pmos_lvt nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_perimeter} psej={6*fin_perimeter}
Nbuf1_n s2 s1 vss vss nmos_lvt nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_perimeter} psej={6*fin_perimeter}
Nbuf2_p s3 s2 vdd vdd pmos_lvt nfin=18 adej={18*fin_area} asej={18*fin_area} pdej={18*fin_perimeter} psej={18*fin_perimeter}
Nbuf2_n s3 s2 vss vss nmos_lvt nfin=18 adej={18*fin_area} asej={18*fin_area} pdej={18*fin_perimeter} psej={18*fin_perimeter}
* last stage sized for 20 fF with edges near 7 ps, leaving room for the slow corner and wire load
Nbuf3_p out s3 vdd vdd pmos_lvt nfin=54 adej={54*fin_area} asej={54*fin_area} pdej={54*fin_perimeter} psej={54*fin_perimeter}
Nbuf3_n out s3 vss vss nmos_lvt nfin=54 adej={54*fin_area} asej={54*fin_area} pdej={54*fin_perimeter} psej={54*fin_perimeter}

* wire load
Cw_in in vss {cw}
Cw_s1 s1 vss {cw}
Cw_s2 s2 vss {cw}
Cw_s3 s3 vss {cw}
Cw_out out vss {cw}
.ends clkbuf
