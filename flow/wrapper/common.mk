# Wake-request combiner settings shared by both blocks

export DESIGN_NAME = wrapper
export DESIGN_NICKNAME = wrapper
export VERILOG_FILES = $(UPLATILE_ROOT)/flow/wrapper/wrapper.v
export SDC_FILE = $(UPLATILE_ROOT)/flow/wrapper/wrapper.sdc

# Floorplan
# Size the core from the netlist's cell area, so that the block and the kit's block are filled alike.
# The flow buffers every port after the floorplan, which raises the utilisation to about 40% in the
# block and 60% in the kit's block, so give the synthesised netlist 25% of the core.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.70

# Fixed seed of the detailed router
export OR_SEED = 1

# Spare gates kept through the floorplan's removal of dead logic
export PRE_FLOORPLAN_TCL = $(UPLATILE_ROOT)/flow/wrapper/keep_spares.tcl
export POST_FLOORPLAN_TCL = $(UPLATILE_ROOT)/flow/wrapper/release_spares.tcl
