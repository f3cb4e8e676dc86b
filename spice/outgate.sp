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

.subckt outgate_nor VDD VSS A B Y wn=1 wp=2
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPB mid B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPA Y A mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* tspc flip-flop on the rising edge of CK, Q = not D. Q rises two stages after the edge and
* falls one stage after it, and holds dynamically while CK is low.
.subckt outgate_tspc VDD VSS D CK Q wp3=2 wn3=2 wn2=1.5
XP1a a D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1b x CK a VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1 x D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2a y x b VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN2b b CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XP3 Q y VDD VDD sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 ad={wp3*0.29} as={wp3*0.29} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
XN3a Q y e VSS sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={wn3*0.29} as={wn3*0.29} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
XN3b e CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={wn3*0.29} as={wn3*0.29} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
.ends

.subckt outgate VDD VSS CK OUT_EN CLEAR CLK_OUT
* local clocks
Xckb VDD VSS CK ckb outgate_inv wn=2 wp=5 $ 12 fF on the tank buffer

* clock to the NAND
* four stages keep CLK_OUT low while CK rests low. The stages of each pair are matched in
* fanout, so that their duty errors largely cancel at both temperature ends.
Xckc VDD VSS ckb ckc outgate_inv wn=1 wp=2.7 $ fanout 2.4, slow like ckb
Xc3 VDD VSS ckc c3 outgate_inv wn=2.4 wp=6.4 $ fanout 1.25
Xc4 VDD VSS c3 c4 outgate_inv wn=3 wp=8.2 $ the NAND's 14 um clock input; the pmos sets CLK_OUT's duty at ss

* clock to the flip-flops
* ckf rises about one and a half stages before c4 falls, and the enable follows it by two and a
* half to three stages, so that the enable changes early in c4's low phase at every corner.
* Both paths are inverter chains from ckb, so the offset tracks the stage delay, and a change of
* clock frequency moves neither.
Xckd VDD VSS ckb ckd outgate_inv wn=3 wp=7.5 $ drives ckf alone
Xckf VDD VSS ckd ckf outgate_inv wn=3 wp=7.5 $ 17 um of flip-flop clocks
Xclrb VDD VSS CLEAR clrb outgate_inv

* enable retiming
* three tspc flip-flops on one edge, so each has a whole period to pass its input on. CLEAR
* blocks the first one's data, so the chain settles at 0 once CK runs, and holds the enable
* low through the NOR meanwhile.
Xblock VDD VSS OUT_EN clrb sync1b outgate_nand wn=1.5 wp=1.5
Xsync0 VDD VSS sync1b sync0 outgate_inv wn=1.5 wp=3
Xsync1 VDD VSS sync0 ckf sync1 outgate_tspc wp3=1 wn3=1
Xsync2 VDD VSS sync1 ckf sync2 outgate_tspc wp3=1 wn3=1
Xsync3 VDD VSS sync2 ckf sync3 outgate_tspc wp3=3 wn3=2 wn2=2.2 $ fast rise into the NOR, for the disable's margin at ss -40 C
* the NOR's slow rise follows the flip-flop's fast fall and its fast fall the slow rise, so both
* edges of the enable land near the same point of c4's low phase
Xen VDD VSS sync3 CLEAR enable outgate_nor wn=2 wp=5 $ the NAND's 7 um enable input

* clock gate
* the NAND drives a three-stage taper, so only four stages start from rest when the gate
* opens. At ss each stage started from rest shortens the first pulse by 2 to 5 ps.
Xand VDD VSS c4 enable gated outgate_gate wn=6 wpc=8 wpe=1 $ fanout 1.3 into b1

* output taper into 200 fF
Xb1 VDD VSS gated b1 outgate_inv wn=5 wp=13 $ fanout 1.8
Xb2 VDD VSS b1 b2 outgate_inv wn=9 wp=24 $ fanout 1.6
Xb3 VDD VSS b2 CLK_OUT outgate_inv wn=16 wp=37 $ 200 fF and the pad wire
.ends
