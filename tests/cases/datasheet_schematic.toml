include = "signoff/chrono_warden.limits.toml"

[[cell]]
name = "bias"
schematic = ["circuit/bias.spice"]

[[cell]]
name = "refcore"
schematic = ["circuit/refcore.spice", "circuit/bandgap.spice", "circuit/npn_array.spice", "circuit/refamp.spice"]
