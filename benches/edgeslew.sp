edge slew of the detector inputs and the divider output at their thresholds, reference and divider edges
.param cw=0.15f
.param n=21.5
.param tstop=5n
.param fin_area=2.21e-16 fin_perimeter=81n
.option method=trap

vdd vdd 0 {vdd}

* reference through 200 ohm with 15 ps edges
.param period=4n
vref ref_src 0 pulse(0 {vdd} 1n 15p 15p {period/2-15p} {period})
rref ref_src ref 200

* ring clock at the lock frequency through an inverter sized as the vco restorer output
.param fring={n*250meg}
vclk clk_ideal 0 pulse(0 {vdd} 0 15p 15p {0.5/fring-15p} {1/fring})
Nsrc_p ring clk_ideal vdd vdd pmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
Nsrc_n ring clk_ideal 0 0 nmos_lvt nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_perimeter} psej={8*fin_perimeter}
* div16 and clkbuf inputs on the same ring net
cring ring 0 2f

* modulus held at the integer part of n
.param modulus={floor(n)-16}
.param p0={modulus-2*floor(modulus/2)} p1={floor(modulus/2)-2*floor(modulus/4)}
.param p2={floor(modulus/4)-2*floor(modulus/8)} p3={floor(modulus/8)}
vp0 ps0 0 {vdd*p0}
vp1 ps1 0 {vdd*p1}
vp2 ps2 0 {vdd*p2}
vp3 ps3 0 {vdd*p3}
rp0 ps0 pm0 1k
rp1 ps1 pm1 1k
rp2 ps2 pm2 1k
rp3 ps3 pm3 1k
xmmd vdd 0 ring pm0 pm1 pm2 pm3 div mmd

* divider into the detector and the logic's clock pin and route
clogic div 0 2f
vrst rst_src 0 0
rrst rst_src rst 200
xpfd vdd 0 rst ref div up upb dn dnb pfd

* first stages of the pump's switch drive, 4 fins each
Nld_up_p up_load up vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_up_n up_load up 0 0 nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_upb_p upb_load upb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_upb_n upb_load upb 0 0 nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_dn_p dn_load dn vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_dn_n dn_load dn 0 0 nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_dnb_p dnb_load dnb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_dnb_n dnb_load dnb 0 0 nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
cw_up_load up_load 0 {cw}
cw_upb_load upb_load 0 {cw}
cw_dn_load dn_load 0 {cw}
cw_dnb_load dnb_load 0 {cw}

.csparam tstop={tstop} vdd_level={vdd}
* starts from zero like the retiming bench, because the operating point of the divider's dynamic nodes costs
* more than the run
.tran 1p {tstop} 0 4p uic

.control
set num_threads=1
run

* slew between 45 and 55 % of the supply on the edges that the detector acts on, after the first 1 ns
* a failed measure keeps its sentinel, which is caught below
let low = 0.45*vdd_level
let high = 0.55*vdd_level
let ref_high = -1
let ref_low = -1
let div_low = -1
let div_high = -1
let fb_high = -1
let fb_low = -1
meas tran ref_high when v(xpfd.refn)=$&high fall=1 td=1n > /dev/null
meas tran ref_low when v(xpfd.refn)=$&low fall=1 td=1n > /dev/null
meas tran div_low when v(div)=$&low rise=1 td=1n > /dev/null
meas tran div_high when v(div)=$&high rise=1 td=1n > /dev/null
meas tran fb_high when v(xpfd.fbn)=$&high fall=1 td=1n > /dev/null
meas tran fb_low when v(xpfd.fbn)=$&low fall=1 td=1n > /dev/null
if ref_high < 0 | ref_low le ref_high | div_low < 0 | div_high le div_low | fb_high < 0 | fb_low le fb_high
  echo error: an edge of the detector inputs or the divider is missing after 1 ns
else
  let ref_slew_v_per_ps = 1e-12*(high - low)/(ref_low - ref_high)
  let div_slew_v_per_ps = 1e-12*(high - low)/(div_high - div_low)
  let fb_slew_v_per_ps = 1e-12*(high - low)/(fb_low - fb_high)
  print ref_slew_v_per_ps div_slew_v_per_ps fb_slew_v_per_ps
end

let t_end = time[length(time)-1]
if t_end ge 0.999*tstop
  echo "reached = 1"
else
  echo "reached = 0"
end
* rusage reports elapsed time only, so cpu time is read from /proc for the ngspice process
shell python3 -c "import os;r=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();q=int(r(os.getppid())[1]);t=r(q);print('cpu_s','=','%.2f'%((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
