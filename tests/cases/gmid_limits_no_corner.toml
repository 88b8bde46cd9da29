kind = "analog"
kit = "sky130"

[[spec]]
name = "gain_g4"
figure = "closed.gain_g4_db"
min = 11.54
