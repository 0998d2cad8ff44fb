FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = seq
export PLATFORM = sky130hd

# the state register carries fsm_encoding "none", which slang passes on to synth
export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export SDC_FILE = $(FLOW_DIR)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the kit, with margin for the extracted parasitics;
# seq_flow.sh sets SLOW_LIB_FILES and FAST_LIB_FILES, and times the result with the same files
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5
