# nmos_unit_ring as built; pmos_unit_ring against a netlist with a wider
# device; nmos_four_ring on a GDS that does not hold it
include = "tests/cases/kit_lvs_kit.toml"

[library]
cells = ["nmos_unit_ring", "pmos_unit_ring", "nmos_four_ring"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[cell]]
name = "pmos_unit_ring"
schematic = "tests/cases/kit_lvs_wide.spice"

[[cell]]
name = "nmos_four_ring"
layout = "build/gds/nmos_unit_ring.gds"
