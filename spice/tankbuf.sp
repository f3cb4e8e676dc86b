.subckt tankbuf_chain VDD VSS IN OUT ENB

* ac coupling and self-biased first stage
xcin IN in1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 53 fF, about three times the first stage's input
xrfb in1 out1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
* 47 kohm feedback holds the input at the trip point
xn1 out1 in1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* gain for 0.2 V per side; the bias current sets most of the buffer power
xp1 out1 in1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* squaring stages
xn2 out2 out1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* 1.8 um p trims the duty cycle to 50 %
xp2 out2 out1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad={1.8*0.29} as={1.8*0.29} pd={2*(1.8+0.29)} ps={2*(1.8+0.29)}
xn3 out3 out2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xp3 out3 out2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)}

* output nor, held low by enb
xnor_n OUT out3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* drives about 20 fF of clock input and wire
xnor_hold OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xnor_pen mid4 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad={1*4*0.29} as={1*4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* two series p at 8 um give edges matched to the n
xnor_p OUT out3 mid4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad={1*4*0.29} as={1*4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
.ends tankbuf_chain

.subckt tankbuf VDD VSS TP TN CKP CKN EN

* enable inverter
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}

xchainp VDD VSS TP CKP enb tankbuf_chain
xchainn VDD VSS TN CKN enb tankbuf_chain
.ends tankbuf
