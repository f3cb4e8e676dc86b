* pulse-swallow counters after "Prescalers" (lecture notes, Frequency Synthesizers), sections
* "Programmable dividers" and "Pulse Swallowing Technique". The p counter counts down from p to 1 and
* reloads, its end of count decoded one state early (p = 2) into a flip-flop, so the reload select is a
* clean flip-flop output. The s counter is preset together with the p counter from that same select,
* counts down to zero and holds there. mc is its nonzero state registered once more, so the prescaler
* divides by 3 in the s states after the reload and m = 2p + s. p and s are sampled only at the reload,
* so a program change takes effect at the next end of count. p must be 4 or more and p > s.
* Every flip-flop is a tspc one whose first stage carries its next-state logic, as in "Design of
* Efficient Multi-Modulus Counter Using Low Power 2/3 Counter", section 2.3.
* A first stage can raise its output only while ck is low, and the prescaler output is high for about
* one input period plus 65 ps, so at 4.6 GHz ck is low for about 150 ps (divider bench, ss -40 C,
* schematic). That phase, not the logic depth, sets the counters' top frequency.

.subckt counters_latch VDD VSS X CK Q
Xp1 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge in half a 2.2 GHz period
Xn1 Y X m1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
Xn2 m1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
Xp2 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 25 fF of logic on a counter bit
Xn3 Q Y m2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn4 m2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
.ends

.subckt counters_inv VDD VSS A Y
Xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic fanout of two or three
Xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic fanout of two or three
.ends

.subckt counters_buf VDD VSS A Y
Xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of eight gates
Xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of eight gates
.ends

* y = not(a1 a2 + b1 b2)
.subckt counters_aoi22 VDD VSS A1 A2 B1 B2 Y
Xp1 m1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp2 m1 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp3 Y B1 m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp4 Y B2 m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn1 Y A1 m2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn2 m2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn3 Y B1 m3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn4 m3 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
.ends

.subckt counters_nor2 VDD VSS A B Y
Xp1 m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp2 Y B m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
Xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
.ends

.subckt counters_nor3 VDD VSS A B C Y
Xp1 m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
Xp2 m2 B m1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
Xp3 Y C m2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
Xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
Xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
Xn3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
.ends

.subckt counters_nand4 VDD VSS A B C D Y
Xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device
Xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device
Xp3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device
Xp4 Y D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device
Xn1 Y A m1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
Xn2 m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
Xn3 m2 C m3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
Xn4 m3 D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
.ends

.subckt counters_nand2 VDD VSS A B Y
Xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device
Xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device
Xn1 Y A m1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn2 m1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
.ends

.subckt counters_nand3 VDD VSS A B C Y
Xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device
Xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device
Xp3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device
Xn1 Y A m1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
Xn2 m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
Xn3 m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
.ends

* y = not(a + b1 b2 b3)
.subckt counters_aoi31 VDD VSS A B1 B2 B3 Y
Xp1 m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp2 Y B1 m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp3 Y B2 m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp4 Y B3 m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
Xn2 Y B1 m2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
Xn3 m2 B2 m3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
Xn4 m3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
.ends

* y = not((a1 + a2)(b1 + c1 c2))
.subckt counters_oai221 VDD VSS A1 A2 B1 C1 C2 Y
Xp1 m1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp2 Y A2 m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp3 m2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp4 Y C1 m2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp5 Y C2 m2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn1 Y A1 m3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
Xn2 Y A2 m3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
Xn3 m3 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
Xn4 m3 C1 m4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
Xn5 m4 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
.ends

* y = not((a1 + a2)(b1 + b2))
.subckt counters_oai22 VDD VSS A1 A2 B1 B2 Y
Xp1 m1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp2 Y A2 m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp3 m2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp4 Y B2 m2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn1 Y A1 m3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn2 Y A2 m3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn3 m3 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn4 m3 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
.ends

* counter bit, q' = l ? k : t with kb and tb given inverted; given k and t, it stores their inverse
.subckt counters_bit VDD VSS CK L LB KB TB Q
Xp1 m1 L VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
Xp2 m1 KB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
Xp3 m2 LB m1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
Xp4 m2 TB m1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
Xp5 X CK m2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, x rises within the clock's short low phase
Xn1 X L m3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn2 m3 KB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn3 X LB m4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn4 m4 TB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xs2 VDD VSS X CK Q counters_latch
.ends

* 4-bit down counter, loads k when l is high
.subckt counters_down VDD VSS CK L LB K0 K1 K2 K3 B0 B1 B2 B3 B0B B1B B2B B3B

* program inverted
Xk0 VDD VSS K0 K0B counters_inv
Xk1 VDD VSS K1 K1B counters_inv
Xk2 VDD VSS K2 K2B counters_inv
Xk3 VDD VSS K3 K3B counters_inv

* state inverted
Xi0 VDD VSS B0 B0B counters_inv
Xi1 VDD VSS B1 B1B counters_inv
Xi2 VDD VSS B2 B2B counters_inv
Xi3 VDD VSS B3 B3B counters_inv

* borrow into bits 2 and 3
Xz2 VDD VSS B0 B1 Z2 counters_nor2
Xz2b VDD VSS Z2 Z2B counters_inv
Xz3 VDD VSS B0 B1 B2 Z3 counters_nor3
Xz3b VDD VSS Z3 Z3B counters_inv

