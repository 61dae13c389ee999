# ----------------------------------------------------------------------------
# pdn.tcl  power grid of a small 3.3 V block
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---------------------------------------------------------------- grid
# Metal1 rails of the cells, joined by TopMetal1 straps that also carry the
# block's supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
  -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {30.0} -offset {8.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
