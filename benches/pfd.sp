pfd: reset delay, pulse widths against phase offset, dead zone, late flag after REF and after DIV edges
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/pfd.sp
.option method=trap
.param offset=0

.subckt bench_driver VDD VSS A Y
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* inverted clocks through 100 ohm into inverters like the reference and divider outputs
vref refsrc 0 pulse({vdd} 0 3n 60p 60p 3.065n 6.25n)
vdiv divsrc 0 pulse({vdd} 0 {3n+offset} 60p 60p 3.065n 6.25n)
rref refsrc refin 100
rdiv divsrc divin 100
xrefdrv vdd vss refin ref bench_driver
xdivdrv vdd vss divin div bench_driver
cw_ref ref 0 10f
cw_div div 0 10f

xdut vdd vss ref div up upb dn dnb late pfd

* pump switch gates and wire
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
cw_late late 0 10f

.tran 1p 60n 0 10p

.control
set num_threads=1
setplot const
let offsets = vector(15)
let offsets[0] = 0
let offsets[1] = 1e-10
let offsets[2] = -1e-10
let offsets[3] = 5e-12
let offsets[4] = -5e-12
let offsets[5] = 2e-9
let offsets[6] = -2e-9
let offsets[7] = 3e-10
let offsets[8] = 5e-10
let offsets[9] = 6e-10
let offsets[10] = 7e-10
let offsets[11] = 8e-10
let offsets[12] = 9e-10
let offsets[13] = 1e-9
let offsets[14] = -3e-10
let count = length(offsets)
let up_width = vector(count)
let dn_width = vector(count)
let late_level = vector(count)
let skew_up = vector(count)
let skew_dn = vector(count)
let k = 0
repeat 15
  let o = const.offsets[const.k]
  alterparam offset = $&o
  reset
  run
  let supply = v(vdd)[0]
  let half = supply/2
  meas tran up_r when v(up)=half rise=1 from=38n
  meas tran up_f when v(up)=half fall=1 from=38n
  meas tran dn_r when v(dn)=half rise=1 from=38n
  meas tran dn_f when v(dn)=half fall=1 from=38n
  meas tran upb_f when v(upb)=half fall=1 from=38n
  meas tran dnb_f when v(dnb)=half fall=1 from=38n
  meas tran late_v find v(late) at=58n
  let const.up_width[const.k] = (up_f - up_r) * 1e12
  let const.dn_width[const.k] = (dn_f - dn_r) * 1e12
  let const.skew_up[const.k] = (upb_f - up_r) * 1e12
  let const.skew_dn[const.k] = (dnb_f - dn_r) * 1e12
  let const.late_level[const.k] = late_v / supply
  let const.k = const.k + 1
end
setplot const

let j = 0
repeat 15
  let o = offsets[j]
  let wu = up_width[j]
  let wd = dn_width[j]
  let lv = late_level[j]
  echo "offset $&o s: up $&wu ps, dn $&wd ps, late $&lv"
  let j = j + 1
end

let reset_delay_ps = (up_width[0] + dn_width[0]) / 2
let up_width_ps_plus100 = up_width[1]
let dn_width_ps_plus100 = dn_width[1]
let up_width_ps_minus100 = up_width[2]
let dn_width_ps_minus100 = dn_width[2]
let net_ps_plus100 = up_width[1] - dn_width[1]
let net_ps_minus100 = up_width[2] - dn_width[2]
let net_ps_plus5 = up_width[3] - dn_width[3]
let net_ps_minus5 = up_width[4] - dn_width[4]
let zero_offset_ps = up_width[0] - dn_width[0]
let dead_zone_ok = net_ps_plus5 gt 0 and net_ps_minus5 lt 0 and abs(net_ps_plus5 - net_ps_minus5 - 10) lt 5
let late_small = vecmax(late_level[0,4]) gt 0.5
let late_large = late_level[5] gt 0.5
let late_minus2n = late_level[6] gt 0.5

* LATE set with DIV 2 ns late (UP held) and 2 ns early (DN held), clear at 0.3 ns either way
let late_set_div_late_2ns = late_level[5] gt 0.5
let late_set_div_early_2ns = late_level[6] gt 0.5
let late_clear_div_late_0p3ns = late_level[7] lt 0.5
let late_clear_div_early_0p3ns = late_level[14] lt 0.5
let crossing_skew_ps = vecmax(abs(skew_up))
let crossing_skew_dn_ps = vecmax(abs(skew_dn))

* smallest swept offset that raises the flag, with every larger one raising it too
let late_threshold_ps = -1
let j = 13
repeat 7
  if late_level[j] gt 0.5
    let late_threshold_ps = offsets[j] * 1e12
  else
    break
  end
  let j = j - 1
end

echo "reset_delay_ps = $&reset_delay_ps"
echo "zero_offset_ps = $&zero_offset_ps"
echo "up_width_ps_plus100 = $&up_width_ps_plus100"
echo "dn_width_ps_plus100 = $&dn_width_ps_plus100"
echo "up_width_ps_minus100 = $&up_width_ps_minus100"
echo "dn_width_ps_minus100 = $&dn_width_ps_minus100"
echo "net_ps_plus100 = $&net_ps_plus100"
echo "net_ps_minus100 = $&net_ps_minus100"
echo "net_ps_plus5 = $&net_ps_plus5"
echo "net_ps_minus5 = $&net_ps_minus5"
echo "dead_zone_ok = $&dead_zone_ok"
echo "late_small = $&late_small"
echo "late_large = $&late_large"
echo "late_minus2n = $&late_minus2n"
echo "late_set_div_late_2ns = $&late_set_div_late_2ns"
echo "late_set_div_early_2ns = $&late_set_div_early_2ns"
echo "late_clear_div_late_0p3ns = $&late_clear_div_late_0p3ns"
echo "late_clear_div_early_0p3ns = $&late_clear_div_early_0p3ns"
echo "late_threshold_ps = $&late_threshold_ps"
echo "crossing_skew_ps = $&crossing_skew_ps"
echo "crossing_skew_dn_ps = $&crossing_skew_dn_ps"
.endc
.end
