# uplatile platform for OpenROAD-flow-scripts

# flow/block.sh sets UPLATILE_ROOT, and UPLATILE_TAP_DISTANCE and UPLATILE_RAIL_WIDTH from the row template.
ifeq ($(UPLATILE_ROOT),)
  $(error UPLATILE_ROOT is not set; run the block flow with make block from the project's root)
endif

export PROCESS = 130
export KIT_PLATFORM_DIR = $(FLOW_HOME)/platforms/sky130hd
export UPLATILE_VIEWS = $(UPLATILE_ROOT)/build/views

# Technology from the kit, where it lies
export TECH_LEF = $(KIT_PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export FASTROUTE_TCL = $(KIT_PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM_DIR)/sky130hd.lyt
export RCX_RULES = $(KIT_PLATFORM_DIR)/rcx_patterns.rules

# The project's site, cells, Liberty and layouts
export SC_LEF = $(UPLATILE_VIEWS)/lef/uplatile12t_site.lef
export ADDITIONAL_LEFS = $(wildcard $(UPLATILE_VIEWS)/lef/uplatile__*.lef)
export LIB_FILES = $(UPLATILE_VIEWS)/lib/uplatile__tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(UPLATILE_ROOT)/build/gds/uplatile__*.gds)
export PLACE_SITE = uplatile12t

# Rows, taps and power
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAP_CELL_NAME = uplatile__tap_1
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export FILL_CELLS = uplatile__decap_8 uplatile__decap_4 uplatile__fill_2 uplatile__fill_1

# The PLA tiles in the Liberty are parts of the macro, not cells for synthesis or repair
export DONT_USE_CELLS = uplatile_pla__*

# Ties
export TIEHI_CELL_AND_PORT = uplatile__conb_1 HI
export TIELO_CELL_AND_PORT = uplatile__conb_1 LO

# Buffer for the flow's repairs
export MIN_BUF_CELL_AND_PORTS = uplatile__buf_4 A X

# Pins and routing
export IO_PLACER_H = met3
export IO_PLACER_V = met2
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export PLACE_DENSITY ?= 0.50

# Supply nets for the IR report
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0
export IR_DROP_LAYER = met1
