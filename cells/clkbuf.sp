.subckt clkbuf vdd vss in out

* taper of three, so the input loads vco.out with four fins
Nbuf0_p s1 in vdd vdd pmos_lvt nfin=2
Nbuf0_n s1 in vss vss nmos_lvt nfin=2
Nbuf1_p s2 s1 vdd vdd pmos_lvt nfin=6
Nbuf1_n s2 s1 vss vss nmos_lvt nfin=6
Nbuf2_p s3 s2 vdd vdd pmos_lvt nfin=18
Nbuf2_n s3 s2 vss vss nmos_lvt nfin=18
* last stage sized for 20 fF with edges near 7 ps, leaving room for the slow corner and wire load
Nbuf3_p out s3 vdd vdd pmos_lvt nfin=54
Nbuf3_n out s3 vss vss nmos_lvt nfin=54

* wire load
Cw_in in vss {cw}
Cw_s1 s1 vss {cw}
Cw_s2 s2 vss {cw}
Cw_s3 s3 vss {cw}
Cw_out out vss {cw}
.ends clkbuf
