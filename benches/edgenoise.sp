edge noise of the detector inputs and the divider output, integrated noise at each switching point
.param cw=0.15f
.param fin_area=2.21e-16 fin_perimeter=81n
* 10 GOhm on every node lets the operating point of the latches converge, as in the detector bench
.option method=trap rshunt=1e10

vdd vdd 0 {vdd}

* switching points: every input held by its own source through 200 ohm, swept for its threshold
vref_dc ref_dc_src 0 dc 0 ac 1
rref_dc ref_dc_src ref_dc 200
vfb_dc fb_dc_src 0 dc 0 ac 1
rfb_dc fb_dc_src fb_dc 200
* rst held high keeps the latches out of the operating point; the input inverters are not behind it
vrst rst_src 0 {vdd}
rrst rst_src rst 200
xpfd_dc vdd 0 rst ref_dc fb_dc up_dc upb_dc dn_dc dnb_dc pfd
cup_dc up_dc 0 1f
cupb_dc upb_dc 0 1f
cdn_dc dn_dc 0 1f
cdnb_dc dnb_dc 0 1f

* The divider's output inverter is copied here, because its input inside the mmd is a dynamic TSPC node that
* no DC point holds at its threshold. It keeps the cell's sizes and drives a detector input, the logic's clock
* pin and route (2 fF) and the twelve retiming clock gates inside the mmd (about 1 fF).
vdiv_dc div_dc_src 0 dc 0 ac 1
rdiv_dc div_dc_src div_gate 200
Nout_p div_dc div_gate vdd vdd pmos_lvt nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_perimeter} psej={3*fin_perimeter}
Nout_n div_dc div_gate 0 0 nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
cw_div_gate div_gate 0 {cw}
cw_div_dc div_dc 0 {cw}
clogic_dc div_dc 0 2f
cregs_dc div_dc 0 1f
xpfd_load vdd 0 rst 0 div_dc up_ld upb_ld dn_ld dnb_ld pfd
cup_ld up_ld 0 1f
cupb_ld upb_ld 0 1f
cdn_ld dn_ld 0 1f
cdnb_ld dnb_ld 0 1f

.csparam vdd_level={vdd}

.control
set num_threads=1
let half = 0.5*vdd_level

* threshold of each stage from a sweep of its own input, 10 mV steps and then 0.25 mV steps around the crossing
let ref_threshold = -1
let fb_threshold = -1
let div_threshold = -1
dc vref_dc 0.25 0.45 10m
meas dc ref_coarse when v(xpfd_dc.refn)=$&half cross=1 > /dev/null
let low = ref_coarse - 6m
let high = ref_coarse + 6m
dc vref_dc $&low $&high 0.25m
meas dc ref_threshold when v(xpfd_dc.refn)=$&half cross=1 > /dev/null
* the fb inverter is a copy of the ref inverter, so it shares its threshold
let fb_threshold = ref_threshold
dc vdiv_dc 0.25 0.45 10m
meas dc div_coarse when v(div_dc)=$&half cross=1 > /dev/null
let low = div_coarse - 6m
let high = div_coarse + 6m
dc vdiv_dc $&low $&high 0.25m
meas dc div_threshold when v(div_dc)=$&half cross=1 > /dev/null
if ref_threshold < 0 | fb_threshold < 0 | div_threshold < 0
  echo error: a stage has no threshold between 0.25 and 0.45 V
end
print ref_threshold fb_threshold div_threshold

* integrated noise at each output with its input at the threshold
alter vref_dc dc = $&ref_threshold
noise v(xpfd_dc.refn) vref_dc dec 10 10k 1t
let ref_noise_v = onoise_total
print ref_noise_v
alter vref_dc dc = 0
alter vfb_dc dc = $&fb_threshold
noise v(xpfd_dc.fbn) vfb_dc dec 10 10k 1t
let fb_noise_v = onoise_total
print fb_noise_v
alter vfb_dc dc = 0
alter vdiv_dc dc = $&div_threshold
noise v(div_dc) vdiv_dc dec 10 10k 1t
let div_noise_v = onoise_total
print div_noise_v

* plot names move with the sweeps, so the last analysis is checked in its own plot
if div_noise_v > 0
  echo "reached = 1"
else
  echo "reached = 0"
end
* rusage reports elapsed time only, so cpu time is read from /proc for the ngspice process
shell python3 -c "import os;r=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();q=int(r(os.getppid())[1]);t=r(q);print('cpu_s','=','%.2f'%((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
