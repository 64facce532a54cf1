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
Nhead_en hsw enb vdd vdd pmos_lvt nfin=7330 adej={7330*fin_area} asej={7330*fin_area} pdej={7330*fin_perimeter} psej={7330*fin_perimeter}
* The header's gain peaks where it leaves triode (below) and enters weak inversion (above).
* The ring's own devices are single, so the ring runs near 0.52 V and the header stays out of
* triode further down the window, which widens that peak at the hot corners. Against the bypass
* the header gives about half the gain of a 2100-fin header with a 750-fin bypass, which lowers
* the filter resistors' noise at the output. At -40 C the higher threshold puts the peak below
* the lock range.
Nhead_1 hmid vtune hsw vdd pmos_lvt nfin=1300 adej={1300*fin_area} asej={1300*fin_area} pdej={1300*fin_perimeter} psej={1300*fin_perimeter}
Nhead_2 vring vtune hmid vdd pmos_lvt nfin=1300 adej={1300*fin_area} asej={1300*fin_area} pdej={1300*fin_perimeter} psej={1300*fin_perimeter}
* always-on stacked bypass, gates on vss; more bypass lowers the gain and moves the peak down
* Its flicker noise makes about half of the ring's phase noise near the carrier at tt.
* An ideal resistor here tied the gain to the resistors' spread: k ran 0.60/V at ss with small
* passives and 3.4/V at ff with large ones, a spread of 5.6 that the pump can't trim.
Nbypass_1 bmid vss hsw vdd pmos_lvt nfin=1000 adej={1000*fin_area} asej={1000*fin_area} pdej={1000*fin_perimeter} psej={1000*fin_perimeter}
Nbypass_2 vring vss bmid vdd pmos_lvt nfin=1000 adej={1000*fin_area} asej={1000*fin_area} pdej={1000*fin_perimeter} psej={1000*fin_perimeter}
* ring supply decoupling
Cring vring vss {6.5p*cscale}

* ring, single inverters sized for 8 mW at tt with the header and bypass
Nring0_p x0 x2 vring vdd pmos_lvt nfin=1092 adej={1092*fin_area} asej={1092*fin_area} pdej={1092*fin_perimeter} psej={1092*fin_perimeter}
Nring0_n x0 x2 vss vss nmos_lvt nfin=1092 adej={1092*fin_area} asej={1092*fin_area} pdej={1092*fin_perimeter} psej={1092*fin_perimeter}
Nring1_p x1 x0 vring vdd pmos_lvt nfin=1092 adej={1092*fin_area} asej={1092*fin_area} pdej={1092*fin_perimeter} psej={1092*fin_perimeter}
Nring1_n x1 x0 vss vss nmos_lvt nfin=1092 adej={1092*fin_area} asej={1092*fin_area} pdej={1092*fin_perimeter} psej={1092*fin_perimeter}
Nring2_p x2 x1 vring vdd pmos_lvt nfin=1092 adej={1092*fin_area} asej={1092*fin_area} pdej={1092*fin_perimeter} psej={1092*fin_perimeter}
Nring2_n x2 x1 vss vss nmos_lvt nfin=1092 adej={1092*fin_area} asej={1092*fin_area} pdej={1092*fin_perimeter} psej={1092*fin_perimeter}

* stop with x0 held low, weak so it only wins once the header is off
Nstop x0 enb vss vss nmos_lvt nfin=92 adej={92*fin_area} asej={92*fin_area} pdej={92*fin_perimeter} psej={92*fin_perimeter}

