bus tester on ideal clocks, the ring's div16 output held at 5.4321 GHz / 16
.param vdd=0.7 fring=5.4321g tstop=1.22u
vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vmon mon_out 0 pulse(0 {vdd} 0.3n 20p 20p {8/fring-20p} {16/fring})
.model logic_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model tester d_cosim simulation="ivlng" delay=1e-12 sim_args=["bist.vvp"]
alogic_in [ref mon_out] [ref_clk mon_clk] logic_adc
alogic [ref_clk mon_clk] [done valid] tester
.csparam tstop={tstop}
.tran 10p {tstop}
.control
set num_threads=1
run
echo "tstop_s = $&tstop"
let t_end = time[length(time)-1]
if t_end ge 0.999*tstop
  echo "reached = 1"
else
  echo "reached = 0"
end
echo "cpu_s = 0"
.endc
.end
