.subckt osc VDD VSS TP TN VCTRL B0 B1 B2 B3 EN IB

* cross-coupled pair
xpairp TP TN tail vfix sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad={8*5*0.29} as={8*5*0.29} pd={16*(5+0.29)} ps={16*(5+0.29)}
* 80 um: pair gm over twice the tank loss at ss 125 c
* the pair and the fixed capacitors sit in a deep nwell p-well at vfix, so the drain junctions stay within rating at the tank peak
xpairn TN TP tail vfix sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad={8*5*0.29} as={8*5*0.29} pd={16*(5+0.29)} ps={16*(5+0.29)}

* tail mirror and enable
xdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* 100 uA reference, same length as the tail
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad={10*10*0.29} as={10*10*0.29} pd={20*(10+0.29)} ps={20*(10+0.29)}
* 50 times the diode for 5 mA, long channel for low flicker
xoff IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* holds IB near 16 mV against the bias current while disabled (schematic, ss -40 c)
* the tail shares the diode's gate with no pass gate between them, because a pass gate near 1 V lost its
* overdrive to body effect at ss -40 c and left the tail gate 0.2 V low for 1 us after the enable
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xcgate IB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF with the mirror's 1/gm filters reference noise

* bias taps
xrtop VDD vmid VSS sky130_fd_pr__res_high_po w=0.35 l=27
xrup vmid vbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=9
xrmid vbias3 vbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=9
xrbot vbias2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9
* 53 kohm in all, taps near 0.32, 0.63 and 0.9 V
xcmid vmid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbias2 vbias2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbias3 vbias3 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* varactors, section 1 biased at vss
* sources and drains at vctrl, so a higher vctrl inverts more channel and lowers the frequency
xcc1p TP vg1p sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* 1.2 pF, four times the varactor
xcc1n TN vg1n sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrb1p vg1p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
* 47 kohm, under 1 % of the tank loss
xrb1n vg1n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
xvar1p VCTRL vg1p VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=12 ad={6*5*0.29} as={6*5*0.29} pd={12*(5+0.29)} ps={12*(5+0.29)}
* l 0.25 for a better capacitance ratio in the middle of the range
xvar1n VCTRL vg1n VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=12 ad={6*5*0.29} as={6*5*0.29} pd={12*(5+0.29)} ps={12*(5+0.29)}
xvar0p VCTRL vg1p VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=18 ad={9*4*0.29} as={9*4*0.29} pd={18*(4+0.29)} ps={18*(4+0.29)}
* low threshold inverts first, so the gain stays negative down to vctrl 0.4 at ss -40 c
xvar0n VCTRL vg1n VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=18 ad={9*4*0.29} as={9*4*0.29} pd={18*(4+0.29)} ps={18*(4+0.29)}

* section 2 at vbias2
xcc2p TP vg2p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc2n TN vg2n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrb2p vg2p vbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb2n vg2n vbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xvar2p VCTRL vg2p VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad={12*5*0.29} as={12*5*0.29} pd={24*(5+0.29)} ps={24*(5+0.29)}
* minimum length moves the threshold down into the vctrl range
xvar2n VCTRL vg2n VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad={12*5*0.29} as={12*5*0.29} pd={24*(5+0.29)} ps={24*(5+0.29)}

* section 3 at vbias3
xcc3p TP vg3p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc3n TN vg3n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrb3p vg3p vbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3n vg3n vbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xvar3p VCTRL vg3p VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad={6*5*0.29} as={6*5*0.29} pd={12*(5+0.29)} ps={12*(5+0.29)}
* half size keeps the gain up near 1.3 V without steepening the middle
xvar3n VCTRL vg3n VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad={6*5*0.29} as={6*5*0.29} pd={12*(5+0.29)} ps={12*(5+0.29)}

* fixed tank capacitance
* mos in strong inversion, not mim, because its spread is near 1 % against the mim's 11 %
* channel and body at the 0.63 V tap keep the oxide under 1.95 V at the tank peak
xcfixp vfix TP vfix vfix sky130_fd_pr__nfet_01v8 w=414 l=0.5 nf=32 ad={16*12.94*0.29} as={16*12.94*0.29} pd={32*(12.94+0.29)} ps={32*(12.94+0.29)}
* 1.75 pF each side at the tap, q near 300 at 4 GHz
xcfixn vfix TN vfix vfix sky130_fd_pr__nfet_01v8 w=414 l=0.5 nf=32 ad={16*12.94*0.29} as={16*12.94*0.29} pd={32*(12.94+0.29)} ps={32*(12.94+0.29)}

* the two sides of the fixed capacitors and the pair carry opposite currents, so vfix only sees the second harmonic
xrfix vbias3 vfix VSS sky130_fd_pr__res_high_po w=0.35 l=9
xcfix vfix VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bank bit 0, about 0.6 % of frequency
* the long p pull-ups park an open bit near mid-supply, so its nodes swing inside the rails.
* a closed bit is pulled to the 0.32 V tap, which keeps the switch gate to drain under 1.95 V at ff -40 c
xcb0p TP b0p sky130_fd_pr__cap_mim_m3_1 w=4.26 l=4.26
xcb0n TN b0n sky130_fd_pr__cap_mim_m3_1 w=4.26 l=4.26
xsw0 b0p B0 b0n VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 nf=3 ad={2*4.8*0.29} as={2*4.8*0.29} pd={4*(4.8+0.29)} ps={4*(4.8+0.29)}
* switch width scales with the bit for a q above 50
xdn0p b0p B0 vbias2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xdn0n b0n B0 vbias2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xup0p b0p B0 vmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xup0n b0n B0 vmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* bank bit 1
xcb1p TP b1p sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
xcb1n TN b1n sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
xsw1 b1p B1 b1n VSS sky130_fd_pr__nfet_01v8 w=28.8 l=0.15 nf=6 ad={3*4.8*0.29} as={3*4.8*0.29} pd={6*(4.8+0.29)} ps={6*(4.8+0.29)}
xdn1p b1p B1 vbias2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xdn1n b1n B1 vbias2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xup1p b1p B1 vmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xup1n b1n B1 vmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* bank bit 2
xcb2p TP b2p sky130_fd_pr__cap_mim_m3_1 w=8.29 l=8.29
xcb2n TN b2n sky130_fd_pr__cap_mim_m3_1 w=8.29 l=8.29
xsw2 b2p B2 b2n VSS sky130_fd_pr__nfet_01v8 w=57.6 l=0.15 nf=12 ad={6*4.8*0.29} as={6*4.8*0.29} pd={12*(4.8+0.29)} ps={12*(4.8+0.29)}
xdn2p b2p B2 vbias2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xdn2n b2n B2 vbias2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xup2p b2p B2 vmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xup2n b2n B2 vmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* bank bit 3
xcb3p TP b3p sky130_fd_pr__cap_mim_m3_1 w=11.71 l=11.71
xcb3n TN b3n sky130_fd_pr__cap_mim_m3_1 w=11.71 l=11.71
xsw3 b3p B3 b3n VSS sky130_fd_pr__nfet_01v8 w=115.2 l=0.15 nf=24 ad={12*4.8*0.29} as={12*4.8*0.29} pd={24*(4.8+0.29)} ps={24*(4.8+0.29)}
xdn3p b3p B3 vbias2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xdn3n b3n B3 vbias2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xup3p b3p B3 vmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xup3n b3n B3 vmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends osc
