pfd bench, static phase offset at 250 MHz

.param cw=0.15f
.param dt=20p
.param period=4n
.param start=1n

* supply for the detector alone
Vdd vdd 0 {vdd}

* reset released, driven like the other inputs
Vrst rst_src 0 0
Rrst rst_src rst 200

* reference and divider edges through 200 ohm
Vref ref_src 0 pulse(0 {vdd} {start} 15p 15p {period/2-15p} {period})
Rref ref_src ref 200
Vfb fb_src 0 pulse(0 {vdd} {start+dt} 15p 15p {period/2-15p} {period})
Rfb fb_src fb 200

Xpfd vdd 0 rst ref fb up upb dn dnb pfd

* first stages of the pump's switch drive, 4 fins each
.param fin_area=2.21e-16 fin_perimeter=81n
Nld_up_p up_load up vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_up_n up_load up 0 0 nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_upb_p upb_load upb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_upb_n upb_load upb 0 0 nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_dn_p dn_load dn vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_dn_n dn_load dn 0 0 nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_dnb_p dnb_load dnb vdd vdd pmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Nld_dnb_n dnb_load dnb 0 0 nmos_lvt nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_perimeter} psej={4*fin_perimeter}
Cw_up_load up_load 0 {cw}
Cw_upb_load upb_load 0 {cw}
Cw_dn_load dn_load 0 {cw}
Cw_dnb_load dnb_load 0 {cw}
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f

.csparam vdd_level={vdd}
.csparam period={period}
.csparam start={start}

* 10 GOhm on every node lets the operating point converge at -40 C, as in the reset bench
.options method=trap rshunt=1e10
* a 2 ps step stopped with "timestep too small" at ss
.tran 1p 21.5n

.control
run
let half = 0.5*vdd_level
let stop = 21.5e-9
if time[length(time)-1] < stop - 1e-12
  let tend = time[length(time)-1]
  echo run stopped early at $&tend
  quit 1
end

* widths on the fourth reference edge, window opened 1 ns before it
* a failed measure leaves its sentinel, which is caught below
let edge = start + 4*period
let open = edge - 1e-9
let up_rise = 0
let up_fall = 0
let dn_rise = 0
let dn_fall = 0
meas tran up_rise when v(up)=$&half rise=1 from=$&open > /dev/null
meas tran up_fall when v(up)=$&half fall=1 from=$&open > /dev/null
meas tran dn_rise when v(dn)=$&half rise=1 from=$&open > /dev/null
meas tran dn_fall when v(dn)=$&half fall=1 from=$&open > /dev/null
if up_rise < open | up_fall < up_rise | dn_rise < open | dn_fall < dn_rise
  echo pulse measures failed
  quit 1
end
let up_width_ps = (up_fall - up_rise)*1e12
let dn_width_ps = (dn_fall - dn_rise)*1e12
let both_on = up_rise
if dn_rise > up_rise
  let both_on = dn_rise
end
let both_off = up_fall
if dn_fall < up_fall
  let both_off = dn_fall
end
let reset_ps = (both_off - both_on)*1e12

* supply power over four whole cycles
let from_t = start + period
let to_t = start + 5*period
meas tran supply avg i(Vdd) from=$&from_t to=$&to_t > /dev/null
let power_uw = -supply*vdd_level*1e6

print up_width_ps dn_width_ps reset_ps power_uw
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();c=lambda p:open('/proc/%d/comm'%p).read().strip();p=os.getppid();p=p if c(p)=='ngspice' else int(s(p)[1]);t=s(p);print('cpu_s','=','%.2f'%((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
