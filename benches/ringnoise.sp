ring device noise at bias points of one cycle, with the ring nodes held
.param band=0
.param vtune=0.325
.param cw=0.15f
* analysis frequencies: decades up to the ring frequency
.param fhigh=5.4g
* node voltages at twelve even phases of one cycle, from the impulse run; the first points of them are analysed
.param points=12
.param x0_0=0.35 x0_1=0.35 x0_2=0.35 x0_3=0.35 x0_4=0.35 x0_5=0.35
.param x0_6=0.35 x0_7=0.35 x0_8=0.35 x0_9=0.35 x0_10=0.35 x0_11=0.35
.param x1_0=0.35 x1_1=0.35 x1_2=0.35 x1_3=0.35 x1_4=0.35 x1_5=0.35
.param x1_6=0.35 x1_7=0.35 x1_8=0.35 x1_9=0.35 x1_10=0.35 x1_11=0.35
.param x2_0=0.35 x2_1=0.35 x2_2=0.35 x2_3=0.35 x2_4=0.35 x2_5=0.35
.param x2_6=0.35 x2_7=0.35 x2_8=0.35 x2_9=0.35 x2_10=0.35 x2_11=0.35
.param vring_0=0.35 vring_1=0.35 vring_2=0.35 vring_3=0.35 vring_4=0.35 vring_5=0.35
.param vring_6=0.35 vring_7=0.35 vring_8=0.35 vring_9=0.35 vring_10=0.35 vring_11=0.35
* Source stepping finds these operating points ten times faster than gmin stepping, which ngspice
* otherwise falls back to on every point.
.option rshunt=1e12 gminsteps=0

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

* control voltage through the filter's last section; the noise analysis refers its input here
* r3 is kept silent because the loop's noise budget carries the filter resistors' noise.
vtune_drive vtune_drive 0 dc {vtune} ac 1
r3 vtune_drive vtune {1.65k*rscale} noisy=0
c3 vtune 0 {0.98p*cscale}

xvco vdd 0 vtune en b0 b1 b2 b3 ring vco
xclkbuf vdd_load 0 ring clk_out clkbuf
cclk clk_out 0 {20f*cscale}
cw_ring ring 0 {cw}

* clock inputs of mmd and div16, as many fins as ring drives in their first stages
Ndiv_p div_in ring vdd_load vdd_load pmos_lvt nfin=12 adej={12*2.21e-16} asej={12*2.21e-16} pdej={12*81n} psej={12*81n}
Ndiv_n div_in ring 0 0 nmos_lvt nfin=12 adej={12*2.21e-16} asej={12*2.21e-16} pdej={12*81n} psej={12*81n}
cw_div_in div_in 0 {cw}

* ring nodes held at one bias point, vring too so that the header's noise is read as the current into it;
* each hold's current is read as a voltage
vhold_x0 xvco.x0 0 {x0_0}
vhold_x1 xvco.x1 0 {x1_0}
vhold_x2 xvco.x2 0 {x2_0}
vhold_vring xvco.vring 0 {vring_0}
hsense_x0 sense_x0 0 vhold_x0 1
hsense_x1 sense_x1 0 vhold_x1 1
hsense_x2 sense_x2 0 vhold_x2 1
hsense_vring sense_vring 0 vhold_vring 1

