pfd reset bench, rst held against a phase and frequency offset, then released

.param cw=0.15f
.param period=4n
.param fb_period={1/230e6}
.param start=1n
.param lag={12*period-11*fb_period}
.param release={start+11*period+100p}
.param stop={release+3*period+1n}

* supply for the detector alone
Vdd vdd 0 {vdd}

* reference at 250 MHz, divider output at 230 MHz
* fb lags by 174 ps at first and meets the first reference edge after the release
Vref ref_src 0 pulse(0 {vdd} {start} 15p 15p {period/2-15p} {period})
Rref ref_src ref 200
Vfb fb_src 0 pulse(0 {vdd} {start+lag} 15p 15p {fb_period/2-15p} {fb_period})
Rfb fb_src fb 200

* rst falls 100 ps after the twelfth reference edge
* the 348 ps slip a cycle walks the phase across most of a period during the hold
Vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release+15p} 0)
Rrst rst_src rst 200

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
.csparam stop={stop}
.csparam period={period}

* 10 GOhm on every node lets the operating point converge at -40 C, where the latches otherwise stall it
.options method=trap rshunt=1e10
.tran 2p {stop}

.control
run
let half = 0.5*vdd_level
if time[length(time)-1] < stop - 1e-12
  let tend = time[length(time)-1]
  echo run stopped early at $&tend
  quit 1
end

* release instant and the end of the first whole cycle after it
let release = 0
let next_ref = 0
meas tran release when v(rst)=$&half fall=1 > /dev/null
meas tran next_ref when v(ref)=$&half rise=1 from=$&release > /dev/null
if release <= 0 | next_ref <= release
  echo release measures failed
  quit 1
end
let window_end = next_ref + period

* outputs while held
let up_peak = 1
let dn_peak = 1
meas tran up_peak max v(up) from=0 to=$&release > /dev/null
meas tran dn_peak max v(dn) from=0 to=$&release > /dev/null
let up_peak_mv = up_peak*1e3
let dn_peak_mv = dn_peak*1e3
let held_ok = 0
if up_peak < 0.1*vdd_level & dn_peak < 0.1*vdd_level
  let held_ok = 1
end

* longest pulse that starts before the end of the first whole cycle
* a start measure that fails keeps its sentinel past the window, so it counts as no pulse
let release_pulse_ps = 0
let up_start = 1
let up_end = 1
meas tran up_start when v(up)=$&half rise=1 from=$&release > /dev/null
if up_start < window_end
  meas tran up_end when v(up)=$&half fall=1 from=$&up_start > /dev/null
  let release_pulse_ps = (up_end - up_start)*1e12
end
let dn_start = 1
let dn_end = 1
meas tran dn_start when v(dn)=$&half rise=1 from=$&release > /dev/null
if dn_start < window_end
  meas tran dn_end when v(dn)=$&half fall=1 from=$&dn_start > /dev/null
  if (dn_end - dn_start)*1e12 > release_pulse_ps
    let release_pulse_ps = (dn_end - dn_start)*1e12
  end
end

print up_peak_mv dn_peak_mv held_ok release_pulse_ps
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();c=lambda p:open('/proc/%d/comm'%p).read().strip();p=os.getppid();p=p if c(p)=='ngspice' else int(s(p)[1]);t=s(p);print('cpu_s','=','%.2f'%((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
