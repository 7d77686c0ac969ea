# Controller in the stock flow, asap7

export PLATFORM         = asap7
export DESIGN_NAME      = rouqa_ctrl
export DESIGN_NICKNAME  = rouqa_ctrl

# SystemVerilog through the flow's own slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(ROUQA_ROOT)/,$(shell cat $(ROUQA_ROOT)/rtl/rouqa_ctrl.f))
export VERILOG_TOP_PARAMS = DAC_BITS 6

# The platform's adder map builds ripple-carry chains of full-adder cells, which miss the reference
# period at the slow corner, so we leave the adders to abc's speed script.
export ADDER_MAP_FILE =

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the script reads ROUQA_SDC_FILE
export SDC_FILE       = $(ROUQA_ROOT)/flow/constraint.sdc
export ROUQA_SDC_FILE = $(ROUQA_ROOT)/flow/constraint.sdc

# corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# timing repair
export HOLD_SLACK_MARGIN      = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROUQA_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(ROUQA_ROOT)/flow/corner_report.tcl
