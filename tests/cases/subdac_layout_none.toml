include = "signoff/subdac.limits.toml"

[[cell]]
name = "subdac"
layout = ""
schematic = "build/netlist/subdac.spice"
