pfd: reset delay, pulse widths against phase offset, dead zone, late flag after REF and after DIV edges
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/pfd.sp
.option method=trap

.subckt bench_driver VDD VSS A Y
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* DIV offsets in ascending order, so that no DIV period is shorter than a REF period; each
* offset holds for two cycles and the second is measured
.param lag0=-2n lag1=-300p lag2=-100p lag3=-5p lag4=0 lag5=5p lag6=100p lag7=300p
.param lag8=500p lag9=600p lag10=700p lag11=800p lag12=900p lag13=1n lag14=2n
.func start(k, lag) {3n + k*6.25n + lag}

* inverted clocks through 100 ohm into inverters like the reference and divider outputs
vref refsrc 0 pulse({vdd} 0 3n 60p 60p 3.065n 6.25n)
vdiv divsrc 0 pwl(0 {vdd}
+ {start(0,lag0)} {vdd} {start(0,lag0)+60p} 0 {start(0,lag0)+3.125n} 0 {start(0,lag0)+3.185n} {vdd}
+ {start(1,lag0)} {vdd} {start(1,lag0)+60p} 0 {start(1,lag0)+3.125n} 0 {start(1,lag0)+3.185n} {vdd}
+ {start(2,lag1)} {vdd} {start(2,lag1)+60p} 0 {start(2,lag1)+3.125n} 0 {start(2,lag1)+3.185n} {vdd}
+ {start(3,lag1)} {vdd} {start(3,lag1)+60p} 0 {start(3,lag1)+3.125n} 0 {start(3,lag1)+3.185n} {vdd}
+ {start(4,lag2)} {vdd} {start(4,lag2)+60p} 0 {start(4,lag2)+3.125n} 0 {start(4,lag2)+3.185n} {vdd}
+ {start(5,lag2)} {vdd} {start(5,lag2)+60p} 0 {start(5,lag2)+3.125n} 0 {start(5,lag2)+3.185n} {vdd}
+ {start(6,lag3)} {vdd} {start(6,lag3)+60p} 0 {start(6,lag3)+3.125n} 0 {start(6,lag3)+3.185n} {vdd}
+ {start(7,lag3)} {vdd} {start(7,lag3)+60p} 0 {start(7,lag3)+3.125n} 0 {start(7,lag3)+3.185n} {vdd}
+ {start(8,lag4)} {vdd} {start(8,lag4)+60p} 0 {start(8,lag4)+3.125n} 0 {start(8,lag4)+3.185n} {vdd}
+ {start(9,lag4)} {vdd} {start(9,lag4)+60p} 0 {start(9,lag4)+3.125n} 0 {start(9,lag4)+3.185n} {vdd}
+ {start(10,lag5)} {vdd} {start(10,lag5)+60p} 0 {start(10,lag5)+3.125n} 0 {start(10,lag5)+3.185n} {vdd}
+ {start(11,lag5)} {vdd} {start(11,lag5)+60p} 0 {start(11,lag5)+3.125n} 0 {start(11,lag5)+3.185n} {vdd}
+ {start(12,lag6)} {vdd} {start(12,lag6)+60p} 0 {start(12,lag6)+3.125n} 0 {start(12,lag6)+3.185n} {vdd}
+ {start(13,lag6)} {vdd} {start(13,lag6)+60p} 0 {start(13,lag6)+3.125n} 0 {start(13,lag6)+3.185n} {vdd}
+ {start(14,lag7)} {vdd} {start(14,lag7)+60p} 0 {start(14,lag7)+3.125n} 0 {start(14,lag7)+3.185n} {vdd}
+ {start(15,lag7)} {vdd} {start(15,lag7)+60p} 0 {start(15,lag7)+3.125n} 0 {start(15,lag7)+3.185n} {vdd}
+ {start(16,lag8)} {vdd} {start(16,lag8)+60p} 0 {start(16,lag8)+3.125n} 0 {start(16,lag8)+3.185n} {vdd}
+ {start(17,lag8)} {vdd} {start(17,lag8)+60p} 0 {start(17,lag8)+3.125n} 0 {start(17,lag8)+3.185n} {vdd}
+ {start(18,lag9)} {vdd} {start(18,lag9)+60p} 0 {start(18,lag9)+3.125n} 0 {start(18,lag9)+3.185n} {vdd}
+ {start(19,lag9)} {vdd} {start(19,lag9)+60p} 0 {start(19,lag9)+3.125n} 0 {start(19,lag9)+3.185n} {vdd}
+ {start(20,lag10)} {vdd} {start(20,lag10)+60p} 0 {start(20,lag10)+3.125n} 0 {start(20,lag10)+3.185n} {vdd}
+ {start(21,lag10)} {vdd} {start(21,lag10)+60p} 0 {start(21,lag10)+3.125n} 0 {start(21,lag10)+3.185n} {vdd}
+ {start(22,lag11)} {vdd} {start(22,lag11)+60p} 0 {start(22,lag11)+3.125n} 0 {start(22,lag11)+3.185n} {vdd}
+ {start(23,lag11)} {vdd} {start(23,lag11)+60p} 0 {start(23,lag11)+3.125n} 0 {start(23,lag11)+3.185n} {vdd}
+ {start(24,lag12)} {vdd} {start(24,lag12)+60p} 0 {start(24,lag12)+3.125n} 0 {start(24,lag12)+3.185n} {vdd}
+ {start(25,lag12)} {vdd} {start(25,lag12)+60p} 0 {start(25,lag12)+3.125n} 0 {start(25,lag12)+3.185n} {vdd}
+ {start(26,lag13)} {vdd} {start(26,lag13)+60p} 0 {start(26,lag13)+3.125n} 0 {start(26,lag13)+3.185n} {vdd}
+ {start(27,lag13)} {vdd} {start(27,lag13)+60p} 0 {start(27,lag13)+3.125n} 0 {start(27,lag13)+3.185n} {vdd}
+ {start(28,lag14)} {vdd} {start(28,lag14)+60p} 0 {start(28,lag14)+3.125n} 0 {start(28,lag14)+3.185n} {vdd}
+ {start(29,lag14)} {vdd} {start(29,lag14)+60p} 0 {start(29,lag14)+3.125n} 0 {start(29,lag14)+3.185n} {vdd}
+ )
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

