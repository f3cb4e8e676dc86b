* sizes of the gate primitives are set on each instance
.subckt pfd_inv VDD VSS A Y wn=0.42 wp=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt pfd_nand VDD VSS A B Y wn=0.84 wp=0.84
XNA Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt pfd_tg VDD VSS A Y EN ENB
XN A EN Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 MHz sampling, minimum
XP A ENB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 MHz sampling, minimum
.ends

* Q rises on the rising edge of CK and falls on RST; both state nodes are static, so a
* lost reference leaves DN held for as long as it lasts
.subckt pfd_edge VDD VSS CK RST RSTB Q
* armed node, set while CK is low
XPck VDD CK set VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets armed well within the 3.1 ns low phase
XPrs set RST armed VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets armed well within the 3.1 ns low phase
XNrs armed RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears armed quickly, part of the reset delay
XKa VDD VSS armed armedb pfd_inv
XKaf VDD VSS armedb armed pfd_inv wn=0.42 wp=0.42 l=2 $ keeper; at l=0.5 it held armed at 0.35 V against the set pair

* output node, fired by CK rising while armed
XNck qb CK fire VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock to output about 30 ps
XNar fire armed VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock to output about 30 ps
XPcl qb RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ overrides the stack until armed falls; narrow, so the fight with the stack sets the delay and narrows its spread
XKq VDD VSS qb Q pfd_inv wn=1.5 wp=3 $ reset nand, driver, late gate and keeper
XKqf VDD VSS Q qb pfd_inv wn=0.42 wp=0.42 l=0.5 $ keeper
.ends

* true and complement switch drive with matched delay
.subckt pfd_drive VDD VSS Q OUT OUTB
Xa VDD VSS Q mid pfd_inv wn=0.84 wp=1.68
Xout VDD VSS mid OUT pfd_inv wn=1.5 wp=3 $ 20 fF of switch gate and wire at 30 ps edges

* always-on pass gate in place of the first inverter of the true side
XTn Q VDD midb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay of Xa
XTp Q VSS midb VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay of Xa
Xoutb VDD VSS midb OUTB pfd_inv wn=1.5 wp=3 $ as Xout

* weak cross pair pulls the crossing of OUT and OUTB toward mid-supply
Xx1 VDD VSS OUT OUTB pfd_inv wn=0.42 wp=0.42 l=0.5
Xx2 VDD VSS OUTB OUT pfd_inv wn=0.42 wp=0.42 l=0.5
.ends

* static flip-flop on the rising edge of CK
.subckt pfd_dff VDD VSS CK D Q
Xckb VDD VSS CK ckb pfd_inv
Xckd VDD VSS ckb ckd pfd_inv
Xt1 VDD VSS D m1 ckb ckd pfd_tg
Xm VDD VSS m1 m2 pfd_inv
Xmk VDD VSS m2 mf pfd_inv wn=0.42 wp=0.42 l=0.5 $ feedback only
Xt2 VDD VSS mf m1 ckd ckb pfd_tg
Xt3 VDD VSS m2 s1 ckd ckb pfd_tg
Xs VDD VSS s1 s2 pfd_inv
Xsk VDD VSS s2 sf pfd_inv wn=0.42 wp=0.42 l=0.5 $ feedback only
Xt4 VDD VSS sf s1 ckb ckd pfd_tg
Xq VDD VSS s1 Q pfd_inv wn=0.84 wp=1.68 $ 10 fF of logic input and wire
.ends

.subckt pfd VDD VSS REF DIV UP UPB DN DNB LATE
Xup VDD VSS REF rst rstb qup pfd_edge
Xdn VDD VSS DIV rst rstb qdn pfd_edge

* reset path
* the reset delay is the loop through this nand, the inverter and the clear of both
* flip-flops (190 ps at tt, 158 to 242 ps over the corners and both temperature ends), short
* enough to add no dead zone and long enough for the pump switches to turn fully on
Xboth VDD VSS qup qdn rstb pfd_nand wn=4 wp=4 $ drives both clear pmos and the inverter; wide, so the clear pmos sets the delay
Xrst VDD VSS rstb rst pfd_inv wn=0.84 wp=1.68 $ both 1.5 um armed clears

Xupdrv VDD VSS qup UP UPB pfd_drive
Xdndrv VDD VSS qdn DN DNB pfd_drive

* late flag: set when UP or DN is still high about 1 ns after a REF edge or 1 ns after
* a DIV edge, so DIV far late (UP held) and DIV far early (DN held) both raise it; each edge has
* its own delay line and sampling flip-flop, and the two lines load REF and DIV alike
Xl1 VDD VSS REF l1 pfd_inv l=0.75 $ six inverters: the sample falls 0.75 to 0.85 ns after the edge at ff -40 C, under 1.75 ns at ss 125 C
Xl2 VDD VSS l1 l2 pfd_inv l=0.75
Xl3 VDD VSS l2 l3 pfd_inv l=0.75
Xl4 VDD VSS l3 l4 pfd_inv l=0.75
Xl5 VDD VSS l4 l5 pfd_inv l=0.45
Xl6 VDD VSS l5 refd pfd_inv l=0.45
Xd1 VDD VSS DIV d1 pfd_inv l=0.75 $ as the REF line
Xd2 VDD VSS d1 d2 pfd_inv l=0.75
Xd3 VDD VSS d2 d3 pfd_inv l=0.75
Xd4 VDD VSS d3 d4 pfd_inv l=0.75
Xd5 VDD VSS d4 d5 pfd_inv l=0.45
Xd6 VDD VSS d5 divd pfd_inv l=0.45
Xqupb VDD VSS qup qupb pfd_inv
Xqdnb VDD VSS qdn qdnb pfd_inv
Xany VDD VSS qupb qdnb any pfd_nand
Xlr VDD VSS refd any lr pfd_dff
Xld VDD VSS divd any ld pfd_dff
Xlrb VDD VSS lr lrb pfd_inv
Xldb VDD VSS ld ldb pfd_inv
Xlate VDD VSS lrb ldb LATE pfd_nand $ LATE = lr or ld, 10 fF of logic input and wire
.ends
