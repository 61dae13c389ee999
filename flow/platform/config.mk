# ----------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts platform of the 3.3 V cells
# ----------------------------------------------------------------------------

export PROCESS = ihp-sg13g2
KIT_PLATFORM   = $(FLOW_HOME)/platforms/ihp-sg13g2
LIBRARY_ROOT  ?= $(realpath $(PLATFORM_DIR)/../..)
LIBRARY_BUILD ?= $(LIBRARY_ROOT)/build

# ---------------------------------------------------------------- views
# Technology from the kit, cells from the library's build, so that the block
# always sees the views that the sign-off of the same run judges.
export TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF   = $(LIBRARY_BUILD)/lef/hv_site.lef
export ADDITIONAL_LEFS += $(filter-out %/hv_site.lef,$(sort $(wildcard $(LIBRARY_BUILD)/lef/hv_*.lef)))

export TYP_LIB_FILES  = $(LIBRARY_BUILD)/lib/hv_cells_typ_3p30V_25C.lib
export SLOW_LIB_FILES = $(LIBRARY_BUILD)/lib/hv_cells_slow_3p00V_125C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export GDS_FILES      = $(sort $(wildcard $(LIBRARY_BUILD)/gds/hv_*.gds))

# ---------------------------------------------------------------- cells
# The Schmitt triggers and ties are explicit instances of the top level, and
# the tap and fill cells are inserted by their own steps, so neither
# synthesis nor the resizer may pick them.
export DONT_USE_CELLS += hv_schmitt_inv_1 hv_tiehi hv_tielo hv_tap \
                         hv_fill_1 hv_fill_2 hv_fill_4

export FILL_CELLS           = hv_fill_1 hv_fill_2 hv_fill_4
export TIEHI_CELL_AND_PORT  = hv_tiehi L_HI
export TIELO_CELL_AND_PORT  = hv_tielo L_LO
export TAP_CELL_NAME        = hv_tap

# ---------------------------------------------------------------- synthesis
export MIN_BUF_CELL_AND_PORTS = hv_buf_2 A X
export ABC_DRIVER_CELL        = hv_buf_2
export ABC_LOAD_IN_FF         = 5.0
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif

# Buffers on the ports would stand between a pin and the Schmitt trigger
# behind it, which undoes the hysteresis on a slow beat.
export DONT_BUFFER_PORTS = 1

# ---------------------------------------------------------------- floorplan
export PLACE_SITE      = HVSite
export IO_PLACER_H     = Metal3
export IO_PLACER_V     = Metal2
export MAKE_TRACKS     = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL         = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL     = $(PLATFORM_DIR)/tapcell.tcl

# ---------------------------------------------------------------- place and route
export PLACE_DENSITY     ?= 0.40
export MIN_ROUTING_LAYER  = Metal2
export MAX_ROUTING_LAYER  = Metal5
export FASTROUTE_TCL      = $(PLATFORM_DIR)/fastroute.tcl

# ---------------------------------------------------------------- kit files
export RCX_RULES         = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export FILL_CONFIG       = $(KIT_PLATFORM)/fill.json

export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER     = Metal1
