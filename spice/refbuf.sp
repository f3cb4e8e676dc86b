* sizes of the gate primitives are set on each instance
.subckt refbuf_inv VDD VSS A Y wn=0.42 wp=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt refbuf_tg VDD VSS A Y EN ENB
XN A EN Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 80 MHz toggle, minimum
XP A ENB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 80 MHz toggle, minimum
.ends

* static toggle on the rising edge of CK; both latches keep their state with CK stopped
.subckt refbuf_tff VDD VSS CK Q
Xckb VDD VSS CK ckb refbuf_inv
Xckd VDD VSS ckb ckd refbuf_inv

* master, open while CK is low
Xt1 VDD VSS d m1 ckb ckd refbuf_tg
Xm VDD VSS m1 m2 refbuf_inv
Xmk VDD VSS m2 mf refbuf_inv wn=0.42 wp=0.42 l=0.5 $ feedback only, long for low load on m2
Xt2 VDD VSS mf m1 ckd ckb refbuf_tg

* slave, open while CK is high
Xt3 VDD VSS m2 s1 ckd ckb refbuf_tg
Xs VDD VSS s1 s2 refbuf_inv wn=0.84 wp=0.84 $ drives the output inverter and keeper
Xsk VDD VSS s2 d refbuf_inv wn=0.42 wp=0.84 l=0.3 $ keeper and toggle data
Xt4 VDD VSS d s1 ckb ckd refbuf_tg

Xq VDD VSS d Q refbuf_inv wn=0.84 wp=1.68 $ 20 fF of logic clock and wire
.ends

* static flip-flop on the rising edge of CK, the toggle's circuit with its data from D;
* QB is the keeper node (the toggle's own data), so it carries the toggle's load
.subckt refbuf_dff VDD VSS CK D Q QB
Xckb VDD VSS CK ckb refbuf_inv
Xckd VDD VSS ckb ckd refbuf_inv

* master, open while CK is low
Xt1 VDD VSS D m1 ckb ckd refbuf_tg
Xm VDD VSS m1 m2 refbuf_inv
Xmk VDD VSS m2 mf refbuf_inv wn=0.42 wp=0.42 l=0.5 $ feedback only, long for low load on m2
Xt2 VDD VSS mf m1 ckd ckb refbuf_tg

* slave, open while CK is high
Xt3 VDD VSS m2 s1 ckd ckb refbuf_tg
Xs VDD VSS s1 s2 refbuf_inv wn=0.84 wp=0.84 $ drives the keeper
Xsk VDD VSS s2 QB refbuf_inv wn=0.42 wp=0.84 l=0.3 $ keeper and QB
Xt4 VDD VSS QB s1 ckb ckd refbuf_tg

Xq VDD VSS QB Q refbuf_inv wn=0.84 wp=1.68 $ 20 fF of logic clock and wire
.ends

.subckt refbuf VDD VSS REF_IN REF REF80 PRESENT
* input pair
Xin VDD VSS REF_IN refb refbuf_inv wn=2 wp=4 $ 10 fF beside a pad of a few pF
Xout VDD VSS refb REF refbuf_inv wn=4 wp=8 $ pfd, toggles, logic and 40 fF of wire at 40 ps edges

* ref80 toggle and presence counter
* there is no reset: each starts in whatever state the supply ramp leaves (the operating
* point gives REF80 low at tt and high at ss and ff), and the logic does not depend on it
Xref80 VDD VSS REF REF80 refbuf_tff

* PRESENT is REF/4: a two-stage Johnson counter clocked by refb, so PRESENT moves
* one clock-to-output delay after every second falling REF edge, half a REF period from
* the rising REF edges where DIV80 moves in lock, and successive DIV80 samples differ.
* All four states of a two-stage Johnson counter lie on its cycle, so it needs no reset.
Xpa VDD VSS refb presentb pa pa_b refbuf_dff
Xpb VDD VSS refb pa PRESENT presentb refbuf_dff
.ends
