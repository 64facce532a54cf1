calref testbench, tap voltages, tap settling on vtune and series switch resistance
.param cw=0.15f
.option method=trap

vdd vdd 0 {vdd}
vcr vcr 0 {vdd}
xbias vdd 0 vdd pb nb bias

* cal high from 10 ns, sel 00 then 01 at 50 ns and 10 at 90 ns
vcal calsrc 0 pulse(0 {vdd} 10n 15p 15p 1u 2u)
vsel0 sel0src 0 pulse(0 {vdd} 50n 15p 15p 40n 2u)
vsel1 sel1src 0 pulse(0 {vdd} 90n 15p 15p 1u 2u)
vpre presrc 0 0
rcal calsrc cal 200
rsel0 sel0src sel0 200
rsel1 sel1src sel1 200
rpre presrc pre 200

* filter and ring header load
r1 vc vc1 {4.7k*rscale}
c1 vc1 0 {67p*cscale}
c2 vc 0 {1.1p*cscale}
r3 vc vf {3.3k*rscale}
c3 vf 0 {0.49p*cscale}
chdr vtune 0 0.3p
.ic v(vc)=0 v(vc1)=0 v(vf)=0
xcal vcr 0 pb nb cal sel0 sel1 pre vc vf vtune calref

* series switch at three window points: 1 mv across it, cal low
vlo rlo 0 0.2
vlof rlof 0 0.201
xlo vdd 0 pb nb 0 0 0 0 rloc rlof rlo calref
vmid rmid 0 0.325
vmidf rmidf 0 0.326
xmid vdd 0 pb nb 0 0 0 0 rmidc rmidf rmid calref
vhi rhi 0 0.45
vhif rhif 0 0.451
xhi vdd 0 pb nb 0 0 0 0 rhic rhif rhi calref

.control
* a step limit of 10 ps is needed, because longer steps fail on the 15 ps edges
tran 10p 130n 0 10p
let tend = time[length(time)-1]
if tend < 129.9n
  echo error: run stopped at $&tend
else
  linearize v(vtune) i(vlof) i(vmidf) i(vhif)
  let vm_mv = 1e3 * v(vtune)[4950]
  let va_mv = 1e3 * v(vtune)[8950]
  let vb_mv = 1e3 * v(vtune)[12950]
  let dv_mv = vb_mv - va_mv
  let k = 12950
  while k > 9000
    if abs(1e3 * v(vtune)[k] - vb_mv) > 2
      break
    end
    let k = k - 1
  end
  let settle_ns = 0.01 * (k + 1 - 9000)
  let ron_ohm_0v20 = abs(1e-3 / i(vlof)[12950])
  let ron_ohm_0v325 = abs(1e-3 / i(vmidf)[12950])
  let ron_ohm_0v45 = abs(1e-3 / i(vhif)[12950])
  print vm_mv va_mv vb_mv dv_mv settle_ns ron_ohm_0v20 ron_ohm_0v325 ron_ohm_0v45
end
* this ngspice build keeps no cpu-time vector, so the process time is read from /proc
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
