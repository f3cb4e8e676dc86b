refbuf: input delay and duty, ref80 toggle, PRESENT at REF/4 and its edge position, state held across a 2 us loss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/refbuf.sp
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* 160 MHz clock with 100 ps edges, stopped low from 98.5 ns to 2098.5 ns
vclock clock 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
vgate gate 0 pwl(0 1 98.5n 1 98.6n 0 2098.5n 0 2098.6n 1)
bsource source 0 v = v(clock) * v(gate)
rsource source pad 50
cw_pad pad 0 2p

xdut vdd vss pad ref ref80 present refbuf

* pfd, logic clock tree and wire
cw_ref ref 0 40f
cw_ref80 ref80 0 20f
cw_present present 0 20f

.tran 2p 2200n 0 50p

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply/2

meas tran t_in_rise when v(pad)=half rise=4
meas tran t_ref_rise when v(ref)=half rise=4
meas tran t_in_fall when v(pad)=half fall=4
meas tran t_ref_fall when v(ref)=half fall=4
meas tran t_ref_rise5 when v(ref)=half rise=5
let ref_delay_ps = (t_ref_rise - t_in_rise) * 1e12
let ref_delay_fall_ps = (t_ref_fall - t_in_fall) * 1e12
let ref_duty_pct = (t_ref_fall - t_ref_rise) / (t_ref_rise5 - t_ref_rise) * 100

* ref80 and present periods and their edge positions
meas tran t80_a when v(ref80)=half cross=3
meas tran t80_b when v(ref80)=half cross=5
meas tran tp_a when v(present)=half cross=3
meas tran tp_b when v(present)=half cross=5
meas tran tref_r when v(ref)=half rise=1 from=32n
meas tran t80_r when v(ref80)=half cross=1 from=32n
meas tran tp_f when v(present)=half cross=1 from=35n
* the falling REF edge that moved PRESENT: the one in the 3 ns before it
let tp_from = tp_f - 3n
meas tran tref_f when v(ref)=half fall=1 from=$&tp_from
let ref80_period_ns = (t80_b - t80_a) * 1e9
let present_period_ns = (tp_b - tp_a) * 1e9
let ref80_delay_ps = (t80_r - tref_r) * 1e12
let present_delay_ps = (tp_f - tref_f) * 1e12

* PRESENT's distance to the nearest rising REF edge (where DIV80 moves in lock), the
* smallest over four PRESENT edges; half a REF period is 3.125 ns
let present_edge_distance_ns = 1
let j = 0
repeat 4
  let jc = j + 3
  meas tran tpe when v(present)=half cross=$&jc
  let tpe_from = tpe - 6.25n
  meas tran tre_before when v(ref)=half rise=1 from=$&tpe_from
  meas tran tre_after when v(ref)=half rise=1 from=$&tpe
  if tre_before gt tpe
    let tre_before = tre_before - 6.25n
  end
  let dist = (tpe - tre_before) * 1e9
  if tre_after - tpe lt tpe - tre_before
    let dist = (tre_after - tpe) * 1e9
  end
  if j eq 0
    let present_edge_distance_ns = dist
  end
  if dist lt present_edge_distance_ns
    let present_edge_distance_ns = dist
  end
  let j = j + 1
end

* state kept through the loss and toggling after it
meas tran r80_before find v(ref80) at=110n
meas tran r80_after find v(ref80) at=2090n
meas tran p_before find v(present) at=110n
meas tran p_after find v(present) at=2090n
meas tran t80_c when v(ref80)=half cross=1 from=2100n
meas tran t80_d when v(ref80)=half cross=3 from=2100n
meas tran tp_c when v(present)=half cross=1 from=2100n
meas tran tp_d when v(present)=half cross=3 from=2100n
* first PRESENT change after the reference returns at 2098.6 ns, within the div80
* detector's three DIV80 cycles (37.5 ns)
meas tran tp_restart when v(present)=half cross=1 from=2098.6n
let present_restart_ns = (tp_restart - 2098.6n) * 1e9
let held = abs(r80_before - r80_after) lt 0.05*supply and abs(p_before - p_after) lt 0.05*supply
let rails = (r80_before lt 0.05*supply or r80_before gt 0.95*supply) and (p_before lt 0.05*supply or p_before gt 0.95*supply)
let after80 = abs((t80_d - t80_c) - 12.5e-9) lt 0.1n
let afterp = abs((tp_d - tp_c) - 25e-9) lt 0.1n
let ref80_ok = abs(ref80_period_ns - 12.5) lt 0.1 and ref80_delay_ps gt 0 and ref80_delay_ps lt 500 and held and rails and after80
let present_ok = abs(present_period_ns - 25) lt 0.1 and present_delay_ps gt 0 and present_delay_ps lt 500 and held and rails and afterp and present_restart_ns lt 37.5

meas tran ivdd avg i(vdd) from=22.25n to=97.25n
let power_mw = -ivdd * supply * 1e3
meas tran ref80_start find v(ref80) at=0.5n
meas tran present_start find v(present) at=0.5n

echo "ref_delay_ps = $&ref_delay_ps"
echo "ref_delay_fall_ps = $&ref_delay_fall_ps"
echo "ref_duty_pct = $&ref_duty_pct"
echo "ref80_delay_ps = $&ref80_delay_ps"
echo "present_delay_ps = $&present_delay_ps"
echo "present_period_ns = $&present_period_ns"
echo "present_edge_distance_ns = $&present_edge_distance_ns"
echo "ref80_period_ns = $&ref80_period_ns"
echo "present_restart_ns = $&present_restart_ns"
echo "ref80_ok = $&ref80_ok"
echo "present_ok = $&present_ok"
echo "power_mw = $&power_mw"
echo "ref80_start_v = $&ref80_start"
echo "present_start_v = $&present_start"
.endc
.end
