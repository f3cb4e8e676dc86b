* totals over the fingers, as numbers, as brace expressions and from subcircuit parameters
.subckt pump_sink VSS IB D
xns D IB VSS VSS sky130_fd_pr__nfet_01v8 w=1600 l=8 nf=160 ad={80*10*0.29} as={80*10*0.29} pd={160*(10+0.29)} ps={160*(10+0.29)}
xodd D IB VSS VSS sky130_fd_pr__nfet_01v8 w=351 l=2 nf=13 ad=54.81 as=54.81 pd=382.06 ps=382.06
xone D IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_sink
.subckt pump_gate VDD VSS A Y wp=8 wn=2
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=4 ad={2*wp/4*0.29} as={2*wp/4*0.29} pd={4*(wp/4+0.29)} ps={4*(wp/4+0.29)}
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pump_gate
