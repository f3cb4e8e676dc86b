charge pump transient: preset through the filter, hold, sign and charge of single pulses
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/pump.sp
.include spice/pumpamp.sp
.include spice/filter.sp
.option method=trap

.subckt bench_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

* a logic input as the pfd or the sequencer drives it: true and complement from inverters
.subckt bench_drive VDD VSS IN Q QB
x1 VDD VSS IN QB bench_inv
x2 VDD VSS QB Q bench_inv
.ends bench_drive

vdd vdd 0 {vdd}

* copy a: vctrl held by a stiff source, for the charge of single pulses
xbias_a vdd 0 vdd ib_pump_a ib_osc_a ib_amp_a ib_buf_a vpreset_a bias
xlo_a ib_osc_a ib_osc_a 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb_a ib_buf_a ib_buf_a 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vupi_a upi_a 0 dc 0 pwl(0 0 1.3u 0 1.3001u {vdd} 1.3006u {vdd} 1.3007u 0 1.5u 0 1.5001u {vdd} 1.5003u {vdd} 1.5004u 0)
vdni_a dni_a 0 dc 0 pwl(0 0 1.4u 0 1.4001u {vdd} 1.4006u {vdd} 1.4007u 0 1.5u 0 1.5001u {vdd} 1.5003u {vdd} 1.5004u 0)
xdu_a vdd 0 upi_a up_a upb_a bench_drive
xdd_a vdd 0 dni_a dn_a dnb_a bench_drive
xpump_a vdd_pump 0 up_a upb_a dn_a dnb_a 0 0 vpreset_a ib_pump_a vctrl_a dummy_a pump
xamp_a vdd_amp 0 vctrl_a dummy_a ib_amp_a pumpamp
vdd_pump vdd_pump 0 {vdd}
vdd_amp vdd_amp 0 {vdd}
vc_a vcs_a 0 dc 0.85
vm_a vcs_a vctrl_a 0
cw_vctrl_a vctrl_a 0 20f
cw_dummy_a dummy_a 0 5f
cw_ib_pump_a ib_pump_a 0 20f
cw_ib_amp_a ib_amp_a 0 20f

* copy b: the filter on vctrl, for preset, hold and sign
xbias_b vdd 0 vdd ib_pump_b ib_osc_b ib_amp_b ib_buf_b vpreset_b bias
xlo_b ib_osc_b ib_osc_b 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb_b ib_buf_b ib_buf_b 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vupi_b upi_b 0 pwl(0 0 1.3u 0 1.3001u {vdd} 1.32u {vdd} 1.3201u 0 1.8u 0 1.8001u {vdd} 1.8006u {vdd} 1.8007u 0 2.2u 0 2.2001u {vdd} 2.2003u {vdd} 2.2004u 0)
vdni_b dni_b 0 pwl(0 0 2.1u 0 2.1001u {vdd} 2.1006u {vdd} 2.1007u 0 2.2u 0 2.2001u {vdd} 2.2003u {vdd} 2.2004u 0)
vhdi_b hdi_b 0 pwl(0 {vdd} 1.7u {vdd} 1.71u 0)
vpri_b pri_b 0 pwl(0 0 0.1u 0 0.11u {vdd} 1.2u {vdd} 1.21u 0)
xdu_b vdd 0 upi_b up_b upb_b bench_drive
xdd_b vdd 0 dni_b dn_b dnb_b bench_drive
xdh_b vdd 0 hdi_b hold_b holdb_b bench_drive
xdp_b vdd 0 pri_b preset_b presetb_b bench_drive
xpump_b vdd 0 up_b upb_b dn_b dnb_b hold_b preset_b vpreset_b ib_pump_b vctrl_b dummy_b pump
xamp_b vdd 0 vctrl_b dummy_b ib_amp_b pumpamp
xfilter_b vctrl_b 0 filter
cw_vctrl_b vctrl_b 0 20f
cw_dummy_b dummy_b 0 5f
cw_vpreset_b vpreset_b 0 20f
cw_ib_pump_b ib_pump_b 0 20f
cw_ib_amp_b ib_amp_b 0 20f
.ic v(vctrl_b)=0.1 v(xfilter_b.nc)=0.1

* copies c and d: preset through the filter from 0 v and from the supply, hold set, no pulses
xbias_c vdd 0 vdd ib_pump_c ib_osc_c ib_amp_c ib_buf_c vpreset_c bias
xlo_c ib_osc_c ib_osc_c 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb_c ib_buf_c ib_buf_c 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdp_c vdd 0 pri_c preset_c presetb_c bench_drive
xpump_c vdd 0 0 vdd 0 vdd vdd preset_c vpreset_c ib_pump_c vctrl_c dummy_c pump
xamp_c vdd 0 vctrl_c dummy_c ib_amp_c pumpamp
xfilter_c vctrl_c 0 filter
cw_vctrl_c vctrl_c 0 20f
cw_dummy_c dummy_c 0 5f
cw_vpreset_c vpreset_c 0 20f
cw_ib_pump_c ib_pump_c 0 20f
cw_ib_amp_c ib_amp_c 0 20f

