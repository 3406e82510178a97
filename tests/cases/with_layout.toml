[library]
cells = ["amp_a", "amp_b"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
