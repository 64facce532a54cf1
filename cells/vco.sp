.subckt vco vdd vss vtune en b0 b1 b2 b3 out

* enable driver, fanout of four into the header switch
Nen0_p en_b0 en vdd vdd pmos_lvt nfin=2
Nen0_n en_b0 en vss vss nmos_lvt nfin=2
Nen1_p en_1 en_b0 vdd vdd pmos_lvt nfin=8
Nen1_n en_1 en_b0 vss vss nmos_lvt nfin=8
Nen2_p enb en_1 vdd vdd pmos_lvt nfin=32
Nen2_n enb en_1 vss vss nmos_lvt nfin=32

* supply header
* the switch drops about 12 mV at the ring's 11 mA
Nhead_en hsw enb vdd vdd pmos_lvt nfin=6160
Nhead_1 hmid vtune hsw vdd pmos_lvt nfin=4928
Nhead_2 vring vtune hmid vdd pmos_lvt nfin=4928
* always-on bypass carries part of the current, so the ring is only lightly
* starved and the gain stays near 3 GHz/V at the window centre
Nbypass_1 bmid vss hsw vdd pmos_lvt nfin=1463
Nbypass_2 vring vss bmid vdd pmos_lvt nfin=1463
* ring supply decoupling, pole near 500 MHz
Cring vring vss {5.5p*cscale}

* ring, stacked inverters sized for 8 mW
Nring0_p1 pm0 x2 vring vdd pmos_lvt nfin=1232
Nring0_p2 x0 x2 pm0 vdd pmos_lvt nfin=1232
Nring0_n2 x0 x2 nm0 vss nmos_lvt nfin=1232
Nring0_n1 nm0 x2 vss vss nmos_lvt nfin=1232
Nring1_p1 pm1 x0 vring vdd pmos_lvt nfin=1232
Nring1_p2 x1 x0 pm1 vdd pmos_lvt nfin=1232
Nring1_n2 x1 x0 nm1 vss nmos_lvt nfin=1232
Nring1_n1 nm1 x0 vss vss nmos_lvt nfin=1232
Nring2_p1 pm2 x1 vring vdd pmos_lvt nfin=1232
Nring2_p2 x2 x1 pm2 vdd pmos_lvt nfin=1232
Nring2_n2 x2 x1 nm2 vss nmos_lvt nfin=1232
Nring2_n1 nm2 x1 vss vss nmos_lvt nfin=1232

* stop with x0 held low, weak so it only wins once the header is off
Nstop x0 enb vss vss nmos_lvt nfin=77

* fixed and band capacitors
* unit 53.15 fF, one switch fin per fF keeps ron*c near 5 ps
Cfix0 x0 vss {453.5f*cscale}
Cband0_0 x0 sw0_0 {53.15f*cscale}
Nband0_0 sw0_0 b0 vss vss nmos_lvt nfin=52
Cband0_1 x0 sw0_1 {106.3f*cscale}
Nband0_1 sw0_1 b1 vss vss nmos_lvt nfin=104
Cband0_2 x0 sw0_2 {212.6f*cscale}
Nband0_2 sw0_2 b2 vss vss nmos_lvt nfin=208
Cband0_3 x0 sw0_3 {425.2f*cscale}
Nband0_3 sw0_3 b3 vss vss nmos_lvt nfin=416

Cfix1 x1 vss {453.5f*cscale}
Cband1_0 x1 sw1_0 {53.15f*cscale}
Nband1_0 sw1_0 b0 vss vss nmos_lvt nfin=52
Cband1_1 x1 sw1_1 {106.3f*cscale}
Nband1_1 sw1_1 b1 vss vss nmos_lvt nfin=104
Cband1_2 x1 sw1_2 {212.6f*cscale}
Nband1_2 sw1_2 b2 vss vss nmos_lvt nfin=208
Cband1_3 x1 sw1_3 {425.2f*cscale}
Nband1_3 sw1_3 b3 vss vss nmos_lvt nfin=416

Cfix2 x2 vss {453.5f*cscale}
Cband2_0 x2 sw2_0 {53.15f*cscale}
Nband2_0 sw2_0 b0 vss vss nmos_lvt nfin=52
Cband2_1 x2 sw2_1 {106.3f*cscale}
Nband2_1 sw2_1 b1 vss vss nmos_lvt nfin=104
Cband2_2 x2 sw2_2 {212.6f*cscale}
Nband2_2 sw2_2 b2 vss vss nmos_lvt nfin=208
Cband2_3 x2 sw2_3 {425.2f*cscale}
Nband2_3 sw2_3 b3 vss vss nmos_lvt nfin=416

* level restorer
* the ring swings to vring only, so it is coupled in ac and the first
* inverter biases itself at its own threshold, which holds the duty near 50 %
Ccouple x2 rin {10f*cscale}
Rbias rin r1 {50k*rscale}
Nrest1_p r1 rin vdd vdd pmos_lvt nfin=4
Nrest1_n r1 rin vss vss nmos_lvt nfin=4
Nrest_clamp rin enb vss vss nmos_lvt nfin=2

* output nor, held low while disabled
Nrest2_pa rest_m enb vdd vdd pmos_lvt nfin=16
Nrest2_pb out r1 rest_m vdd pmos_lvt nfin=16
Nrest2_n out r1 vss vss nmos_lvt nfin=8
Nrest2_off out enb vss vss nmos_lvt nfin=2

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
