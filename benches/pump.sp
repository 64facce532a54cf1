pump testbench, source and sink at one code and output voltage
.param cw=0.15f
.param code=7
.param vout=0.325
* The operating point is the steady state at the code and voltage under test with cal low, so the deck reads
* the pulses at once; the calibration current has its own deck (ical.sp). The earlier deck started at code 7
* with cal high and read the source at code 0 and 0.20 V 1.8 % high after 200 ns at ss. The sink is read 60 ns
* after the start of the pulse with both steered out, since 100 ns moved it by 0.05 % at ss in the earlier deck.
.param tboth=5n tup=65n
.param tstop={tup+10n}
* gear, because trap stopped with "timestep too small" at twice the wire load at tt (codes 2, 9, 10 and 12).
* Without a shunt the operating point failed at 10 of the first 288 points over the corners (ff, codes 0 and
* 2); with 10 Gohm on every node it failed at 2 of 480 over the seven corners and crossings (trouble with node
* xbias.enb, and a step too small 7 ps after one). With the shunt and the bias's enable inverter output
* started at its logic level (en is tied high), none of the 480 failed.
.option method=gear rshunt=1e10
.nodeset v(xbias.enb)=0

vdd vdd 0 {vdd}
vcp vcp 0 {vdd}
xbias vdd 0 vdd pb nb bias

* the code under test throughout, cal low
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vcal cal 0 0

* both steered out for 10 ns from tboth, then up alone for 10 ns from tup
vup upsrc 0 pwl(0 0 {tboth} 0 {tboth+0.015n} {vdd} {tboth+10n} {vdd} {tboth+10.015n} 0 {tup} 0 {tup+0.015n} {vdd}
+ {tup+10n} {vdd} {tup+10.015n} 0)
vupb upbsrc 0 pwl(0 {vdd} {tboth} {vdd} {tboth+0.015n} 0 {tboth+10n} 0 {tboth+10.015n} {vdd} {tup} {vdd}
+ {tup+0.015n} 0 {tup+10n} 0 {tup+10.015n} {vdd})
vdn dnsrc 0 pwl(0 0 {tboth} 0 {tboth+0.015n} {vdd} {tboth+10n} {vdd} {tboth+10.015n} 0)
vdnb dnbsrc 0 pwl(0 {vdd} {tboth} {vdd} {tboth+0.015n} 0 {tboth+10n} 0 {tboth+10.015n} {vdd})
rup upsrc up 200
rupb upbsrc upb 200
rdn dnsrc dn 200
rdnb dnbsrc dnb 200

vout out 0 {vout}
xcp vcp 0 up upb dn dnb t0 t1 t2 t3 pb nb out cal va vb cp

* gain taps loaded by the calref tap switches
cva va 0 2f
cvb vb 0 2f

.csparam tboth={tboth} tup={tup} tstop={tstop}
* A largest step of 200 ps moved the sink by under 2 ppm and the source by under 60 ppm from the 100 ps
* step at codes 0 and 15 at 0.20 and 0.45 V at ss and ff, at about half the CPU.
.tran 100p {tstop} 0 200p

.control
run
let tend = time[length(time)-1]
if tend < tstop - 0.1n
  echo error: run stopped at $&tend
else
  linearize i(vout)
  let bothwin = (time gt tboth + 5n) * (time lt tboth + 10n)
  let upwin = (time gt tup + 5n) * (time lt tup + 10n)
  * with both steered out, vout takes in the source and gives out the sink
  let net_ua = 1e6 * mean(i(vout) * bothwin) / mean(bothwin)
  let sink_ua = -1e6 * mean(i(vout) * upwin) / mean(upwin)
  let source_ua = sink_ua + net_ua
  let mismatch_pct = 100 * (sink_ua - source_ua) / (0.5 * (sink_ua + source_ua))
  print source_ua sink_ua mismatch_pct
  echo "reached = 1"
end
* this ngspice build keeps no cpu-time vector, so the process time is read from /proc
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
