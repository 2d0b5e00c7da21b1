# Wake-request combiner on the uplatile platform

include $(UPLATILE_ROOT)/flow/wrapper/common.mk

export PLATFORM = uplatile
export PLATFORM_DIR = $(UPLATILE_ROOT)/flow/platform

# Netlist from the project's own synthesis, flow/wrapper/synth.tcl
export SYNTH_NETLIST_FILES = $(UPLATILE_ROOT)/build/block/wrapper_synth.v
