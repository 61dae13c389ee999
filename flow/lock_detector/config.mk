# ----------------------------------------------------------------------------
# config.mk  lock detector block on the 3.3 V cells
# ----------------------------------------------------------------------------

# The platform files are this library's. PLATFORM still names the kit's
# platform, because the GDS merge takes its layer map from there.
export PLATFORM         = ihp-sg13g2
export PLATFORM_DIR     = $(realpath $(dir $(DESIGN_CONFIG))/../platform)
export DESIGN_NICKNAME  = lock_detector
export DESIGN_NAME     ?= lock_detector

RTL = $(realpath $(dir $(DESIGN_CONFIG))/../../rtl)
export VERILOG_FILES = $(RTL)/lock_detector.v $(RTL)/lock_detector_core.v
export SDC_FILE      = $(realpath $(dir $(DESIGN_CONFIG)))/constraint.sdc

# ---------------------------------------------------------------- floorplan
# The core is wider than twice the tap distance, so an interior MX row holds a
# tap away from its endcaps. The corners sit on the Metal1 and Metal2 grids.
export DIE_AREA  = 0 0 111.36 45.36
export CORE_AREA = 7.68 7.56 103.68 37.80

export OR_SEED = 1
