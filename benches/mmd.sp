* mmd retiming: p launched at swept delays after each divider edge, at one input frequency
.param cw=0.15f
* stofrac.benches.mmdbench sets the input frequency and the number of launches
.param fin=10g
.param tedge=15p
.param rsource=200
.param tearly=25p
.param tsetup=40p
* 52 launches sweep the 13 arrivals four times
.param launches=52
* input cycles run after the last scheduled out edge, besides 0.2 ns for its crossing
.param tail=16

* supply
vmmd vdd_mmd 0 {vdd}
vsrc vdd_src 0 {vdd}

* clock through an inverter sized as the vco restorer output
vclk clk_ideal 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Nsrc_p in clk_ideal vdd_src vdd_src pmos_lvt nfin=8 adej={8*2.21e-16} asej={8*2.21e-16} pdej={8*81n} psej={8*81n}
Nsrc_n in clk_ideal 0 0 nmos_lvt nfin=8 adej={8*2.21e-16} asej={8*2.21e-16} pdej={8*81n} psej={8*81n}
* div16 and clkbuf inputs on the same ring net
cring in 0 2f

* modulus sources; the control block writes their waveforms
vp0 ps0 0 pwl(0 0 1 0)
vp1 ps1 0 pwl(0 0 1 0)
vp2 ps2 0 pwl(0 0 1 0)
vp3 ps3 0 pwl(0 0 1 0)
rp0 ps0 p0 {rsource}
rp1 ps1 p1 {rsource}
rp2 ps2 p2 {rsource}
rp3 ps3 p3 {rsource}

xdut vdd_mmd 0 in p0 p1 p2 p3 out mmd

* pfd input 1 fF, logic clock pin and route 2 fF
cpfd out 0 1f
clogic out 0 2f

.csparam fin={fin} tedge={tedge} tearly={tearly} tsetup={tsetup} launches={launches} tail={tail}

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* first run, p held at 0, to find the edge that opens the schedule
let period = 1/fin
* 20 steps an input cycle count every edge; 30 gave the same counts and arrivals
let tmax = period/20
* the second out edge, the first after start-up, came 17 to 18 input cycles in at ff
let tfirst = 40*period
tran 1p $&tfirst 0 $&tmax uic
let swing = v(vdd_mmd)[0]
let half = 0.5*swing
let edge_one = -1
meas tran edge_one when v(out)=$&half rise=2 > mmd_meas.txt

* a divider that gives no second edge counts nothing at this input
if edge_one < 0
  echo "stalled = 1"
else
  echo "stalled = 0"

  * The launch that follows edge k sets division k+1, so each arrival is
  * swept across the division in which it is launched.
  compose moduli values 0 11 5 3 9 1 7 10 2 6 8 4
  let arrivals = 13
  let points = 2 + 4*launches
  let w0 = vector(points)
  let w1 = vector(points)
  let w2 = vector(points)
  let w3 = vector(points)
  let w0[1] = 0
  let w1[1] = 0
  let w2[1] = 0
  let w3[1] = 0
  let edge = edge_one
  let ratio = 16
  let old = 0
  let k = 0
  while k < launches
    let step = k - arrivals*floor(k/arrivals)
    let span = ratio*period - tsetup - tearly
    let launch = edge + tearly + span*step/(arrivals - 1)
    let new = moduli[k - 12*floor(k/12)]
    let i = 2 + 4*k
    let w0[i] = launch - tedge/2
    let w1[i] = launch - tedge/2
    let w2[i] = launch - tedge/2
    let w3[i] = launch - tedge/2
    let w0[i+1] = swing*(old - 2*floor(old/2))
    let w1[i+1] = swing*(floor(old/2) - 2*floor(old/4))
    let w2[i+1] = swing*(floor(old/4) - 2*floor(old/8))
    let w3[i+1] = swing*floor(old/8)
    let w0[i+2] = launch + tedge/2
    let w1[i+2] = launch + tedge/2
    let w2[i+2] = launch + tedge/2
    let w3[i+2] = launch + tedge/2
    let w0[i+3] = swing*(new - 2*floor(new/2))
    let w1[i+3] = swing*(floor(new/2) - 2*floor(new/4))
    let w2[i+3] = swing*(floor(new/4) - 2*floor(new/8))
    let w3[i+3] = swing*floor(new/8)
    let edge = edge + ratio*period
    let ratio = 16 + new
    let old = new
    let k = k + 1
  end
  let edge = edge + ratio*period
  let tstop = edge + tail*period + 0.2n
  set stop_time = $&tstop
  alter @vp0[pwl] = w0
  alter @vp1[pwl] = w1
  alter @vp2[pwl] = w2
  alter @vp3[pwl] = w3

  * second run from the same start, so its edges repeat the first run's
  tran 1p $stop_time 0 $&tmax uic
  let t_end = time[length(time)-1]
  if t_end ge 0.999*$stop_time
    wrdata mmd.dat v(in) v(out) v(p0) v(p1) v(p2) v(p3)
  else
    echo "mmd bench stopped early at" $&t_end
  end
end
.endc

.end
