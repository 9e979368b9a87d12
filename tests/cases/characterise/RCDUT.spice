* RCDUT: a 1 kohm resistor from A to Y, the characteriser's load is its capacitor
.subckt RCDUT A Y VDD VSS
R1 A Y 1k
.ends RCDUT
