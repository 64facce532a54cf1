cp testbench, steady up and dn currents at one output voltage and trim code
.param cw=0.15f
.param vout=0.325
.param code=7
.option method=trap

vdd vdd 0 {vdd}
vcp vcp 0 {vdd}
xbias vdd 0 vdd pb nb bias

* trim bits from code
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* up high 20 to 40 ns, dn high 60 to 80 ns, 15 ps edges through 200 ohm
vup upsrc 0 pulse(0 {vdd} 20n 15p 15p 20n 200n)
vupb upbsrc 0 pulse({vdd} 0 20n 15p 15p 20n 200n)
vdn dnsrc 0 pulse(0 {vdd} 60n 15p 15p 20n 200n)
vdnb dnbsrc 0 pulse({vdd} 0 60n 15p 15p 20n 200n)
rup upsrc up 200
rupb upbsrc upb 200
rdn dnsrc dn 200
rdnb dnbsrc dnb 200

vout out 0 {vout}
xcp vcp 0 up upb dn dnb t0 t1 t2 t3 pb nb out cp

.control
tran 10p 100n 0 10p
let tend = time[length(time)-1]
if tend < 99.9n
  echo error: run stopped at $&tend
else
  linearize i(vout) i(vcp) v(vcp)
  let upwin = (time gt 30n) * (time lt 40n)
  let dnwin = (time gt 70n) * (time lt 80n)
  let idle = (time gt 90n) * (time lt 100n)
  let i_up_ua = -1e6 * mean(i(vout) * upwin) / mean(upwin)
  let i_dn_ua = 1e6 * mean(i(vout) * dnwin) / mean(dnwin)
  let mismatch_pct = 200 * (i_up_ua - i_dn_ua) / (i_up_ua + i_dn_ua)
  let power_uw = -1e6 * mean(v(vcp) * i(vcp) * idle) / mean(idle)
  print i_up_ua i_dn_ua mismatch_pct power_uw
end
* this ngspice build keeps no cpu-time vector, so the process time is read from /proc
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
