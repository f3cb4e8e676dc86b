.subckt bias VDD VSS EN IB_PUMP IB_OSC IB_AMP IB_BUF VPRESET

* enable
xie enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ light load
xien enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ light load

* beta multiplier, 10 ua a branch
xm1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ unit nmos, moderate inversion
xm2 vp vn ns VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad={2*8*0.29} as={2*8*0.29} pd={4*(8+0.29)} ps={4*(8+0.29)} $ four units
xrs ns VSS VSS sky130_fd_pr__res_high_po w=1.41 l=28.3 $ sets 10 ua
xm3 vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=2 ad={27*0.29} as={27*0.29} pd={2*(27+0.29)} ps={2*(27+0.29)} $ 10 ua pmos unit, long for flicker noise
xm4 vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=2 ad={27*0.29} as={27*0.29} pd={2*(27+0.29)} ps={2*(27+0.29)} $ 10 ua pmos unit
xcp vp VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, holds the mirror gates to the supply

* start-up
* The weak pull-up turns the injector on until the core carries current, then a copy of the core current pulls it down.
xsu1 su enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ about 1 ua
xsu2 su vn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ copy of xm1, 10 ua against the 1 ua pull-up
xsu3 vp su VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ injector, fast enough to charge the mirror gates
xsu4 su enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ off while disabled

* shutdown
xdp vp EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ mirror gates to vdd
xdn vn enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ core gate to ground
xdi vi EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ pump mirror gates to vdd

* beta multiplier outputs
xoo IB_OSC vp VDD VDD sky130_fd_pr__pfet_01v8 w=94.5 l=2 nf=7 ad={4*13.5*0.29} as={4*13.5*0.29} pd={8*(13.5+0.29)} ps={8*(13.5+0.29)} $ 35 ua of ptat current, seven half units
xoa IB_AMP vp VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=2 nf=2 ad={27*0.29} as={27*0.29} pd={2*(27+0.29)} ps={2*(27+0.29)} $ 20 ua, two units
xob IB_BUF vp VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=2 nf=2 ad={27*0.29} as={27*0.29} pd={2*(27+0.29)} ps={2*(27+0.29)} $ 20 ua, two units

* ctat current, half an nmos gate-source voltage over 56 kohm
* The beta multiplier's current rises with temperature and this one falls, so their sum into IB_OSC stays flat.
* The amplifier sees half the diode voltage because a pmos pair cannot take 0.74 v at ss -40 c and 1.71 v.
xcf cg vp VDD VDD sky130_fd_pr__pfet_01v8 w=13.5 l=2 ad={13.5*0.29} as={13.5*0.29} pd={2*(13.5+0.29)} ps={2*(13.5+0.29)} $ 5 ua ptat feed
xcg cg cg VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad={2*10*0.29} as={2*10*0.29} pd={4*(10+0.29)} ps={4*(10+0.29)} $ weak inversion, about -1.5 mv/k
xch1 cg ch VSS sky130_fd_pr__res_xhigh_po w=0.69 l=50 $ 150 kohm, 2 ua of the diode's 5 ua
xch2 ch VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=50 $ 150 kohm
xct ct vp VDD VDD sky130_fd_pr__pfet_01v8 w=13.5 l=2 ad={13.5*0.29} as={13.5*0.29} pd={2*(13.5+0.29)} ps={2*(13.5+0.29)} $ 5 ua tail
xc1 cd cs ct VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ weak inversion, input at 0.3 v
xc2 cv ch ct VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ weak inversion, input at 0.3 v
xc3 cd cd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ 2.5 ua mirror load
xc4 cv cd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ 2.5 ua mirror load
xcc cv VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, dominant pole of the loop
xdc cv EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ gate to vdd when disabled
xcp cs cv VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=2 ad={27*0.29} as={27*0.29} pd={2*(27+0.29)} ps={2*(27+0.29)} $ 5 ua into the resistor
xcr1 cs c1 VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm, the sheet of the beta multiplier's resistor
xcr2 c1 c2 VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm
xcr3 c2 c3 VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm
xcr4 c3 c4 VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm
xcr5 c4 c5 VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm
xcr6 c5 c6 VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm
xcr7 c6 c7 VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm
xcr8 c7 c8 VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm
xcr9 c8 c9 VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm
xcr10 c9 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm
xoc IB_OSC cv VDD VDD sky130_fd_pr__pfet_01v8 w=351 l=2 nf=13 ad={7*27*0.29} as={7*27*0.29} pd={14*(27+0.29)} ps={14*(27+0.29)} $ 65 ua of ctat current, thirteen units

* divider for vpreset and the pump reference
* Taps at 10/21 and 5/21 of the supply, 5.2 kohm seen from vpreset.
* The switch is at the bottom so that the taps rise to vdd when disabled, which keeps the amplifier pair off.
xdt dbot EN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad={2*10*0.29} as={2*10*0.29} pd={4*(10+0.29)} ps={4*(10+0.29)} $ 20 ohm, 2 mv on the taps
xrd1 VDD d1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd2 d1 d2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd3 d2 d3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd4 d3 d4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd5 d4 d5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd6 d5 d6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd7 d6 d7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd8 d7 d8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd9 d8 d9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd10 d9 d10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd11 d10 VPRESET VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd12 VPRESET d12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd13 d12 d13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd14 d13 d14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd15 d14 d15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd16 d15 vref VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd17 vref d17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd18 d17 d18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd19 d18 d19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd20 d19 d20 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
xrd21 d20 dbot VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit

* pump current, vref over six r1 units
* The current is a supply fraction over the filter's own resistor, so icp r1 follows neither temperature nor the sheet.
xat ta vp VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=2 ad={27*0.29} as={27*0.29} pd={2*(27+0.29)} ps={2*(27+0.29)} $ 10 ua tail
xa1 ad vset ta VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ weak inversion, input at 0.43 v
xa2 vi vref ta VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ weak inversion, input at 0.43 v
xa3 ad ad VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ 5 ua mirror load
xa4 vi ad VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ 5 ua mirror load
xci vi VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, dominant pole of the current loop
xpi vset vi VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=2 nf=2 ad={27*0.29} as={27*0.29} pd={2*(27+0.29)} ps={2*(27+0.29)} $ 25 ua into the six units
xrb1 vset b1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit, 2.875 kohm
xrb2 b1 b2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit, 2.875 kohm
xrb3 b2 b3 VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit, 2.875 kohm
xrb4 b3 b4 VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit, 2.875 kohm
xrb5 b4 b5 VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit, 2.875 kohm
xrb6 b5 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ r1 unit, 2.875 kohm
xop IB_PUMP vi VDD VDD sky130_fd_pr__pfet_01v8 w=108 l=2 nf=4 ad={2*27*0.29} as={2*27*0.29} pd={4*(27+0.29)} ps={4*(27+0.29)} $ 50 ua, twice the resistor current
.ends bias
