# ----------------------------------------------------------------------------
# constraint.sdc  lock detector clocks and ports
# ----------------------------------------------------------------------------

current_design lock_detector

set clk_period 20.0

# BEATF is BEAT_I through an inverting Schmitt trigger, so the registers of
# its domain capture on the falling edge at the port
create_clock -name REFCLK -period $clk_period [get_ports REFCLK]
create_clock -name BEATF  -period $clk_period [get_ports BEAT_I]

# the recovered beat and the reference clock have no phase relation
set_clock_groups -asynchronous -group {REFCLK} -group {BEATF}

# ---------------------------------------------------------------- ports
set_input_delay  [expr $clk_period * 0.2] -clock BEATF -clock_fall [get_ports BEAT_Q]
set_output_delay [expr $clk_period * 0.2] -clock BEATF -clock_fall [get_ports {BAND[*] LD MP_N}]
set_output_delay [expr $clk_period * 0.2] -clock REFCLK [get_ports OL]

# RST_N is asserted at once and released through a synchroniser in each domain
set_false_path -from [get_ports RST_N]
