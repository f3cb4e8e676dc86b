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

* static master-slave flip-flop on the rising edge of CK (CKN its complement), with a
* cross-coupled pair in each latch. The master regenerates while CK is high, and the slave
* takes its level as CK falls and regenerates on while CK is low, so an input near the sampling
* edge has most of a period to resolve before the next stage samples it. CLRB holds Q at 0.
.subckt outgate_msff VDD VSS D CK CKN CLRB Q wq=1
* master, open while CK is low
XI1N m CKN D VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ m settles within the low phase at ss 125 C
XI1P m CK D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ m settles within the low phase at ss 125 C
Xm VDD VSS m mb outgate_inv wn=0.6 wp=1.2 $ light loop for fast regeneration
Xmf VDD VSS mb mf outgate_inv wn=0.6 wp=1.2
XF1N m CK mf VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XF1P m CKN mf VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* slave, open while CK is high, fed by its own buffer so that the master's loop stays light
Xmo VDD VSS mb mo outgate_inv wn=1 wp=2 $ overrides the slave's feedback while the clocks overlap
XI2N s CK mo VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI2P s CKN mo VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs VDD VSS s CLRB sn outgate_nand wn=2 wp=1.2 $ threshold near mid-swing at ss, where s is slow
Xsf VDD VSS sn sf outgate_inv wn=0.8 wp=1.6
XF2N s CKN sf VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XF2P s CK sf VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xq VDD VSS sn Q outgate_inv wn={wq} wp={2*wq}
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
* two regenerative flip-flops on ckd, which rises as the latch closes. CLEAR also blocks the
* first one's data, so that both settle at 0 once CK runs.
Xblock VDD VSS OUT_EN clrb sync1b outgate_nand wn=1.5 wp=1.5
Xsync0 VDD VSS sync1b sync0 outgate_inv wn=1.5 wp=3 $ the master's input within the low phase
Xckdn VDD VSS ckd ckdn outgate_inv wn=2 wp=4 $ short overlap of the flip-flops' clocks
Xsync1 VDD VSS sync0 ckd ckdn clrb sync1 outgate_msff wq=0.6
Xsync2 VDD VSS sync1 ckd ckdn clrb sync2 outgate_msff wq=1.5 $ the latch's 5 um data input

* clock gate
* the NAND drives a three-stage taper, so only four stages start from rest when the gate
* opens. At ss each stage started from rest shortens the first pulse by 2 to 5 ps, which cost
* 10 % of a period through the six stages behind a small NAND on ckg.
Xgate VDD VSS sync2 ckb ckg clrb enable outgate_latchn
Xen1 VDD VSS enable en1 outgate_inv wn=1 wp=2.5
Xen2 VDD VSS en1 en2 outgate_inv wn=2.5 wp=5 $ the NAND's 7 um enable input
Xand VDD VSS c4 en2 gated outgate_gate wn=6 wpc=8 wpe=1 $ fanout 1.3 into b1

* output taper into 200 fF
Xb1 VDD VSS gated b1 outgate_inv wn=5 wp=13 $ fanout 1.8
Xb2 VDD VSS b1 b2 outgate_inv wn=9 wp=24 $ fanout 1.6
Xb3 VDD VSS b2 CLK_OUT outgate_inv wn=16 wp=37 $ 200 fF and the pad wire
.ends