* band decoder
* Resistor-loaded nmos gates keep the decoder to 15 devices. Through the 200 kOhm loads a change
* from band 7 to 8 settles within 10 ns at tt. ub_m is low when b2 b1 b0 reach m.
Rdec1 vdd ub1 {200k*rscale}
Ndec1_2 ub1 b2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ndec1_1 ub1 b1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ndec1_0 ub1 b0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rdec2 vdd ub2 {200k*rscale}
Ndec2_2 ub2 b2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ndec2_1 ub2 b1 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rdec3 vdd ub3 {200k*rscale}
Ndec3_2 ub3 b2 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ndec3_1 ub3 b1 d3 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ndec3_0 d3 b0 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* ub5 to ub7 share their b2 device, which grounds them only when b2 is high
Ndec_b2 g2 b2 vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Rdec5 vdd ub5 {200k*rscale}
Ndec5_1 ub5 b1 g2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ndec5_0 ub5 b0 g2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rdec6 vdd ub6 {200k*rscale}
Ndec6_1 ub6 b1 g2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rdec7 vdd ub7 {200k*rscale}
Ndec7_1 ub7 b1 d7 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Ndec7_0 d7 b0 g2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rdec_b3 vdd b3n {200k*rscale}
Ndec_b3 b3n b3 vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* band bank of x0
* Segment m is grounded from band m up to band 7 and again from band m + 8. From band 8 its
* q plate joins through a series switch, so the segment steps to its upper size while the
* b3 segment carries the sum of the lower ones. Every capacitor is set for equal steps of
* about 9.3 % at tt and V_M, and every switch has one fin for each 1.5 fF behind it.
Cfix0 x0 vss {385.0f*cscale}
Cband0_8 x0 qc0 {901.8f*cscale}
Nband0_8 qc0 b3 vss vss nmos_lvt nfin=601 adej={601*fin_area} asej={601*fin_area} pdej={601*fin_perimeter} psej={601*fin_perimeter}
Cband0_1 x0 p0_1 {96.1f*cscale}
Cband0_9 x0 q0_1 {126.8f*cscale}
Nband0_1 p0_1 ub1 vdd vdd pmos_lvt nfin=149 adej={149*fin_area} asej={149*fin_area} pdej={149*fin_perimeter} psej={149*fin_perimeter}
Nband0_9 q0_1 b3n p0_1 vdd pmos_lvt nfin=85 adej={85*fin_area} asej={85*fin_area} pdej={85*fin_perimeter} psej={85*fin_perimeter}
Cband0_2 x0 p0_2 {101.0f*cscale}
Cband0_10 x0 q0_2 {121.3f*cscale}
Nband0_2 p0_2 ub2 vdd vdd pmos_lvt nfin=148 adej={148*fin_area} asej={148*fin_area} pdej={148*fin_perimeter} psej={148*fin_perimeter}
Nband0_10 q0_2 b3n p0_2 vdd pmos_lvt nfin=81 adej={81*fin_area} asej={81*fin_area} pdej={81*fin_perimeter} psej={81*fin_perimeter}
Cband0_3 x0 p0_3 {106.9f*cscale}
Cband0_11 x0 q0_3 {119.1f*cscale}
Nband0_3 p0_3 ub3 vdd vdd pmos_lvt nfin=151 adej={151*fin_area} asej={151*fin_area} pdej={151*fin_perimeter} psej={151*fin_perimeter}
Nband0_11 q0_3 b3n p0_3 vdd pmos_lvt nfin=79 adej={79*fin_area} asej={79*fin_area} pdej={79*fin_perimeter} psej={79*fin_perimeter}
Cband0_4 x0 p0_4 {104.6f*cscale}
Cband0_12 x0 q0_4 {100.1f*cscale}
Nband0_4 p0_4 b2 vss vss nmos_lvt nfin=136 adej={136*fin_area} asej={136*fin_area} pdej={136*fin_perimeter} psej={136*fin_perimeter}
Nband0_12 q0_4 b3 p0_4 vss nmos_lvt nfin=67 adej={67*fin_area} asej={67*fin_area} pdej={67*fin_perimeter} psej={67*fin_perimeter}
Cband0_5 x0 p0_5 {120.5f*cscale}
Cband0_13 x0 q0_5 {128.6f*cscale}
Nband0_5 p0_5 ub5 vdd vdd pmos_lvt nfin=166 adej={166*fin_area} asej={166*fin_area} pdej={166*fin_perimeter} psej={166*fin_perimeter}
Nband0_13 q0_5 b3n p0_5 vdd pmos_lvt nfin=86 adej={86*fin_area} asej={86*fin_area} pdej={86*fin_perimeter} psej={86*fin_perimeter}
Cband0_6 x0 p0_6 {129.2f*cscale}
Cband0_14 x0 q0_6 {136.5f*cscale}
Nband0_6 p0_6 ub6 vdd vdd pmos_lvt nfin=177 adej={177*fin_area} asej={177*fin_area} pdej={177*fin_perimeter} psej={177*fin_perimeter}
Nband0_14 q0_6 b3n p0_6 vdd pmos_lvt nfin=91 adej={91*fin_area} asej={91*fin_area} pdej={91*fin_perimeter} psej={91*fin_perimeter}
Cband0_7 x0 p0_7 {139.7f*cscale}
Cband0_15 x0 q0_7 {148.2f*cscale}
Nband0_7 p0_7 ub7 vdd vdd pmos_lvt nfin=192 adej={192*fin_area} asej={192*fin_area} pdej={192*fin_perimeter} psej={192*fin_perimeter}
Nband0_15 q0_7 b3n p0_7 vdd pmos_lvt nfin=99 adej={99*fin_area} asej={99*fin_area} pdej={99*fin_perimeter} psej={99*fin_perimeter}

