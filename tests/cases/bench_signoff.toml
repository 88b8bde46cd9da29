kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "closed"
deck = "benches/closed.sp"
post = "python3 benches/closed_post.py"

[[bench]]
name = "supply"
deck = "benches/supply.sp"
post = "python3 benches/supply_post.py"

[library]
cells = ["line_driver", "amp_core", "gain_network", "input_pairs", "feedback_array"]
schematic = "cells/{cell}.spice"
layout = ""
