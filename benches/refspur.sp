reference ripple testbench, detector, pump, filter and calibration reference joined as in the loop at a lock point
.param cw=0.15f
.param code=7
.param band=8
.param vlock=0.325
.param offset=0
.param cycles=3
.param period=4n
.param first=1.2n
.param rstop=0.6n
.param tedge=15p
* largest time step; the seed screens, which only rank the seeds, widen it
.param tstep=3p
.param stop={first+cycles*period-0.4n}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
.param k0={band-2*floor(band/2)} k1={floor(band/2)-2*floor(band/4)}
.param k2={floor(band/4)-2*floor(band/8)} k3={floor(band/8)}

vdd vdd 0 {vdd}
xbias vdd 0 en pb nb bias
xpfd vdd 0 rst ref div up upb dn dnb pfd
xcp vdd 0 up upb dn dnb t0 t1 t2 t3 pb nb vc cal va vb cp
xlf vc vf lfgnd lf
xcalref vdd 0 pb nb cal sel0 sel1 sel2 pre vc vf vtune va vb calref
xvco vdd 0 vtune en k0 k1 k2 k3 ring vco

* the filter's ground return, which carries every charge the pump leaves on the filter
vreturn lfgnd 0 0

* logic outputs through 200 ohm, static in lock
ven ensrc 0 {vdd}
ren ensrc en 200
vlow lowsrc 0 0
rcal lowsrc cal 200
rpre lowsrc pre 200
rsel0 lowsrc sel0 200
rsel1 lowsrc sel1 200
rsel2 lowsrc sel2 200
vt0 t0src 0 {vdd*b0}
vt1 t1src 0 {vdd*b1}
vt2 t2src 0 {vdd*b2}
vt3 t3src 0 {vdd*b3}
rt0 t0src t0 200
rt1 t1src t1 200
rt2 t2src t2 200
rt3 t3src t3 200
vk0 k0src 0 {vdd*k0}
vk1 k1src 0 {vdd*k1}
vk2 k2src 0 {vdd*k2}
vk3 k3src 0 {vdd*k3}
rk0 k0src k0 200
rk1 k1src k1 200
rk2 k2src k2 200
rk3 k3src k3 200

* rst holds the detector cleared through the operating point and lets go before the first edge
vrst rstsrc 0 pwl(0 {vdd} {rstop} {vdd} {rstop+tedge} 0)
rrst rstsrc rst 200

* reference and divider at the same rate, the divider edge offset by the loop's static phase error
vref refsrc 0 pulse(0 {vdd} {first} {tedge} {tedge} {period/2-tedge} {period})
vdiv divsrc 0 pulse(0 {vdd} {first+offset} {tedge} {tedge} {period/2-tedge} {period})
rref refsrc ref 200
rdiv divsrc div 200

* the ring's output carries its divider, monitor and buffer inputs in the loop
cring ring 0 2f

* wire loads of the joining nets
cw_pb pb 0 {cw}
cw_nb nb 0 {cw}
cw_up up 0 {cw}
cw_upb upb 0 {cw}
cw_dn dn 0 {cw}
cw_dnb dnb 0 {cw}
cw_vc vc 0 {cw}
cw_vf vf 0 {cw}
cw_vtune vtune 0 {cw}
cw_va va 0 {cw}
cw_vb vb 0 {cw}
cw_ring ring 0 {cw}
cw_en en 0 {cw}
cw_rst rst 0 {cw}
cw_ref ref 0 {cw}
cw_div div 0 {cw}

* filter at the lock voltage and the ring started, so the run needs no settling from rest
.ic v(vc)={vlock} v(xlf.zero)={vlock} v(vf)={vlock} v(vtune)={vlock}
.ic v(xvco.hsw)={0.98*vdd} v(xvco.hmid)={0.88*vdd} v(xvco.bmid)={0.88*vdd} v(xvco.vring)={0.78*vdd}
.ic v(xvco.x0)=0 v(xvco.x1)={0.78*vdd} v(xvco.x2)=0
* The operating point found no initial time point at tt, band 9, trim 3 and 0.3455 V (trouble with node
* xbias.enb), so the bias's enable inverter output is set to its logic level for the operating point (en is
* tied high). A node set there let the same failure through at ff, seed 9.
.ic v(xbias.enb)=0

.csparam first={first}
.csparam period={period}
.csparam cycles={cycles}
.csparam stop={stop}
* 10 gohm on every node lets the operating point converge at -40 c, as in the detector bench; slow devices at
* 0.665 v found no initial point with 100 gohm, and the charge at tt moved by 0.04 % between the two
.options method=gear rshunt=1e10
.tran 1p {stop} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let tend = time[length(time)-1]
if tend < stop - 1p
  echo error: run stopped at $&tend
  quit 1
end

* charge per cycle into the filter over every cycle after the first, each from 0.5 ns before its reference edge
let open = first + period - 0.5n
let shut = first + cycles*period - 0.5n
let charge = 1
meas tran charge integ i(vreturn) from=$&open to=$&shut
if charge = 1
  echo error: charge measure failed
  quit 1
end
let charge_fc = 1e15*charge/(cycles - 1)
let reached = 1
print charge_fc reached
wrdata ripple.txt v(vtune) v(vc) i(vreturn)
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
