include = "signoff/subdac.limits.toml"

[[cell]]
name = "subdac_core"
layout = "build/gds/subdac_core.gds"
schematic = "build/netlist/subdac_core.spice"
