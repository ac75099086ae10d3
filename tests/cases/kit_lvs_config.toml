include = "tests/cases/kit_lvs_kit.toml"

[library]
cells = [
    "alpha",   # first
    "beta",
]
layout = "build/gds/{cell}.gds"
schematic = 'build/spice/{cell}.spice'

[[cell]]
name = "beta"
schematic = "tests/cases/beta.spice"

[[cell]]
name = "gamma"
layout = "build/other/gamma.gds"

[[fault]]
name = "unrelated"
command = "echo \"quoted\" # not a comment"
says = "x"
at = {temp = [-20, 27, 80], corner = "tt"}
