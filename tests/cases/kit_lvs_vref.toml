# the top cell vref alone, for the kit LVS stand-in's tests
include = "signoff/vref.limits.toml"

[library]
cells = ["vref"]
layout = "build/vref/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
