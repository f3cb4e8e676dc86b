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

* the same flip-flop set by SETB low, for the stage whose cleared state is 1
.subckt outgate_dffs VDD VSS DB CK SETB Q
XP1 a DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as outgate_dff
XP2 x CK a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as outgate_dff
XN1 x DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as outgate_dff
XP3 y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as outgate_dff
XN2 y x b VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as outgate_dff
XN3 b CK VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as outgate_dff
XP4 Q y VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as outgate_dff
XN4 Q CK c VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ at 1.5 um Q stalled near 0.6 V for a period at ss -40 C
XN5 c y VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ at 1.5 um Q stalled near 0.6 V for a period at ss -40 C
XPset Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only holds a floating node
.ends

* clocked-inverter latch, Q = D while open, Q forced low by CLRB
* the nmos stack opens on CKN one stage before CKP falls, so that a rising Q lands early in
* the low phase; the pmos stack opens on CKP itself, so that a falling Q never lands before
* CKP has fallen
.subckt outgate_latchn VDD VSS D CKN CKP CLRB Q
XP1 p1 D VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ l1 rises within ckg's low phase at ss 125 C
XP2 l1 CKP p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ l1 rises within ckg's low phase at ss 125 C
XN2 l1 CKN n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.5 um of load on l1
XN1 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.5 um of load on l1
XPclr l1 CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the keeper
Xout VDD VSS l1 Q outgate_inv wn=2 wp=2.5 $ low threshold, for the slow rise of l1 at ss -40 C
* keeper: minimum-length inputs on Q with a long device in series on each side, because an
* l = 4 keeper inverter put about 30 fF on the enable and stretched its edges past ckg's low phase
XKP1 k1 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2 l1 VSS k1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against both stacks
XKN1 k2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 l1 VDD k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against both stacks
.ends

.subckt outgate VDD VSS CK OUT_EN CLEAR CLK_OUT
* local clocks
* ckg clocks the latch alone; the NAND's clock c4 follows two stages later, as the enable
* does through its buffer
Xckb VDD VSS CK ckb outgate_inv wn=2 wp=5 $ 12 fF on the tank buffer
Xckg VDD VSS ckb ckg outgate_inv wn=1 wp=2.5 $ the latch pmos only
Xckd VDD VSS ckb ckd outgate_inv wn=2 wp=5 $ flip-flops
Xclrb VDD VSS CLEAR clrb outgate_inv

* clock to the NAND
* four stages keep CLK_OUT low while CK rests low. The stages of each pair are matched in
* fanout, so that their duty errors largely cancel at both temperature ends.
Xckc VDD VSS ckb ckc outgate_inv wn=1 wp=2.7 $ fanout 2.4, slow like ckb
Xc3 VDD VSS ckc c3 outgate_inv wn=2.4 wp=6.4 $ fanout 1.25
Xc4 VDD VSS c3 c4 outgate_inv wn=3 wp=8 $ the NAND's 14 um clock input

* enable retiming
* the first flip-flop samples the asynchronous 80 MHz enable and may go metastable for a
* while; CLEAR also blocks its data so that both flip-flops settle once CK runs.
* both run on ckd, which rises as the latch closes
Xblock VDD VSS OUT_EN clrb sync1b outgate_nand
Xsync1 VDD VSS sync1b ckd CLEAR sync1 outgate_dff
* sync2 holds the inverted enable and is set by CLEAR; the inverter after it restores the
* level of the dynamic output before the latch, so a slow or partial fall of sync2 is not
* passed on as a slow enable
Xsync2 VDD VSS sync1 ckd clrb sync2 outgate_dffs
Xsync2n VDD VSS sync2 sync2n outgate_inv wn=1 wp=2.5 $ the latch's 5 um data input

* clock gate
* the NAND drives a three-stage taper, so only four stages start from rest when the gate
* opens. At ss each stage started from rest shortens the first pulse by 2 to 5 ps, which cost
* 10 % of a period through the six stages behind a small NAND on ckg.
Xgate VDD VSS sync2n ckb ckg clrb enable outgate_latchn
Xen1 VDD VSS enable en1 outgate_inv wn=1 wp=2.5
Xen2 VDD VSS en1 en2 outgate_inv wn=2.5 wp=5 $ the NAND's 7 um enable input
Xand VDD VSS c4 en2 gated outgate_gate wn=6 wpc=8 wpe=1 $ fanout 1.3 into b1

* output taper into 200 fF
Xb1 VDD VSS gated b1 outgate_inv wn=5 wp=13 $ fanout 1.8
Xb2 VDD VSS b1 b2 outgate_inv wn=9 wp=24 $ fanout 1.6
Xb3 VDD VSS b2 CLK_OUT outgate_inv wn=16 wp=37 $ 200 fF and the pad wire
.ends
