* deliberate bad netlist: a transistor with no drain area
.subckt pumpamp VDD VSS INP OUT IB
xm1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 pd=4.58 ps=4.58
.ends pumpamp
