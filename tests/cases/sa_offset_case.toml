# ============================================================================
# sa_offset_case.toml : offset search on a planted skew
# ============================================================================

kind = "models"
kit  = "sky130"

# folder of the sense amplifier under test
[vars]
amplifier = "spice"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[library]
cells     = ["bitcell", "precharge", "col_mux", "read_sel", "write_driver", "dout_latch", "margin_sa"]
schematic = "spice/{cell}.spice"

[[cell]]
name      = "sense_amp"
schematic = "$amplifier/sense_amp.spice"

[models]
no_liberty = "tests of the offset search, not a characterisation"

[[bench]]
name = "sa_offset"
deck = "benches/sa_offset.sp"
