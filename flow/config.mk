export DESIGN_NAME     = aaric_logic
export DESIGN_NICKNAME = aaric_logic
export PLATFORM        = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/aaric_logic.f))
export SDC_FILE           = $(PROJECT_ROOT)/flow/aaric_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
# The flow can't read a period from the SDC, whose periods are variables, so
# abc is aimed at the fastest clock, fout/4 at the acquisition peak.
export ABC_CLOCK_PERIOD_IN_PS = 4000
# The kit's full-adder cells make ripple chains, too slow for the modulator's
# sum at the slow corner, so abc maps the adders.
export ADDER_MAP_FILE :=
