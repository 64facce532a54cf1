pump testbench, source and sink at one code and output voltage, calibration current at code 7
.param cw=0.15f
.param code=7
.param vout=0.325
* The operating point is already the steady state at code 7 with cal high, so the calibration phase lasts
* 20 ns. The 200 ns after cal drops are kept, since 150 ns read code 0 1.2 % high at tt. The sink is read
* 60 ns after the pulse with both steered out, which moved it by 0.05 % at ss against 100 ns.
.param tcal=20n tboth=220n tup=280n
.param tstop={tup+20n}
.option method=trap

vdd vdd 0 {vdd}
vcp vcp 0 {vdd}
xbias vdd 0 vdd pb nb bias

* trim code 7 while cal is high, then the code under test
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
vt0 t0 0 pwl(0 {vdd} {tcal} {vdd} {tcal+0.02n} {vdd*b0})
vt1 t1 0 pwl(0 {vdd} {tcal} {vdd} {tcal+0.02n} {vdd*b1})
vt2 t2 0 pwl(0 {vdd} {tcal} {vdd} {tcal+0.02n} {vdd*b2})
vt3 t3 0 pwl(0 0 {tcal} 0 {tcal+0.02n} {vdd*b3})

* cal high to tcal with the filter at v_m, then both steered out for 10 ns from tboth, up alone for 10 ns from tup
vcal calsrc 0 pwl(0 {vdd} {tcal} {vdd} {tcal+0.015n} 0)
vup upsrc 0 pwl(0 0 {tboth} 0 {tboth+0.015n} {vdd} {tboth+10n} {vdd} {tboth+10.015n} 0 {tup} 0 {tup+0.015n} {vdd}
+ {tup+10n} {vdd} {tup+10.015n} 0)
vupb upbsrc 0 pwl(0 {vdd} {tboth} {vdd} {tboth+0.015n} 0 {tboth+10n} 0 {tboth+10.015n} {vdd} {tup} {vdd}
+ {tup+0.015n} 0 {tup+10n} 0 {tup+10.015n} {vdd})
vdn dnsrc 0 pwl(0 0 {tboth} 0 {tboth+0.015n} {vdd} {tboth+10n} {vdd} {tboth+10.015n} 0)
vdnb dnbsrc 0 pwl(0 {vdd} {tboth} {vdd} {tboth+0.015n} 0 {tboth+10n} 0 {tboth+10.015n} {vdd})
rcal calsrc cal 200
rup upsrc up 200
rupb upbsrc upb 200
rdn dnsrc dn 200
rdnb dnbsrc dnb 200

vout out 0 pwl(0 {0.464*vdd} {tcal} {0.464*vdd} {tcal+0.1n} {vout})
xcp vcp 0 up upb dn dnb t0 t1 t2 t3 pb nb out cal va vb cp

* gain taps loaded by the calref tap switches
cva va 0 2f
cvb vb 0 2f

* hands rscale to the control section
vrscale rsc 0 {rscale}
vcode cd 0 {code}

.csparam tcal={tcal} tboth={tboth} tup={tup} tstop={tstop}
.tran 100p {tstop} 0 100p

.control
run
let tend = time[length(time)-1]
if tend < tstop - 0.1n
  echo error: run stopped at $&tend
else
  linearize i(vout) v(va) v(vb) v(rsc) v(cd)
  let calwin = (time gt tcal - 20n) * (time lt tcal - 1n)
  let bothwin = (time gt tboth + 5n) * (time lt tboth + 10n)
  let upwin = (time gt tup + 5n) * (time lt tup + 10n)
  let delta_v_v = mean((v(vb) - v(va)) * calwin) / mean(calwin)
  * the short calibration phase holds only if the operating point started the bias
  let early = (time lt tcal - 10n) * calwin
  let late = (time gt tcal - 10n) * calwin
  let drift = mean((v(vb) - v(va)) * late) / mean(late) - mean((v(vb) - v(va)) * early) / mean(early)
  if abs(drift) > 1e-4 * abs(delta_v_v)
    echo error: the calibration current moved by $&drift V within its window
  end
  let ical_ua = 1e6 * delta_v_v / (9.35k * v(rsc)[0])
  * with both steered out, vout takes in the source and gives out the sink
  let net_ua = 1e6 * mean(i(vout) * bothwin) / mean(bothwin)
  let sink_ua = -1e6 * mean(i(vout) * upwin) / mean(upwin)
  let source_ua = sink_ua + net_ua
  let mismatch_pct = 100 * (sink_ua - source_ua) / (0.5 * (sink_ua + source_ua))
  let pump_ua = 0.5 * (sink_ua + source_ua)
  let ical_ratio_error_pct = 100 * (pump_ua / (ical_ua * 1.11 ^ (v(cd)[0] - 7)) - 1)
  print source_ua sink_ua mismatch_pct ical_ua ical_ratio_error_pct delta_v_v
  echo "reached = 1"
end
* this ngspice build keeps no cpu-time vector, so the process time is read from /proc
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
