kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "sf_cold"
vdd = 1.2
temp = -40
res = "high"
cap = "high"
