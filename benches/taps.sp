taps testbench, calibration taps on vtune, their source resistance and the precharge path
.param cw=0.15f
.option method=trap

vdd vdd 0 {vdd}
xbias vdd 0 vdd pb nb bias

* pump at code 7 with the detector held in reset
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd 0 up upb dn dnb t0 t1 t2 t3 pb nb vc cal va vb cp

* cal and pre high throughout; sel 0 to 150 ns, then 1, 2, 3 and 4 every 100 ns
vcal calsrc 0 {vdd}
vpre presrc 0 {vdd}
vsel0 sel0src 0 pwl(0 0 150n 0 150.015n {vdd} 250n {vdd} 250.015n 0 350n 0 350.015n {vdd} 450n {vdd} 450.015n 0)
vsel1 sel1src 0 pwl(0 0 250n 0 250.015n {vdd} 450n {vdd} 450.015n 0)
vsel2 sel2src 0 pwl(0 0 450n 0 450.015n {vdd})
rcal calsrc cal 200
rpre presrc pre 200
rsel0 sel0src sel0 200
rsel1 sel1src sel1 200
rsel2 sel2src sel2 200

* filter side: c2 on vc, r3 and c3 to vf; the ring header on vtune
c2 vc 0 {1.1p*cscale}
r3 vc vf {1.65k*rscale}
c3 vf 0 {0.98p*cscale}
chdr vtune 0 0.3p
xcal vdd 0 pb nb cal sel0 sel1 sel2 pre vc vf vtune va vb calref

* test currents from 100 to 150 ns: 1 ua drawn from vtune, 10 ua from vc
itap vtune 0 pwl(0 0 100n 0 100.1n 1u 150n 1u 150.1n 0)
ipre vc 0 pwl(0 0 100n 0 100.1n 10u 150n 10u 150.1n 0)

.control
* a largest step of 200 ps moved no tap by more than 0.3 uV from the 50 ps step at tt, ss and ff, at a third
* of the CPU; the read-out keeps its 50 ps grid
tran 50p 550n 0 200p
let tend = time[length(time)-1]
if tend < 549.9n
  echo error: run stopped at $&tend
else
  linearize v(vtune) v(vc)
  let v_m_v = v(vtune)[1980]
  let v_a_v = v(vtune)[4980]
  let v_b_v = v(vtune)[6980]
  let v_low_v = v(vtune)[8980]
  let v_high_v = v(vtune)[10980]
  let delta_v_v = v_b_v - v_a_v
  let tap_source_ohm = (v_m_v - v(vtune)[2980]) / 1u
  let precharge_ohm = (v(vc)[1980] - v(vc)[2980]) / 10u
  print v_m_v v_a_v v_b_v v_low_v v_high_v delta_v_v tap_source_ohm precharge_ohm
end
* this ngspice build keeps no cpu-time vector, so the process time is read from /proc
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
