# ----------------------------------------------------------------------------
# pdn.tcl  power grid of a small 3.3 V block
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground

# global_connect skips an instance marked dont_touch, which would leave the
# supplies of the top level's explicit cells open, so the mark is lifted for
# the connection and then put back.
set kept {}
foreach instance [[ord::get_db_block] getInsts] {
  if {[$instance isDoNotTouch]} {
    lappend kept $instance
    $instance setDoNotTouch 0
  }
}
global_connect
foreach instance $kept {
  $instance setDoNotTouch 1
}

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---------------------------------------------------------------- grid
# Metal1 rails of the cells, joined by TopMetal1 straps that also carry the
# block's supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
  -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {30.0} -offset {8.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
