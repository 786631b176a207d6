[library]
cells = ["dunlink_bank", "dunlink_comp"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "dunlink_comp"
layout = ""
