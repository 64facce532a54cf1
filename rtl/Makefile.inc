COSIM_SOURCES = rtl/stofrac_mash.sv rtl/stofrac_modulus.sv rtl/stofrac_mod_cosim.sv

CTRL_SOURCES = rtl/stofrac_sync.sv rtl/stofrac_reset_sync.sv rtl/stofrac_regs.sv \
               rtl/stofrac_shadow.sv rtl/stofrac_monitor.sv rtl/stofrac_lock.sv \
               rtl/stofrac_trim.sv rtl/stofrac_sequencer.sv rtl/stofrac_mash.sv \
               rtl/stofrac_modulus.sv rtl/stofrac_ctrl.sv

.PHONY: cosim logic logic-reset logic-selfcheck synth-check

cosim: build/cosim/stofrac_mod_cosim.vvp build/cosim/tb_bist.vvp

# d_cosim loads this image through sim_args, so it is rebuilt from source on every change
build/cosim/stofrac_mod_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s stofrac_mod_cosim -o $@ $(COSIM_SOURCES)

# the tester's register sequence around stofrac_ctrl, for the monitor read-back deck
build/cosim/tb_bist.vvp: $(CTRL_SOURCES) rtl/tb_bist.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s tb_bist -o $@ $(CTRL_SOURCES) rtl/tb_bist.sv

logic:
	PYTHONPATH=$(CURDIR) python3 -m stofrac.benches.logicbench

logic-reset:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_reset -o build/rtl/tb_reset.vvp $(CTRL_SOURCES) rtl/tb_reset.sv
	vvp -n build/rtl/tb_reset.vvp | tee build/rtl/tb_reset.log
	grep -qx 'unknown_outputs = 0' build/rtl/tb_reset.log

logic-selfcheck:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_ctrl -o build/rtl/tb_ctrl.vvp $(CTRL_SOURCES) rtl/tb_ctrl.sv
	vvp -n build/rtl/tb_ctrl.vvp | tee build/rtl/tb_ctrl.log
	grep -qx 'failures = 0' build/rtl/tb_ctrl.log

synth-check:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth_check.log rtl/synth_check.ys
