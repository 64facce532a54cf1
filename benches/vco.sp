* vco at one band and control voltage, loaded by clkbuf and the dividers
.param band=7 vt=0.325
.param cw=0.15f
.param tstop=10n tsettle=4n cycles=16

* supply
vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}

* band code, static logic levels through their drivers' resistance
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
vb0 b0_src 0 {vdd*bit0}
vb1 b1_src 0 {vdd*bit1}
vb2 b2_src 0 {vdd*bit2}
vb3 b3_src 0 {vdd*bit3}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
ven en_src 0 {vdd}
ren en_src en 1k

* control voltage through the filter's last section
vvt vt_src 0 {vt}
rvt vt_src vtune {1.65k*rscale}
cvt vtune 0 {0.5p*cscale}

* ring and loads
xdut vdd_vco 0 vtune en b0 b1 b2 b3 out vco
xbuf vdd_buf 0 out clk clkbuf
cclk clk 0 {20f*cscale}
* clock inputs of mmd and div16, as many fins as out drives in their first stages
Ndiv_p div_in out vdd_buf vdd_buf pmos_lvt nfin=12 adej={12*2.21e-16} asej={12*2.21e-16} pdej={12*81n} psej={12*81n}
Ndiv_n div_in out 0 0 nmos_lvt nfin=12 adej={12*2.21e-16} asej={12*2.21e-16} pdej={12*81n} psej={12*81n}
cw_div_in div_in 0 {cw}

* start the ring from an operating point with x0 held a quarter of the supply off its threshold
* Holding x0 at a rail, or holding the header nodes, broke the first time step at some corners,
* because the released node jumped. The ring starts within a few cycles and vtune is not kicked.
.ic v(vtune)={vt} v(xdut.x0)={0.25*vdd}
.nodeset v(xdut.x1)={0.5*vdd} v(xdut.x2)={0.45*vdd} v(xdut.vring)={0.85*vdd}
+ v(xdut.rin)={0.5*vdd} v(xdut.r1)={0.5*vdd} v(out)={0.5*vdd}

.csparam tstop={tstop} tsettle={tsettle} cycles={cycles}

* 1 TOhm on every node makes the operating point better conditioned at the corners
.option method=trap rshunt=1e12
.tran 1p {tstop} 0 1.5p

.control
set num_threads=1
run

* period, duty and supply over the last cycles
* a failed measure leaves its sentinel, which is caught below
let half = 0.5*v(vdd_vco)[0]
let t_first = -1
let t_last = -1
let t_fall = -1
let t_fall_last = -1
let i_ring = 1
meas tran t_first when v(out)=$&half rise=1 td=$&tsettle > /dev/null
meas tran t_last when v(out)=$&half rise=$&cycles+1 td=$&tsettle > /dev/null
meas tran t_fall when v(out)=$&half fall=1 td=$&t_first > /dev/null
meas tran t_fall_last when v(out)=$&half fall=1 td=$&t_last > /dev/null
meas tran i_ring avg i(vvco) from=$&t_first to=$&t_last > /dev/null
if t_first < 0 | t_last <= t_first | t_fall <= t_first | t_fall_last <= t_last | i_ring >= 0
  echo ring did not run for the measured cycles
else
  let period = (t_last - t_first)/cycles
  let freq_ghz = 1e-9/period
  let out_duty_pct = 50*((t_fall - t_first) + (t_fall_last - t_last))/period
  let ring_power_mw = -i_ring*v(vdd_vco)[0]*1e3
  print freq_ghz ring_power_mw out_duty_pct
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
