# column_seq through the kit's stock OpenROAD-flow-scripts (ORFS), platform ihp-sg13g2.
# Run by flow/run_flow.sh (`make flow`), which sets WORK_HOME outside the repository and the tool
# paths (this machine's ORFS has no tools/install). Items marked "closing" follow
# `signoff help closing`, the stock flow's known traps on this kit.
COLUMN_SEQ_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COLUMN_ROOT    := $(abspath $(COLUMN_SEQ_DIR)/../..)

export DESIGN_NAME     = column_seq
export DESIGN_NICKNAME = column_seq
export PLATFORM        = ihp-sg13g2

# The RTL is SystemVerilog (always_ff, logic, '0): ORFS's yosys reads it through slang, the same
# frontend as the Makefile's seq target (read_slang).
export VERILOG_FILES      = $(COLUMN_ROOT)/rtl/column_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COLUMN_SEQ_DIR)/column_seq.sdc

# Timing at both Liberty corners of the platform (closing: the stock flow repairs one corner
# otherwise): slow = 1.08 V 125 C, fast = 1.32 V -40 C. The 5% derate is in the SDC, so every
# repair step and the final report see it.
export CORNERS = slow fast
# Hold repair aims 0.1 ns past zero, so that the final slack after routing parasitics stays >= 0.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# About 1630 um2 of kit cells after ORFS's yosys (101 cells, 15 flops with the rotation's four).
# The core is the smallest that the platform's grid takes: its TopMetal1 stripes (offset 13.6 um)
# and ring need more than 53.6 um of core width (PDN-0185 at 51.4 um), so 61.44 um x 60.48 um
# (128 sites x 16 rows of 3.78 um), 49% filled after the flow's repairs, inside the platform's
# 17.5 um margin for the TopMetal power ring (CORE_MARGIN).
export DIE_AREA  = 0 0 96.96 98.28
export CORE_AREA = 17.76 18.90 79.20 79.38
export PLACE_DENSITY     = 0.60

# closing, ihp-sg13g2: Liberty's fanout limit of 8 binds the clock tree too (15 flops here).
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# closing, ihp-sg13g2: tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1..Metal5)
# and a global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(COLUMN_SEQ_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(COLUMN_SEQ_DIR)/fastroute.tcl
# closing, ihp-sg13g2: fill cells only, no decaps (placed before detailed routing, they are clean).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
