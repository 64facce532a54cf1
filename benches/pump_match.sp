pump matching testbench, bias, detector, pump and calibration reference joined as in the loop
.param cw=0.15f
.param tedge=15p
.param rstop=0.5n
.param warmedge=1n
.param bothedge=1.5n
.param upedge=2.5n
.param resetedge=3.5n
.param dnedge=4n
* the dn hold runs to 8 ns: at ff, code 15 and 0.20 V the source's gate came back within 2 mv of its idle level
* only at 7.0 ns once the levels were doubled, and the source is read there
.param stop=8n

vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 200
xbias vdd 0 en pb nb bias
xcp vdd 0 up upb dn dnb t0 t1 t2 t3 pb nb vc cal va vb cp
xpfd vdd 0 rst ref div up upb dn dnb pfd
xcalref vdd 0 pb nb cal sel0 sel1 sel2 pre vc vf vtune va vb calref

* logic outputs through 200 ohm; the control section sets cal, pre, sel and the trim code
vcal calsrc 0 0
vsel0 sel0src 0 0
vsel1 sel1src 0 0
vsel2 sel2src 0 0
vt0 t0src 0 0
vt1 t1src 0 0
vt2 t2src 0 0
vt3 t3src 0 0
rcal calsrc cal 200
rpre calsrc pre 200
rsel0 sel0src sel0 200
rsel1 sel1src sel1 200
rsel2 sel2src sel2 200
rt0 t0src t0 200
rt1 t1src t1 200
rt2 t2src t2 200
rt3 t3src t3 200

* rst holds the detector cleared through the operating point and lets go at rstop
vrst rstsrc 0 pwl(0 {vdd} {rstop} {vdd} {rstop+tedge} 0)
rrst rstsrc rst 200

* both edges together twice while the pump is still at its operating point, then the reference edge holds up
* and the divider edge resets it, and the divider edge holds dn to the end
* the first reset after rst runs about 11 ps long, because the stacked pull-ups of the reset path start from
* their leakage level, so the first pair brings the detector to its running state and the second is measured
vref refsrc 0 pwl(0 0 {warmedge} 0 {warmedge+tedge} {vdd} {warmedge+0.3n} {vdd} {warmedge+0.3n+tedge} 0
+ {bothedge} 0 {bothedge+tedge} {vdd} {bothedge+0.3n} {vdd} {bothedge+0.3n+tedge} 0
+ {upedge} 0 {upedge+tedge} {vdd} {upedge+0.3n} {vdd} {upedge+0.3n+tedge} 0)
vdiv divsrc 0 pwl(0 0 {warmedge} 0 {warmedge+tedge} {vdd} {warmedge+0.3n} {vdd} {warmedge+0.3n+tedge} 0
+ {bothedge} 0 {bothedge+tedge} {vdd} {bothedge+0.3n} {vdd} {bothedge+0.3n+tedge} 0
+ {resetedge} 0 {resetedge+tedge} {vdd} {resetedge+0.3n} {vdd} {resetedge+0.3n+tedge} 0
+ {dnedge} 0 {dnedge+tedge} {vdd} {dnedge+0.3n} {vdd} {dnedge+0.3n+tedge} 0)
rref refsrc ref 200
rdiv divsrc div 200

* filter node left to the precharge through the gain step, then held at vout; its current is the pump's
* the control section sets vout at each point
vout hold 0 0.325
rhold hold vc 1e12
r3 vc vf {1.65k*rscale}
c3 vf 0 {0.98p*cscale}
chdr vtune 0 0.3p

* wire loads of the joining nets and of the logic's nets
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
cw_en en 0 {cw}
cw_rst rst 0 {cw}
cw_cal cal 0 {cw}
cw_pre pre 0 {cw}
cw_sel0 sel0 0 {cw}
cw_sel1 sel1 0 {cw}
cw_sel2 sel2 0 {cw}
cw_t0 t0 0 {cw}
cw_t1 t1 0 {cw}
cw_t2 t2 0 {cw}
cw_t3 t3 0 {cw}
cw_ref ref 0 {cw}
cw_div div 0 {cw}

.csparam vdd_level={vdd}
.csparam rscale_value={rscale}
.csparam warmedge={warmedge}
.csparam bothedge={bothedge}
.csparam upedge={upedge}
.csparam resetedge={resetedge}
.csparam dnedge={dnedge}
.csparam stop={stop}
* gear, because trap rings in the current of the held filter node
* the detector's latches stop with "timestep too small" on steps above 10 ps, so the run keeps to 5 ps
* 0.5 gohm on every node lets the operating points converge at -40 c and with seeds 10 and 15 at tt
* (1e10 failed on seed 10, and 1e9 on seed 15 once the pump had its switch drive)
.option method=gear rshunt=5e8

.control
let high = vdd_level
let half = 0.5*vdd_level

* codes and output voltages of the run's points, in order
* the gain step does not depend on them, so it runs once, with the output held at the first point's voltage
compose codes values 7
compose vouts values 0.325
let vout_v = vouts[0]
alter vout dc = $&vout_v

* gain step: cal, pre and rst high, trim 7, the ring's tap at sel 1 and then at sel 2
alter vcal dc = $&high
alter vt0 dc = $&high
alter vt1 dc = $&high
alter vt2 dc = $&high
alter vsel0 dc = $&high
op
let vc_v = v(vc)
print vc_v
alter vsel0 dc = 0
alter vsel1 dc = $&high
op
let v_a_v = op1.v(vtune)
let v_b_v = op2.v(vtune)
let delta_v_v = v_b_v - v_a_v
let ical_ua = 1e6*delta_v_v/(4.675k*rscale_value)
print ical_ua delta_v_v

