COSIM_SOURCES = rtl/stofrac_mash.sv rtl/stofrac_modulus.sv rtl/stofrac_mod_cosim.sv

.PHONY: cosim logic

cosim: build/cosim/stofrac_mod_cosim.vvp

# d_cosim loads this image through sim_args, so it is rebuilt from source on every change
build/cosim/stofrac_mod_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s stofrac_mod_cosim -o $@ $(COSIM_SOURCES)

logic:
	PYTHONPATH=$(CURDIR) python3 -m stofrac.logicbench
