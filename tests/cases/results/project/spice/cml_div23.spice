* stand-in for the cell's netlist, whose digest the reports of this case hold
.subckt cml_div23 a b
r1 a b 1k
.ends
