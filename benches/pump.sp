charge pump: up and down currents, match, pumpamp offset and bandwidth, vctrl load, icp r1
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

* vctrl held by a stiff source, for the dc currents and the ac load
xbias_a vdd 0 vdd ib_pump_a ib_osc_a ib_amp_a ib_buf_a vpreset_a bias
xlo_a ib_osc_a ib_osc_a 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb_a ib_buf_a ib_buf_a 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vupi_a upi_a 0 dc 0
vdni_a dni_a 0 dc 0
xdu_a vdd 0 upi_a up_a upb_a bench_drive
xdd_a vdd 0 dni_a dn_a dnb_a bench_drive
xpump_a vdd_pump 0 up_a upb_a dn_a dnb_a 0 0 vpreset_a ib_pump_a vctrl_a dummy_a pump
xamp_a vdd_amp 0 vctrl_a dummy_a ib_amp_a pumpamp
vdd_pump vdd_pump 0 {vdd}
vdd_amp vdd_amp 0 {vdd}
vc_a vcs_a 0 dc 0.85 ac 1
vm_a vcs_a vctrl_a 0
cw_vctrl_a vctrl_a 0 20f
cw_dummy_a dummy_a 0 5f
cw_ib_pump_a ib_pump_a 0 20f
cw_ib_amp_a ib_amp_a 0 20f

* filter copy for r1
vr1 fr 0 dc 0 ac 1
xfilter_r fr 0 filter

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = $&vsup

* dc currents, up sinks from vctrl and dn sources into it
set worst = 0
foreach level 0.40 0.85 1.30
  set unit = 0
  set tag = v85
  if $level < 0.5
    set tag = v40
  end
  if $level > 1
    set unit = 1
    set tag = v30
  end
  alter vc_a dc = $level
  alter vupi_a dc = 0
  alter vdni_a dc = 0
  op
  let idle_ua = -i(vm_a)*1e6
  let offset_mv = (v(dummy_a) - v(vctrl_a))*1e3
  echo "idle_ua_$unit$tag = $&idle_ua"
  if $level > 0.8
    if $level < 0.9
      let pump_power_mw = -i(vdd_pump)*v(vdd)*1e3
      let amp_power_mw = -i(vdd_amp)*v(vdd)*1e3
      let vpreset_v = v(vpreset_a)
      echo "pump_power_mw = $&pump_power_mw"
      echo "amp_power_mw = $&amp_power_mw"
      echo "vpreset_v = $&vpreset_v"
    end
  end
  echo "amp_offset_mv_$unit$tag = $&offset_mv"

  * pumpamp bandwidth with the pump on dummy, and the capacitance on vctrl, both idle
  ac dec 20 1meg 3g
  let gain = mag(v(dummy_a))
  meas ac amp_bw_hz_$unit$tag find frequency when gain=0.7071 fall=last
  let bw_mhz = amp_bw_hz_$unit$tag/1e6
  let peak = vecmax(gain)
  echo "amp_bw_mhz_$unit$tag = $&bw_mhz"
  echo "amp_peak_$unit$tag = $&peak"
  ac lin 1 100meg 100meg
  let c_pf = imag(i(vm_a))/(2*pi*100e6)*1e12
  echo "c_vctrl_pf_$unit$tag = $&c_pf"

  alter vupi_a dc = $vs
  op
  let up_ua = i(vm_a)*1e6
  set up = $&up_ua
  alter vupi_a dc = 0
  alter vdni_a dc = $vs
  op
  let dn_ua = -i(vm_a)*1e6
  alter vdni_a dc = 0
  let mismatch = 200*($up - dn_ua)/($up + dn_ua)
  let size = abs(mismatch)
  if size > $worst
    set worst = $&size
  end
  echo "up_ua_$unit$tag = $up"
  echo "dn_ua_$unit$tag = $&dn_ua"
  echo "mismatch_pct_$unit$tag = $&mismatch"
  if $level > 0.8
    if $level < 0.9
      let icp_ua = ($up + dn_ua)/2
      set icp = $&icp_ua
    end
  end
end
echo "mismatch_pct_max = $worst"

* icp at 0.85 v and icp r1 against the filter's own resistor
ac lin 1 100meg 100meg
let r1_ohm = 1/real(-i(vr1))
let icp_r1_v = $icp*1e-6*r1_ohm
echo "icp_ua = $icp"
echo "icp_r1_v = $&icp_r1_v"
.endc
.end
