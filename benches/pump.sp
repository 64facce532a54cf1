pump testbench, source and sink at one code and output voltage, calibration current at code 7
.param cw=0.15f
.param code=7
.param vout=0.325
.option method=trap

vdd vdd 0 {vdd}
vcp vcp 0 {vdd}
xbias vdd 0 vdd pb nb bias

* trim code 7 while cal is high, then the code under test
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
vt0 t0 0 pwl(0 {vdd} 200n {vdd} 200.02n {vdd*b0})
vt1 t1 0 pwl(0 {vdd} 200n {vdd} 200.02n {vdd*b1})
vt2 t2 0 pwl(0 {vdd} 200n {vdd} 200.02n {vdd*b2})
vt3 t3 0 pwl(0 0 200n 0 200.02n {vdd*b3})

* cal high to 200 ns with the filter at v_m, then both steered out 400 to 410 ns, up alone 500 to 510 ns
vcal calsrc 0 pwl(0 {vdd} 200n {vdd} 200.015n 0)
vup upsrc 0 pwl(0 0 400n 0 400.015n {vdd} 410n {vdd} 410.015n 0 500n 0 500.015n {vdd} 510n {vdd} 510.015n 0)
vupb upbsrc 0 pwl(0 {vdd} 400n {vdd} 400.015n 0 410n 0 410.015n {vdd} 500n {vdd} 500.015n 0 510n 0 510.015n {vdd})
vdn dnsrc 0 pwl(0 0 400n 0 400.015n {vdd} 410n {vdd} 410.015n 0)
vdnb dnbsrc 0 pwl(0 {vdd} 400n {vdd} 400.015n 0 410n 0 410.015n {vdd})
rcal calsrc cal 200
rup upsrc up 200
rupb upbsrc upb 200
rdn dnsrc dn 200
rdnb dnbsrc dnb 200

vout out 0 pwl(0 {0.464*vdd} 200n {0.464*vdd} 200.1n {vout})
xcp vcp 0 up upb dn dnb t0 t1 t2 t3 pb nb out cal va vb cp

* gain taps loaded by the calref tap switches
cva va 0 2f
cvb vb 0 2f

* hands rscale to the control section
vrscale rsc 0 {rscale}
vcode cd 0 {code}

.control
tran 100p 520n 0 100p
let tend = time[length(time)-1]
if tend < 519.9n
  echo error: run stopped at $&tend
else
  linearize i(vout) v(va) v(vb) v(rsc) v(cd)
  let calwin = (time gt 180n) * (time lt 199n)
  let bothwin = (time gt 405n) * (time lt 410n)
  let upwin = (time gt 505n) * (time lt 510n)
  let delta_v_v = mean((v(vb) - v(va)) * calwin) / mean(calwin)
  let ical_ua = 1e6 * delta_v_v / (9.35k * v(rsc)[0])
  * with both steered out, vout takes in the source and gives out the sink
  let net_ua = 1e6 * mean(i(vout) * bothwin) / mean(bothwin)
  let sink_ua = -1e6 * mean(i(vout) * upwin) / mean(upwin)
  let source_ua = sink_ua + net_ua
  let mismatch_pct = 100 * (sink_ua - source_ua) / (0.5 * (sink_ua + source_ua))
  let pump_ua = 0.5 * (sink_ua + source_ua)
  let ical_ratio_error_pct = 100 * (pump_ua / (ical_ua * 1.11 ^ (v(cd)[0] - 7)) - 1)
  print source_ua sink_ua mismatch_pct ical_ua ical_ratio_error_pct delta_v_v
end
* this ngspice build keeps no cpu-time vector, so the process time is read from /proc
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
