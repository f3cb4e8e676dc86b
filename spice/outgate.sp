* sizes of the gate primitives are set on each instance
.subckt outgate_inv VDD VSS A Y wn=0.42 wp=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt outgate_nand VDD VSS A B Y wn=0.84 wp=0.84
XNA Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* gating NAND, clock on the top nmos; the enable's pmos only holds the output high while gated off
.subckt outgate_gate VDD VSS CK EN Y wn=8 wpc=12.5 wpe=1
XNA Y CK mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid EN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={wpc*0.29} as={wpc*0.29} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
XPB Y EN VDD VDD sky130_fd_pr__pfet_01v8 w={wpe} l=0.15 ad={wpe*0.29} as={wpe*0.29} pd={2*(wpe+0.29)} ps={2*(wpe+0.29)}
.ends

* tspc flip-flop on the rising edge of CK with inverted data (Q = not DB)
* Q floats while CK rests low, which is when CLR pulls it low
.subckt outgate_dff VDD VSS DB CK CLR Q
XP1 a DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x settles in half a period
XP2 x CK a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x settles in half a period
XN1 x DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the 2.5 um gate of XN2 at ss
XP3 y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in half a period
XN2 y x b VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ y falls before the output stack conducts long
XN3 b CK VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ y falls before the output stack conducts long
XP4 Q y VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ next stage and 5 fF in 40 ps
XN4 Q CK c VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ kept below XN2 to limit the output dip
XN5 c y VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ kept below XN2 to limit the output dip
XNclr Q CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only holds a floating node
.ends

* clocked-inverter latch, Q = D while open, Q forced low by CLRB
* the nmos stack opens on CKN one stage after CK falls, so that a rising Q reaches the NAND
* early in the low phase at ss -40 C; the pmos stack opens on the NAND's own clock, so that
* a falling Q never lands before that clock has fallen (ff 125 C)
.subckt outgate_latchn VDD VSS D CKN CKP CLRB Q
XP1 p1 D VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ l1 rises within ckg's low phase at ss -40 C
XP2 l1 CKP p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ l1 rises within ckg's low phase at ss -40 C
XN2 l1 CKN n1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the enable's first edge, late at ss -40 C
XN1 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the enable's first edge, late at ss -40 C
XPclr l1 CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the keeper
Xout VDD VSS l1 Q outgate_inv wn=2 wp=12 $ drives the gating NAND's 9 um enable input, rising within 40 ps at ss -40 C
Xkeep VDD VSS Q l1 outgate_inv wn=0.42 wp=0.42 l=4 $ at l = 1 it held l1 at 0.55 V against the pmos stack at ss -40 C
.ends

.subckt outgate VDD VSS CK OUT_EN CLEAR CLK_OUT
* local clocks
* two stages to the NAND keep CLK_OUT low while CK rests low
Xckb VDD VSS CK ckb outgate_inv wn=2 wp=5 $ 12 fF on the tank buffer
Xckg VDD VSS ckb ckg outgate_inv wn=2.5 wp=6.5 $ the NAND alone
Xckd VDD VSS ckb ckd outgate_inv wn=2 wp=5 $ flip-flops
Xclrb VDD VSS CLEAR clrb outgate_inv

* enable retiming
* the first flip-flop samples the asynchronous 80 MHz enable and may go metastable for a
* while; CLEAR also blocks its data so that both flip-flops settle at 0 once CK runs.
* both run on ckd, which rises as the latch closes
Xblock VDD VSS OUT_EN clrb sync1b outgate_nand
Xsync1 VDD VSS sync1b ckd CLEAR sync1 outgate_dff
* the second flip-flop takes sync1 inverted, so that its output drives the latch's gates
* directly; a stage less from ckd to the enable, which arrived late at ss -40 C
Xsync1n VDD VSS sync1 sync1n outgate_inv
Xsync2 VDD VSS sync1n ckd CLEAR sync2 outgate_dff

* clock gate
* the latch is open while CK is low and passes the enable to the NAND within the low phase
* of ckg; the flip-flops' new data, launched by ckd as CK rises, reaches the latch only
* after it has closed
Xgate VDD VSS sync2 ckb ckg clrb enable outgate_latchn
Xand VDD VSS ckg enable gated outgate_gate wn=8 wpc=12.5 wpe=1 $ wide stack so gated falls fully at ss 125 C

* output buffer into 200 fF
* the pmos widths of the NAND and the three stages are set together so that CLK_OUT keeps
* the duty cycle of CK within a point at tt, ss 125 C and ff -40 C
Xb1 VDD VSS gated b1 outgate_inv wn=6 wp=18.8 $ fanout 2
Xb2 VDD VSS b1 b2 outgate_inv wn=12 wp=39.6 $ fanout 2
Xb3 VDD VSS b2 CLK_OUT outgate_inv wn=22 wp=49.6 $ 40 ps edges into 230 fF at ss
.ends
