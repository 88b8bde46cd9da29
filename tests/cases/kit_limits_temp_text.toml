kind = "analog"
kit = "sky130"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.2
temp = "cold"
res = "high"
cap = "high"
