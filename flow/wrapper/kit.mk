# Wake-request combiner on the kit's sky130hd platform

# The kit's block is the same design, synthesised by flow/wrapper/synth.tcl to sky130_fd_sc_hd and
# placed and routed with the platform of OpenROAD-flow-scripts, for the comparison in doc/block.md.
include $(UPLATILE_ROOT)/flow/wrapper/common.mk

export PLATFORM = sky130hd

# Netlist from the project's own synthesis, flow/wrapper/synth.tcl
export SYNTH_NETLIST_FILES = $(UPLATILE_ROOT)/build/block_kit/wrapper_synth.v
