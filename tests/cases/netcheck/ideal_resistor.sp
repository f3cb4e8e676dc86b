* deliberate bad netlist: an ideal resistor inside a product block
.subckt filter VCTRL VSS
r1 VCTRL zero 5.75k
xc1 zero VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends filter
