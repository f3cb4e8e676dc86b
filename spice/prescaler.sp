* tspc 2/3 prescaler after "Design and Implementation of 2by3 Prescaler using Different
* Logic in CMOS 45nm Technology", section III.A, with the feedback gate absorbed into the
* first stage of ff1 as in "Design of Efficient Multi-Modulus Counter Using Low Power 2/3
* Counter", section 2.3.
* ff1 holds the complement of the output (a = not q1) and ff2 holds q2 = q1 one period late.
* ff1 takes a' = nand(a, nand(mc, q2)), so its first stage is a nand with two pmos in
* series, and mc is looked at two input periods after the output rises.

.subckt prescaler VDD VSS CK MC OUT

* clock buffer, so the tank buffer sees about 15 fF and the flip-flops get full-swing edges.
* its delay is common to the edge that launches out and the edge that samples mc.
Xp0c CB CK VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast cb edges: c 52 to 60 % high over the corners (prescaler bench, schematic)
Xn0c CB CK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast cb edges, pmos ratio trimmed for c near 55 % at ss -40 c
Xp0d C CB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 35 fF of clock gates
Xn0d C CB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 35 fF of clock gates

* mc gate
Xp0a Z MC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mc path, light load on the counters
Xp0b Z Q2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mc path, light load on the counters
Xn0a Z MC f0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn0b f0 Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series

* ff1 stage 1, nand of a and z with the clock pmos next to x1
Xp1a b1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ x1 rises within half a period
Xp1b b1 Z VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ x1 rises within half a period
Xp1c X1 C b1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ x1 rises within half a period
Xn1a X1 A c1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn1b c1 Z VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series

* ff1 stage 2
Xp2 Y1 C VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge in half a period
Xn2a Y1 X1 d1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn2b d1 C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series

* ff1 stage 3
Xp3 A Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a loads both flip-flops and the buffer
Xn3a A Y1 e1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, fast out
Xn3b e1 C VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, fast out

* ff2 stage 1
Xp4a a2 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two pmos in series
Xp4b X2 C a2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two pmos in series
Xn4 X2 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device

* ff2 stage 2
Xp5 Y2 C VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge in half a period
Xn5a Y2 X2 d2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
Xn5b d2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series

* ff2 stage 3
Xp6 Q2 Y2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the mc gate
Xn6a Q2 Y2 e2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
Xn6b e2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series

* output buffer, three stages so that out follows q1
Xp7 g1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout three per stage
Xn7 g1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout three per stage
Xp8 g2 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout three per stage
Xn8 g2 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout three per stage
Xp9 OUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ counters clock, about 120 fF
Xn9 OUT g2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ counters clock, about 120 fF

.ends
