export PLATFORM    = asap7
export DESIGN_NAME = stofrac_ctrl

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# every synthesisable source, as the logic bench compiles them
export VERILOG_FILES = $(filter-out $(RTL_DIR)/tb_% $(RTL_DIR)/stofrac_mod_cosim.sv, \
                         $(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

export SYNTH_HDL_FRONTEND = slang

# The platform's full-adder map gives ripple chains, and the modulator's three
# chained 20-bit accumulators then miss div_clk at the slow library by 0.54 ns
# straight after synthesis. Left to abc, the adders meet it. abc's area script
# still leaves 0.1 ns there and gives 12 % fewer cells, which the detailed router
# takes most of the flow's time on.
export ADDER_MAP_FILE =
export ABC_AREA       = 1
# the flow's own period reader stops at the variable in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 1550

# synthesis maps at the slow library, placement and routing repair at slow and fast
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair, in ps
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

export OR_SEED = 1

# the bench takes its figures from its own timing and power scripts
export SKIP_REPORT_METRICS = 1
