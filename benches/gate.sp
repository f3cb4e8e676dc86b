gate: bias from its operating point, oscillator from rest, tank buffer and output gate into 200 fF, enable and disable swept over a clock period
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/coil.sp
.include spice/osc.sp
.include spice/tankbuf.sp
.include spice/outgate.sp

* supplies, split to read the buffer and gate power apart
vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_gate vdd_gate 0 {vdd}
vss vss 0 0

* measured clock period in ns, set in the control block before the sweep
vper per 0 dc 0.24

* band 3 near 4.16 GHz, vctrl at the preset through the filter's resistance
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0
vb3 b3 0 0
vvc vcsrc 0 0.85
rvc vcsrc vctrl 5.75k
cvc vctrl 0 1.16p

* bias block; its other outputs feed diodes sized as in the pump and the pump buffer
xbias vdd vss en_bias ib_pump ib ib_amp ib_buf vpreset bias
xlp ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=160 l=8 nf=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_ib ib 0 100f
cw_ib_pump ib_pump 0 20f
cw_ib_amp ib_amp 0 20f
cw_ib_buf ib_buf 0 20f
cw_vpreset vpreset 0 20f

* logic outputs through 500 ohm with 25 ps edges
* smooth steps rather than pwl corners, which stall trap integration while the tank runs
.func step(t0) {0.5*(1+tanh((time-t0)/25p))}

* out_en sweep: opening k at 130 ns + k*(18 + 1/24) periods, closing 9 periods later, so
* that 24 openings and 24 closings each step through one period in 1/24 of it
.func at(k) {130n + k*(18 + 1/24)*v(per)*1n}
.func open(k) {step(at(k)) - step(at(k) + 9*v(per)*1n)}
* reference loss: a last opening, dropped after 30 periods while the oscillator runs on;
* clear is set 16 periods later and the oscillator and bias stop 8 periods after that
.func loss(n) {at(24) + (30 + n)*v(per)*1n}

* the bias starts at its operating point, the oscillator and buffers are enabled at 10 ns and
* clear is released 100 ns later, as the sequencer does once the bias is up
ben_bias bsrc 0 v = {vdd}*(1 - step(loss(24)))
rbias bsrc en_bias 500
cw_en_bias en_bias 0 10f
ben esrc 0 v = {vdd}*(step(10n) - step(loss(24)))
ren esrc en 500
cw_en en 0 10f
bclr csrc 0 v = {vdd}*(1 - step(110n) + step(loss(16)))
rclr csrc clear 500
cw_clear clear 0 10f
bout osrc 0 v = {vdd}*(open(0) + open(1) + open(2) + open(3) + open(4) + open(5) + open(6) + open(7)
+ + open(8) + open(9) + open(10) + open(11) + open(12) + open(13) + open(14) + open(15)
+ + open(16) + open(17) + open(18) + open(19) + open(20) + open(21) + open(22) + open(23)
+ + step(at(24)) - step(loss(0)))
rout osrc out_en 500
cw_out_en out_en 0 10f

* pulses of 0.1 ns and 1 mA into one side 20, 40 and 60 ns after the enable stand for the
* noise that starts the tank
istart1 tp 0 pulse(0 1m 30n 50p 50p 0.1n 1)
istart2 tp 0 pulse(0 1m 50n 50p 50p 0.1n 1)
istart3 tp 0 pulse(0 1m 70n 50p 50p 0.1n 1)

xcoil tp tn vdd coil
xosc vdd vss tp tn vctrl b0 b1 b2 b3 en ib osc
xbuf vdd_buf vss tp tn ckp ckn en tankbuf
xgate vdd_gate vss ckn out_en clear clk_out outgate

cw_tp tp 0 20f
cw_tn tn 0 20f
* prescaler clock input and wire
cw_ckp ckp 0 20f
cw_ckn ckn 0 15f
cload clk_out 0 200f

* every state element of the gate starts at 1 and must be cleared
.ic v(xgate.sync1)={vdd} v(xgate.sync2)={vdd} v(xgate.xgate.l1)=0 v(xgate.enable)={vdd}
.option method=trap
.save v(vdd) v(ib_buf) v(ckp) v(ckn) v(clk_out) v(out_en) v(clear) v(tp) v(tn) i(vdd_buf) i(vdd_gate)

