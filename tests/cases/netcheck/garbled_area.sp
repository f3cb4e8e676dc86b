* deliberate bad netlist: a drain area that cannot be evaluated
.subckt pump_sink VSS IB D
xns D IB VSS VSS sky130_fd_pr__nfet_01v8 w=1600 l=8 nf=160 ad={80*10*} as={80*10*0.29} pd={160*(10+0.29)} ps={160*(10+0.29)}
.ends pump_sink
