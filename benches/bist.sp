monitor read-back through the register bus on the transistor ring and div16 at one band and control voltage
.param band=0
.param vtune=0.325
.param cw=0.15f
* reset, the write and read of CTRL, the 16-cycle settle, the 256-cycle gate, the hand-back and the polls end near 1.19 us
.param tstop=1.22u
* the ring deck's step, about 50 steps a ring cycle
.param pace={abs(vdd-0.7) < 1m && abs(cscale-1) < 1m ? 1.15 : (abs(vdd-0.665) < 1m && abs(cscale-1.2) < 1m ? 1.4 : 1)}
.param tmax={1.4p*pow(1.083,band)*pace}
* 1 GOhm on every node gives the floating nodes of div16 a path at dc, so the run starts from an operating point
.option method=trap rshunt=1e9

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

* clock input of mmd, as many fins as its first stages
Nmmd_p mmd_in ring vdd vdd pmos_lvt nfin=8 adej={8*2.21e-16} asej={8*2.21e-16} pdej={8*81n} psej={8*81n}
Nmmd_n mmd_in ring 0 0 nmos_lvt nfin=8 adej={8*2.21e-16} asej={8*2.21e-16} pdej={8*81n} psej={8*81n}
cw_mmd_in mmd_in 0 {cw}

xdiv16 vdd 0 ring mon_out div16
cw_mon mon_out 0 {cw}
* monitor counter clock pin and route
cmon mon_out 0 2f

* 250 MHz reference
vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)

* the logic and the tester's bus sequence, with the count clocked by div16
* one threshold, because an unknown state between two would clock the logic twice an edge
.model logic_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model tester d_cosim simulation="ivlng" delay=1e-12 sim_args=["bist.vvp"]
alogic_in [ref mon_out] [ref_clk mon_clk] logic_adc
alogic [ref_clk mon_clk] [done valid] tester

* start from a running ring with its header settled
* The ring deck's start, with x0 held off its threshold and the rest set by .nodeset, left the operating point
* unsolved once div16 hung on the ring.
.ic v(vtune)={vtune} v(xvco.hsw)={0.98*vdd} v(xvco.hmid)={0.88*vdd} v(xvco.bmid)={0.88*vdd}
+ v(xvco.vring)={0.78*vdd} v(xvco.x0)=0 v(xvco.x1)={0.78*vdd} v(xvco.x2)=0 v(xvco.rin)={0.5*vdd} v(xvco.r1)={0.5*vdd}

.csparam tstop={tstop}
.save v(ring) v(mon_out) v(vdd)
.tran 1p {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata bist.txt v(ring) v(mon_out)
echo "tstop_s = $&tstop"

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
