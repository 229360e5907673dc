export DESIGN_NAME = emmpipe_correct
export DESIGN_NICKNAME = emmpipe_correct
export PLATFORM = ihp-sg13g2

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../rtl/emmpipe_correct.sv)
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under a name of its own
export EMMPIPE_SDC = $(SDC_FILE)

export SYNTH_ARGS = -noabc

# both corners, so that repair sees hold at the fast one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more, 20 um inside the die. The corner sits on the site and row grid,
# which would otherwise move it up and take the core below 100 um.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20.16 22.68 125 125

export MAKE_TRACKS = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port delays follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corner_slack.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

export OR_SEED = 1
