# ----------------------------------------------------------------------------
# timing.tcl  worst slack of each clock of the routed block
# ----------------------------------------------------------------------------
# Reads the routed database with its extracted parasitics at the typical and
# the slow corner of the library, and prints every path group's worst path
# into each clock, one line a group: "slack CLOCK CORNER max|min SLACK END".

foreach name {TYP_LIB SLOW_LIB ODB SDC SPEF} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts "timing: $name names no file"
    exit 1
  }
}

define_corners typ slow
read_liberty -corner typ  $::env(TYP_LIB)
read_liberty -corner slow $::env(SLOW_LIB)
read_db  $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef -corner typ  $::env(SPEF)
read_spef -corner slow $::env(SPEF)

# ---------------------------------------------------------------- worst paths
foreach clock [all_clocks] {
  set name [get_name $clock]
  foreach corner {typ slow} {
    foreach delay {max min} {
      set ends [find_timing_paths -to $clock -path_delay $delay -scenes $corner \
                  -group_path_count 1 -sort_by_slack]
      if {[llength $ends] == 0} {
        puts "timing: no $delay path into $name at $corner"
        exit 1
      }
      foreach end $ends {
        set pin [get_full_name [get_property $end endpoint]]
        puts [format "slack %s %s %s %.4f %s" $name $corner $delay [get_property $end slack] $pin]
      }
    }
  }
}
