.subckt pumpamp VDD VSS INP OUT IB

* bias lines
xnb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ 20 ua diode, 0.16 v vdsat
xnbp pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ 20 ua into the pmos diode
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=2 nf=2 ad={27*0.29} as={27*0.29} pd={2*(27+0.29)} ps={2*(27+0.29)} $ 20 ua, two 10 ua units
xnbc pcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ 20 ua for the pmos cascode bias
xpc pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} $ one eighth of the cascode, 0.2 v across the top sources
xpbc ncas pb VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=2 nf=2 ad={27*0.29} as={27*0.29} pd={2*(27+0.29)} ps={2*(27+0.29)} $ 20 ua for the nmos cascode bias
xnc ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ one eighth of the cascode, 0.15 v across the bottom mirror

* nmos input pair, inputs from 0.65 v up
xnt tn IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)} $ 30 ua tail
xn1 f1 OUT tn VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ weak inversion for low vgs
xn2 f2 INP tn VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ weak inversion for low vgs

* pmos input pair, inputs up to 0.65 v
* The pair sits in its own well tied to the tail, which keeps its threshold from rising with the source.
xpt tp pb VDD VDD sky130_fd_pr__pfet_01v8 w=162 l=2 nf=6 ad={3*27*0.29} as={3*27*0.29} pd={6*(27+0.29)} ps={6*(27+0.29)} $ 60 ua tail, the pmos pair has the lower gm
xp1 g1 OUT tp tp sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad={4*10*0.29} as={4*10*0.29} pd={8*(10+0.29)} ps={8*(10+0.29)} $ weak inversion for low vsg
xp2 g2 INP tp tp sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad={4*10*0.29} as={4*10*0.29} pd={8*(10+0.29)} ps={8*(10+0.29)} $ weak inversion for low vsg
* The tail current is diverted to ground once the input rises past the ib diode voltage, where the nmos pair
* has taken over, so the two pairs do not add their gm.
xsw VSS IB tp tp sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad={12*10*0.29} as={12*10*0.29} pd={24*(10+0.29)} ps={24*(10+0.29)} $ three input devices wide, to switch over early

* folded cascode
xpt1 f1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=81 l=2 nf=3 ad={2*27*0.29} as={2*27*0.29} pd={4*(27+0.29)} ps={4*(27+0.29)} $ 30 ua, three units
xpt2 f2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=81 l=2 nf=3 ad={2*27*0.29} as={2*27*0.29} pd={4*(27+0.29)} ps={4*(27+0.29)} $ 30 ua, three units
xpc1 d1 pcas f1 VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ 15 ua cascode
xpc2 x pcas f2 VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ 15 ua cascode
xnc1 d1 ncas g1 VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)} $ cascode of the bottom mirror
xnc2 x ncas g2 VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)} $ cascode of the bottom mirror
xnm1 g1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)} $ 15 to 45 ua, 0.12 v vdsat, short to keep the mirror pole high
xnm2 g2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)} $ 15 to 45 ua, 0.12 v vdsat, short to keep the mirror pole high

* output stage
* DUMMY carries the whole steered current between detector events, so the pull-up is sized for
* 0.25 mA, above the average steered current with a 1 ns lead.
xpo OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=272 l=1 nf=16 ad={8*17*0.29} as={8*17*0.29} pd={16*(17+0.29)} ps={16*(17+0.29)} $ about 240 ua, short for low drain capacitance on the output
xno OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad={4*10*0.29} as={4*10*0.29} pd={8*(10+0.29)} ps={8*(10+0.29)} $ 240 ua at about the bottom mirror vgs

* miller compensation
xrz x xz VSS sky130_fd_pr__res_high_po w=0.69 l=1.5 $ about 1 kohm, zero beyond the second pole
xcc xz OUT sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7 $ 0.87 pf, 50 mhz or more with the pmos pair alone
.ends pumpamp
