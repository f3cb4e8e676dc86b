gate: bias from its operating point, oscillator from rest at one lock point, tank buffer and output gate into 200 fF, enable and disable swept over a clock period and bisected to the phase at which the first retiming stage resolves latest
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* lock point: band code and VCTRL, set by benches/gate.sh from benches/gate_presets.txt
.param band=8 vlock=0.8639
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

* times set in the control block as the run goes on: the measured clock period in ns, the
* bisection's OUT_EN edges in ns, and the start of the reference loss in ns
vper per 0 dc 0.24
vte te 0 dc 1e3
vtd td 0 dc 1e3
vtl tl 0 dc 1e3

* band bits, and vctrl through the filter's resistance
vb0 b0 0 {vdd*(band - 2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
vvc vcsrc 0 {vlock}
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

* out_en sweep: opening k at 81 ns + k*(16 + 1/24) periods, closing 7 periods later, so
* that 24 openings and 24 closings each step through one period in 1/24 of it. The output
* follows OUT_EN by up to 4.8 periods (ss 125 C), so each closing lasts 9 periods.
.func at(k) {81n + k*(16 + 1/24)*v(per)*1n}
.func open(k) {step(at(k)) - step(at(k) + 7*v(per)*1n)}
* reference loss after the bisection: a last opening, dropped after 8 periods while the
* oscillator runs on; clear is set 8 periods later and the oscillator and bias stop 6 periods
* after that
.func loss(n) {v(tl)*1n + n*v(per)*1n}

* the bias starts at its operating point and the oscillator and buffers are enabled at 1 ns.
* Clear is released at 69 ns and the sweep starts at 81 ns, 60 ns after the tank starts, once
* the tank and the buffers' duty cycle loops have settled (the sequencer waits 100 ns).
ben_bias bsrc 0 v = {vdd}*(1 - step(loss(22)))
rbias bsrc en_bias 500
cw_en_bias en_bias 0 10f
ben esrc 0 v = {vdd}*(step(1n) - step(loss(22)))
ren esrc en 500
cw_en en 0 10f
bclr csrc 0 v = {vdd}*(1 - step(69n) + step(loss(16)))
rclr csrc clear 500
cw_clear clear 0 10f
bout osrc 0 v = {vdd}*(open(0) + open(1) + open(2) + open(3) + open(4) + open(5) + open(6) + open(7)
+ + open(8) + open(9) + open(10) + open(11) + open(12) + open(13) + open(14) + open(15)
+ + open(16) + open(17) + open(18) + open(19) + open(20) + open(21) + open(22) + open(23)
+ + step(v(te)*1n) - step(v(td)*1n) + step(loss(0)) - step(loss(8)))
rout osrc out_en 500
cw_out_en out_en 0 10f

* a pulse of 0.1 ns and 1 mA into one side 20 ns after the enable, once the tail is up, stands
* for the noise that starts the tank
istart tp 0 pulse(0 1m 21n 50p 50p 0.1n 1)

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

* every flip-flop of the gate starts in its enabled state and must be cleared
.ic v(xgate.sync1)=0 v(xgate.sync2)={vdd} v(xgate.sync3)=0 v(xgate.enable)={vdd}
* KLU: the same figures as the default solver, 14 % sooner (tt)
.option method=trap klu
.save v(vdd) v(ib_buf) v(ckp) v(ckn) v(clk_out) v(out_en) v(clear) i(vdd_buf) i(vdd_gate)
+ v(xgate.ckf) v(xgate.sync1)

* the run is stopped in the control block once the oscillator has stopped
.tran 5p 300n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the operating point must have found the bias in its conducting state, steady before the
* oscillator's enable
stop when time > 0.9n
run
let ib_early = 0
let ib_late = 0
meas tran ib_early find v(ib_buf) at=0.2n > /dev/null
meas tran ib_late find v(ib_buf) at=0.9n > /dev/null
if (ib_late lt 0.3) or (abs(ib_late - ib_early) gt 0.005)
  echo "error: the bias is not up and steady, ib_buf $&ib_early V at 0.2 ns and $&ib_late V at 0.9 ns"
  quit 1
end
delete all

* the period from 36 periods of ckn just ahead of the sweep, with the tank settled
stop when time > 79n
resume
delete all
let supply = v(vdd)[0]
let half = supply/2
let tck1 = 0
let tck2 = 0
meas tran tck1 when v(ckn)=half rise=1 from=69n > /dev/null
meas tran tck2 when v(ckn)=half rise=37 from=69n > /dev/null
let period = (tck2 - tck1) / 36
if (tck1 le 69n) or (tck2 le tck1) or (tck2 gt 79n)
  echo "error: ckn has no 36 whole periods between 69 and 79 ns"
  quit 1
end
let per_ns = period*1e9
alter vper dc = per_ns
let freq_ghz = 1e-9 / period
echo "freq_ghz = $&freq_ghz"

* sweep, up to the second clock edge after its last closing
let sweep_step = (16 + 1/24)*period
let last_close = 81n + 23*sweep_step + 7*period
let t_pause = last_close + 3.5*period
stop when time > $&t_pause
resume
delete all

* both buffer outputs over 40 periods from 10 ns ahead of the sweep
let ckp_swing = 0
let ckn_swing = 0
meas tran ckp_hi max v(ckp) from=71n to=81n > /dev/null
meas tran ckp_lo min v(ckp) from=71n to=81n > /dev/null
meas tran ckn_hi max v(ckn) from=71n to=81n > /dev/null
meas tran ckn_lo min v(ckn) from=71n to=81n > /dev/null
let ckp_swing = (ckp_hi - ckp_lo)/supply*100
let ckn_swing = (ckn_hi - ckn_lo)/supply*100
echo "ckp_swing_pct = $&ckp_swing"
echo "ckn_swing_pct = $&ckn_swing"
let ckp_r = 0
let ckp_f = 0
let ckp_e = 0
meas tran ckp_r when v(ckp)=half rise=1 from=71n > /dev/null
meas tran ckp_f when v(ckp)=half fall=40 from=$&ckp_r > /dev/null
meas tran ckp_e when v(ckp)=half rise=41 from=71n > /dev/null
let ckp_duty_pct = ((ckp_f - ckp_r) - 39*(ckp_e - ckp_r)/40)/((ckp_e - ckp_r)/40)*100
if (ckp_r le 71n) or (ckp_f le ckp_r) or (ckp_e le ckp_f)
  echo "error: ckp duty not measured"
  quit 1
end
echo "ckp_duty_pct = $&ckp_duty_pct"

* power over four periods of the fifth opening's output, from three quarters of a period after
* its first rising edge, and idle once it has stopped, ahead of the next opening's output. The
* output follows OUT_EN by 3 to 8 periods over the corners, so a window fixed to OUT_EN would
* take in part of the stop at the fast corners.
let t_src = 81n + 4*sweep_step
let t_on = 0
meas tran t_on when v(clk_out)=half rise=1 from=$&t_src > /dev/null
if (t_on le t_src) or (t_on gt t_src + 8*period)
  echo "error: no output after the fifth opening"
  quit 1
end
let t_open = t_on + 0.75*period
let t_shut = t_open + 4*period
let t_idle = t_src + 15*period
let t_idle_end = t_idle + 3*period
let ibuf = 1
let igate_on = 1
let igate_off = 1
meas tran ibuf avg i(vdd_buf) from=$&t_open to=$&t_shut > /dev/null
meas tran igate_on avg i(vdd_gate) from=$&t_open to=$&t_shut > /dev/null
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

* retiming of each swept edge. Edge 1 is the first rising CK edge after the OUT_EN source's
* mid-swing time and the lead the time from the OUT_EN edge to it. The ckf edge that caught
* the OUT_EN edge is the last before sync1's mid-swing (sync1 is the inverse of OUT_EN), counted
* in whole periods from edge 1.
* Edges are searched from half a period away, and each search start is checked to within 1 ps,
* since echoed times keep six digits.
let lead_e = vector(24)
let lead_d = vector(24)
let case_e = vector(24)
let case_d = vector(24)
let k = 0
while k lt 48
  let kk = floor(k/2)
  let t_src = 81n + kk*sweep_step
  if k ne 2*kk
    let t_src = t_src + 7*period
  end
  let t_from = t_src - period/2
  let edge_a = 0
  meas tran edge_a when v(ckn)=half rise=1 from=$&t_from > /dev/null
  if (edge_a lt t_from - 1p) or (edge_a gt t_from + 1.5*period)
    echo "error: no CK edge near the swept OUT_EN edge at $&t_src s"
    quit 1
  end
  let edge1 = edge_a
  if edge_a le t_src
    let t_from = edge_a + period/2
    let edge1 = 0
    meas tran edge1 when v(ckn)=half rise=1 from=$&t_from > /dev/null
    if (edge1 lt t_from - 1p) or (edge1 gt t_from + period)
      echo "error: no CK edge after the swept OUT_EN edge at $&t_src s"
      quit 1
    end
  end
  let catch = 0
  let sync_edge = 0
  if k eq 2*kk
    meas tran sync_edge when v(xgate.sync1)=half fall=1 from=$&t_src > /dev/null
  else
    meas tran sync_edge when v(xgate.sync1)=half rise=1 from=$&t_src > /dev/null
  end
  let t_from = sync_edge - 1.5*period
  meas tran catch when v(xgate.ckf)=half rise=last from=$&t_from to=$&sync_edge > /dev/null
  if (catch lt t_from - 1p) or (sync_edge le t_src) or (sync_edge gt t_src + 5*period)
    echo "error: sync1 does not follow the swept OUT_EN edge at $&t_src s"
    quit 1
  end
  let edge_count = floor((catch - edge1)/period)
  if k eq 2*kk
    let lead_e[kk] = edge1 - t_src
    let case_e[kk] = edge_count
  else
    let lead_d[kk] = edge1 - t_src
    let case_d[kk] = edge_count
  end
  let k = k + 1
end

* initial brackets. Each swept edge is caught at one of two successive ckf edges, counted from
* the CK edge after it; the earlier (case a) needs the longer lead. The bracket runs from the
* longest lead of case b to the shortest of case a, which must not overlap, widened by 1 ps
* so that the small offset between measured and predicted edges cannot leave the boundary out.
let first_e = vecmin(case_e)
let first_d = vecmin(case_d)
let a_e = period
let b_e = 0
let a_d = period
let b_d = 0
let kk = 0
while kk lt 24
  if (case_e[kk] gt first_e + 1) or (case_d[kk] gt first_d + 1)
    echo "error: the swept edges are caught over more than two ckf edges"
    print lead_e case_e lead_d case_d
    quit 1
  end
  if (case_e[kk] eq first_e) and (lead_e[kk] lt a_e)
    let a_e = lead_e[kk]
  end
  if (case_e[kk] gt first_e) and (lead_e[kk] gt b_e)
    let b_e = lead_e[kk]
  end
  if (case_d[kk] eq first_d) and (lead_d[kk] lt a_d)
    let a_d = lead_d[kk]
  end
  if (case_d[kk] gt first_d) and (lead_d[kk] gt b_d)
    let b_d = lead_d[kk]
  end
  let kk = kk + 1
end
if (a_e eq period) or (b_e eq 0) or (a_e le b_e) or (a_d eq period) or (b_d eq 0) or (a_d le b_d)
  echo "error: the swept edges do not split at one lead"
  print lead_e case_e lead_d case_d
  quit 1
end
let a_e = a_e + 1p
let b_e = b_e - 1p
let a_d = a_d + 1p
let b_d = b_d - 1p

* bisection. Each step places an enable nine CK periods after the last disable and a disable
* six periods after the enable, each at the middle of its bracket ahead of a CK edge predicted
* from the six edges before the step's pause, and halves both brackets by the cases found.
* Every step has the same history, so the prediction's small error is the same in each. The
* sources' edge times are changed while OUT_EN is still.
let bracket = 0.1p
let steps = 0
let src_ae = 0
let src_be = 0
let src_ad = 0
let src_bd = 0
let edge_prev = last_close
while ((a_e - b_e) gt bracket) or ((a_d - b_d) gt bracket)
  if steps ge 10
    echo "error: the bisection did not close within 10 steps"
    quit 1
  end

  let k = 0
  while k lt 2
    * CK edges ahead of the pause
    let t_from = t_pause - 6.5*period
    let ck_mean = 0
    let j = 1
    while j le 6
      let ck_edge = 0
      meas tran ck_edge when v(ckn)=half rise=$&j from=$&t_from > /dev/null
      if (ck_edge lt t_from - 1p) or (ck_edge gt t_pause)
        echo "error: no CK edges ahead of bisection step $&steps"
        quit 1
      end
      let ck_mean = ck_mean + ck_edge/6
      let j = j + 1
    end
    if k eq 0
      let lead = (a_e + b_e)/2
      let gap = 9*period
    else
      let lead = (a_d + b_d)/2
      let gap = 6*period
    end
    let edge = ck_mean + (floor((edge_prev + gap - ck_mean)/period) + 0.5)*period
    let t_src = edge - lead
    let t_ns = t_src*1e9
    if k eq 0
      let far_ns = 1e3
      alter vte dc = t_ns
      alter vtd dc = far_ns
    else
      alter vtd dc = t_ns
    end
    let t_pause = edge + 3.5*period
    stop when time > $&t_pause
    resume
    delete all

    let t_from = edge - period/2
    let edge1 = 0
    meas tran edge1 when v(ckn)=half rise=1 from=$&t_from > /dev/null
    if (edge1 lt t_from - 1p) or (abs(edge1 - edge) gt 1p)
      echo "error: the CK edge of bisection step $&steps is not where it was predicted"
      print edge edge1
      quit 1
    end
    let catch = 0
    let sync_edge = 0
    if k eq 0
      meas tran sync_edge when v(xgate.sync1)=half fall=1 from=$&t_src > /dev/null
    else
      meas tran sync_edge when v(xgate.sync1)=half rise=1 from=$&t_src > /dev/null
    end
    let t_from = sync_edge - 1.5*period
    meas tran catch when v(xgate.ckf)=half rise=last from=$&t_from to=$&sync_edge > /dev/null
    if (catch lt t_from - 1p) or (sync_edge le t_src) or (sync_edge gt t_pause)
      echo "error: sync1 does not follow the OUT_EN edge of bisection step $&steps"
      quit 1
    end
    let edge_count = floor((catch - edge1)/period)
    if k eq 0
      if edge_count eq first_e
        let a_e = lead
        let src_ae = t_src
      else
        let b_e = lead
        let src_be = t_src
      end
    else
      if edge_count eq first_d
        let a_d = lead
        let src_ad = t_src
      else
        let b_d = lead
        let src_bd = t_src
      end
    end
    let edge_prev = edge1
    let k = k + 1
  end
  let steps = steps + 1
end
if (src_ae eq 0) or (src_be eq 0) or (src_ad eq 0) or (src_bd eq 0)
  echo "error: a bracket's end was never run in the bisection"
  quit 1
end
echo "bisection_steps = $&steps"

* reference loss 9 periods after the last disable, then the oscillator's stop
let t_loss = edge_prev + 9*period
let tl_ns = t_loss*1e9
alter vtl dc = tl_ns
let t_end = t_loss + 22*period + 1.2n
stop when time > $&t_end
resume
delete all

* the worst phases: each bracket's end of case a, where the first flip-flop resolves latest.
* The phase is OUT_EN's mid-swing time after the last rising CK edge, and the pulse the first
* high pulse of CLK_OUT after the enable, or the last before the disable, the shorter of the
* bracket's two ends.
let enable_worst_phase_ps = 0
let enable_worst_pulse_pct = 0
let disable_worst_phase_ps = 0
let disable_worst_pulse_pct = 0
let k = 0
while k lt 4
  if k eq 0
    let t_src = src_ae
  end
  if k eq 1
    let t_src = src_be
  end
  if k eq 2
    let t_src = src_ad
  end
  if k eq 3
    let t_src = src_bd
  end
  let t_from = t_src - 50p
  let t_to = t_src + 9.5*period
  let t_edge = 0
  let t_rise = 0
  let t_fall = 0
  if k lt 2
    meas tran t_edge when v(out_en)=half rise=1 from=$&t_from > /dev/null
    meas tran t_rise when v(clk_out)=half rise=1 from=$&t_from > /dev/null
    meas tran t_fall when v(clk_out)=half fall=1 from=$&t_rise > /dev/null
  else
    meas tran t_edge when v(out_en)=half fall=1 from=$&t_from > /dev/null
    meas tran t_fall when v(clk_out)=half fall=last from=$&t_from to=$&t_to > /dev/null
    let t_back = t_fall - period
    meas tran t_rise when v(clk_out)=half rise=1 from=$&t_back > /dev/null
  end
  if (t_edge lt t_from - 1p) or (t_rise lt t_from - 1p) or (t_fall le t_rise) or (t_fall gt t_to)
    echo "error: no output pulse after the bisected OUT_EN edge at $&t_src s"
    quit 1
  end
  let t_from = t_edge - 1.5*period
  let t_ck = 0
  meas tran t_ck when v(ckn)=half rise=last from=$&t_from to=$&t_edge > /dev/null
  if t_ck lt t_from - 1p
    echo "error: no CK edge ahead of the bisected OUT_EN edge at $&t_src s"
    quit 1
  end
  let phase_ps = (t_edge - t_ck)*1e12
  let pulse_pct = (t_fall - t_rise)/period*100
  if k eq 0
    let enable_worst_phase_ps = phase_ps
    let enable_worst_pulse_pct = pulse_pct
  end
  if (k eq 1) and (pulse_pct lt enable_worst_pulse_pct)
    let enable_worst_pulse_pct = pulse_pct
  end
  if k eq 2
    let disable_worst_phase_ps = phase_ps
    let disable_worst_pulse_pct = pulse_pct
  end
  if (k eq 3) and (pulse_pct lt disable_worst_pulse_pct)
    let disable_worst_pulse_pct = pulse_pct
  end

  let k = k + 1
end
let enable_bracket_ps = (a_e - b_e)*1e12
let disable_bracket_ps = (a_d - b_d)*1e12
echo "enable_worst_phase_ps = $&enable_worst_phase_ps"
echo "enable_worst_pulse_pct = $&enable_worst_pulse_pct"
echo "enable_bracket_ps = $&enable_bracket_ps"
echo "disable_worst_phase_ps = $&disable_worst_phase_ps"
echo "disable_worst_pulse_pct = $&disable_worst_pulse_pct"
echo "disable_bracket_ps = $&disable_bracket_ps"

* pulse widths, clock duty, enable coverage and extra edges: golvane-measure pulses reads this table
wrdata gate.txt v(ckn) v(clk_out) v(out_en) v(clear)
.endc
.end
