gate: oscillator from rest, tank buffer and output gate into 200 fF, enable and disable at several clock phases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/coil.sp
.include spice/osc.sp
.include spice/tankbuf.sp
.include spice/outgate.sp

vdd vdd 0 {vdd}
vss vss 0 0

* 100 uA into ib through a pmos mirror, as the bias block delivers it
iref pref 0 100u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpib ib pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band 3 near 4.16 GHz, vctrl at the preset through the filter's resistance
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0
vb3 b3 0 0
vvc vcsrc 0 0.85
rvc vcsrc vctrl 5.75k
cvc vctrl 0 1.16p

* sequence from the logic through 500 ohm: oscillator on at 1 ns, clear released at 150 ns
* once the tank has reached its amplitude at ss,
* output enabled and disabled at unrelated clock phases, then clear set and the
* oscillator stopped 10 ns after the last disable
* the edges are smooth steps of 25 ps: pwl breakpoints while the tank runs stall trap
* integration (time step too small at the first enable edge)
.func step(t0) {0.5*(1+tanh((time-t0)/25p))}
ben ensrc 0 v = {vdd}*(step(1.05n) - step(195.05n))
ren ensrc en 500
cw_en en 0 10f
bclr clrsrc 0 v = {vdd}*(1 - step(150.05n) + step(195.05n))
rclr clrsrc clear 500
cw_clear clear 0 10f
bout outsrc 0 v = {vdd}*(step(153.06n) - step(160.62n) + step(164.18n) - step(171.24n) + step(175.3n) - step(184.85n))
rout outsrc out_en 500
cw_out_en out_en 0 10f

* the tail current settles 12 ns (tt) to over 30 ns (ss) after enable; a 0.1 ns, 1 mA
* pulse into one side at 25 ns then stands for the noise that starts the tank
istart tp 0 pulse(0 1m 25n 50p 50p 0.1n 1)

xcoil tp tn vdd coil
xosc vdd vss tp tn vctrl b0 b1 b2 b3 en ib osc
xbuf vdd vss tp tn ckp ckn en tankbuf
xgate vdd vss ckn out_en clear clk_out outgate

cw_tp tp 0 20f
cw_tn tn 0 20f
* prescaler clock input and wire
cw_ckp ckp 0 15f
cw_ckn ckn 0 10f
cload clk_out 0 200f

* every state element of the gate starts at 1 and must be cleared
.ic v(xgate.sync1)={vdd} v(xgate.sync2b)=0 v(xgate.xgate.l1)={vdd} v(xgate.hold)=0
.option method=trap

.tran 2p 205n 0 4p

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply/2

* pulse widths and extra edges: golvane-measure pulses reads this table
set wr_singlescale
set wr_vecnames
wrdata gate.txt v(ckn) v(clk_out) v(out_en) v(clear)

* clock period measured on ckn
meas tran tck1 when v(ckn)=half rise=40 from=150n
meas tran tck2 when v(ckn)=half rise=60 from=150n
let period = (tck2 - tck1) / 20
let freq_ghz = 1e-9 / period

meas tran ion avg i(vdd) from=156n to=160n
let power_mw = -ion * supply * 1e3

echo "freq_ghz = $&freq_ghz"
echo "total_power_mw = $&power_mw"
.endc
.end
