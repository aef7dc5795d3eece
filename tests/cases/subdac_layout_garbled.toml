include = "signoff/subdac.limits.toml"

[[cell]]
name = "subdac"
layout = "build/gds/subdac.gds
