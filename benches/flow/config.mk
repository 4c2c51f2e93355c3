# ---------------------------------------------------------------------------
# config.mk: stock ASAP7 flow settings of lane_logic
# ---------------------------------------------------------------------------
BENCH_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR   := $(abspath $(BENCH_DIR)/../../rtl)

# ---------------------------------------------------------------- design
export PLATFORM           = asap7
export DESIGN_NAME        = lane_logic
export DESIGN_NICKNAME    = lane_logic
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BENCH_DIR)/lane_logic.sdc

# ---------------------------------------------------------------- corners
# Synthesis maps on the slow libraries, and the flow repairs and reports both
# corners in one OpenROAD run.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# Setup repair works on the worst 5% of failing endpoints, once, after the
# clock tree. The sweep trackers' path from count_window through
# distance_of misses the slow corner by about 0.84 ns, and repair of every
# endpoint, and again after global routing, ground on it for many CPU
# minutes without a gain. The 20 ps hold margin covers the change from
# placement to routed parasitics.
export TNS_END_PERCENT         = 5
export SKIP_LAST_GASP          = 1
export SKIP_INCREMENTAL_REPAIR = 1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
