pump noise, the current that source and sink deliver to their steering node at one code and control voltage
.param cw=0.15f
.param code=7
.param vout=0.325
* the sweep reaches 400 times the reference, for the folding of the pulsed current
.param fstop=100g
* 1 TOhm on every node lets the operating point converge at ff, -40 C, as in the ring deck
.option method=trap rshunt=1e12

vdd vdd 0 {vdd}
vcp vcp 0 {vdd}
xbias vdd 0 vdd pb nb bias

* trim code, static, through its driver's resistance
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
vt0 t0_drive 0 {vdd*b0}
vt1 t1_drive 0 {vdd*b1}
vt2 t2_drive 0 {vdd*b2}
vt3 t3_drive 0 {vdd*b3}
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k

* idle between pulses, both currents steered into the dummy, cal low
vcal calsrc 0 0
vup upsrc 0 0
vupb upbsrc 0 {vdd}
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
rcal calsrc cal 200
rup upsrc up 200
rupb upbsrc upb 200
rdn dnsrc dn 200
rdnb dnbsrc dnb 200

* output held at the lock voltage, its current read through vsense
vsense out held 0
vhold held 0 {vout}
xcp vcp 0 up upb dn dnb t0 t1 t2 t3 pb nb out cal va vb cp
cva va 0 2f
cvb vb 0 2f

* With both switches steered to out, no DC point holds the balance amplifier (its pg falls to the rail and
* the source runs 10 times the sink), because the balance is the average over a reference cycle. The noise is
* read in the idle state instead, where the point is the real one, as the current that the source and sink
* deliver into their steering node held still: a zero-valued source at the dummy is the noise input, and
* inoise is then that node's short-circuit noise current. Holding the node opens the balance loop, so the
* low-frequency noise of the sink, which the source follows in lock, is counted in full.
iprobe 0 xcp.dummy dc 0 ac 1

.csparam fstop={fstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idle_na = 1e9*i(vsense)
let dummy_offset_mv = 1e3*(v(xcp.dummy) - v(out))
print idle_na dummy_offset_mv
noise v(xcp.dummy) iprobe dec 10 1k 100g
setplot noise1
wrdata pumpnoise.txt inoise_spectrum
let f_end = frequency[length(frequency)-1]
if f_end ge 0.999*fstop
  echo "reached = 1"
else
  echo "reached = 0"
end
* rusage reports elapsed time only, so cpu time is read from /proc for the ngspice process
shell python3 -c "import os;r=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();q=int(r(os.getppid())[1]);t=r(q);print('cpu_s','=','%.2f'%((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