* band bank of x1
Cfix1 x1 vss {385.0f*cscale}
Cband1_8 x1 qc1 {901.8f*cscale}
Nband1_8 qc1 b3 vss vss nmos_lvt nfin=601 adej={601*fin_area} asej={601*fin_area} pdej={601*fin_perimeter} psej={601*fin_perimeter}
Cband1_1 x1 p1_1 {96.1f*cscale}
Cband1_9 x1 q1_1 {126.8f*cscale}
Nband1_1 p1_1 ub1 vdd vdd pmos_lvt nfin=149 adej={149*fin_area} asej={149*fin_area} pdej={149*fin_perimeter} psej={149*fin_perimeter}
Nband1_9 q1_1 b3n p1_1 vdd pmos_lvt nfin=85 adej={85*fin_area} asej={85*fin_area} pdej={85*fin_perimeter} psej={85*fin_perimeter}
Cband1_2 x1 p1_2 {101.0f*cscale}
Cband1_10 x1 q1_2 {121.3f*cscale}
Nband1_2 p1_2 ub2 vdd vdd pmos_lvt nfin=148 adej={148*fin_area} asej={148*fin_area} pdej={148*fin_perimeter} psej={148*fin_perimeter}
Nband1_10 q1_2 b3n p1_2 vdd pmos_lvt nfin=81 adej={81*fin_area} asej={81*fin_area} pdej={81*fin_perimeter} psej={81*fin_perimeter}
Cband1_3 x1 p1_3 {106.9f*cscale}
Cband1_11 x1 q1_3 {119.1f*cscale}
Nband1_3 p1_3 ub3 vdd vdd pmos_lvt nfin=151 adej={151*fin_area} asej={151*fin_area} pdej={151*fin_perimeter} psej={151*fin_perimeter}
Nband1_11 q1_3 b3n p1_3 vdd pmos_lvt nfin=79 adej={79*fin_area} asej={79*fin_area} pdej={79*fin_perimeter} psej={79*fin_perimeter}
Cband1_4 x1 p1_4 {104.6f*cscale}
Cband1_12 x1 q1_4 {100.1f*cscale}
Nband1_4 p1_4 b2 vss vss nmos_lvt nfin=136 adej={136*fin_area} asej={136*fin_area} pdej={136*fin_perimeter} psej={136*fin_perimeter}
Nband1_12 q1_4 b3 p1_4 vss nmos_lvt nfin=67 adej={67*fin_area} asej={67*fin_area} pdej={67*fin_perimeter} psej={67*fin_perimeter}
Cband1_5 x1 p1_5 {120.5f*cscale}
Cband1_13 x1 q1_5 {128.6f*cscale}
Nband1_5 p1_5 ub5 vdd vdd pmos_lvt nfin=166 adej={166*fin_area} asej={166*fin_area} pdej={166*fin_perimeter} psej={166*fin_perimeter}
Nband1_13 q1_5 b3n p1_5 vdd pmos_lvt nfin=86 adej={86*fin_area} asej={86*fin_area} pdej={86*fin_perimeter} psej={86*fin_perimeter}
Cband1_6 x1 p1_6 {129.2f*cscale}
Cband1_14 x1 q1_6 {136.5f*cscale}
Nband1_6 p1_6 ub6 vdd vdd pmos_lvt nfin=177 adej={177*fin_area} asej={177*fin_area} pdej={177*fin_perimeter} psej={177*fin_perimeter}
Nband1_14 q1_6 b3n p1_6 vdd pmos_lvt nfin=91 adej={91*fin_area} asej={91*fin_area} pdej={91*fin_perimeter} psej={91*fin_perimeter}
Cband1_7 x1 p1_7 {139.7f*cscale}
Cband1_15 x1 q1_7 {148.2f*cscale}
Nband1_7 p1_7 ub7 vdd vdd pmos_lvt nfin=192 adej={192*fin_area} asej={192*fin_area} pdej={192*fin_perimeter} psej={192*fin_perimeter}
Nband1_15 q1_7 b3n p1_7 vdd pmos_lvt nfin=99 adej={99*fin_area} asej={99*fin_area} pdej={99*fin_perimeter} psej={99*fin_perimeter}

