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
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ light load
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ light load
.ends pump_inv

.subckt pump VDD VSS UP UPB DN DNB HOLD PRESET VPRESET IB VCTRL DUMMY

* current mirrors
xnd nd IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 nf=16 ad={8*10*0.29} as={8*10*0.29} pd={16*(10+0.29)} ps={16*(10+0.29)} $ 50 ua diode, one tenth of the sink
xnr nr IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 nf=16 ad={8*10*0.29} as={8*10*0.29} pd={16*(10+0.29)} ps={16*(10+0.29)} $ 50 ua into the source diode
xpd pd pg VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=4 nf=16 ad={8*20*0.29} as={8*20*0.29} pd={16*(20+0.29)} ps={16*(20+0.29)} $ one tenth of the source
xns cn IB VSS VSS sky130_fd_pr__nfet_01v8 w=1600 l=8 nf=160 ad={80*10*0.29} as={80*10*0.29} pd={160*(10+0.29)} ps={160*(10+0.29)} $ 500 ua sink, 0.14 v vdsat, long for output resistance
xps cp pg VDD VDD sky130_fd_pr__pfet_01v8 w=3200 l=4 nf=160 ad={80*20*0.29} as={80*20*0.29} pd={160*(20+0.29)} ps={160*(20+0.29)} $ 500 ua source, 0.14 v vdsat, wide to leave room for its cascode at 1.3 v out and 1.71 v

* sink cascode
* The cascode holds the sink's drain near 0.22 V whatever the switches' sources do, so only the
* switches and the cascode's drain follow the steered node. The diode and the source's reference
* carry copies of it, so all three nmos mirrors see the same drain voltage.
xnc cs vcn cn VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad={8*10*0.29} as={8*10*0.29} pd={16*(10+0.29)} ps={16*(10+0.29)} $ 0.11 v vdsat at 500 ua
xndc IB vcn nd VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ one tenth of the cascode
xnrc pg vcn nr VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ one tenth of the cascode
xnv pv IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad={4*10*0.29} as={4*10*0.29} pd={8*(10+0.29)} ps={8*(10+0.29)} $ 25 ua, kept off the cascode so that the bias has no state without current
xpv pv pv VDD VDD sky130_fd_pr__pfet_01v8 w=79.45 l=4 nf=4 ad={2*19.8625*0.29} as={2*19.8625*0.29} pd={4*(19.8625+0.29)} ps={4*(19.8625+0.29)} $ 25 ua diode
xpcr vcn pv VDD VDD sky130_fd_pr__pfet_01v8 w=79.45 l=4 nf=4 ad={2*19.8625*0.29} as={2*19.8625*0.29} pd={4*(19.8625+0.29)} ps={4*(19.8625+0.29)} $ 25 ua into the replica
xncr vcn vcn rc VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ cascode at one twentieth
xrc1 rc rc1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit, three set 0.22 v at 25 ua
xrc2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit
xrc3 rc2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit
xcc vcn VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf against the cascode's gate kicks

* source cascode
* The pmos switches leave saturation above about 1 V, where the source's drain would follow DUMMY, so
* the source has a cascode as well, holding its drain 0.22 V below VDD. Its diode carries a copy.
xpcs cq vcp cp VDD sky130_fd_pr__pfet_01v8 w=640 l=0.3 nf=32 ad={16*20*0.29} as={16*20*0.29} pd={32*(20+0.29)} ps={32*(20+0.29)} $ 0.3 um against drain-induced barrier lowering at 1.3 v out
xpdc pg vcp pd VDD sky130_fd_pr__pfet_01v8 w=64 l=0.3 nf=4 ad={2*16*0.29} as={2*16*0.29} pd={4*(16+0.29)} ps={4*(16+0.29)} $ one tenth of the cascode
xnv2 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad={4*10*0.29} as={4*10*0.29} pd={8*(10+0.29)} ps={8*(10+0.29)} $ 25 ua into the replica
xpcr2 vcp vcp rp VDD sky130_fd_pr__pfet_01v8 w=32 l=0.3 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ cascode at one twentieth
xrp1 VDD rp1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit, three set 0.22 v at 25 ua
xrp2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit
xrp3 rp2 rp VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit
xcpc vcp VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf against the cascode's gate kicks

* steering switches
xsu VCTRL upg cs VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad={2*4*0.29} as={2*4*0.29} pd={4*(4+0.29)} ps={4*(4+0.29)} $ 50 mv drop at 0.4 v
xsud DUMMY upbg cs VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad={2*4*0.29} as={2*4*0.29} pd={4*(4+0.29)} ps={4*(4+0.29)} $ copy of the output switch
xsd VCTRL dnbg cq VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad={2*8*0.29} as={2*8*0.29} pd={4*(8+0.29)} ps={4*(8+0.29)} $ 0.1 v drop at 1.3 v
xsdd DUMMY dng cq VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad={2*8*0.29} as={2*8*0.29} pd={4*(8+0.29)} ps={4*(8+0.29)} $ copy of the output switch

* dummy branch load
* DUMMY takes the whole steered current for up to 1 ns between detector events, so it gets 2 pF.
xcda DUMMY VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pf
xcdb DUMMY VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pf

* hold gating
* Each switch gate passes exactly one gate, a nand or a nor. A branch's charge runs from the turn-off of
* its dummy switch to the turn-off of its output switch, so the two falling edges of the sink's gates are
* pulled down with equal strength, as are the two rising edges of the source's. The turn-on edges are the
* fast ones, so each pair makes before it breaks. The dn nand is one size weaker to trim the zero-lead
* charge of a detector pulse train to a few fc.
xih VDD VSS HOLD holdb pump_inv
xgu VDD VSS UPB HOLD upg pump_nor wp=8 wn=2
xgub VDD VSS UP holdb upbg pump_nand wp=4 wn=4
xgd VDD VSS DN holdb dnbg pump_nand wp=3 wn=4
xgdb VDD VSS DNB HOLD dng pump_nor wp=8 wn=2

* preset switch
xip VDD VSS PRESET presetb pump_inv
xtn VCTRL PRESET VPRESET VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad={2*5*0.29} as={2*5*0.29} pd={4*(5+0.29)} ps={4*(5+0.29)} $ 200 ohm at 0.85 v
xtp VCTRL presetb VPRESET VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad={2*5*0.29} as={2*5*0.29} pd={4*(5+0.29)} ps={4*(5+0.29)} $ conducts above 1 v only
.ends pump
