# ----------------------------------------------------------------------------
# setRC.tcl  wire resistance and capacitance
# ----------------------------------------------------------------------------

# the metal stack is the kit's, so its platform's correlated values apply
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
