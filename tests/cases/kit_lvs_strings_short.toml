# pair_3to12_strings_nmos as built against tests/cases/kit_lvs_strings_short.spice
include = "tests/cases/kit_lvs_kit.toml"

[[cell]]
name = "pair_3to12_strings_nmos"
layout = "build/gds/pair_3to12_strings_nmos.gds"
schematic = "tests/cases/kit_lvs_strings_short.spice"
