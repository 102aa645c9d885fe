flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_root := $(abspath $(flow_dir)/..)

export DESIGN_NAME = sievra_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd
export WORK_HOME = $(project_root)/build/flow

export VERILOG_FILES = $(project_root)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/sequencer.sdc
# the flow takes ABC's target from the number after -period, and this SDC gives a variable there
export ABC_CLOCK_PERIOD_IN_PS = 50000

# timing corners
kit_lib = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# keep the RTL's own clock cells
export PRE_FLOORPLAN_TCL = $(flow_dir)/keep_cells.tcl

# extraction for the timing of each corner
rcx_rules = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SEQUENCER_SLOW_RCX = $(rcx_rules)/rules.openrcx.sky130A.max.calibre
export SEQUENCER_FAST_RCX = $(rcx_rules)/rules.openrcx.sky130A.min.calibre
