* behavioural stand-ins with the ports of the cells; the loop bench fills in the dollar fields
* they serve the swap sequence and the split settling run, never the transistor loop
* the stand-in divider is logic, in mmd_model.v beside the modulator

.subckt pfd_bhv vdd vss rst ref fb up upb dn dnb
aadc [ref fb rst] [dref dfb drst] pfd_adc
adata one pfd_high
aup one dref null dclr dup dupb pfd_ff
adn one dfb null dclr ddn ddnb pfd_ff
aand [dup ddn] dboth pfd_and
aor [dboth drst] dclr pfd_or
adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge in_low=$vlow in_high=$vhigh rise_delay=1e-12 fall_delay=1e-12
.model pfd_high d_pullup
.model pfd_ff d_dff clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12
.model pfd_and d_and rise_delay=$reset_delay fall_delay=1e-12
.model pfd_or d_or rise_delay=1e-12 fall_delay=1e-12
.model pfd_dac dac_bridge out_low=0 out_high=$vdd t_rise=15e-12 t_fall=15e-12
.ends pfd_bhv

* pump current from the trim code, steered by up (sink) and dn (source); cal and the gain taps are not modelled
.subckt cp_bhv vdd vss up upb dn dnb t0 t1 t2 t3 pb nb out cal va vb
bpump out vss i = {14.6e-6*pow(1.11, (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3))/$vdd)*(v(up) - v(dn))/$vdd}
.ends cp_bhv

* the filter's passives, as in the cell
.subckt lf_bhv in out vss
r1 in zero {4.7k*rscale}
c1 zero vss {67p*cscale}
c2 in vss {1.1p*cscale}
r3 in out {1.65k*rscale}
c3 out vss {0.98p*cscale}
.ends lf_bhv

* series switch as its on-resistance; cal, sel and pre are not modelled, and the gain taps only hold a level
.subckt calref_bhv vdd vss pb nb cal sel0 sel1 sel2 pre vc vf vtune va vb
rswitch vf vtune 300
rva va vss 1g
rvb vb vss 1g
.ends calref_bhv

.subckt bias_bhv vdd vss en pb nb
rpb pb vdd 1meg
rnb nb vss 1meg
.ends bias_bhv

* ring frequency against vtune in the preset band, from the ring bench at the corner
* the ring's net stays digital, so its edges reach the dividers exactly and force no analog edge; its loads
* must be the stand-ins below and the divider in the logic model
.subckt vco_bhv vdd vss vtune en b0 b1 b2 b3 out
aosc vtune out vco_table
.model vco_table d_osc cntl_array=[$control] freq_array=[$frequency] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.ends vco_bhv

.subckt div16_bhv vdd vss in out
adiv in dout div_count
adac [dout] [out] div_dac
.model div_count d_fdiv div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12
.model div_dac dac_bridge out_low=0 out_high=$vdd t_rise=15e-12 t_fall=15e-12
.ends div16_bhv

* the stand-in buffer holds its output low, because 5 GHz edges on an analog net would set the run's time step;
* the output frequency is then taken from the divisions
.subckt clkbuf_bhv vdd vss in out
rout out vss 1meg
.ends clkbuf_bhv
