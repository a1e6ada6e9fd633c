# switch_pair extraction case
kind = "analog"
kit = "ihp-sg13g2"

# Pass -D parasitics=rc to split the nets into resistor pieces
[vars]
parasitics = "c"

[library]
cells = ["switch_pair"]
layout = "build/tests/switch_pair/{cell}.gds"
schematic = "tests/cases/{cell}.spice"

[[cell]]
name = "switch_pair"
parasitics = "$parasitics"
