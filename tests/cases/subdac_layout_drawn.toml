include = "signoff/subdac.limits.toml"

[[cell]]
name = "subdac_core"
layout = ""
schematic = "build/netlist/subdac_core.spice"

[[cell]]
name = "subdac"
layout = "build/gds/subdac.gds"
schematic = "build/netlist/subdac.spice"
