.subckt tankbuf_chain VDD VSS IN OUT EN VTRIP1 VTRIP2 VHALF

* first gain stage, ac coupled and biased at its replica's trip point
xcin IN in1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 290 fF, about six times the first stage's input
xrb1 in1 VTRIP1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
* 3 ns with the coupling capacitor, so the bias is up within a few ns of the start
xn1 out1 in1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad={4.6*0.29} as={4.6*0.29} pd={2*(4.6+0.29)} ps={2*(4.6+0.29)}
* low threshold devices: at ss -40 C the standard pair self-biases near threshold and has no gain at 4.6 GHz
xp1 out1 in1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.3 l=0.35 nf=1 ad={7.3*0.29} as={7.3*0.29} pd={2*(7.3+0.29)} ps={2*(7.3+0.29)}

* second gain stage, its bias set by the duty cycle loop
* the first stage's output is a slewed wave of no clear level, so biasing the first stage
* moves only its mean, which the coupling capacitor drops; the second stage slices it
xc2 out1 in2 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
* 95 fF against about 25 fF of input
xrb2 in2 vb VSS sky130_fd_pr__res_high_po w=0.35 l=10
* 1.2 ns, inside the loop's crossover
xn2 out2 in2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 nf=1 ad={2.8*0.29} as={2.8*0.29} pd={2*(2.8+0.29)} ps={2*(2.8+0.29)}
xp2 out2 in2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.8 l=0.35 nf=1 ad={6.8*0.29} as={6.8*0.29} pd={2*(6.8+0.29)} ps={2*(6.8+0.29)}

* squaring inverter
xn3 out3 out2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* n strong for a trip point near the lvt stage's output level
xp3 out3 out2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad={3.2*0.29} as={3.2*0.29} pd={2*(3.2+0.29)} ps={2*(3.2+0.29)}

* enable clamp: out4 parks high while disabled, so the output rests low
xn4a out4 out3 mid4 VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}
xn4b mid4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}
xp4a out4 out3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad={2.6*0.29} as={2.6*0.29} pd={2*(2.6+0.29)} ps={2*(2.6+0.29)}
xp4b out4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}

* output inverter into a clock input and 15 to 20 fF of wire
* the pmos width centres the duty cycle over the corners with the outgate as load
xn5 OUT out4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 nf=1 ad={3.1*0.29} as={3.1*0.29} pd={2*(3.1+0.29)} ps={2*(3.1+0.29)}
xp5 OUT out4 VDD VDD sky130_fd_pr__pfet_01v8 w=5.7 l=0.15 nf=1 ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)}

* duty cycle loop
* the mean of OUT against half the supply moves the second stage's bias about its replica
* trip point; four inversions from in2 to OUT, so a higher mean lowers vb. The tail current in
* rl holds the range to 0.3 to 0.45 V, inside the swing at in2, because a bias beyond the swing
* stops the edges and with them the loop. The complement out4 is no reference: the output
* inverter's rise is about 19 ps slower than its fall at ss -40 C.
xrf1 OUT avg1 VSS sky130_fd_pr__res_high_po w=0.35 l=27
xcf1 avg1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrf2 avg1 avg VSS sky130_fd_pr__res_high_po w=0.35 l=27
xcf2 avg VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* two 0.5 ns sections leave a few mV of ripple
xa1 da VHALF tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xa2 vb avg tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* weak inversion pair for the most gain per tail current
xa3 da da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xa4 vb da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrt tail VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60
* 5 ua at 0.3 V, so vb slews 0.15 V in about 12 ns
xrl vb VTRIP2 VSS sky130_fd_pr__res_high_po w=0.35 l=90
xcb vb VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 0.4 pF with rl is the loop's dominant pole, 36 ns
.ends tankbuf_chain

.subckt tankbuf VDD VSS TP TN CKP CKN EN

* trip point replicas of the two gain stages at their p to n ratios, shared by both sides
xrn1 vtrip1 vtrip1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xrp1 vtrip1 vtrip1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.79 l=0.35 nf=1 ad={0.79*0.29} as={0.79*0.29} pd={2*(0.79+0.29)} ps={2*(0.79+0.29)}
xcr1 vtrip1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrn vtrip vtrip VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xrp vtrip vtrip VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.21 l=0.35 nf=1 ad={1.21*0.29} as={1.21*0.29} pd={2*(1.21+0.29)} ps={2*(1.21+0.29)}
xcr vtrip VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* half the supply for the duty cycle loops
xrh1 VDD vhalf VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrh2 vhalf VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
xch vhalf VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xchainp VDD VSS TP CKP EN vtrip1 vtrip vhalf tankbuf_chain
xchainn VDD VSS TN CKN EN vtrip1 vtrip vhalf tankbuf_chain
.ends tankbuf
