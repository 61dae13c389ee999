# ----------------------------------------------------------------------------
# stand_in.toml  the tie and nologic benches on stand-in cells
# ----------------------------------------------------------------------------

include = "signoff/hvcells.limits.toml"
name    = "stand_in"

# ---------------------------------------------------------------- stand-ins
[vars]
tiehi  = "in"
tielo  = "in"
tap    = "low"
fill_1 = "low"
fill_2 = "low"
fill_4 = "low"

[library]
cells = ["hv_tiehi", "hv_tielo", "hv_tap", "hv_fill_1", "hv_fill_2", "hv_fill_4"]

[[cell]]
name      = "hv_tiehi"
schematic = "tests/cases/bench/hv_tiehi.$tiehi.spice"

[[cell]]
name      = "hv_tielo"
schematic = "tests/cases/bench/hv_tielo.$tielo.spice"

[[cell]]
name      = "hv_tap"
schematic = "tests/cases/bench/hv_tap.$tap.spice"

[[cell]]
name      = "hv_fill_1"
schematic = "tests/cases/bench/hv_fill_1.$fill_1.spice"

[[cell]]
name      = "hv_fill_2"
schematic = "tests/cases/bench/hv_fill_2.$fill_2.spice"

[[cell]]
name      = "hv_fill_4"
schematic = "tests/cases/bench/hv_fill_4.$fill_4.spice"

# ---------------------------------------------------------------- benches
[[bench]]
name = "tie"
deck = "benches/tie.sp"

[[bench]]
name = "nologic"
deck = "benches/nologic.sp"
