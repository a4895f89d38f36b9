export FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM = asap7
export DESIGN_NAME = byte_receiver
export DESIGN_NICKNAME = sharpread

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCE)/../rtl/*.sv))
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# synthesis maps at the slow corner, repair sees both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# global routing keeps signal wiring off M2 and M3 where it can
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# two sites of space each side of every cell leave the router room to reach the pins on M1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# the ports face the controller and the lane macros, not a pad ring, so they are not buffered
export DONT_BUFFER_PORTS = 1

# the kit's full-adder cells are slow at the slow corner, and without them abc builds shorter
# carry logic for the error counters
export ADDER_MAP_FILE =

export HOLD_SLACK_MARGIN = 10
export SKIP_LAST_GASP = 1
export TNS_END_PERCENT = 5

# repair after the tree runs in the hook, once the port budgets have moved to the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# no filler cells, since the routed database and its timing are all that the flow hands on
export FILL_CELLS =

# the per-stage metrics cost minutes and add nothing that flow/run.py does not report
export SKIP_REPORT_METRICS = 1

# the floorplan's setup repair runs before the reset and clock nets are buffered and only chases
# their fanout, so it is skipped
export REMOVE_ABC_BUFFERS = 1
