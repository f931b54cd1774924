export DESIGN_NAME = bpsk_modulator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT)/logic/bpsk_modulator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 430 um2 of cells before buffering, so a 30 um core ends near 70%
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5 5 35 35
export PLACE_DENSITY = 0.7
# mod drives the load switch's gate, so the port buffers are plain buffers
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export PDN_TCL = $(PROJECT)/flow/pdn.tcl
