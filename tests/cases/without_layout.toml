[library]
cells = ["amp_a"]
layout = ""
schematic = "build/spice/{cell}.spice"