.csparam x0_0={x0_0} x0_1={x0_1} x0_2={x0_2} x0_3={x0_3} x0_4={x0_4} x0_5={x0_5}
.csparam x0_6={x0_6} x0_7={x0_7} x0_8={x0_8} x0_9={x0_9} x0_10={x0_10} x0_11={x0_11}
.csparam x1_0={x1_0} x1_1={x1_1} x1_2={x1_2} x1_3={x1_3} x1_4={x1_4} x1_5={x1_5}
.csparam x1_6={x1_6} x1_7={x1_7} x1_8={x1_8} x1_9={x1_9} x1_10={x1_10} x1_11={x1_11}
.csparam x2_0={x2_0} x2_1={x2_1} x2_2={x2_2} x2_3={x2_3} x2_4={x2_4} x2_5={x2_5}
.csparam x2_6={x2_6} x2_7={x2_7} x2_8={x2_8} x2_9={x2_9} x2_10={x2_10} x2_11={x2_11}
.csparam vring_0={vring_0} vring_1={vring_1} vring_2={vring_2} vring_3={vring_3} vring_4={vring_4} vring_5={vring_5}
.csparam vring_6={vring_6} vring_7={vring_7} vring_8={vring_8} vring_9={vring_9} vring_10={vring_10} vring_11={vring_11}
.csparam fstart={fhigh/1e6} fhigh={fhigh} points={points} frequencies=7

.control
set num_threads=1
compose hold_x0 values $&x0_0 $&x0_1 $&x0_2 $&x0_3 $&x0_4 $&x0_5 $&x0_6 $&x0_7 $&x0_8 $&x0_9 $&x0_10 $&x0_11
compose hold_x1 values $&x1_0 $&x1_1 $&x1_2 $&x1_3 $&x1_4 $&x1_5 $&x1_6 $&x1_7 $&x1_8 $&x1_9 $&x1_10 $&x1_11
compose hold_x2 values $&x2_0 $&x2_1 $&x2_2 $&x2_3 $&x2_4 $&x2_5 $&x2_6 $&x2_7 $&x2_8 $&x2_9 $&x2_10 $&x2_11
compose hold_vring values $&vring_0 $&vring_1 $&vring_2 $&vring_3 $&vring_4 $&vring_5 $&vring_6 $&vring_7 $&vring_8 $&vring_9 $&vring_10 $&vring_11
let k = 0
while k < points
  let value = hold_x0[k]
  alter vhold_x0 dc = $&value
  let value = hold_x1[k]
  alter vhold_x1 dc = $&value
  let value = hold_x2[k]
  alter vhold_x2 dc = $&value
  let value = hold_vring[k]
  alter vhold_vring dc = $&value

  * amplitude densities in A/rtHz at decades from fhigh/1e6 to fhigh: node total and the stage's own
  * inverter, whose every terminal is held
  foreach stage 0 1 2
    noise v(sense_x$stage) vtune_drive dec 1 $&fstart $&fhigh 1
    setplot previous
    let j = 0
    while j < frequencies
      let total = onoise_spectrum[j]
      let n_total = onoise_n.xvco.nring{$stage}_n[j]
      let p_total = onoise_n.xvco.nring{$stage}_p[j]
      echo x{$stage}_{$&k}_{$&j}_total = $&total
      echo x{$stage}_{$&k}_{$&j}_n = $&n_total
      echo x{$stage}_{$&k}_{$&j}_p = $&p_total
      let j = j + 1
    end
    destroy all
  end
  * vring's total, and the bypass's own share of it, which the jitter table prints as a term of its own
  noise v(sense_vring) vtune_drive dec 1 $&fstart $&fhigh 1
  setplot previous
  let j = 0
  while j < frequencies
    let total = onoise_spectrum[j]
    let bypass_1 = onoise_n.xvco.nbypass_1[j]
    let bypass_2 = onoise_n.xvco.nbypass_2[j]
    let bypass = sqrt(bypass_1*bypass_1 + bypass_2*bypass_2)
    echo vring_{$&k}_{$&j}_total = $&total
    echo vring_{$&k}_{$&j}_bypass = $&bypass
    let j = j + 1
  end
  destroy all
  let k = k + 1
end

echo points = $&k
echo frequencies = $&frequencies
if k = points
  echo "reached = 1"
else
  echo "reached = 0"
end
* rusage reports elapsed time only, so cpu time is read from /proc for the ngspice process
shell python3 -c "import os;r=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();q=int(r(os.getppid())[1]);t=r(q);print('cpu_s','=','%.2f'%((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
