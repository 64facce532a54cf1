* clkbuf driving 20 fF from a 5.4 GHz clock
.param fclk=5.4g
.param cw=0.15f
.param tstop=4n tsettle=2n cycles=8

* supply
vbuf vdd_buf 0 {vdd}
vsrc vdd_src 0 {vdd}

* clock through an inverter sized as the vco restorer output
.param period={1/fclk}
vclk clk_ideal 0 pulse(0 {vdd} 0 15p 15p {0.5/fclk-15p} {1/fclk})
Nsrc_p in clk_ideal vdd_src vdd_src pmos_lvt nfin=8 adej={8*2.21e-16} asej={8*2.21e-16} pdej={8*81n} psej={8*81n}
Nsrc_n in clk_ideal 0 0 nmos_lvt nfin=8 adej={8*2.21e-16} asej={8*2.21e-16} pdej={8*81n} psej={8*81n}
cdiv in 0 {2f*cscale}

xdut vdd_buf 0 in out clkbuf
cload out 0 {20f*cscale}

.csparam tstop={tstop} tsettle={tsettle} cycles={cycles}

.option method=trap
.tran 0.2p {tstop} 0 0.5p

.control
set num_threads=1
run

* edges, duty and supply over whole cycles
* a failed measure leaves its sentinel, which is caught below
let swing = v(vdd_buf)[0]
let v20 = 0.2*swing
let v50 = 0.5*swing
let v80 = 0.8*swing
let t_rise_20 = -1
let t_rise_80 = -1
let t_fall_80 = -1
let t_fall_20 = -1
let t_first = -1
let t_last = -1
let t_down = -1
let t_down_last = -1
let i_buf = 1
meas tran t_rise_20 when v(out)=$&v20 rise=1 td=$&tsettle > /dev/null
meas tran t_rise_80 when v(out)=$&v80 rise=1 td=$&t_rise_20 > /dev/null
meas tran t_fall_80 when v(out)=$&v80 fall=1 td=$&tsettle > /dev/null
meas tran t_fall_20 when v(out)=$&v20 fall=1 td=$&t_fall_80 > /dev/null
meas tran t_first when v(out)=$&v50 rise=1 td=$&tsettle > /dev/null
meas tran t_last when v(out)=$&v50 rise=$&cycles+1 td=$&tsettle > /dev/null
meas tran t_down when v(out)=$&v50 fall=1 td=$&t_first > /dev/null
meas tran t_down_last when v(out)=$&v50 fall=1 td=$&t_last > /dev/null
meas tran i_buf avg i(vbuf) from=$&t_first to=$&t_last > /dev/null
if t_rise_20 < 0 | t_rise_80 <= t_rise_20 | t_fall_80 < 0 | t_fall_20 <= t_fall_80 | t_first < 0 | t_last <= t_first | t_down <= t_first | t_down_last <= t_last | i_buf >= 0
  echo output did not switch for the measured cycles
else
  let period = (t_last - t_first)/cycles
  let rise_ps = (t_rise_80 - t_rise_20)*1e12
  let fall_ps = (t_fall_20 - t_fall_80)*1e12
  let duty_pct = 50*((t_down - t_first) + (t_down_last - t_last))/period
  let power_uw = -i_buf*v(vdd_buf)[0]*1e6
  print rise_ps fall_ps duty_pct power_uw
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