* released at each code and voltage in turn
* the loop's own vectors live in the const plot, since every transient makes a new current plot
setplot const
let point = 0
while point < length(codes)
setplot const
let code = codes[point]
let vout_v = vouts[point]
let b0 = high*(code - 2*floor(code/2))
let b1 = high*(floor(code/2) - 2*floor(code/4))
let b2 = high*(floor(code/4) - 2*floor(code/8))
let b3 = high*floor(code/8)
alter vcal dc = 0
alter vsel1 dc = 0
alter vt0 dc = $&b0
alter vt1 dc = $&b1
alter vt2 dc = $&b2
alter vt3 dc = $&b3
alter rhold = 1e-3
alter vout dc = $&vout_v
let tend = 0
tran 1p $&stop 0 5p
let tend = time[length(time)-1]
if tend < stop - 1p
  echo error: run stopped at $&tend
  quit 1
end
linearize i(vout) v(xcp.pg) v(up) v(dn) v(xcp.sku_gate) v(xcp.sru_gate)
let reached = 1

* pulse widths with both edges together, at the detector's outputs
let both_open = bothedge - 0.1n
let both_shut = bothedge + 0.5n
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
meas tran up_rise when v(up)=$&half rise=1 from=$&both_open to=$&both_shut
meas tran up_fall when v(up)=$&half fall=1 from=$&both_open to=$&both_shut
meas tran dn_rise when v(dn)=$&half rise=1 from=$&both_open to=$&both_shut
meas tran dn_fall when v(dn)=$&half fall=1 from=$&both_open to=$&both_shut
if up_rise < both_open | up_fall < up_rise | dn_rise < both_open | dn_fall < dn_rise
  echo error: detector pulse measures failed
  quit 1
end
let up_pulse_ps = 1e12*(up_fall - up_rise)
let dn_pulse_ps = 1e12*(dn_fall - dn_rise)
let pulse_difference_ps = up_pulse_ps - dn_pulse_ps

* and where they steer current, the sink output switch's gate high against the source output switch's gate low
let sink_on = -1
let sink_off = -1
let source_on = -1
let source_off = -1
meas tran sink_on when v(xcp.sku_gate)=$&half rise=1 from=$&both_open to=$&both_shut
meas tran sink_off when v(xcp.sku_gate)=$&half fall=1 from=$&both_open to=$&both_shut
meas tran source_on when v(xcp.sru_gate)=$&half fall=1 from=$&both_open to=$&both_shut
meas tran source_off when v(xcp.sru_gate)=$&half rise=1 from=$&both_open to=$&both_shut
if sink_on < both_open | sink_off < sink_on | source_on < both_open | source_off < source_on
  echo error: switch gate pulse measures failed
  quit 1
end
let sink_on_ps = 1e12*(sink_on - bothedge)
let sink_off_ps = 1e12*(sink_off - bothedge)
let source_on_ps = 1e12*(source_on - bothedge)
let source_off_ps = 1e12*(source_off - bothedge)

let current = i(vout)
let gate = v(xcp.pg)

* settled idle before the first pair, since each pair leaves the gate a fraction of a millivolt low for nanoseconds
let idle = (time ge warmedge - 0.45n) * (time le warmedge - 0.05n)
let gate_idle = mean(gate*idle)/mean(idle)
let current_idle = mean(current*idle)/mean(idle)

* net charge of the both-edges pulse into the held output, sink positive
let time_step = time[1] - time[0]
let pulse_window = (time ge bothedge - 0.05n) * (time le bothedge + 0.45n)
let pulse_charge_fc = -1e15*mean((current - current_idle)*pulse_window)*length(time)*time_step

* sink with up held
let held = (time ge upedge + 0.7n) * (time le resetedge - 0.05n)
let sink_ua = -1e6*mean(current*held)/mean(held)

* source with dn held, read where its gate passes the idle level
* the up hold leaves the gate high and the balance amplifier pulls it down through the dn hold, so the
* source is fitted against its own gate voltage within 2 mv of the idle level
let fit = (time ge dnedge + 0.25n) * (time le stop - 0.05n) * (abs(gate - gate_idle) le 2e-3)
if mean(fit)*length(fit) < 100
  echo error: the gate never came within 2 mv of its idle level with dn held
  quit 1
end
let gate_mean = mean(gate*fit)/mean(fit)
let current_mean = mean(current*fit)/mean(fit)
let slope = mean((gate - gate_mean)*(current - current_mean)*fit)/mean((gate - gate_mean)^2*fit)
let source_ua = 1e6*(current_mean + slope*(gate_idle - gate_mean))

let mismatch_pct = 100*(sink_ua - source_ua)/(0.5*(sink_ua + source_ua))
let pump_ua = 0.5*(sink_ua + source_ua)
let ical_ratio_error_pct = 100*(pump_ua/(op2.ical_ua*1.11^(code - 7)) - 1)
echo pump point $&point
print code vout_v
print source_ua sink_ua mismatch_pct ical_ratio_error_pct up_pulse_ps dn_pulse_ps pulse_difference_ps
print sink_on_ps sink_off_ps source_on_ps source_off_ps pulse_charge_fc reached
* this ngspice build keeps no cpu-time vector, so the process time so far is read from /proc
* the shell writes ahead of ngspice's buffered output, so each reading carries its point
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s_$&point "="
setplot const
let point = point + 1
end
.endc
.end
