# ----------------------------------------------------------------------------
# tapcell.tcl  hv_tap as tap and endcap
# ----------------------------------------------------------------------------

# TAP_DISTANCE comes from cellgen.template, which derives it from LU.a and LU.b
tapcell -distance $::env(TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master  $::env(TAP_CELL_NAME)
