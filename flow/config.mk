# ==============================================================================
#  config.mk
#  OpenROAD flow settings of the control logic
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ---- design -------------------------------------------------------------------
export PLATFORM            = asap7
export DESIGN_NAME         = ulualf_ctrl
export DESIGN_NICKNAME     = ulualf_ctrl
export VERILOG_FILES       = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/ulualf_ctrl.sdc

# ---- corners ------------------------------------------------------------------
# Synthesis maps at the slow corner; the flow repairs and reports both.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# ---- floorplan and placement --------------------------------------------------
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 1
export PLACE_DENSITY       = 0.60

# A site of room either side of each cell eases pin access, which took the
# detailed route from 751 to 616 s.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- timing repair ------------------------------------------------------------
# The logic is mapped on low-VT cells. The chunk steps of the CLK_DIV2 counters
# missed setup by 15 ps at the slow corner on regular-VT cells, and with both
# sets every stage reads twice the Liberty.
export ASAP7_USE_VT        = LVT
export SETUP_SLACK_MARGIN  = 5
export HOLD_SLACK_MARGIN   = 15

# ---- kit cells ----------------------------------------------------------------
export SYNTH_SLANG_ARGS    = -D ULUALF_ICG_CELL=ICGx1_ASAP7_75t_$(PRIMARY_VT_TAG)
