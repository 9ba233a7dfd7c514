# ORFS configuration of the loop logic on ASAP7

export FLOW_SOURCE_DIR := $(patsubst %/,%,$(dir $(realpath $(DESIGN_CONFIG))))
export RTL_DIR := $(realpath $(FLOW_SOURCE_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = dpll_logic_block
export DESIGN_NICKNAME = dpll_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_SOURCE_DIR)/dpll_logic_block.sv $(addprefix $(RTL_DIR)/, prescaler_counter.sv \
	dpll_logic.sv sequencer.sv regs.sv lock_detect.sv count_sync.sv freq_count.sv band_search.sv \
	freq_lock.sv gain_trim.sv divider_seq.sv loop_core.sv loop_filter.sv sigma_delta.sv tdc_decode.sv)
export SDC_FILE = $(FLOW_SOURCE_DIR)/constraint.sdc

# Synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# Repair effort, bounded to keep the run short. The floorplan's repair and the incremental repair
# after global routing are skipped, so the only repair is after clock tree synthesis.
export REMOVE_ABC_BUFFERS = 1
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Timing-driven placement stopped with RSZ-2008 while buffering a band output's 117 fF, so
# placement is not timing driven.
export GPL_TIMING_DRIVEN = 0
