bias generator: output currents, vpreset, icp r1 and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/filter.sp
.option method=trap

vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 100n 0 110n {vdd})

xbias vdd 0 en ib_pump ib_osc ib_amp ib_buf vpreset bias
cw_ib_pump ib_pump 0 20f
cw_ib_osc ib_osc 0 20f
cw_ib_amp ib_amp 0 20f
cw_ib_buf ib_buf 0 20f
cw_vpreset vpreset 0 20f

* consumer diodes, sized as in the pump, oscillator and pumpamp
vmp ib_pump dp 0
xlp dp dp 0 0 sky130_fd_pr__nfet_01v8 w=160 l=8 nf=16 ad={8*10*0.29} as={8*10*0.29} pd={16*(10+0.29)} ps={16*(10+0.29)}
vmo ib_osc do 0
xlo do do 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vma ib_amp da 0
xla da da 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vmb ib_buf db 0
xlb db db 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* filter copy for r1
vr1 fr 0 dc 0 ac 1
xfilter fr 0 filter

.control
set num_threads=1
tran 2n 3u
meas tran ib_pump_end avg i(vmp) from=2.8u to=3u
meas tran t_pump when i(vmp)=0.9*ib_pump_end rise=1
meas tran ib_osc_end avg i(vmo) from=2.8u to=3u
meas tran t_osc when i(vmo)=0.9*ib_osc_end rise=1
let start_us = (max(t_pump, t_osc) - 100n)*1e6
echo "start_us = $&start_us"
meas tran ib_pump_peak max i(vmp) from=100n to=3u
meas tran ib_osc_peak max i(vmo) from=100n to=3u
let pump_overshoot_pct = (ib_pump_peak/ib_pump_end - 1)*100
let osc_overshoot_pct = (ib_osc_peak/ib_osc_end - 1)*100
echo "pump_overshoot_pct = $&pump_overshoot_pct"
echo "osc_overshoot_pct = $&osc_overshoot_pct"

op
let ib_pump_ua = i(vmp)*1e6
let ib_osc_ua = i(vmo)*1e6
let ib_amp_ua = i(vma)*1e6
let ib_buf_ua = i(vmb)*1e6
let vpreset_v = v(vpreset)
let power_mw = -i(vdd)*v(vdd)*1e3
let delivered = ib_pump_ua + ib_osc_ua + ib_amp_ua + ib_buf_ua
let power_core_mw = power_mw - delivered*1e-3*v(vdd)
echo "ib_pump_ua = $&ib_pump_ua"
echo "ib_osc_ua = $&ib_osc_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "vpreset_v = $&vpreset_v"
echo "power_mw = $&power_mw"
echo "power_core_mw = $&power_core_mw"
set pump_ua = $&ib_pump_ua

ac lin 1 100meg 100meg
let r1_kohm = 1e-3/real(-i(vr1))
echo "r1_kohm = $&r1_kohm"
let icp_r1_v = 10*$pump_ua*1e-6*r1_kohm*1e3
echo "icp_r1_v = $&icp_r1_v"

alter ven dc = 0
op
let off_ua = max(abs(i(vmp)), max(abs(i(vmo)), max(abs(i(vma)), abs(i(vmb)))))*1e6
let off_supply_ua = -i(vdd)*1e6
echo "off_ua = $&off_ua"
echo "off_supply_ua = $&off_supply_ua"
.endc
.end
