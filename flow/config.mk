# Sequencer in the stock flow

# find the project from this file
CREHOLD_ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = crehold_seq
export DESIGN_NICKNAME = crehold_seq
export PLATFORM = sky130hd

# read the SystemVerilog with slang
export VERILOG_FILES = $(CREHOLD_ROOT)/rtl/crehold_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CREHOLD_ROOT)/flow/crehold_seq.sdc

# repair at the slow and the fast corner
# At 1.60 V the cold slow Liberty has slower registers and gates than the hot one, and at
# 1.95 V the cold fast one has the quickest registers of the kit's fast views.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# size the block
# The core spans more than one pitch of the met4 and met5 power stripes.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