* band bank of x2
Cfix2 x2 vss {385.0f*cscale}
Cband2_8 x2 qc2 {901.8f*cscale}
Nband2_8 qc2 b3 vss vss nmos_lvt nfin=601 adej={601*fin_area} asej={601*fin_area} pdej={601*fin_perimeter} psej={601*fin_perimeter}
Cband2_1 x2 p2_1 {96.1f*cscale}
Cband2_9 x2 q2_1 {126.8f*cscale}
Nband2_1 p2_1 ub1 vdd vdd pmos_lvt nfin=149 adej={149*fin_area} asej={149*fin_area} pdej={149*fin_perimeter} psej={149*fin_perimeter}
Nband2_9 q2_1 b3n p2_1 vdd pmos_lvt nfin=85 adej={85*fin_area} asej={85*fin_area} pdej={85*fin_perimeter} psej={85*fin_perimeter}
Cband2_2 x2 p2_2 {101.0f*cscale}
Cband2_10 x2 q2_2 {121.3f*cscale}
Nband2_2 p2_2 ub2 vdd vdd pmos_lvt nfin=148 adej={148*fin_area} asej={148*fin_area} pdej={148*fin_perimeter} psej={148*fin_perimeter}
Nband2_10 q2_2 b3n p2_2 vdd pmos_lvt nfin=81 adej={81*fin_area} asej={81*fin_area} pdej={81*fin_perimeter} psej={81*fin_perimeter}
Cband2_3 x2 p2_3 {106.9f*cscale}
Cband2_11 x2 q2_3 {119.1f*cscale}
Nband2_3 p2_3 ub3 vdd vdd pmos_lvt nfin=151 adej={151*fin_area} asej={151*fin_area} pdej={151*fin_perimeter} psej={151*fin_perimeter}
Nband2_11 q2_3 b3n p2_3 vdd pmos_lvt nfin=79 adej={79*fin_area} asej={79*fin_area} pdej={79*fin_perimeter} psej={79*fin_perimeter}
Cband2_4 x2 p2_4 {104.6f*cscale}
Cband2_12 x2 q2_4 {100.1f*cscale}
Nband2_4 p2_4 b2 vss vss nmos_lvt nfin=136 adej={136*fin_area} asej={136*fin_area} pdej={136*fin_perimeter} psej={136*fin_perimeter}
Nband2_12 q2_4 b3 p2_4 vss nmos_lvt nfin=67 adej={67*fin_area} asej={67*fin_area} pdej={67*fin_perimeter} psej={67*fin_perimeter}
Cband2_5 x2 p2_5 {120.5f*cscale}
Cband2_13 x2 q2_5 {128.6f*cscale}
Nband2_5 p2_5 ub5 vdd vdd pmos_lvt nfin=166 adej={166*fin_area} asej={166*fin_area} pdej={166*fin_perimeter} psej={166*fin_perimeter}
Nband2_13 q2_5 b3n p2_5 vdd pmos_lvt nfin=86 adej={86*fin_area} asej={86*fin_area} pdej={86*fin_perimeter} psej={86*fin_perimeter}
Cband2_6 x2 p2_6 {129.2f*cscale}
Cband2_14 x2 q2_6 {136.5f*cscale}
Nband2_6 p2_6 ub6 vdd vdd pmos_lvt nfin=177 adej={177*fin_area} asej={177*fin_area} pdej={177*fin_perimeter} psej={177*fin_perimeter}
Nband2_14 q2_6 b3n p2_6 vdd pmos_lvt nfin=91 adej={91*fin_area} asej={91*fin_area} pdej={91*fin_perimeter} psej={91*fin_perimeter}
Cband2_7 x2 p2_7 {139.7f*cscale}
Cband2_15 x2 q2_7 {148.2f*cscale}
Nband2_7 p2_7 ub7 vdd vdd pmos_lvt nfin=192 adej={192*fin_area} asej={192*fin_area} pdej={192*fin_perimeter} psej={192*fin_perimeter}
Nband2_15 q2_7 b3n p2_7 vdd pmos_lvt nfin=99 adej={99*fin_area} asej={99*fin_area} pdej={99*fin_perimeter} psej={99*fin_perimeter}

