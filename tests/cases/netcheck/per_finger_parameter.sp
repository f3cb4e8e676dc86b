* deliberate bad netlist: areas from a subcircuit parameter that give one finger of four
.subckt pump_gate VDD VSS A Y wp=8
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=4 ad={wp/4*0.29} as={wp/4*0.29} pd={2*(wp/4+0.29)} ps={2*(wp/4+0.29)}
.ends pump_gate
