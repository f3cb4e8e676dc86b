* deliberate bad netlist: the area and perimeter of one finger on a 160-finger sink
.subckt pump_sink VSS IB D
xns D IB VSS VSS sky130_fd_pr__nfet_01v8 w=1600 l=8 nf=160 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends pump_sink
