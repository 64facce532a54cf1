divider latency, ring edge to div_out edge through mmd at a fixed modulus

.param cw=0.15f
.param fin=5.375g
.param p=5
.param tedge=15p
.param settle=4n
.param divisions=2
* the last measured divider edge comes within divisions periods of the output after settle
.param stop={settle+divisions*(16+p)/fin+0.1n}

* supply
vmmd vdd_mmd 0 {vdd}
vsrc vdd_src 0 {vdd}

* ring edges through an inverter sized as the vco restorer output
vclk clk_ideal 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Nsrc_p in clk_ideal vdd_src vdd_src pmos_lvt nfin=8
Nsrc_n in clk_ideal 0 0 nmos_lvt nfin=8
* div16 and clkbuf inputs on the same ring net
cring in 0 2f

* modulus, static levels through the logic's 1 kOhm
vp0 ps0 0 {vdd*(p-2*floor(p/2))}
vp1 ps1 0 {vdd*(floor(p/2)-2*floor(p/4))}
vp2 ps2 0 {vdd*(floor(p/4)-2*floor(p/8))}
vp3 ps3 0 {vdd*floor(p/8)}
rp0 ps0 p0 1k
rp1 ps1 p1 1k
rp2 ps2 p2 1k
rp3 ps3 p3 1k

xdut vdd_mmd 0 in p0 p1 p2 p3 out mmd

* pfd input 1 fF, logic clock pin and route 2 fF
cpfd out 0 1f
clogic out 0 2f

.csparam fin={fin} settle={settle} divisions={divisions} stop={stop}

.option method=trap
.tran 1p {stop} 0 2p uic

.control
run
if time[length(time)-1] < stop - 1e-12
  let tend = time[length(time)-1]
  echo run stopped early at $&tend
  quit 1
end
let half = 0.5*v(vdd_mmd)[0]
let period = 1/fin

* each divider edge against the last ring edge before it, which must lie within one ring period
let total = 0
let k = 1
while k <= divisions
  let out_rise = -1
  let in_rise = -1
  meas tran out_rise when v(out)=$&half rise=$&k from=$&settle > /dev/null
  if out_rise < settle
    echo divider gave no edge $&k after $&settle
    quit 1
  end
  let back = out_rise - period
  meas tran in_rise when v(in)=$&half rise=1 from=$&back to=$&out_rise > /dev/null
  if in_rise < back
    echo no ring edge within a period before divider edge $&k
    quit 1
  end
  let total = total + out_rise - in_rise
  let k = k + 1
end
let latency_ps = 1e12*total/divisions
print latency_ps
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();c=lambda p:open('/proc/%d/comm'%p).read().strip();p=os.getppid();p=p if c(p)=='ngspice' else int(s(p)[1]);t=s(p);print('cpu_s','=','%.2f'%((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
