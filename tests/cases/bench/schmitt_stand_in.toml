# ----------------------------------------------------------------------------
# schmitt_stand_in.toml  the Schmitt bench on stand-in cells
# ----------------------------------------------------------------------------

include = "signoff/hvcells.limits.toml"
name    = "schmitt_stand_in"

# ---------------------------------------------------------------- stand-in
[vars]
schmitt = "inside"

[library]
cells = ["hv_schmitt_inv_1"]

[[cell]]
name      = "hv_schmitt_inv_1"
schematic = "tests/cases/bench/hv_schmitt_inv_1.$schmitt.spice"

# ---------------------------------------------------------------- bench
[[bench]]
name = "schmitt"
deck = "benches/schmitt.sp"
