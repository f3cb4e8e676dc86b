* deliberate bad netlist: a behavioural source standing in for a block
.subckt pumpamp VDD VSS INP OUT IB
e1 OUT VSS INP VSS 1
.ends pumpamp
