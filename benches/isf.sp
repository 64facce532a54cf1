ring impulse sensitivity from charge kicks into its nodes, with the loop's loads
.param band=0
.param vtune=0.325
.param cw=0.15f
* expected ring period, which only places the kicks; the script measures the real one
.param period=185p
* kicks per node, ring cycles between kicks, kick charge and pulse width
* 5 fC is about 1 % of a ring node's swing charge or less (0.5 pC at ss to 1 pC at ff in band 2 to 14).
.param kicks=5 spacing=3.6 charge=5f width=4p
.param tkick=1.2n
* the end falls just before the first kick of a sixth round
.param tstop={tkick+((4*kicks-1)*spacing+2.55)*period}
* about 200 steps a cycle
.param tmax={period/200}
* 1 TOhm on every node makes the operating point better conditioned at the corners
.option method=trap rshunt=1e12

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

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

* the ring alone on vdd, so its supply current is the cell's own
xvco vdd 0 vtune en b0 b1 b2 b3 ring vco
xclkbuf vdd_load 0 ring clk_out clkbuf
cclk clk_out 0 {20f*cscale}
cw_ring ring 0 {cw}

* clock inputs of mmd and div16, as many fins as ring drives in their first stages
Ndiv_p div_in ring vdd_load vdd_load pmos_lvt nfin=12 adej={12*2.21e-16} asej={12*2.21e-16} pdej={12*81n} psej={12*81n}
Ndiv_n div_in ring 0 0 nmos_lvt nfin=12 adej={12*2.21e-16} asej={12*2.21e-16} pdej={12*81n} psej={12*81n}
cw_div_in div_in 0 {cw}

* kicks
* The kicks go round x0, x1, x2 and vring, spacing cycles apart, so each node is kicked every
* 4*spacing cycles. A spacing of 3.6 moves each node's kicks on by 0.4 of a cycle, so its five
* kicks fall at fifths of its own cycle, and since x2 and x1 rise a third and two thirds of a
* cycle after x0, the ring nodes' fifteen kicks fall at fifteenths of one shape. vring is kicked
* too, because the header's noise reaches the ring only through it.
.param ipeak={2*charge/width}
.param krepeat={4*spacing*period}
vshape0 shape0 0 pwl(0 0 {width/2} 1 {width} 0 {krepeat} 0) r=0 td={tkick}
vshape1 shape1 0 pwl(0 0 {width/2} 1 {width} 0 {krepeat} 0) r=0 td={tkick+spacing*period}
vshape2 shape2 0 pwl(0 0 {width/2} 1 {width} 0 {krepeat} 0) r=0 td={tkick+2*spacing*period}
vshape3 shape3 0 pwl(0 0 {width/2} 1 {width} 0 {krepeat} 0) r=0 td={tkick+3*spacing*period}
* ngspice takes no repeat on a current pwl, so a transconductance carries each kick into its node
gkick0 0 kick0 shape0 0 {ipeak}
gkick1 0 kick1 shape1 0 {ipeak}
gkick2 0 kick2 shape2 0 {ipeak}
gkick3 0 kick3 shape3 0 {ipeak}
* each kick through its own sense source, so the script reads its time and charge
vkick0 kick0 xvco.x0 0
vkick1 kick1 xvco.x1 0
vkick2 kick2 xvco.x2 0
vkick3 kick3 xvco.vring 0

* start the ring from an operating point with x0 held a quarter of the supply off its threshold
.param start=0.25
.ic v(vtune)={vtune} v(xvco.x0)={start*vdd}
.nodeset v(xvco.x1)={0.5*vdd} v(xvco.x2)={0.45*vdd} v(xvco.vring)={0.85*vdd}
+ v(xvco.rin)={0.5*vdd} v(xvco.r1)={0.5*vdd} v(ring)={0.5*vdd}

.csparam tstop={tstop} tkick={tkick} period={period} charge={charge}
.tran 0.5p {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run

* the ring must run through the kicks
let half = 0.5*v(xvco.vring)[length(time)-1]
let t_first = -1
let t_last = -1
let t_late = tstop - 2*period
let supply_a = 1
meas tran t_first when v(xvco.x0)=$&half rise=1 td=$&tkick > /dev/null
meas tran t_last when v(xvco.x0)=$&half rise=1 td=$&t_late > /dev/null
if t_first < 0 | t_last <= t_first
  echo ring stopped during the kicks
else
  * the cell's own supply over whole cycles through the kicks, whose net charge is negligible
  meas tran supply_a avg i(vdd) from=$&t_first to=$&t_last > /dev/null
  if supply_a >= 0
    echo supply measure failed
  else
    let supply_current_a = -supply_a
    let power_w = supply_current_a*v(vdd)[0]
    print charge
    print supply_current_a
    print power_w
    wrdata isf.txt v(xvco.x0) v(xvco.x1) v(xvco.x2) v(xvco.vring) i(vkick0) i(vkick1) i(vkick2) i(vkick3)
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
