.subckt vco vdd vss vtune en b0 b1 b2 b3 out
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* enable driver, fanout of four into the header switch
Nen0_p en_b0 en vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nen0_n en_b0 en vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nen1_p en_1 en_b0 vdd vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nen1_n en_1 en_b0 vss vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nen2_p enb en_1 vdd vdd pmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}
Nen2_n enb en_1 vss vss nmos_lvt nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_perimeter} psej={32*fin_perimeter}

* supply header
* the switch drops about 12 mV at the ring's 11 mA
Nhead_en hsw enb vdd vdd pmos_lvt nfin=6160 adej={6160*fin_area} asej={6160*fin_area} pdej={6160*fin_perimeter} psej={6160*fin_perimeter}
Nhead_1 hmid vtune hsw vdd pmos_lvt nfin=4928 adej={4928*fin_area} asej={4928*fin_area} pdej={4928*fin_perimeter} psej={4928*fin_perimeter}
Nhead_2 vring vtune hmid vdd pmos_lvt nfin=4928 adej={4928*fin_area} asej={4928*fin_area} pdej={4928*fin_perimeter} psej={4928*fin_perimeter}
* always-on bypass carries part of the current, so the ring is only lightly
* starved and the gain stays near 3 GHz/V at the window centre
Nbypass_1 bmid vss hsw vdd pmos_lvt nfin=1463 adej={1463*fin_area} asej={1463*fin_area} pdej={1463*fin_perimeter} psej={1463*fin_perimeter}
Nbypass_2 vring vss bmid vdd pmos_lvt nfin=1463 adej={1463*fin_area} asej={1463*fin_area} pdej={1463*fin_perimeter} psej={1463*fin_perimeter}
* ring supply decoupling, pole near 500 MHz
Cring vring vss {5.5p*cscale}

* ring, stacked inverters sized for 8 mW
Nring0_p1 pm0 x2 vring vdd pmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring0_p2 x0 x2 pm0 vdd pmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring0_n2 x0 x2 nm0 vss nmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring0_n1 nm0 x2 vss vss nmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring1_p1 pm1 x0 vring vdd pmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring1_p2 x1 x0 pm1 vdd pmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring1_n2 x1 x0 nm1 vss nmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring1_n1 nm1 x0 vss vss nmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring2_p1 pm2 x1 vring vdd pmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring2_p2 x2 x1 pm2 vdd pmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring2_n2 x2 x1 nm2 vss nmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}
Nring2_n1 nm2 x1 vss vss nmos_lvt nfin=1232 adej={1232*fin_area} asej={1232*fin_area} pdej={1232*fin_perimeter} psej={1232*fin_perimeter}

* stop with x0 held low, weak so it only wins once the header is off
Nstop x0 enb vss vss nmos_lvt nfin=77 adej={77*fin_area} asej={77*fin_area} pdej={77*fin_perimeter} psej={77*fin_perimeter}

* fixed and band capacitors
* unit 53.15 fF, one switch fin per fF keeps ron*c near 5 ps
Cfix0 x0 vss {453.5f*cscale}
Cband0_0 x0 sw0_0 {53.15f*cscale}
Nband0_0 sw0_0 b0 vss vss nmos_lvt nfin=52 adej={52*fin_area} asej={52*fin_area} pdej={52*fin_perimeter} psej={52*fin_perimeter}
Cband0_1 x0 sw0_1 {106.3f*cscale}
Nband0_1 sw0_1 b1 vss vss nmos_lvt nfin=104 adej={104*fin_area} asej={104*fin_area} pdej={104*fin_perimeter} psej={104*fin_perimeter}
Cband0_2 x0 sw0_2 {212.6f*cscale}
Nband0_2 sw0_2 b2 vss vss nmos_lvt nfin=208 adej={208*fin_area} asej={208*fin_area} pdej={208*fin_perimeter} psej={208*fin_perimeter}
Cband0_3 x0 sw0_3 {425.2f*cscale}
Nband0_3 sw0_3 b3 vss vss nmos_lvt nfin=416 adej={416*fin_area} asej={416*fin_area} pdej={416*fin_perimeter} psej={416*fin_perimeter}

