.subckt mmd vdd vss in p0 p1 p2 p3 out
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* 2/3 cell 0, clocked by the ring
* next u = nor(u, mo and p); two fins throughout because u0 clocks the next cell
Nup1_0 x0a u0 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup2_0 x0b mo0 x0a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup3_0 x0b pr0 x0a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup4_0 ua0 in x0b vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun1_0 ua0 u0 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* p sits above mo in the stack, so the rising mo cannot couple into the floating ua
Nun2_0 ua0 pr0 x0c vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun3_0 x0c mo0 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup5_0 ue0 in vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun4_0 ue0 ua0 x0d vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun5_0 x0d in vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup6_0 u0 ue0 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun6_0 u0 in x0e vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun7_0 x0e ue0 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* one fin: the inverters drive two gates each
Nup7_0 ub0 u0 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nun8_0 ub0 u0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* next mo = nor(mib, ub) = mi and u
Nmp1_0 y0a mob1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp2_0 y0b ub0 y0a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp3_0 ma0 in y0b vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn1_0 ma0 mob1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn2_0 ma0 ub0 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp4_0 me0 in vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn3_0 me0 ma0 y0c vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn4_0 y0c in vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp5_0 mo0 me0 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn5_0 mo0 in y0d vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn6_0 y0d me0 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp6_0 mob0 mo0 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn7_0 mob0 mo0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* 2/3 cell 1, clocked by u0
* next u = nor(u, mo and p); two fins throughout because u1 clocks the next cell
Nup1_1 x1a u1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup2_1 x1b mo1 x1a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup3_1 x1b pr1 x1a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup4_1 ua1 u0 x1b vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun1_1 ua1 u1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun2_1 ua1 pr1 x1c vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun3_1 x1c mo1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup5_1 ue1 u0 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun4_1 ue1 ua1 x1d vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun5_1 x1d u0 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup6_1 u1 ue1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun6_1 u1 u0 x1e vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun7_1 x1e ue1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup7_1 ub1 u1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nun8_1 ub1 u1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* next mo = nor(mib, ub) = mi and u
Nmp1_1 y1a mob2 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp2_1 y1b ub1 y1a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp3_1 ma1 u0 y1b vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn1_1 ma1 mob2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn2_1 ma1 ub1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp4_1 me1 u0 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn3_1 me1 ma1 y1c vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn4_1 y1c u0 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp5_1 mo1 me1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn5_1 mo1 u0 y1d vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn6_1 y1d me1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp6_1 mob1 mo1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn7_1 mob1 mo1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* 2/3 cell 2, clocked by u1
* next u = nor(u, mo and p); two fins throughout because u2 clocks the next cell
Nup1_2 x2a u2 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup2_2 x2b mo2 x2a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup3_2 x2b pr2 x2a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup4_2 ua2 u1 x2b vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun1_2 ua2 u2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun2_2 ua2 pr2 x2c vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun3_2 x2c mo2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup5_2 ue2 u1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun4_2 ue2 ua2 x2d vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun5_2 x2d u1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup6_2 u2 ue2 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun6_2 u2 u1 x2e vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun7_2 x2e ue2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup7_2 ub2 u2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nun8_2 ub2 u2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* next mo = nor(mib, ub) = mi and u
Nmp1_2 y2a mob3 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp2_2 y2b ub2 y2a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp3_2 ma2 u1 y2b vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn1_2 ma2 mob3 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn2_2 ma2 ub2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp4_2 me2 u1 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn3_2 me2 ma2 y2c vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn4_2 y2c u1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp5_2 mo2 me2 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn5_2 mo2 u1 y2d vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn6_2 y2d me2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp6_2 mob2 mo2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn7_2 mob2 mo2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* 2/3 cell 3, clocked by u2
* next u = nor(u, mo and p); two fins throughout because u3 clocks the next cell
Nup1_3 x3a u3 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup2_3 x3b mo3 x3a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup3_3 x3b pr3 x3a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup4_3 ua3 u2 x3b vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun1_3 ua3 u3 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun2_3 ua3 pr3 x3c vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun3_3 x3c mo3 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup5_3 ue3 u2 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun4_3 ue3 ua3 x3d vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun5_3 x3d u2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup6_3 u3 ue3 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun6_3 u3 u2 x3e vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nun7_3 x3e ue3 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nup7_3 ub3 u3 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nun8_3 ub3 u3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* modulus in of the last cell is tied high (mib low)
* next mo = nor(mib, ub) = mi and u
Nmp1_3 y3a vss vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp2_3 y3b ub3 y3a vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp3_3 ma3 u2 y3b vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn1_3 ma3 vss vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn2_3 ma3 ub3 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp4_3 me3 u2 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn3_3 me3 ma3 y3c vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn4_3 y3c u2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp5_3 mo3 me3 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn5_3 mo3 u2 y3d vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmn6_3 y3d me3 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nmp6_3 mob3 mo3 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nmn7_3 mob3 mo3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* retiming register, clocked by out; one fin, it runs at the division rate
* The output inverter keeps the dynamic node pq off the long p wires.
Nrp1_0 z0a p0 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp2_0 ra0 out z0a vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn1_0 ra0 p0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp3_0 rb0 out vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn2_0 rb0 ra0 z0b vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn3_0 z0b out vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp4_0 pq0 rb0 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn4_0 pq0 out z0c vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn5_0 z0c rb0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp0_0 pr0 pq0 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn0_0 pr0 pq0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