* next count inverted
Xt1 VDD VSS B1 B0 B1B B0B T1B counters_aoi22
Xt2 VDD VSS B2 Z2B B2B Z2 T2B counters_aoi22
Xt3 VDD VSS B3 Z3B B3B Z3 T3B counters_aoi22

Xb0 VDD VSS CK L LB K0B B0 B0 counters_bit
Xb1 VDD VSS CK L LB K1B T1B B1 counters_bit
Xb2 VDD VSS CK L LB K2B T2B B2 counters_bit
Xb3 VDD VSS CK L LB K3B T3B B3 counters_bit
.ends

* 4-bit down counter that holds at zero, loads k when l is high. It stores the count inverted
* (d = not c), so k loads without inverters and the next-state gates are the duals of a true-count
* design; z3 and d3 give its zero state.
.subckt counters_swallow VDD VSS CK L LB K0 K1 K2 K3 Z3 D3

* ones below bits 2 and 3
Xi0 VDD VSS D0 C0 counters_inv
Xz2 VDD VSS D0 D1 Z2B counters_nand2
Xz2b VDD VSS Z2B Z2 counters_inv
Xz3 VDD VSS D0 D1 D2 Z3B counters_nand3
Xz3b VDD VSS Z3B Z3 counters_inv

* next count, zero held
Xt0 VDD VSS C0 D1 D2 D3 T0 counters_aoi31
Xt1 VDD VSS D1 D0 Z2B D2 D3 T1 counters_oai221
Xt2 VDD VSS D2 Z2 Z3B D3 T2 counters_oai22
Xt3 VDD VSS D3 Z3 T3 counters_nor2

Xb0 VDD VSS CK L LB K0 T0 D0 counters_bit
Xb1 VDD VSS CK L LB K1 T1 D1 counters_bit
Xb2 VDD VSS CK L LB K2 T2 D2 counters_bit
Xb3 VDD VSS CK L LB K3 T3 D3 counters_bit
.ends

* static toggle, so div80 keeps its state while restart holds div low
.subckt counters_toggle VDD VSS C CB D Q
Xn1 M CB D VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master input, 160 MHz
Xp1 M C D VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master input, 160 MHz
Xp2 MB M VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master
Xn2 MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master
Xp3 MF MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xn3 MF MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xn4 M C MF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper switch
Xp4 M CB MF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper switch
Xn5 S C MB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave input
Xp5 S CB MB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave input
Xp6 Q S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave
Xn6 Q S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave
Xp7 SF Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xn7 SF Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xn8 S CB SF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper switch
Xp8 S C SF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper switch
.ends

.subckt counters VDD VSS CK P0 P1 P2 P3 S0 S1 S2 S3 RESTART MC DIV DIV80

* p counter
Xpc VDD VSS CK LD LB P0 P1 P2 P3 Q0 Q1 Q2 Q3 Q0B Q1B Q2B Q3B counters_down

* reload flag, l' = (p = 2) or restart; restart is sampled by this flip-flop alone
Xrb VDD VSS RESTART RB counters_inv
Xe VDD VSS Q0B Q1 Q2B Q3B EB counters_nand4
Xp1 lm1 EB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp2 lm1 RB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp3 LX CK lm1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn1 LX EB lm2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn2 lm2 RB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* ld comes straight from the flip-flop's output stage, and lb one inverter later, because the bits
* whose program bit is 0 can only leave the loaded state once ld has fallen
Xp17 LY CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
Xn15 LY LX lm3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn16 lm3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp18 LD LY VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load line of eight bits and the lb inverter
Xn17 LD LY lm4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
Xn18 lm4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
Xlb VDD VSS LD LB counters_buf

* s counter, preset with the p counter
Xsc VDD VSS CK LD LB S0 S1 S2 S3 Z3S D3S counters_swallow

* mc' = (s counter not zero); mc is high in the s states after the reload
Xp6 mm1 Z3S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp7 mm1 D3S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xp8 MX CK mm1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
Xn4 MX Z3S mm3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
Xn5 mm3 D3S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* mc flip-flop drives the prescaler gate directly to keep its delay short
Xp10 MY CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge
Xn7 MY MX mm4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, 150 ps clock to mc at ss
Xn8 mm4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, 150 ps clock to mc at ss
Xp11 MC MY VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 20 fF with the prescaler gate
Xn9 MC MY mm5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
Xn10 mm5 CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series

* div is high for the three states after p = 3
Xp12 dm1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
Xp13 dm2 Q3 dm1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
Xp14 DX Q2 dm2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
Xn11 DX Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
Xn12 DX Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
Xdl VDD VSS DX CK DQ counters_latch
Xdb VDD VSS DQ DIVB counters_inv
Xp15 DIV DIVB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pfd input and wire, about 20 fF
Xn13 DIV DIVB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pfd input and wire, about 20 fF

* div halved on its falling edge, one prescaler cycle after the reload, so that program bits changed
* after a div80 edge stay clear of the next reload; clocked through its own inverters so its pass
* gates do not move the div edge, and the div80 buffer feeds back the toggle input
Xtb VDD VSS DQ TCB counters_inv
Xtc VDD VSS TCB TC counters_inv
Xt VDD VSS TCB TC DIV80 TQ counters_toggle
Xp16 DIV80 TQ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic input and wire
Xn14 DIV80 TQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic input and wire
.ends
