ring frequency at one band and control voltage, with the loop's loads
.param band=0
.param vtune=0.325
.param cw=0.15f
.param tstop=5n tsettle=2n
* x0's starting level as a share of the supply
.param start=0.25
* about 50 steps a cycle at the fast corner
* Band 0 at V_M runs at 14.85, 9.44 and 6.15 GHz at ff, tt and ss, so tt and ss widen the step by 1.15 and
* 1.4, for 66 and 83 steps a cycle there, which moved no frequency of the table by more than 0.035 %. Any
* other supply and capacitor scale keeps the fast corner's step.
.param pace={abs(vdd-0.7) < 1m && abs(cscale-1) < 1m ? 1.15 : (abs(vdd-0.665) < 1m && abs(cscale-1.2) < 1m ? 1.4 : 1)}
.param tmax={1.4p*pow(1.083,band)*pace}
* 1 TOhm on every node makes the operating point better conditioned at the corners
.option method=trap rshunt=1e12

vdd vdd 0 {vdd}

* band code and enable, static levels through their drivers' resistance
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
vb0_drive b0_drive 0 {vdd*bit0}
vb1_drive b1_drive 0 {vdd*bit1}
vb2_drive b2_drive 0 {vdd*bit2}
vb3_drive b3_drive 0 {vdd*bit3}
ven_drive en_drive 0 {vdd}
rb0_drive b0_drive b0 1k
rb1_drive b1_drive b1 1k
rb2_drive b2_drive b2 1k
rb3_drive b3_drive b3 1k
ren_drive en_drive en 1k

* control voltage through the filter's last section
vtune_drive vtune_drive 0 {vtune}
r3 vtune_drive vtune {1.65k*rscale}
c3 vtune 0 {0.98p*cscale}

xvco vdd 0 vtune en b0 b1 b2 b3 ring vco
xclkbuf vdd 0 ring clk_out clkbuf
cclk clk_out 0 {20f*cscale}
cw_ring ring 0 {cw}

* clock inputs of mmd and div16, as many fins as ring drives in their first stages
Ndiv_p div_in ring vdd vdd pmos_lvt nfin=12 adej={12*2.21e-16} asej={12*2.21e-16} pdej={12*81n} psej={12*81n}
Ndiv_n div_in ring 0 0 nmos_lvt nfin=12 adej={12*2.21e-16} asej={12*2.21e-16} pdej={12*81n} psej={12*81n}
cw_div_in div_in 0 {cw}

* start the ring from an operating point with x0 held a quarter of the supply off its threshold
* Holding x0 at a rail, or holding the header nodes, broke the first time step at some corners,
* because the released node jumped. The ring starts within a few cycles and vtune is not kicked.
.ic v(vtune)={vtune} v(xvco.x0)={start*vdd}
.nodeset v(xvco.x1)={0.5*vdd} v(xvco.x2)={0.45*vdd} v(xvco.vring)={0.85*vdd}
+ v(xvco.rin)={0.5*vdd} v(xvco.r1)={0.5*vdd} v(ring)={0.5*vdd}

.csparam tstop={tstop} tsettle={tsettle} pace={pace}
.tran 1p {tstop} 0 {tmax}

.control
set num_threads=1
run
echo pace = $&pace

* whole cycles from tsettle to the end of the run
* a failed measure keeps its sentinel, which is caught below
let half = 0.5*v(vdd)[0]
let t_first = -1
let t_second = -1
let t_last = -1
meas tran t_first when v(ring)=$&half rise=1 td=$&tsettle > /dev/null
meas tran t_second when v(ring)=$&half rise=2 td=$&tsettle > /dev/null
let cycles = floor((tstop - t_first)/(t_second - t_first)) - 1
if t_first < 0 | t_second <= t_first | cycles < 2
  echo error: ring did not run after $&tsettle
else
  meas tran t_last when v(ring)=$&half rise=$&cycles+1 td=$&tsettle > /dev/null
  if t_last <= t_second
    echo error: ring stopped before $&tstop
  else
    let frequency_ghz = 1e-9*cycles/(t_last - t_first)
    print frequency_ghz
    * ring supply and the deck's supply current over the same whole cycles
    meas tran vring_v avg v(xvco.vring) from=$&t_first to=$&t_last
    meas tran supply_a avg i(vdd) from=$&t_first to=$&t_last
  end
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
