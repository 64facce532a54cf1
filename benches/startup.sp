startup testbench, bias from zero current to its settled unit current
.param cw=0.15f
.param iunit_design=10.0u
.param enable=20n
.param stop=300n

* supply ramps from 0 v with every node at 0 v, en follows later through 200 ohm
vdd vdd 0 pwl(0 0 1n {vdd})
ven ensrc 0 pwl(0 0 {enable} 0 {enable+15p} {vdd})
ren ensrc en 200
xbias vdd 0 en pb nb bias

* i_unit copies into fixed drains, a two-fin stack on nb and a four-fin stack on pb
Nnc1 ncd nb ncm 0 nmos_lvt nfin=1
Nnc2 ncm nb 0 0 nmos_lvt nfin=1
Nnc3 ncd nb ncn 0 nmos_lvt nfin=1
Nnc4 ncn nb 0 0 nmos_lvt nfin=1
Npc1 pcd pb pcm vdd pmos_lvt nfin=4
Npc2 pcm pb vdd vdd pmos_lvt nfin=4
vnc ncd 0 0.35
vpc pcd 0 0.35

* gate load of the pump and calref, as a fixed stand-in
cnb nb 0 20f
cpb pb vdd 20f

.csparam enable={enable}
.csparam stop={stop}
.csparam design={iunit_design}
.csparam rscale={rscale}
.option method=trap
.tran 50p {stop} 0 50p uic

.control
run
let tend = time[length(time)-1]
if tend < stop - 1p
  echo error: run stopped at $&tend
  quit 1
end

* settled value over the last 20 ns
let icopy = -i(vnc)
let ipb = i(vpc)
let settle = stop - 20n
meas tran iunit avg icopy from=$&settle to=$&stop
meas tran ipb_avg avg ipb from=$&settle to=$&stop
* the copy current alternates a little from step to step under trap, so any oscillation is read on nb
meas tran nbhigh max v(nb) from=$&settle to=$&stop
meas tran nblow min v(nb) from=$&settle to=$&stop
let threshold = 0.9 * iunit
let tstart = 0
meas tran tstart when icopy=$&threshold cross=last
if tstart <= enable | iunit <= 0
  echo error: start-up measure failed
  quit 1
end

let startup_ns = 1e9 * (tstart - enable)
let iunit_ua = 1e6 * iunit
let ipb_ua = 1e6 * ipb_avg
let iunit_r_error_pct = 100 * (iunit * rscale / design - 1)
let ripple_mv = 1e3 * (nbhigh - nblow)
let kick_mv = 1e3 * v(xbias.sense)[length(time)-1]
print startup_ns iunit_ua iunit_r_error_pct ipb_ua ripple_mv kick_mv
* this ngspice build keeps no cpu-time vector, so the process time is read from /proc
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
