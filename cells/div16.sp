.subckt div16 vdd vss in out
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n
* toggle 0 runs at the full ring rate
Np0a x0 q0 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Np0b a0 in x0 vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nn0a a0 q0 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Np0c b0 in vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nn0b b0 a0 y0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nn0c y0 in vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Np0d q0 b0 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nn0d q0 in z0 vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nn0e z0 b0 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* toggles 1 to 3 run at half the rate or less, so minimum size
Np1a x1 q1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np1b a1 q0 x1 vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn1a a1 q1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np1c b1 q0 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn1b b1 a1 y1 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn1c y1 q0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np1d q1 b1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn1d q1 q0 z1 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn1e z1 b1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np2a x2 q2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np2b a2 q1 x2 vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn2a a2 q2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np2c b2 q1 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn2b b2 a2 y2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn2c y2 q1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np2d q2 b2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn2d q2 q1 z2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn2e z2 b2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np3a x3 q3 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np3b a3 q2 x3 vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn3a a3 q3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np3c b3 q2 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn3b b3 a3 y3 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn3c y3 q2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Np3d q3 b3 vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn3d q3 q2 z3 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nn3e z3 b3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* output inverter restores the dynamic node q3 and drives the monitor counter
Nop out q3 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Non out q3 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
* wire loads
Cw_q0 q0 vss {cw}
Cw_a0 a0 vss {cw}
Cw_b0 b0 vss {cw}
Cw_x0 x0 vss {cw}
Cw_y0 y0 vss {cw}
Cw_z0 z0 vss {cw}
Cw_q1 q1 vss {cw}
Cw_a1 a1 vss {cw}
Cw_b1 b1 vss {cw}
Cw_x1 x1 vss {cw}
Cw_y1 y1 vss {cw}
Cw_z1 z1 vss {cw}
Cw_q2 q2 vss {cw}
Cw_a2 a2 vss {cw}
Cw_b2 b2 vss {cw}
Cw_x2 x2 vss {cw}
Cw_y2 y2 vss {cw}
Cw_z2 z2 vss {cw}
Cw_q3 q3 vss {cw}
Cw_a3 a3 vss {cw}
Cw_b3 b3 vss {cw}
Cw_x3 x3 vss {cw}
Cw_y3 y3 vss {cw}
Cw_z3 z3 vss {cw}
.ends div16
