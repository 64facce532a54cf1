detector reset pulse and dead zone, divider edge swept across the reference edge

.param cw=0.15f
.param period=4n
.param step=2p
.param first=-24p
.param lead=2
.param points=21
.param start=1n
* the last measure shuts 1 ns after the last reference edge
.param stop={start+(lead+points-1)*period+1.1n}

* supply for the detector alone
Vdd vdd 0 {vdd}

* reset released, driven like the other inputs
Vrst rst_src 0 0
Rrst rst_src rst 200

* the divider runs 2 ps a cycle slow, so its lag on the reference walks from -24 ps to +20 ps
Vref ref_src 0 pulse(0 {vdd} {start} 15p 15p {period/2-15p} {period})
Rref ref_src ref 200
Vfb fb_src 0 pulse(0 {vdd} {start+first} 15p 15p {period/2-15p} {period+step})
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
Cup up 0 {cw}
Cupb upb 0 {cw}
Cdn dn 0 {cw}
Cdnb dnb 0 {cw}

.csparam vdd_level={vdd}
.csparam period={period}
.csparam step={step}
.csparam first={first}
.csparam lead={lead}
.csparam points={points}
.csparam start={start}
.csparam stop={stop}

* a shunt on every node lets the operating point converge at -40 C, kept from the earlier stand-in
* switches, whose shorted drains had no path and needed more than 1 TOhm at ss and -40 C; slow devices
* at -40 C and 0.665 V still failed at node rst with 100 GOhm, so the shunt is 10 GOhm
.options method=trap rshunt=1e10
.tran 1p {stop} 0 4p

.control
run
if time[length(time)-1] < stop - 1e-12
  let tend = time[length(time)-1]
  echo run stopped early at $&tend
  quit 1
end
let half = 0.5*vdd_level

* widths of both pulses in every cycle, each measure opened 1 ns before its reference edge
* a failed measure leaves the sentinel -1, so a missing pulse counts as a dead point
let reset_sum = 0
let dead_ps = 0
let wrong = 0
let k = lead
while k < lead + points
  let lag = first + k*step
  let edge = start + k*period
  let open = edge - 1n
  let shut = edge + 1n
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  meas tran ur when v(up)=$&half rise=1 from=$&open to=$&shut > /dev/null
  meas tran uf when v(up)=$&half fall=1 from=$&open to=$&shut > /dev/null
  meas tran dr when v(dn)=$&half rise=1 from=$&open to=$&shut > /dev/null
  meas tran df when v(dn)=$&half fall=1 from=$&open to=$&shut > /dev/null
  let missing = (ur lt 0) or (uf lt ur) or (dr lt 0) or (df lt dr)
  let net = (uf - ur) - (df - dr)
  let shorter = uf - ur
  if df - dr lt shorter
    let shorter = df - dr
  end
  let reset_sum = reset_sum + shorter
  * the divider lagging by lag must leave up wider than dn by at least a quarter of the lag,
  * which leaves room for the half picosecond of edge interpolation
  let faint = net*lag lt 0.25*lag*lag
  if abs(lag) > 0.5*step & (missing | faint)
    let wrong = wrong + 1
    if abs(lag) > dead_ps
      let dead_ps = abs(lag)
    end
  end
  let k = k + 1
end
let reset_pulse_ps = 1e12*reset_sum/points
let dead_zone_ps = 1e12*dead_ps
let dead_points = wrong
print reset_pulse_ps dead_zone_ps dead_points
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();c=lambda p:open('/proc/%d/comm'%p).read().strip();p=os.getppid();p=p if c(p)=='ngspice' else int(s(p)[1]);t=s(p);print('cpu_s','=','%.2f'%((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
