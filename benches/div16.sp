* div16 at 17 GHz input, above 1.2 times the fastest ring the loop reaches at any corner; ratio of every period and supply power
.param cw=0.15f
.param fin=17g
.param tedge=15p
.param settle=4
.param periods=8

* supply
vdiv vdd_div 0 {vdd}
vsrc vdd_src 0 {vdd}

* clock through an inverter sized as the vco restorer output
vclk clk_ideal 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Nsrc_p in clk_ideal vdd_src vdd_src pmos_lvt nfin=8 adej={8*2.21e-16} asej={8*2.21e-16} pdej={8*81n} psej={8*81n}
Nsrc_n in clk_ideal 0 0 nmos_lvt nfin=8 adej={8*2.21e-16} asej={8*2.21e-16} pdej={8*81n} psej={8*81n}
* mmd and clkbuf inputs on the same ring net
cring in 0 2f

xdut vdd_div 0 in out div16
* monitor counter clock pin and route
cmon out 0 2f

.csparam fin={fin} settle={settle} periods={periods}
.param tstop={(settle + periods + 1.5)*16/fin}
.csparam tstop={tstop}

.option method=trap
.tran 1p {tstop} 0 {1/(50*fin)} uic

.control
set num_threads=1
run

let half = 0.5*v(vdd_div)[0]
* a failed measure keeps its sentinel, which is caught below
let t_first = -1
let t_last = -1
let i_div = 1
meas tran t_first when v(out)=$&half rise=$&settle > /dev/null
meas tran t_last when v(out)=$&half rise=$&settle+periods > /dev/null
meas tran i_div avg i(vdiv) from=$&t_first to=$&t_last > /dev/null

* every output period in whole input periods, since the input runs at exactly fin
let ratio_min = 1000
let ratio_max = 0
let t_edge = t_first
let k = 1
while k le periods
  let t_next = -1
  meas tran t_next when v(out)=$&half rise=$&settle+k > /dev/null
  if t_next > t_edge
    let ratio_k = floor((t_next - t_edge)*fin + 0.5)
    if ratio_k < ratio_min
      let ratio_min = ratio_k
    end
    if ratio_k > ratio_max
      let ratio_max = ratio_k
    end
  else
    let ratio_min = 0
  end
  let t_edge = t_next
  let k = k + 1
end
if t_first <= 0 | t_last <= t_first | i_div >= 0 | ratio_min < 1
  echo error: output did not toggle for the measured periods
else
  let ratio = (t_last - t_first)*fin/periods
  let power_uw = -i_div*v(vdd_div)[0]*1e6
  print ratio ratio_min ratio_max power_uw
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
