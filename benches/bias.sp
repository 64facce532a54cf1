bias testbench, start-up from en and the settled unit current
.param cw=0.15f
.option method=trap

vdd vdd 0 {vdd}
ven ensrc 0 pulse(0 {vdd} 20n 15p 15p 1u 2u)
ren ensrc en 200
xbias vdd 0 en pb nb bias

* load: one copy of each mirror into fixed drains, and the remaining gate load of cp and calref
Nnc1 ncd nb ncm 0 nmos_lvt nfin=8
Nnc2 ncm nb 0 0 nmos_lvt nfin=8
Npc1 pcd pb pcm vdd pmos_lvt nfin=8
Npc2 pcm pb vdd vdd pmos_lvt nfin=8
vnc ncd 0 0.35
vpc pcd 0 0.35
cnb nb 0 20f
cpb pb vdd 20f

.control
tran 100p 400n 0 20p
let tend = time[length(time)-1]
if tend < 399.9n
  echo error: run stopped at $&tend
else
  linearize i(vnc) i(vdd) v(vdd) v(xbias.ns)
  let icopy = -i(vnc)
  let n = length(time)
  let final = mean(icopy[n-100,n-1])
  let k = n - 1
  while k > 0
    if icopy[k] < 0.95 * final
      break
    end
    let k = k - 1
  end
  let startup_ns = 1e9 * time[k] - 20
  let iunit_ua = 1e6 * final
  let iunit_r_mv = 1e3 * mean(v(xbias.ns)[n-100,n-1])
  let power_uw = -1e6 * mean(v(vdd)[n-100,n-1] * i(vdd)[n-100,n-1])
  print startup_ns iunit_ua iunit_r_mv power_uw
end
* this ngspice build keeps no cpu-time vector, so the process time is read from /proc
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q cut -d " " -f 1 /proc/Q/schedstat | numfmt --to-unit=1000000000 --format=%.2f | xargs echo cpu_s "="
.endc
.end