Nrp1_1 z1a p1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp2_1 ra1 out z1a vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn1_1 ra1 p1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp3_1 rb1 out vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn2_1 rb1 ra1 z1b vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn3_1 z1b out vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp4_1 pq1 rb1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn4_1 pq1 out z1c vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn5_1 z1c rb1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp0_1 pr1 pq1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn0_1 pr1 pq1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

Nrp1_2 z2a p2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp2_2 ra2 out z2a vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn1_2 ra2 p2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp3_2 rb2 out vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn2_2 rb2 ra2 z2b vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn3_2 z2b out vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp4_2 pq2 rb2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn4_2 pq2 out z2c vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn5_2 z2c rb2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp0_2 pr2 pq2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn0_2 pr2 pq2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

Nrp1_3 z3a p3 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp2_3 ra3 out z3a vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn1_3 ra3 p3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp3_3 rb3 out vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn2_3 rb3 ra3 z3b vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn3_3 z3b out vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp4_3 pq3 rb3 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn4_3 pq3 out z3c vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn5_3 z3c rb3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrp0_3 pr3 pq3 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nrn0_3 pr3 pq3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* output from mo1, so that every cell reads p at least two input cycles after the edge
* three fins up: out drives the pfd, the logic and twelve register clock gates
Nop out mob1 vdd vdd pmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Non out mob1 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* wire loads
Cw_u0 u0 vss {cw}
Cw_ub0 ub0 vss {cw}
Cw_ua0 ua0 vss {cw}
Cw_ue0 ue0 vss {cw}
Cw_ma0 ma0 vss {cw}
Cw_me0 me0 vss {cw}
Cw_mo0 mo0 vss {cw}
Cw_mob0 mob0 vss {cw}
Cw_x0a x0a vss {cw}
Cw_x0b x0b vss {cw}
Cw_x0c x0c vss {cw}
Cw_x0d x0d vss {cw}
Cw_x0e x0e vss {cw}
Cw_y0a y0a vss {cw}
Cw_y0b y0b vss {cw}
Cw_y0c y0c vss {cw}
Cw_y0d y0d vss {cw}
Cw_u1 u1 vss {cw}
Cw_ub1 ub1 vss {cw}
Cw_ua1 ua1 vss {cw}
Cw_ue1 ue1 vss {cw}
Cw_ma1 ma1 vss {cw}
Cw_me1 me1 vss {cw}
Cw_mo1 mo1 vss {cw}
Cw_mob1 mob1 vss {cw}
Cw_x1a x1a vss {cw}
Cw_x1b x1b vss {cw}
Cw_x1c x1c vss {cw}
Cw_x1d x1d vss {cw}
Cw_x1e x1e vss {cw}
Cw_y1a y1a vss {cw}
Cw_y1b y1b vss {cw}
Cw_y1c y1c vss {cw}
Cw_y1d y1d vss {cw}
Cw_u2 u2 vss {cw}
Cw_ub2 ub2 vss {cw}
Cw_ua2 ua2 vss {cw}
Cw_ue2 ue2 vss {cw}
Cw_ma2 ma2 vss {cw}
Cw_me2 me2 vss {cw}
Cw_mo2 mo2 vss {cw}
Cw_mob2 mob2 vss {cw}
Cw_x2a x2a vss {cw}
Cw_x2b x2b vss {cw}
Cw_x2c x2c vss {cw}
Cw_x2d x2d vss {cw}
Cw_x2e x2e vss {cw}
Cw_y2a y2a vss {cw}
Cw_y2b y2b vss {cw}
Cw_y2c y2c vss {cw}
Cw_y2d y2d vss {cw}
Cw_u3 u3 vss {cw}
Cw_ub3 ub3 vss {cw}
Cw_ua3 ua3 vss {cw}
Cw_ue3 ue3 vss {cw}
Cw_ma3 ma3 vss {cw}
Cw_me3 me3 vss {cw}
Cw_mo3 mo3 vss {cw}
Cw_mob3 mob3 vss {cw}
Cw_x3a x3a vss {cw}
Cw_x3b x3b vss {cw}
Cw_x3c x3c vss {cw}
Cw_x3d x3d vss {cw}
Cw_x3e x3e vss {cw}
Cw_y3a y3a vss {cw}
Cw_y3b y3b vss {cw}
Cw_y3c y3c vss {cw}
Cw_y3d y3d vss {cw}
Cw_pq0 pq0 vss {cw}
Cw_pr0 pr0 vss {cw}
Cw_ra0 ra0 vss {cw}
Cw_rb0 rb0 vss {cw}
Cw_z0a z0a vss {cw}
Cw_z0b z0b vss {cw}
Cw_z0c z0c vss {cw}
Cw_pq1 pq1 vss {cw}
Cw_pr1 pr1 vss {cw}
Cw_ra1 ra1 vss {cw}
Cw_rb1 rb1 vss {cw}
Cw_z1a z1a vss {cw}
Cw_z1b z1b vss {cw}
Cw_z1c z1c vss {cw}
Cw_pq2 pq2 vss {cw}
Cw_pr2 pr2 vss {cw}
Cw_ra2 ra2 vss {cw}
Cw_rb2 rb2 vss {cw}
Cw_z2a z2a vss {cw}
Cw_z2b z2b vss {cw}
Cw_z2c z2c vss {cw}
Cw_pq3 pq3 vss {cw}
Cw_pr3 pr3 vss {cw}
Cw_ra3 ra3 vss {cw}
Cw_rb3 rb3 vss {cw}
Cw_z3a z3a vss {cw}
Cw_z3b z3b vss {cw}
Cw_z3c z3c vss {cw}
.ends mmd
