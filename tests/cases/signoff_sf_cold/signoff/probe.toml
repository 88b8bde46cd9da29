kind = "analog"
kit = "sky130"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.2
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "op"
deck = "benches/op.sp"

[library]
cells = ["probe"]
schematic = "cells/{cell}.spice"
layout = ""
