* deliberate bad netlist: m= on the project's own subcircuit
.subckt prescaler_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends prescaler_inv
.subckt prescaler VDD VSS CK MC OUT
x1 VDD VSS CK OUT prescaler_inv m=2
.ends prescaler
