vmon: thresholds of VLOW and VHIGH on slow VCTRL ramps through the filter's resistance, power, outputs low while disabled, VCTRL input capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/vmon.sp
.option method=trap
.param vstart=0.2 en0=0

vdd vdd 0 {vdd}
vss vss 0 0

* disabled from 0 to 10 us while VCTRL visits both ends, enabled at 10 us; then 0.2 to 1.5 V
* from 15 to 55 us and back from 60 to 100 us, 32.5 mV/us, through the filter's 5.75 kohm
ven en 0 pwl(0 {en0} 10u {en0} 10.01u {vdd})
vsrc src 0 pwl(0 {vstart} 2u {vstart} 4u 1.5 6u 1.5 8u 0.2 15u 0.2 55u 1.5 60u 1.5 100u 0.2 105u 0.2) ac 1
rfilter src vctrl 5.75k

xdut vdd vss en vctrl vlow vhigh vmon

* logic inputs and wire
cw_vlow vlow 0 5f
cw_vhigh vhigh 0 5f

.tran 10n 105u 0 20n

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply/2

* thresholds: VCTRL at the pin when each output crosses mid-supply
meas tran tl_up when v(vlow)=half fall=1 from=15u
meas tran tl_dn when v(vlow)=half rise=1 from=60u
meas tran th_up when v(vhigh)=half rise=1 from=15u
meas tran th_dn when v(vhigh)=half fall=1 from=60u
meas tran vl_up find v(vctrl) at=tl_up
meas tran vl_dn find v(vctrl) at=tl_dn
meas tran vh_up find v(vctrl) at=th_up
meas tran vh_dn find v(vctrl) at=th_dn
let vlow_threshold_v = (vl_up + vl_dn) / 2
let vhigh_threshold_v = (vh_up + vh_dn) / 2
let vlow_hysteresis_mv = (vl_up - vl_dn) * 1e3
let vhigh_hysteresis_mv = (vh_up - vh_dn) * 1e3

* start: the 1.25 V tap within 1 % of its settled value after EN rises
meas tran vh_settled find v(xdut.vh) at=14.9u
let vh_near = 0.99 * vh_settled
meas tran t_start when v(xdut.vh)=vh_near rise=1 from=10u
let start_ns = (t_start - 10.01u) * 1e9

* enabled power over both ramps, and with EN low
meas tran i_on avg i(vdd) from=15u to=100u
meas tran i_off avg i(vdd) from=1u to=9u
let power_mw = -i_on * supply * 1e3
let power_off_uw = -i_off * supply * 1e6

* outputs low while disabled, VCTRL at both ends
meas tran vlow_off max v(vlow) from=0.5u to=10u
meas tran vhigh_off max v(vhigh) from=0.5u to=10u
let disabled_low_ok = vlow_off lt 0.1*supply and vhigh_off lt 0.1*supply

* outputs in the window: VLOW only below, VHIGH only above, neither at 0.85 V
meas tran vlow_mid find v(vlow) at=35u
meas tran vhigh_mid find v(vhigh) at=35u
meas tran vlow_at_low find v(vlow) at=14u
meas tran vhigh_at_high find v(vhigh) at=58u
let window_ok = vlow_mid lt 0.1*supply and vhigh_mid lt 0.1*supply and vlow_at_low gt 0.9*supply and vhigh_at_high gt 0.9*supply

echo "vlow_threshold_v = $&vlow_threshold_v"
echo "vhigh_threshold_v = $&vhigh_threshold_v"
echo "vlow_hysteresis_mv = $&vlow_hysteresis_mv"
echo "vhigh_hysteresis_mv = $&vhigh_hysteresis_mv"
echo "start_ns = $&start_ns"
echo "power_mw = $&power_mw"
echo "power_off_uw = $&power_off_uw"
echo "disabled_low_ok = $&disabled_low_ok"
echo "window_ok = $&window_ok"

set supv = "$&supply"
* VCTRL input capacitance, enabled, at 0.45, 0.85 and 1.25 V: admittance at the pin at 1 MHz
setplot const
let vin = vector(3)
let vin[0] = 0.45
let vin[1] = 0.85
let vin[2] = 1.25
let cin = vector(3)
let k = 0
repeat 3
  let vs = const.vin[const.k]
  alterparam vstart = $&vs
  alterparam en0 = $supv
  reset
  ac lin 1 1meg 1meg
  let y = ((1 - v(vctrl)) / 5750) / v(vctrl)
  let const.cin[const.k] = imag(y) / (2 * pi * 1e6) * 1e15
  let const.k = const.k + 1
end
setplot const
let vctrl_cin_ff = vecmax(cin)

echo "vctrl_cin_ff = $&vctrl_cin_ff"
.endc
.end
