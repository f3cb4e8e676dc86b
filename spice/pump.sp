.subckt pump_nand VDD VSS A B Y wp=2 wn=2
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ edge rate set per use
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ edge rate set per use
xn1 Y A x VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ edge rate set per use
xn2 x B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ edge rate set per use
.ends pump_nand

.subckt pump_nor VDD VSS A B Y wp=4 wn=1
xp1 x A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ edge rate set per use
xp2 Y B x VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ edge rate set per use
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ edge rate set per use
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ edge rate set per use
.ends pump_nor

.subckt pump_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
.ends pump_inv

.subckt pump VDD VSS UP UPB DN DNB HOLD PRESET VPRESET IB VCTRL DUMMY

* current mirrors
xnd IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 nf=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 ua diode, one tenth of the sink
xnr pg IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 nf=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 ua into the source diode
xpd pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=158.9 l=4 nf=8 ad=5.7601 as=5.7601 pd=40.305 ps=40.305 $ one tenth of the source, 0.7 % narrow to centre the match over vctrl
xns cn IB VSS VSS sky130_fd_pr__nfet_01v8 w=1600 l=8 nf=160 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 500 ua sink, 0.14 v vdsat, long for output resistance
xps cp pg VDD VDD sky130_fd_pr__pfet_01v8 w=1600 l=4 nf=80 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 500 ua source, 0.2 v vdsat at 1.3 v out and 1.71 v

* steering switches
xsu VCTRL upg cn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 mv drop at 0.4 v
xsud DUMMY upbg cn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the output switch
xsd VCTRL dnbg cp VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.1 v drop at 1.3 v
xsdd DUMMY dng cp VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the output switch

* hold gating
* Each switch gate passes exactly one gate, a nand or a nor, so that the two sides of a pair switch together.
* The edge rates are skewed so that each pair makes before it breaks. While both switches of a pair are
* half on, the source or sink leaves saturation, and its drain node (about 1 pf) dumps charge into the
* branch that turns on. These sizes balance the up and down dumps to within about 10 fc at tt.
xih VDD VSS HOLD holdb pump_inv
xgu VDD VSS UPB HOLD upg pump_nor wp=9 wn=1
xgub VDD VSS UP holdb upbg pump_nand wp=2 wn=2.5
xgd VDD VSS DN holdb dnbg pump_nand wp=2 wn=1.5
xgdb VDD VSS DNB HOLD dng pump_nor wp=3.5 wn=2.5

* preset switch
xip VDD VSS PRESET presetb pump_inv
xtn VCTRL PRESET VPRESET VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 200 ohm at 0.85 v
xtp VCTRL presetb VPRESET VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ conducts above 1 v only
.ends pump
