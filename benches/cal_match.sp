cal_match testbench, pump current at one trim code against the calibration current, one shared bias
.param cw=0.15f
.param vout=0.325
.param code=7

vdd vdd 0 {vdd}
xbias vdd 0 vdd pb nb bias

* trim bits from code
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* the one pump twice, sink steered out in xsink and source in xsource
* both instances share the subcircuit and so its offsets, and their gates load the bias only
vsink osink 0 {vout}
vsource osource 0 {vout}
xsink vdd 0 vdd 0 0 vdd t0 t1 t2 t3 pb nb osink cp
xsource vdd 0 0 vdd vdd 0 t0 t1 t2 t3 pb nb osource cp

* calref idle, filter side held at v_m
vvc vc 0 0.325
rf vc vf {3.3k*rscale}
xcal vdd 0 pb nb 0 0 0 0 vc vf vtune calref

* hands rscale to the control section
vrscale rsc 0 {rscale}

* the operating point fails to converge at -40 c and at ff without a shunt on every node
* at tt the 10 gohm shunts move the ratio by under 0.02 %
.option rshunt=1e10

.control
* both mirrors are settled levels, so an operating point shows the whole error
op
let i_up_ua = -1e6 * i(vsink)
let i_dn_ua = 1e6 * i(vsource)
let pump_ua = 0.5 * (i_up_ua + i_dn_ua)
* dv = (i_src + i_snk) / 2 * r_d, the taps carry no current at dc
let dv_mv = 1e3 * (v(xcal.vb) - v(xcal.va))
let ical_ua = 1e3 * dv_mv / (17.4k * v(rsc))
let ratio = pump_ua / ical_ua
let iunit_r_mv = 1e3 * v(xbias.ns)
print i_up_ua i_dn_ua pump_ua dv_mv ical_ua ratio iunit_r_mv
.endc
.end