* 1 GOhm on every floating plate and decoder node, because the operating point did not converge
* at ff and -40 C with only the leakage of the off switches to hold them
Rleak0_8 qc0 vss {1g*rscale}
Rleak0_1 p0_1 vdd {1g*rscale}
Rleak0_9 q0_1 vdd {1g*rscale}
Rleak0_2 p0_2 vdd {1g*rscale}
Rleak0_10 q0_2 vdd {1g*rscale}
Rleak0_3 p0_3 vdd {1g*rscale}
Rleak0_11 q0_3 vdd {1g*rscale}
Rleak0_4 p0_4 vss {1g*rscale}
Rleak0_12 q0_4 vss {1g*rscale}
Rleak0_5 p0_5 vdd {1g*rscale}
Rleak0_13 q0_5 vdd {1g*rscale}
Rleak0_6 p0_6 vdd {1g*rscale}
Rleak0_14 q0_6 vdd {1g*rscale}
Rleak0_7 p0_7 vdd {1g*rscale}
Rleak0_15 q0_7 vdd {1g*rscale}
Rleak1_8 qc1 vss {1g*rscale}
Rleak1_1 p1_1 vdd {1g*rscale}
Rleak1_9 q1_1 vdd {1g*rscale}
Rleak1_2 p1_2 vdd {1g*rscale}
Rleak1_10 q1_2 vdd {1g*rscale}
Rleak1_3 p1_3 vdd {1g*rscale}
Rleak1_11 q1_3 vdd {1g*rscale}
Rleak1_4 p1_4 vss {1g*rscale}
Rleak1_12 q1_4 vss {1g*rscale}
Rleak1_5 p1_5 vdd {1g*rscale}
Rleak1_13 q1_5 vdd {1g*rscale}
Rleak1_6 p1_6 vdd {1g*rscale}
Rleak1_14 q1_6 vdd {1g*rscale}
Rleak1_7 p1_7 vdd {1g*rscale}
Rleak1_15 q1_7 vdd {1g*rscale}
Rleak2_8 qc2 vss {1g*rscale}
Rleak2_1 p2_1 vdd {1g*rscale}
Rleak2_9 q2_1 vdd {1g*rscale}
Rleak2_2 p2_2 vdd {1g*rscale}
Rleak2_10 q2_2 vdd {1g*rscale}
Rleak2_3 p2_3 vdd {1g*rscale}
Rleak2_11 q2_3 vdd {1g*rscale}
Rleak2_4 p2_4 vss {1g*rscale}
Rleak2_12 q2_4 vss {1g*rscale}
Rleak2_5 p2_5 vdd {1g*rscale}
Rleak2_13 q2_5 vdd {1g*rscale}
Rleak2_6 p2_6 vdd {1g*rscale}
Rleak2_14 q2_6 vdd {1g*rscale}
Rleak2_7 p2_7 vdd {1g*rscale}
Rleak2_15 q2_7 vdd {1g*rscale}
Rleak_d3 d3 vss {1g*rscale}
Rleak_d7 d7 vss {1g*rscale}
Rleak_g2 g2 vss {1g*rscale}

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
Cw_ub1 ub1 vss {cw}
Cw_ub2 ub2 vss {cw}
Cw_ub3 ub3 vss {cw}
Cw_d3 d3 vss {cw}
Cw_g2 g2 vss {cw}
Cw_ub5 ub5 vss {cw}
Cw_ub6 ub6 vss {cw}
Cw_ub7 ub7 vss {cw}
Cw_d7 d7 vss {cw}
Cw_b3n b3n vss {cw}
Cw_qc0 qc0 vss {cw}
Cw_p0_1 p0_1 vss {cw}
Cw_p0_2 p0_2 vss {cw}
Cw_p0_3 p0_3 vss {cw}
Cw_p0_4 p0_4 vss {cw}
Cw_p0_5 p0_5 vss {cw}
Cw_p0_6 p0_6 vss {cw}
Cw_p0_7 p0_7 vss {cw}
Cw_q0_1 q0_1 vss {cw}
Cw_q0_2 q0_2 vss {cw}
Cw_q0_3 q0_3 vss {cw}
Cw_q0_4 q0_4 vss {cw}
Cw_q0_5 q0_5 vss {cw}
Cw_q0_6 q0_6 vss {cw}
Cw_q0_7 q0_7 vss {cw}
Cw_qc1 qc1 vss {cw}
Cw_p1_1 p1_1 vss {cw}
Cw_p1_2 p1_2 vss {cw}
Cw_p1_3 p1_3 vss {cw}
Cw_p1_4 p1_4 vss {cw}
Cw_p1_5 p1_5 vss {cw}
Cw_p1_6 p1_6 vss {cw}
Cw_p1_7 p1_7 vss {cw}
Cw_q1_1 q1_1 vss {cw}
Cw_q1_2 q1_2 vss {cw}
Cw_q1_3 q1_3 vss {cw}
Cw_q1_4 q1_4 vss {cw}
Cw_q1_5 q1_5 vss {cw}
Cw_q1_6 q1_6 vss {cw}
Cw_q1_7 q1_7 vss {cw}
Cw_qc2 qc2 vss {cw}
Cw_p2_1 p2_1 vss {cw}
Cw_p2_2 p2_2 vss {cw}
Cw_p2_3 p2_3 vss {cw}
Cw_p2_4 p2_4 vss {cw}
Cw_p2_5 p2_5 vss {cw}
Cw_p2_6 p2_6 vss {cw}
Cw_p2_7 p2_7 vss {cw}
Cw_q2_1 q2_1 vss {cw}
Cw_q2_2 q2_2 vss {cw}
Cw_q2_3 q2_3 vss {cw}
Cw_q2_4 q2_4 vss {cw}
Cw_q2_5 q2_5 vss {cw}
Cw_q2_6 q2_6 vss {cw}
Cw_q2_7 q2_7 vss {cw}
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
Cw_rin rin vss {cw}
Cw_r1 r1 vss {cw}
Cw_rest_m rest_m vss {cw}
Cw_out out vss {cw}
.ends vco
