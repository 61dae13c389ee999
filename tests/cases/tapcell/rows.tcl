# ----------------------------------------------------------------------------
# rows.tcl  tapcell on an empty core of HVSite rows
# ----------------------------------------------------------------------------

read_lef $::env(TECH_LEF)
read_lef lef/hv_site.lef
read_lef lef/hv_tap.lef
read_verilog tests/cases/tapcell/empty.v
link_design empty

set core "0 0 $::env(CORE_WIDTH) $::env(CORE_HEIGHT)"
initialize_floorplan -site HVSite -die_area $core -core_area $core
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master hv_tap -endcap_master hv_tap

# rows and placed taps, in nm
set block [ord::get_db_block]
foreach row [$block getRows] {
    set box [$row getBBox]
    puts "row [$row getOrient] [$box yMin] [$box xMin] [$box xMax]"
}
foreach inst [$block getInsts] {
    set box [$inst getBBox]
    puts "tap [[$inst getMaster] getName] [$box yMin] [$box xMin] [$box xMax]"
}
