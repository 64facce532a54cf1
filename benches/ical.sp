calibration current testbench, the pump's sink at code 7 steered into R_d with cal high
.param cw=0.15f
* The operating point is the steady state with cal high, so the deck reads the taps over its 20 ns and checks
* that they held.
.param tstop=20n
.option method=gear

vdd vdd 0 {vdd}
vcp vcp 0 {vdd}
xbias vdd 0 vdd pb nb bias

* trim code 7, cal high, both steered to the dummy, the filter at v_m
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 0
vcal cal 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
* the filter at v_m, which the bench takes from the taps deck
.param vout=0.30
vout out 0 {vout}
xcp vcp 0 up upb dn dnb t0 t1 t2 t3 pb nb out cal va vb cp

* gain taps loaded by the calref tap switches
cva va 0 2f
cvb vb 0 2f

* hands rscale to the control section
vrscale rsc 0 {rscale}

.csparam tstop={tstop}
.tran 100p {tstop} 0 100p

.control
run
let tend = time[length(time)-1]
if tend < tstop - 0.1n
  echo error: run stopped at $&tend
else
  linearize v(va) v(vb) v(rsc)
  let calwin = (time gt 1n) * (time lt tstop - 1n)
  let delta_v_v = mean((v(vb) - v(va)) * calwin) / mean(calwin)
  * the taps must hold through the window, since the operating point started them settled
  let early = (time lt tstop / 2) * calwin
  let late = (time gt tstop / 2) * calwin
  let drift = mean((v(vb) - v(va)) * late) / mean(late) - mean((v(vb) - v(va)) * early) / mean(early)
  if abs(drift) > 1e-4 * abs(delta_v_v)
    echo error: the calibration current moved by $&drift V within its window
  end
  * r_d is 4.675k at rscale 1
  let ical_ua = 1e6 * delta_v_v / (4.675k * v(rsc)[0])
  print ical_ua delta_v_v
  echo "reached = 1"
end
* this ngspice build keeps no cpu-time vector, so the process time is read from /proc
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