Cfix1 x1 vss {453.5f*cscale}
Cband1_0 x1 sw1_0 {53.15f*cscale}
Nband1_0 sw1_0 b0 vss vss nmos_lvt nfin=52 adej={52*fin_area} asej={52*fin_area} pdej={52*fin_perimeter} psej={52*fin_perimeter}
Cband1_1 x1 sw1_1 {106.3f*cscale}
Nband1_1 sw1_1 b1 vss vss nmos_lvt nfin=104 adej={104*fin_area} asej={104*fin_area} pdej={104*fin_perimeter} psej={104*fin_perimeter}
Cband1_2 x1 sw1_2 {212.6f*cscale}
Nband1_2 sw1_2 b2 vss vss nmos_lvt nfin=208 adej={208*fin_area} asej={208*fin_area} pdej={208*fin_perimeter} psej={208*fin_perimeter}
Cband1_3 x1 sw1_3 {425.2f*cscale}
Nband1_3 sw1_3 b3 vss vss nmos_lvt nfin=416 adej={416*fin_area} asej={416*fin_area} pdej={416*fin_perimeter} psej={416*fin_perimeter}

Cfix2 x2 vss {453.5f*cscale}
Cband2_0 x2 sw2_0 {53.15f*cscale}
Nband2_0 sw2_0 b0 vss vss nmos_lvt nfin=52 adej={52*fin_area} asej={52*fin_area} pdej={52*fin_perimeter} psej={52*fin_perimeter}
Cband2_1 x2 sw2_1 {106.3f*cscale}
Nband2_1 sw2_1 b1 vss vss nmos_lvt nfin=104 adej={104*fin_area} asej={104*fin_area} pdej={104*fin_perimeter} psej={104*fin_perimeter}
Cband2_2 x2 sw2_2 {212.6f*cscale}
Nband2_2 sw2_2 b2 vss vss nmos_lvt nfin=208 adej={208*fin_area} asej={208*fin_area} pdej={208*fin_perimeter} psej={208*fin_perimeter}
Cband2_3 x2 sw2_3 {425.2f*cscale}
Nband2_3 sw2_3 b3 vss vss nmos_lvt nfin=416 adej={416*fin_area} asej={416*fin_area} pdej={416*fin_perimeter} psej={416*fin_perimeter}

* level restorer
* the ring swings to vring only, so it is coupled in ac and the first
* inverter biases itself at its own threshold, which holds the duty near 50 %
Ccouple x2 rin {10f*cscale}
Rbias rin r1 {50k*rscale}
Nrest1_p r1 rin vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nrest1_n r1 rin vss vss nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nrest_clamp rin enb vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* output nor, held low while disabled
Nrest2_pa rest_m enb vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nrest2_pb out r1 rest_m vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Nrest2_n out r1 vss vss nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nrest2_off out enb vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* wire load
Cw_en en vss {cw}
Cw_en_b0 en_b0 vss {cw}
Cw_en_1 en_1 vss {cw}
Cw_enb enb vss {cw}
Cw_hsw hsw vss {cw}
Cw_hmid hmid vss {cw}
Cw_bmid bmid vss {cw}
Cw_vring vring vss {cw}
Cw_x0 x0 vss {cw}
Cw_x1 x1 vss {cw}
Cw_x2 x2 vss {cw}
Cw_pm0 pm0 vss {cw}
Cw_pm1 pm1 vss {cw}
Cw_pm2 pm2 vss {cw}
Cw_nm0 nm0 vss {cw}
Cw_nm1 nm1 vss {cw}
Cw_nm2 nm2 vss {cw}
Cw_sw0_0 sw0_0 vss {cw}
Cw_sw0_1 sw0_1 vss {cw}
Cw_sw0_2 sw0_2 vss {cw}
Cw_sw0_3 sw0_3 vss {cw}
Cw_sw1_0 sw1_0 vss {cw}
Cw_sw1_1 sw1_1 vss {cw}
Cw_sw1_2 sw1_2 vss {cw}
Cw_sw1_3 sw1_3 vss {cw}
Cw_sw2_0 sw2_0 vss {cw}
Cw_sw2_1 sw2_1 vss {cw}
Cw_sw2_2 sw2_2 vss {cw}
Cw_sw2_3 sw2_3 vss {cw}
Cw_rin rin vss {cw}
Cw_r1 r1 vss {cw}
Cw_rest_m rest_m vss {cw}
Cw_out out vss {cw}
.ends vco
