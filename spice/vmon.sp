* The threshold divider is fed by a bandgap current rather than from VDD, because VDD's 5 % would move
* the 1.25 V threshold by 62 mV. A current-mode core sums a PTAT current (VT ln 8 over r1) and a CTAT
* current (VBE over r2), so the taps depend on resistor ratios and VBE only.

* sizes of the gate primitives are set on each instance
.subckt vmon_inv VDD VSS A Y wn=0.42 wp=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt vmon_nand VDD VSS A B Y
XNA Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt vmon_nor VDD VSS A B Y
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA mid A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt vmon VDD VSS EN VCTRL VLOW VHIGH
Xenb VDD VSS EN enb vmon_inv

* bandgap core: three equal pmos sources from pg, the amplifier holds a at b
XPa a pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low output conductance
XPb b pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low output conductance
XPo vh pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low output conductance
XQa VSS VSS a sky130_fd_pr__pnp_05v5_W0p68L0p68
xr1 b bq VSS sky130_fd_pr__res_high_po w=0.69 l=78.5 $ PTAT current, 37.5 kohm
XQb1 VSS VSS bq sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb2 VSS VSS bq sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb3 VSS VSS bq sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb4 VSS VSS bq sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb5 VSS VSS bq sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb6 VSS VSS bq sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb7 VSS VSS bq sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb8 VSS VSS bq sky130_fd_pr__pnp_05v5_W0p68L0p68
xr2a a VSS VSS sky130_fd_pr__res_high_po w=0.69 l=694.2 $ CTAT current, 327 kohm
xr2b b VSS VSS sky130_fd_pr__res_high_po w=0.69 l=694.2 $ CTAT current, 327 kohm

* divider: vh is the 1.25 V tap, vl the 0.45 V tap
xrdh vh vl VSS sky130_fd_pr__res_high_po w=0.69 l=451.3 $ 213 kohm
xrdl vl VSS VSS sky130_fd_pr__res_high_po w=0.69 l=253.5 $ 120 kohm

* core amplifier: nmos pair at VBE, pg = gain * (b - a)
XNa1 d1 b tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNa2 pg a tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPl1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPl2 pg d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNt tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCc pg VDD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ loop compensation, about 0.9 pf

* nmos bias from a copy of the core current
XPnb nb pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up: st is high while node a lies below about a VBE (the core's state with no
* current) and pulls pg down; a nmos on a, strong against a weak pmos, clears it in operation
XPst st enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XNst st a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsd st enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNsp pg st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off while disabled
XPoff pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNoff nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* high comparator: nmos pair, VCTRL on the diode side, h1 = gain * (VCTRL - vh)
XNh1 hd VCTRL ht VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNh2 h1 vh ht VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPh1 hd hd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPh2 h1 hd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNht ht nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage, h2 low while VCTRL is above vh
XPh3 h2 h1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNh3 h2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhout VDD VSS h2 enb VHIGH vmon_nor

* low comparator: pmos pair at 0.45 V, VCTRL on the diode side, l1 = gain * (VCTRL - vl)
XPl1a ld VCTRL lt lt sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPl2a l1 vl lt lt sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNl1 ld ld VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl2 l1 ld VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPlt lt pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage, l2 high while VCTRL is below vl
XNl3 l2 l1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPl3 l2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlg VDD VSS l2 EN lgb vmon_nand
Xlout VDD VSS lgb VLOW vmon_inv
.ends
