include = "signoff/chrono_warden.limits.toml"

[[cell]]
name = "bias"
schematic = ["circuit/bias.spice"]

[[cell]]
name = "refcore"
layout = "build/layout/refcore.gds"
extracted = "build/extracted/refcore_folded.spice"
parasitics = "c"
schematic = ["circuit/refcore.spice", "circuit/bandgap.spice", "circuit/npn_array.spice", "circuit/refamp.spice"]
