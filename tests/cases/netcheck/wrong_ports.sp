* deliberate bad netlist: ports out of the planned order
.subckt pfd VSS VDD REF DIV UP UPB DN DNB LATE
xn UP REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pfd
