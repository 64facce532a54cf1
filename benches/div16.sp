* div16 at 9 GHz input, ratio and supply power
.param cw=0.15f
.param fin=9g
.param tedge=15p
.param settle=2
.param periods=4

* supply
vdiv vdd_div 0 {vdd}
vsrc vdd_src 0 {vdd}

* clock through an inverter sized as the vco restorer output
vclk clk_ideal 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Nsrc_p in clk_ideal vdd_src vdd_src pmos_lvt nfin=8
Nsrc_n in clk_ideal 0 0 nmos_lvt nfin=8
* mmd and clkbuf inputs on the same ring net
cring in 0 2f

xdut vdd_div 0 in out div16
* monitor counter clock pin and route
cmon out 0 2f

.csparam fin={fin} settle={settle} periods={periods}
.param tstop={(settle + periods + 1.5)*16/fin}
.csparam tstop={tstop}

.option method=trap
.tran 1p {tstop} 0 2p uic

.control
set num_threads=1
run

let half = 0.5*v(vdd_div)[0]
meas tran t_first when v(out)=$&half rise=$&settle > div16_meas.txt
meas tran t_last when v(out)=$&half rise=$&settle+periods > div16_meas.txt
meas tran i_div avg i(vdiv) from=$&t_first to=$&t_last > div16_meas.txt

* input rising edges counted sample by sample between the two out edges
let samples = length(time)
let high = v(in) gt half
let rising = (high[1,samples-1] - high[0,samples-2]) gt 0.5
let later = time[1,samples-1]
let inside = (later gt t_first) * (later le t_last)
let ratio = mean(rising*inside)*(samples - 1)/periods
let power_uw = -i_div*v(vdd_div)[0]*1e6
print ratio power_uw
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