.tran 1p 190n 0 10p

.control
set num_threads=1
let offsets = vector(15)
let offsets[0] = -2e-9
let offsets[1] = -3e-10
let offsets[2] = -1e-10
let offsets[3] = -5e-12
let offsets[4] = 0
let offsets[5] = 5e-12
let offsets[6] = 1e-10
let offsets[7] = 3e-10
let offsets[8] = 5e-10
let offsets[9] = 6e-10
let offsets[10] = 7e-10
let offsets[11] = 8e-10
let offsets[12] = 9e-10
let offsets[13] = 1e-9
let offsets[14] = 2e-9
let count = length(offsets)
let up_width = vector(count)
let dn_width = vector(count)
let late_level = vector(count)
let skew_up = vector(count)
let skew_dn = vector(count)
let applied_error = vector(count)
let missed = 0

run
let supply = v(vdd)[0]
let half = supply/2

* each offset's second cycle, from 2.5 ns before its REF edge; LATE is read 5 ns after the edge
let k = 0
repeat 15
  let edge = 3e-9 + (2*k + 1)*6.25e-9
  let from = edge - 2.5e-9
  let to = edge + 3.5e-9
  let tlate = edge + 5e-9
  let ref_t = -1
  let div_t = -1
  let up_r = -1
  let up_f = -1
  let dn_r = -1
  let dn_f = -1
  let upb_f = -1
  let dnb_f = -1
  let late_v = -1
  meas tran ref_t when v(refsrc)=half fall=1 from=$&from to=$&to
  meas tran div_t when v(divsrc)=half fall=1 from=$&from to=$&to
  meas tran up_r when v(up)=half rise=1 from=$&from to=$&to
  meas tran up_f when v(up)=half fall=1 from=$&from to=$&to
  meas tran dn_r when v(dn)=half rise=1 from=$&from to=$&to
  meas tran dn_f when v(dn)=half fall=1 from=$&from to=$&to
  meas tran upb_f when v(upb)=half fall=1 from=$&from to=$&to
  meas tran dnb_f when v(dnb)=half fall=1 from=$&from to=$&to
  meas tran late_v find v(late) at=$&tlate
  if ref_t lt 0 or div_t lt 0 or up_r lt 0 or up_f lt 0 or dn_r lt 0 or dn_f lt 0 or upb_f lt 0 or dnb_f lt 0 or late_v lt -0.1
    let missed = missed + 1
  end
  let applied_error[k] = abs(div_t - ref_t - offsets[k]) * 1e12
  let up_width[k] = (up_f - up_r) * 1e12
  let dn_width[k] = (dn_f - dn_r) * 1e12
  let skew_up[k] = (upb_f - up_r) * 1e12
  let skew_dn[k] = (dnb_f - dn_r) * 1e12
  let late_level[k] = late_v / supply
  let k = k + 1
end

let j = 0
repeat 15
  let o = offsets[j]
  let wu = up_width[j]
  let wd = dn_width[j]
  let lv = late_level[j]
  echo "offset $&o s: up $&wu ps, dn $&wd ps, late $&lv"
  let j = j + 1
end

* the DIV source must follow the offset table to 0.5 ps, and every edge must be found
let schedule_error_ps = vecmax(applied_error)
if missed gt 0 or schedule_error_ps gt 0.5
  echo "error: $&missed cycles lack an edge, DIV source off the offset table by $&schedule_error_ps ps"
  quit 1
end

let reset_delay_ps = (up_width[4] + dn_width[4]) / 2
let up_width_ps_plus100 = up_width[6]
let dn_width_ps_plus100 = dn_width[6]
let up_width_ps_minus100 = up_width[2]
let dn_width_ps_minus100 = dn_width[2]
let net_ps_plus100 = up_width[6] - dn_width[6]
let net_ps_minus100 = up_width[2] - dn_width[2]
let net_ps_plus5 = up_width[5] - dn_width[5]
let net_ps_minus5 = up_width[3] - dn_width[3]
let zero_offset_ps = up_width[4] - dn_width[4]
let dead_zone_ok = net_ps_plus5 gt 0 and net_ps_minus5 lt 0 and abs(net_ps_plus5 - net_ps_minus5 - 10) lt 5
let late_small = vecmax(late_level[2,6]) gt 0.5
let late_large = late_level[14] gt 0.5
let late_minus2n = late_level[0] gt 0.5

* LATE set with DIV 2 ns late (UP held) and 2 ns early (DN held), clear at 0.3 ns either way
let late_set_div_late_2ns = late_level[14] gt 0.5
let late_set_div_early_2ns = late_level[0] gt 0.5
let late_clear_div_late_0p3ns = late_level[7] lt 0.5
let late_clear_div_early_0p3ns = late_level[1] lt 0.5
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