.tran 5p 252n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the operating point must have found the bias in its conducting state, steady before the
* oscillator's enable
stop when time > 9n
run
let ib_early = 0
let ib_late = 0
meas tran ib_early find v(ib_buf) at=1n > /dev/null
meas tran ib_late find v(ib_buf) at=9n > /dev/null
if (ib_late lt 0.3) or (abs(ib_late - ib_early) gt 0.005)
  echo "error: the bias is not up and steady, ib_buf $&ib_early V at 1 ns and $&ib_late V at 9 ns"
  quit 1
end
delete all

* the period from 36 periods of ckn just ahead of the sweep, with the tank settled
stop when time > 128n
resume
let half = v(vdd)[0]/2
let tck1 = 0
let tck2 = 0
meas tran tck1 when v(ckn)=half rise=1 from=118n > /dev/null
meas tran tck2 when v(ckn)=half rise=37 from=118n > /dev/null
let period = (tck2 - tck1) / 36
if (tck1 le 118n) or (tck2 le tck1) or (tck2 gt 128n)
  echo "error: ckn has no 36 whole periods between 118 and 128 ns"
  quit 1
end
let per_ns = period*1e9
let t_end = 130n + 24*(18 + 1/24)*period + 54*period
if t_end gt 251n
  echo "error: a period of $&per_ns ns leaves no time for the oscillator to stop"
  quit 1
end
alter vper dc = per_ns
delete all
resume

let supply = v(vdd)[0]
let freq_ghz = 1e-9 / period
echo "freq_ghz = $&freq_ghz"

* both buffer outputs over 40 periods from 10 ns ahead of the sweep
let ckp_swing = 0
let ckn_swing = 0
meas tran ckp_hi max v(ckp) from=120n to=130n > /dev/null
meas tran ckp_lo min v(ckp) from=120n to=130n > /dev/null
meas tran ckn_hi max v(ckn) from=120n to=130n > /dev/null
meas tran ckn_lo min v(ckn) from=120n to=130n > /dev/null
let ckp_swing = (ckp_hi - ckp_lo)/supply*100
let ckn_swing = (ckn_hi - ckn_lo)/supply*100
echo "ckp_swing_pct = $&ckp_swing"
echo "ckn_swing_pct = $&ckn_swing"
let ckp_r = 0
let ckp_f = 0
let ckp_e = 0
meas tran ckp_r when v(ckp)=half rise=1 from=120n > /dev/null
meas tran ckp_f when v(ckp)=half fall=40 from=$&ckp_r > /dev/null
meas tran ckp_e when v(ckp)=half rise=41 from=120n > /dev/null
let ckp_duty_pct = ((ckp_f - ckp_r) - 39*(ckp_e - ckp_r)/40)/((ckp_e - ckp_r)/40)*100
if (ckp_r le 120n) or (ckp_f le ckp_r) or (ckp_e le ckp_f)
  echo "error: ckp duty not measured"
  quit 1
end
echo "ckp_duty_pct = $&ckp_duty_pct"

* power over the last 5 periods of the fifth opening, and idle from 4 to 8 periods after it closes
let t_open = 130n + 4*(18 + 1/24)*period + 4*period
let t_shut = t_open + 5*period
let ibuf = 1
let igate_on = 1
let igate_off = 1
meas tran ibuf avg i(vdd_buf) from=$&t_open to=$&t_shut > /dev/null
meas tran igate_on avg i(vdd_gate) from=$&t_open to=$&t_shut > /dev/null
let t_idle = t_shut + 4*period
let t_idle_end = t_idle + 4*period
meas tran igate_off avg i(vdd_gate) from=$&t_idle to=$&t_idle_end > /dev/null
if (ibuf ge 0) or (igate_on ge 0) or (igate_off ge 0)
  echo "error: supply currents not measured"
  quit 1
end
let buf_power_mw = -ibuf*supply*1e3
let gate_power_mw = -igate_on*supply*1e3
let gate_idle_mw = -igate_off*supply*1e3
echo "buf_power_mw = $&buf_power_mw"
echo "gate_power_mw = $&gate_power_mw"
echo "gate_idle_mw = $&gate_idle_mw"

* pulse widths, clock duty, enable coverage and extra edges: golvane-measure pulses reads this table
wrdata gate.txt v(ckn) v(clk_out) v(out_en) v(clear)
rusage totcputime
.endc
.end
