* the loop's analog blocks joined; the logic drives cal, sel, pre, en, band, trim and p, and its cal drives rst too
.subckt pll vdd vss ref rst en cal sel0 sel1 sel2 pre b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3 clk_out div_out mon_out ring
xbias vdd vss en pb nb bias
xpfd vdd vss rst ref div_out up upb dn dnb pfd
xcp vdd vss up upb dn dnb t0 t1 t2 t3 pb nb vc cal va vb cp
xlf vc vf vss lf
xcalref vdd vss pb nb cal sel0 sel1 sel2 pre vc vf vtune va vb calref
xvco vdd vss vtune en b0 b1 b2 b3 ring vco
xmmd vdd vss ring p0 p1 p2 p3 div_out mmd
xdiv16 vdd vss ring mon_out div16
xclkbuf vdd vss ring clk_out clkbuf

* wire loads of the joining nets
Cw_pb pb vss {cw}
Cw_nb nb vss {cw}
Cw_up up vss {cw}
Cw_upb upb vss {cw}
Cw_dn dn vss {cw}
Cw_dnb dnb vss {cw}
Cw_vc vc vss {cw}
Cw_vf vf vss {cw}
Cw_vtune vtune vss {cw}
Cw_va va vss {cw}
Cw_vb vb vss {cw}
Cw_ring ring vss {cw}
Cw_div div_out vss {cw}
Cw_mon mon_out vss {cw}
.ends pll
