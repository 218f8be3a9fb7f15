# vco_sequencer on the stock ORFS flow, sky130hd (SEQUENCER_ROOT comes from flow/run_flow.sh)
export DESIGN_NAME = vco_sequencer
export DESIGN_NICKNAME = vco_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/vco_sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, each repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Nine cells sit in a core wide enough for one pitch of the met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

export OR_SEED = 1
