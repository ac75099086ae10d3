kit = "nokit"

[library]
cells = ["nmos_unit_ring"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
