kind = "analog"
kit = "sky130"

[[spec]]
name = "cml_speed"
figure = "cml.highest_ghz"
min = 2.0
unit = "GHz"
cell = "cml_div23"