xbias_d vdd 0 vdd ib_pump_d ib_osc_d ib_amp_d ib_buf_d vpreset_d bias
xlo_d ib_osc_d ib_osc_d 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb_d ib_buf_d ib_buf_d 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdp_d vdd 0 pri_c preset_d presetb_d bench_drive
xpump_d vdd 0 0 vdd 0 vdd vdd preset_d vpreset_d ib_pump_d vctrl_d dummy_d pump
xamp_d vdd 0 vctrl_d dummy_d ib_amp_d pumpamp
xfilter_d vctrl_d 0 filter
cw_vctrl_d vctrl_d 0 20f
cw_dummy_d dummy_d 0 5f
cw_vpreset_d vpreset_d 0 20f
cw_ib_pump_d ib_pump_d 0 20f
cw_ib_amp_d ib_amp_d 0 20f

vpri_c pri_c 0 pwl(0 0 0.1u 0 0.11u {vdd})
.ic v(vctrl_c)=0 v(xfilter_c.nc)=0 v(vctrl_d)={vdd} v(xfilter_d.nc)={vdd}

.control
set num_threads=1

* preset from 0.1 v, hold with a 20 ns up pulse, one up and one dn pulse of 0.5 ns, then both together for 0.2 ns as in lock
op
* each copy's own unloaded vpreset, which differs between copies under mismatch
let vpreset_ref = v(vpreset_a)
set vref = $&vpreset_ref
let vpreset_b_ref = v(vpreset_b)
set vref_b = $&vpreset_b_ref
let vpreset_c_ref = v(vpreset_c)
set vref_c = $&vpreset_c_ref
let vpreset_d_ref = v(vpreset_d)
set vref_d = $&vpreset_d_ref
* the tighter truncation tolerance lets the step grow to 1 ns between pulses and keeps the
* charge of each pulse within a few fc of a run with 0.2 ns steps
option trtol=1
tran 10p 3u 0 1n
meas tran vctrl_preset find v(vctrl_b) at=1.1u
meas tran c1_preset find v(xfilter_b.nc) at=1.1u
let preset_err_mv = (vctrl_preset - $vref_b)*1e3
let preset_c1_err_mv = (c1_preset - $vref_b)*1e3
echo "preset_err_mv = $&preset_err_mv"
echo "preset_c1_err_mv = $&preset_c1_err_mv"
meas tran vctrl_hold_start find v(vctrl_b) at=1.25u
meas tran vctrl_hold_end find v(vctrl_b) at=1.65u
let hold_drift_mv = (vctrl_hold_end - vctrl_hold_start)*1e3
echo "hold_drift_mv = $&hold_drift_mv"
meas tran vctrl_before_up find v(vctrl_b) at=1.78u
meas tran vctrl_after_up find v(vctrl_b) at=2.05u
meas tran vctrl_after_dn find v(vctrl_b) at=2.15u
meas tran vctrl_after_both find v(vctrl_b) at=2.45u
let up_step_mv = (vctrl_after_up - vctrl_before_up)*1e3
let dn_step_mv = (vctrl_after_dn - vctrl_after_up)*1e3
let both_step_mv = (vctrl_after_both - vctrl_after_dn)*1e3
echo "both_step_mv = $&both_step_mv"
echo "up_step_mv = $&up_step_mv"
echo "dn_step_mv = $&dn_step_mv"
* charge of a 0.5 ns up, a 0.5 ns dn and a 0.2 ns pair of both into 0.85 v (ideal 250, 250 and 0 fc)
meas tran q_up integ i(vm_a) from=1.299u to=1.35u
meas tran q_dn integ i(vm_a) from=1.399u to=1.45u
meas tran q_both integ i(vm_a) from=1.499u to=1.55u
let up_fc = q_up*1e15
let dn_fc = -q_dn*1e15
let both_fc = -q_both*1e15
echo "up_fc = $&up_fc"
echo "dn_fc = $&dn_fc"
echo "both_fc = $&both_fc"

set sign_ok = 0
if up_step_mv < -2
  if dn_step_mv > 2
    set sign_ok = 1
  end
end
echo "sign_ok = $sign_ok"

* preset settling from 0 v and from the supply to within 5 mv of the unloaded vpreset
let band_low = $vref_c - 5e-3
let band_high = $vref_d + 5e-3
set low = $&band_low
set high = $&band_high
meas tran t_preset_low when v(vctrl_c)=$low rise=1
meas tran t_preset_high when v(vctrl_d)=$high fall=1
meas tran vctrl_low_end find v(vctrl_c) at=3u
meas tran vctrl_high_end find v(vctrl_d) at=3u
let preset_low_us = (t_preset_low - 0.1u)*1e6
let preset_high_us = (t_preset_high - 0.1u)*1e6
let preset_low_end_mv = (vctrl_low_end - $vref_c)*1e3
let preset_high_end_mv = (vctrl_high_end - $vref_d)*1e3
echo "vpreset_v = $vref"
echo "preset_low_us = $&preset_low_us"
echo "preset_high_us = $&preset_high_us"
echo "preset_low_end_mv = $&preset_low_end_mv"
echo "preset_high_end_mv = $&preset_high_end_mv"
.endc
.end
