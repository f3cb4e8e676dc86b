* sizes of the gate primitives are set on each instance
.subckt fcount_inv VDD VSS A Y wn=0.42 wp=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt fcount_nand VDD VSS A B Y wn=0.84 wp=0.84
XNA Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt fcount_nor VDD VSS A B Y wn=0.42 wp=1.68
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt fcount_tg VDD VSS A Y EN ENB
XN A EN Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.1 GHz at most, minimum
XP A ENB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.1 GHz at most, minimum
.ends

* static toggle on the falling edge of C, Q cleared by CLR (CLRB its complement)
.subckt fcount_bit VDD VSS C CLR CLRB Q
Xcb VDD VSS C cb fcount_inv

* master, open while C is high
Xt1 VDD VSS qb m1 C cb fcount_tg
Xm VDD VSS m1 CLRB m2 fcount_nand wn=0.42 wp=0.42 $ drives one pass gate
Xmf VDD VSS m2 mf fcount_inv wn=0.42 wp=0.42
Xt2 VDD VSS mf m1 cb C fcount_tg

* slave, open while C is low
Xt3 VDD VSS m2 s1 cb C fcount_tg
Xs VDD VSS s1 CLR Q fcount_nor $ next bit's clock, logic input and 10 fF of wire
Xsf VDD VSS Q qb fcount_inv wn=0.42 wp=0.42
Xt4 VDD VSS qb s1 C cb fcount_tg
.ends

* tspc toggle on the rising edge of CK, for the full count rate
* the clock rests low while the window is shut, when only T floats, so a weak keeper
* holds it and CLR pulls it low without a fight
.subckt fcount_tspc VDD VSS CK CLR T
XP1 a T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x settles in a 110 ps low phase
XP2 x CK a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x settles in a 110 ps low phase
XN1 x T VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges the gate of XN2
XP3 y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in a 110 ps low phase
XN2 y x b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ y falls early in a 110 ps high phase
XN3 b CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ y falls early in a 110 ps high phase
XP4 T y VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ T overdrives its keeper
XN4 T CK c VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ T overdrives its keeper
XN5 c y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ T overdrives its keeper
Xkeep VDD VSS T tk fcount_inv wn=0.42 wp=0.42
Xkeepf VDD VSS tk T fcount_inv wn=0.42 wp=0.42 l=1 $ a fifth of the output stage
XNclr T CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keeper only
.ends

.subckt fcount VDD VSS CK WINDOW CLEAR COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11
Xclrb VDD VSS CLEAR clrb fcount_inv

* clock gate
* the latch is open while CK is low and samples the asynchronous window. ck2 falls two stages
* after the latch opens and the latch needs three to pass, so w never moves as a pulse starts.
* A window edge late in a low phase is left to the keeper as CK rises and can move w after ck2
* has risen, so the first or the last pulse of a window can be dropped, shortened or cut to a
* runt, and the count can differ by one from the rising CK edges between the WINDOW edges
Xck1 VDD VSS CK ck1 fcount_inv $ 3 fF on the prescaler output with the latch pmos and keeper nmos
Xck2 VDD VSS ck1 ck2 fcount_inv wn=1 wp=1.5 $ early fall and late rise keep the short low phase of CK
XwinN WINDOW ck1 l1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ through buf_2, l1 crosses half the supply within 115 ps of a 160 ps low phase at ss -40 c
XwinP WINDOW CK l1 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ through buf_2, l1 crosses half the supply within 115 ps of a 160 ps low phase at ss -40 c
Xwinb VDD VSS l1 wb fcount_inv

* keeper, cut while the latch is open so that the pass gates never fight it
XwinkP1 kp wb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds l1 while CK is high
XwinkP2 l1 ck1 kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds l1 while CK is high
XwinkN2 l1 CK kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds l1 while CK is high
XwinkN1 kn wb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds l1 while CK is high

Xwinq VDD VSS wb w fcount_inv wn=0.84 wp=1.68
Xgate VDD VSS w ck2 gckb fcount_nand wn=1 wp=1
Xgck VDD VSS gckb gck fcount_inv wn=1.5 wp=2 $ 7 fF of tspc clock; a light pmos on gckb keeps the low phase of CK

* first bit at the full rate, the rest static so the count holds once the window shuts
Xbit0 VDD VSS gck CLEAR t0 fcount_tspc
Xt0b VDD VSS t0 t0b fcount_inv
Xt0q VDD VSS t0b COUNT0 fcount_inv wn=0.84 wp=1.68 $ next bit's clock and 10 fF of wire

Xbit1 VDD VSS COUNT0 CLEAR clrb COUNT1 fcount_bit
Xbit2 VDD VSS COUNT1 CLEAR clrb COUNT2 fcount_bit
Xbit3 VDD VSS COUNT2 CLEAR clrb COUNT3 fcount_bit
Xbit4 VDD VSS COUNT3 CLEAR clrb COUNT4 fcount_bit
Xbit5 VDD VSS COUNT4 CLEAR clrb COUNT5 fcount_bit
Xbit6 VDD VSS COUNT5 CLEAR clrb COUNT6 fcount_bit
Xbit7 VDD VSS COUNT6 CLEAR clrb COUNT7 fcount_bit
Xbit8 VDD VSS COUNT7 CLEAR clrb COUNT8 fcount_bit
Xbit9 VDD VSS COUNT8 CLEAR clrb COUNT9 fcount_bit
Xbit10 VDD VSS COUNT9 CLEAR clrb COUNT10 fcount_bit
Xbit11 VDD VSS COUNT10 CLEAR clrb COUNT11 fcount_bit
.ends
