# ORFS design configuration of the FOUT divider (run by benches/flow.tcl)

SIAQUAD_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fout_divider
export DESIGN_NICKNAME = fout_divider
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SIAQUAD_ROOT)/rtl/fout_divider.sv
export SDC_FILE = $(SIAQUAD_ROOT)/flow/fout_divider/constraint.sdc

# six flip-flops and a few gates
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.40

# repair at both corners (of the slow libraries, the cold one gave less setup slack)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
