Golvane oscillator bands
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/coil.sp
.include spice/osc.sp
.include spice/tankbuf.sp


* supplies, split to read the core and buffer power apart
vdd vdd 0 {vdd}
vdd_osc vdd_osc 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
ven en 0 {vdd}
ven_osc en_osc 0 {vdd}

* ground as a named node for the stress pairs, since ngspice reads a node called gnd as 0
vref0 vref0 0 0

* band code on b3..b0, set per band from the control block
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* control voltage, set per point, with a 30 mV ramp in series for the capacitance; the control block sets its times
vctrl vctrl ramp 0.40
vramp ramp 0 pwl(0 0 1n 0 2n 0.03)

* bias block; its other outputs feed diodes sized as in the pump and the pump buffer
xbias vdd 0 en ib_pump ib ib_amp ib_buf vpreset bias
xlp ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=160 l=8 nf=16 ad={8*10*0.29} as={8*10*0.29} pd={16*(10+0.29)} ps={16*(10+0.29)}
xla ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_ib ib 0 100f
cw_ib_pump ib_pump 0 20f
cw_ib_amp ib_amp 0 20f
cw_ib_buf ib_buf 0 20f
cw_vpreset vpreset 0 20f

* oscillator, coil and tank buffers
xcoil tp tn vdd_osc coil
xosc vdd_osc 0 tp tn vctrl b0 b1 b2 b3 en_osc ib osc
xbuf vdd_buf 0 tp tn ckp ckn en tankbuf

* wire loads; 15 fF on each buffer output stands for the prescaler and outgate clock inputs until they exist
cw_tp tp 0 20f
cw_tn tn 0 20f
cw_ckp ckp 0 5f
cw_ckn ckn 0 5f
cload_ckp ckp 0 15f
cload_ckn ckn 0 15f

* differential test current for the start-up margin; in the transient it kicks the tank from its
* balanced operating point with a 20 ps pulse that the control block sizes
iac tp tn dc 0 ac 1 pwl(0 0 1 0)

* the first operating point needs source stepping for the bias block's start-up; later ones start from the
* last run's oscillating state, where source stepping failed at ff 125 C and gmin stepping converges
.option method=trap noinit
.save v(tp) v(tn) v(ckp) v(ckn) v(vdd) i(vctrl) i(vdd_osc) i(vdd_buf)
.save v(b0) v(b1) v(b2) v(b3) v(en_osc) v(ib) v(vctrl) v(vdd_osc)
.save v(vref0) v(xosc.b0n) v(xosc.b0p) v(xosc.b1n) v(xosc.b1p) v(xosc.b2n) v(xosc.b2p) v(xosc.b3n)
.save v(xosc.b3p) v(xosc.enb) v(xosc.tail) v(xosc.vbias2) v(xosc.vbias3) v(xosc.vfix) v(xosc.vg1n)
.save v(xosc.vg1p) v(xosc.vg2n) v(xosc.vg2p) v(xosc.vg3n) v(xosc.vg3p) v(xosc.vmid)

.control
set num_threads=1
* device terminal pairs for the stress figure: mos devices of the oscillator, then its mim capacitors and resistors
set mos_pairs = ( xpairp tp tn
+ xpairp tp xosc.tail
+ xpairp tp xosc.vfix
+ xpairn tn xosc.tail
+ xpairn tn xosc.vfix
+ xpairp xosc.tail xosc.vfix
+ xdiode ib vref0
+ xtail xosc.tail ib
+ xtail xosc.tail vref0
+ xtail ib vref0
+ xoff ib xosc.enb
+ xoff xosc.enb vref0
+ xenp xosc.enb en_osc
+ xenp xosc.enb vdd_osc
+ xenp en_osc vdd_osc
+ xvar1p vctrl xosc.vg1p
+ xvar1n vctrl xosc.vg1n
+ xvar2p vctrl xosc.vg2p
+ xvar2n vctrl xosc.vg2n
+ xvar3p vctrl xosc.vg3p
+ xvar3n vctrl xosc.vg3n
+ xsw0 xosc.b0p b0
+ xsw0 xosc.b0p xosc.b0n
+ xsw0 xosc.b0p vref0
+ xsw0 b0 xosc.b0n
+ xsw0 b0 vref0
+ xsw0 xosc.b0n vref0
+ xdn0p xosc.b0p xosc.vbias2
+ xdn0p b0 xosc.vbias2
+ xdn0n xosc.b0n xosc.vbias2
+ xup0p xosc.b0p xosc.vmid
+ xup0p xosc.b0p vdd_osc
+ xup0p b0 xosc.vmid
+ xup0p b0 vdd_osc
+ xup0p xosc.vmid vdd_osc
+ xup0n xosc.b0n xosc.vmid
+ xup0n xosc.b0n vdd_osc
+ xsw1 xosc.b1p b1
+ xsw1 xosc.b1p xosc.b1n
+ xsw1 xosc.b1p vref0
+ xsw1 b1 xosc.b1n
+ xsw1 b1 vref0
+ xsw1 xosc.b1n vref0
+ xdn1p xosc.b1p xosc.vbias2
+ xdn1p b1 xosc.vbias2
+ xdn1n xosc.b1n xosc.vbias2
+ xup1p xosc.b1p xosc.vmid
+ xup1p xosc.b1p vdd_osc
+ xup1p b1 xosc.vmid
+ xup1p b1 vdd_osc
+ xup1p xosc.vmid vdd_osc
+ xup1n xosc.b1n xosc.vmid
+ xup1n xosc.b1n vdd_osc
+ xsw2 xosc.b2p b2
+ xsw2 xosc.b2p xosc.b2n
+ xsw2 xosc.b2p vref0
+ xsw2 b2 xosc.b2n
+ xsw2 b2 vref0
+ xsw2 xosc.b2n vref0
+ xdn2p xosc.b2p xosc.vbias2
+ xdn2p b2 xosc.vbias2
+ xdn2n xosc.b2n xosc.vbias2
+ xup2p xosc.b2p xosc.vmid
+ xup2p xosc.b2p vdd_osc
+ xup2p b2 xosc.vmid
+ xup2p b2 vdd_osc
+ xup2p xosc.vmid vdd_osc
+ xup2n xosc.b2n xosc.vmid
+ xup2n xosc.b2n vdd_osc
+ xsw3 xosc.b3p b3
+ xsw3 xosc.b3p xosc.b3n
+ xsw3 xosc.b3p vref0
+ xsw3 b3 xosc.b3n
+ xsw3 b3 vref0
+ xsw3 xosc.b3n vref0
+ xdn3p xosc.b3p xosc.vbias2
+ xdn3p b3 xosc.vbias2
+ xdn3n xosc.b3n xosc.vbias2
+ xup3p xosc.b3p xosc.vmid
+ xup3p xosc.b3p vdd_osc
+ xup3p b3 xosc.vmid
+ xup3p b3 vdd_osc
+ xup3p xosc.vmid vdd_osc
+ xup3n xosc.b3n xosc.vmid
+ xup3n xosc.b3n vdd_osc )
set passive_pairs = ( xcc1p tp xosc.vg1p
+ xrb1p xosc.vg1p vref0
+ xcc1n tn xosc.vg1n
+ xrb1n xosc.vg1n vref0
+ xcc2p tp xosc.vg2p
+ xrb2p xosc.vg2p vref0
+ xrb2p xosc.vg2p xosc.vbias2
+ xcc2n tn xosc.vg2n
+ xrb2n xosc.vg2n vref0
+ xrb2n xosc.vg2n xosc.vbias2
+ xcc3p tp xosc.vg3p
+ xrb3p xosc.vg3p vref0
+ xrb3p xosc.vg3p xosc.vbias3
+ xcc3n tn xosc.vg3n
+ xrb3n xosc.vg3n vref0
+ xrb3n xosc.vg3n xosc.vbias3
+ xcb0p tp xosc.b0p
+ xcb0n tn xosc.b0n
+ xcb1p tp xosc.b1p
+ xcb1n tn xosc.b1n
+ xcb2p tp xosc.b2p
+ xcb2n tn xosc.b2n
+ xcb3p tp xosc.b3p
+ xcb3n tn xosc.b3n
+ xrtop vdd_osc xosc.vmid
+ xrtop vdd_osc vref0
+ xrfix xosc.vbias3 xosc.vfix
+ xcfix xosc.vfix vref0
+ xcgate ib vref0 )

set stress_ok = 1
set stress_max = 0
set stress_where = none
set passive_max = 0
set passive_where = none
set startup_all = 1
set startup_min = 1e9
set startup_where = none

* sources are altered in place, since alterparam needs a reset that rebuilds every model
let vsup = @vdd[dc]
let h_max = 5p
let t_settle = 0.5n
let t_stop = 2.5n

* VCTRL steps 15 mV up and 30 mV down inside the frequency window and returns, each level held for a
* period, so that its mean over the window is the point's own. The charge between the two held levels
* gives the capacitance at VCTRL.
let t_up = 0.8n
let t_high = 0.9n
let t_down = 1.2n
let t_low = 1.4n
let t_back = 1.7n
let t_level = 1.8n
let t_loop_early = 50n
let t_loop_read = 61.5n
let t_loop_stop = 72n

* points of a run
* Each point is band*7 + grid at VCTRL 0.40 + 0.15*grid V. Every band is read at both ends, and bands 0 and
* 15 over the whole grid. The bands differ only in switched capacitance, so at any VCTRL the gain grows in
* size with the band's frequency and its least and most negative values lie on bands 15 and 0. On the other
* bands the gain sign is judged over the chords between their own points. For each target, the bands whose
* crossings lie nearest 0.85 V on either side also get the grid points either side of the crossing, so that
* presets, lock points and lock gains come from single grid steps.
let state = vector(112)*0
let queue = vector(112)*0
let queued = 0
let head = 0
let code = 0
while code lt 16
  let grid = 0
  while grid lt 7
    if (grid eq 0) or (grid eq 6) or (code eq 0) or (code eq 15)
      let queue[queued] = 7*code + grid
      let state[7*code + grid] = 1
      let queued = queued + 1
    end
    let grid = grid + 1
  end
  let code = code + 1
end
let targets = vector(2)
let targets[0] = 4.00e9
let targets[1] = 4.16e9
let search_band = vector(32)*0
let search_low = vector(32)*0
let search_target = vector(32)*0
let searches = 0
let planned = 0

* point tables; state is 0 unread, 1 queued, 2 read, 3 failed
let freq_table = vector(112)*0
let amp_table = vector(112)*0
let gain_table = vector(112)*0
let cvctrl_table = vector(112)*0
let tail_table = vector(112)*0
let dutyp_table = vector(112)*0
let dutyn_table = vector(112)*0

* kick sizing
* a current pulse i_kick from 15 to 35 ps starts the tank at an amplitude a_kick, read over the first period
* after it. Each point keeps its settled amplitude and a_kick/i_kick. The next kick is sized from the nearest
* point read below it on its band, scaled by the same step on the nearest band that holds both, so that the
* tank starts within about 1 % of its amplitude. The amplitude settles with a time constant of about 0.8 ns
* and moves the frequency by about 3 % per volt, so a kick of the wrong size holds the frequency off for the
* first few ns.
let i_kick = 45m
let a_next = 0
let g_next = 0
let kick_from = 50p

* two runs on band 0 at VCTRL 0.4 V size the first kick
alter vctrl dc = 0.40
repeat 2
  alter @iac[pwl] = [ 0 0 10p 0 15p $&i_kick 35p $&i_kick 40p 0 ]
  alter @vramp[pwl] = [ 0 0 1 0 ]
  tran 2p 4n 0 $&h_max
  let vd = v(tp) - v(tn)
  let k0 = 0
  let k1 = 0
  let k_max = 0
  let k_min = 0
  let s0 = 0
  let s1 = 0
  let s_max = 0
  let s_min = 0
  meas tran k0 when vd=0 rise=1 td=$&kick_from > /dev/null
  meas tran k1 when vd=0 rise=2 td=$&kick_from > /dev/null
  meas tran k_max max vd from=$&k0 to=$&k1 > /dev/null
  meas tran k_min min vd from=$&k0 to=$&k1 > /dev/null
  meas tran s0 when vd=0 rise=1 td=2.5n > /dev/null
  meas tran s1 when vd=0 rise=5 td=2.5n > /dev/null
  meas tran s_max max vd from=$&s0 to=$&s1 > /dev/null
  meas tran s_min min vd from=$&s0 to=$&s1 > /dev/null
  if (k0 gt kick_from) and (k1 gt k0) and (s0 gt 2.5n) and (s1 gt s0) and (k_max gt k_min) and (s_max gt s_min)
    let a_next = (s_max - s_min)/2
    let g_next = (k_max - k_min)/2/i_kick
    let i_kick = a_next/g_next
  end
  destroy all
end
if g_next le 0
  echo "kick: the tank did not start on band 0 at VCTRL 0.4 V"
end

while head lt queued
  let point = queue[head]
  let head = head + 1
  let code = floor(point/7)
  let grid = point - 7*code
  let vc = 0.40 + 0.15*grid
  let bit0 = vsup*(code - 2*floor(code/2))
  let bit1 = vsup*(floor(code/2) - 2*floor(code/4))
  let bit2 = vsup*(floor(code/4) - 2*floor(code/8))
  let bit3 = vsup*floor(code/8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vctrl dc = $&vc

  * kick from the neighbours in band and VCTRL
  let left = -1
  let m = 0
  while m lt grid
    if amp_table[7*code + m] gt 0
      let left = m
    end
    let m = m + 1
  end
  let reference = -1
  let distance = 1
  while (distance lt 16) and (reference lt 0)
    foreach side -1 1
      let other = code + ($side)*distance
      if (reference lt 0) and (other ge 0) and (other lt 16)
        if amp_table[7*other + grid] gt 0
          if left lt 0
            let reference = other
          else
            if amp_table[7*other + left] gt 0
              let reference = other
            end
          end
        end
      end
    end
    let distance = distance + 1
  end
  if (left ge 0) and (reference ge 0)
    let a_next = amp_table[7*reference + grid]*amp_table[7*code + left]/amp_table[7*reference + left]
    let g_next = gain_table[7*reference + grid]*gain_table[7*code + left]/gain_table[7*reference + left]
  end
  if (left ge 0) and (reference lt 0)
    let a_next = amp_table[7*code + left]
    let g_next = gain_table[7*code + left]
  end
  if (left lt 0) and (reference ge 0)
    let a_next = amp_table[7*reference + grid]
    let g_next = gain_table[7*reference + grid]
  end
  let i_kick = a_next/g_next
  alter @iac[pwl] = [ 0 0 10p 0 15p $&i_kick 35p $&i_kick 40p 0 ]
  alter @vramp[pwl] = [ 0 0 $&t_up 0 $&t_high 0.015 $&t_down 0.015 $&t_low -0.015 $&t_back -0.015 $&t_level 0 ]
  tran 2p $&t_stop 0 $&h_max
  let vd = v(tp) - v(tn)
  let half = 0.5*v(vdd)

  * frequency and amplitude over 6 periods after the settling
  let t_first = 0
  let t_last = 0
  meas tran t_first when vd=0 rise=1 td=$&t_settle > /dev/null
  meas tran t_last when vd=0 rise=7 td=$&t_settle > /dev/null
  let freq_sim = 6/(t_last - t_first)

  * trapezoidal steps of h slow a tank at f to atan(pi f h)/(pi h), 0.15 % low at 4.3 GHz and 5 ps, so that is undone.
  * h is the length-weighted rms step, the maximum step itself wherever that step holds
  let n_steps = length(time) - 1
  let steps = time[1,n_steps] - time[0,n_steps-1]
  let h_eff = sqrt(mean(steps*steps*steps)/mean(steps))
  let warp = pi*freq_sim*h_eff
  let freq = freq_sim*tan(warp)/warp
  let vd_max = 0
  let vd_min = 0
  let k0 = 0
  let k1 = 0
  let k_max = 0
  let k_min = 0
  meas tran vd_max max vd from=$&t_first to=$&t_last > /dev/null
  meas tran vd_min min vd from=$&t_first to=$&t_last > /dev/null
  meas tran k0 when vd=0 rise=1 td=$&kick_from > /dev/null
  meas tran k1 when vd=0 rise=2 td=$&kick_from > /dev/null
  meas tran k_max max vd from=$&k0 to=$&k1 > /dev/null
  meas tran k_min min vd from=$&k0 to=$&k1 > /dev/null
  let amp = (vd_max - vd_min)/2
  let a_kick = (k_max - k_min)/2

  * capacitance at vctrl from the charge over whole periods from the high level to the low one, less
  * the leakage, which is the whole window's charge since VCTRL ends where it began. The window is a
  * few ns, so this is the value through the coupling capacitors, above the 2 MHz corner of the
  * varactor bias resistors.
  let q_base = 0
  let q_step = 0
  let t_from_high = 0
  let t_from_low = 0
  meas tran q_base integ i(vctrl) from=$&t_first to=$&t_last > /dev/null
  meas tran t_from_high when vd=0 rise=1 td=$&t_high > /dev/null
  meas tran t_from_low when vd=0 rise=1 td=$&t_low > /dev/null
  meas tran q_step integ i(vctrl) from=$&t_from_high to=$&t_from_low > /dev/null
  let cvctrl = (q_step - q_base*(t_from_low - t_from_high)/(t_last - t_first))/0.03

  * core and buffer power over the same periods; the core current is the tail current
  let i_osc = 0
  let i_buf = 0
  meas tran i_osc avg i(vdd_osc) from=$&t_first to=$&t_last > /dev/null
  meas tran i_buf avg i(vdd_buf) from=$&t_first to=$&t_last > /dev/null
  let p_osc = -1000*i_osc*v(vdd)[0]
  let p_buf = -1000*i_buf*v(vdd)[0]
  let tail = -i_osc

  * early duty cycle of both outputs over one period, a column that the table's reader needs; the duty
  * loop is still settling here, so the judged duty comes from the longer runs after the sweep
  let t_duty = 0
  meas tran t_duty when vd=0 rise=3 td=$&t_settle > /dev/null
  let ckp_rise = 0
  let ckp_fall = 0
  let ckp_next = 0
  let ckn_rise = 0
  let ckn_fall = 0
  let ckn_next = 0
  meas tran ckp_rise when v(ckp)=half rise=1 td=$&t_duty > /dev/null
  meas tran ckp_fall when v(ckp)=half fall=1 td=$&ckp_rise > /dev/null
  meas tran ckp_next when v(ckp)=half rise=1 td=$&ckp_fall > /dev/null
  meas tran ckn_rise when v(ckn)=half rise=1 td=$&t_duty > /dev/null
  meas tran ckn_fall when v(ckn)=half fall=1 td=$&ckn_rise > /dev/null
  meas tran ckn_next when v(ckn)=half rise=1 td=$&ckn_fall > /dev/null
  let duty_p = 100*(ckp_fall - ckp_rise)/(ckp_next - ckp_rise)
  let duty_n = 100*(ckn_fall - ckn_rise)/(ckn_next - ckn_rise)

  * a measure that did not run leaves its zero, and the row then holds a word that the reader rejects
  let ok = (t_first gt t_settle) and (t_first lt t_up) and (t_last gt t_level) and (vd_max gt 0) and (vd_min lt 0)
  let ok = ok and (t_from_high gt t_high) and (t_from_high lt t_down) and (t_from_low gt t_low) and (t_from_low lt t_back)
  let ok = ok and (k0 gt kick_from) and (k1 gt k0) and (k_max gt k_min)
  let ok = ok and (i_osc lt 0) and (i_buf lt 0) and (t_duty gt t_first) and (ckp_fall gt ckp_rise) and (ckp_next gt ckp_fall) and (ckn_fall gt ckn_rise) and (ckn_next gt ckn_fall)

  * peak voltage across every terminal pair over the whole transient, start-up included
  let k = 1
  while k le $#mos_pairs
    set device = $mos_pairs[$&k]
    let k = k + 1
    set node_a = $mos_pairs[$&k]
    let k = k + 1
    set node_b = $mos_pairs[$&k]
    let k = k + 1
    let stress = -1
    let stress = vecmax(abs(v($node_a) - v($node_b)))
    let worst = $stress_max
    if stress lt 0
      set stress_ok = 0
    end
    if stress gt worst
      set stress_max = "$&stress"
      set stress_where = "$device between $node_a and $node_b at band $&code vctrl $&vc"
    end
  end
  let k = 1
  while k le $#passive_pairs
    set device = $passive_pairs[$&k]
    let k = k + 1
    set node_a = $passive_pairs[$&k]
    let k = k + 1
    set node_b = $passive_pairs[$&k]
    let k = k + 1
    let stress = -1
    let stress = vecmax(abs(v($node_a) - v($node_b)))
    let worst = $passive_max
    if stress lt 0
      set stress_ok = 0
    end
    if stress gt worst
      set passive_max = "$&stress"
      set passive_where = "$device between $node_a and $node_b at band $&code vctrl $&vc"
    end
  end

  set note = "band $&code vctrl $&vc: core $&p_osc mW, buffers $&p_buf mW, tail $&tail A, duty ckp $&duty_p % ckn $&duty_n %"
  if ok
    set point_ok = 1
    let freq_table[point] = freq
    let amp_table[point] = amp
    let gain_table[point] = a_kick/i_kick
    let cvctrl_table[point] = cvctrl
    let tail_table[point] = tail
    let dutyp_table[point] = duty_p
    let dutyn_table[point] = duty_n
  else
    set point_ok = 0
  end
  destroy all

  * start-up margin at the balanced operating point: the pair's negative conductance over the tank loss,
  * each read where the tank admittance is real; the loss is read with the tail off. The loss is highest
  * at the ends of the varactor range, so only those are read.
  set startup_ok = 1
  if (grid eq 0) or (grid eq 6)
    ac lin 111 3.0g 5.2g
    let y_on = 1/(v(tn) - v(tp))
    let yi_on = imag(y_on)
    let yr_on = real(y_on)
    let f_on = 0
    let g_on = 1
    meas ac f_on when yi_on=0 rise=1 > /dev/null
    meas ac g_on find yr_on at=$&f_on > /dev/null
    set g_on_s = "$&g_on"
    set f_on_s = "$&f_on"
    destroy all
    alter ven_osc dc = 0
    ac lin 111 3.0g 5.2g
    alter ven_osc dc = $&vsup
    let y_off = 1/(v(tn) - v(tp))
    let yi_off = imag(y_off)
    let yr_off = real(y_off)
    let f_off = 0
    let g_off = 0
    meas ac f_off when yi_off=0 rise=1 > /dev/null
    meas ac g_off find yr_off at=$&f_off > /dev/null
    let g_on = $g_on_s
    let startup = (g_off - g_on)/g_off
    if (f_off gt 0) and (g_off gt 0) and ($f_on_s gt 0) and ($g_on_s lt 1)
      let worst = $startup_min
      if startup lt worst
        set startup_min = "$&startup"
        set startup_where = "band $&code vctrl $&vc"
      end
      set note = "$note, start-up margin $&startup"
    else
      set startup_ok = 0
      set startup_all = 0
    end
    destroy all
  end

  if $point_ok and $startup_ok
    let state[point] = 2
    echo "$note"
  else
    let state[point] = 3
    echo "band $&code vctrl $&vc: a measure failed"
  end
  destroy all

  * once the queue is read, pick the bands near each target. A band's crossing is estimated from its ends on
  * the curves of bands 0 and 15, each scaled to its own ends and weighted by code, since the straight chord
  * between the ends is up to 0.1 V off where the gain changes along the range.
  if (head eq queued) and (planned eq 0)
    let planned = 1
    let shape0 = vector(7)/6
    let shape15 = vector(7)/6
    let whole = 0
    let grid = 0
    while grid lt 7
      if (state[grid] eq 2) and (state[105 + grid] eq 2)
        let whole = whole + 1
      end
      let grid = grid + 1
    end
    if whole eq 7
      let grid = 0
      while grid lt 7
        let shape0[grid] = (freq_table[0] - freq_table[grid])/(freq_table[0] - freq_table[6])
        let shape15[grid] = (freq_table[105] - freq_table[105 + grid])/(freq_table[105] - freq_table[111])
        let grid = grid + 1
      end
    end
    let t = 0
    while t lt 2
      let target = targets[t]
      let estimate = vector(16)*0 - 1
      let chord = vector(16)*0 - 1
      let below = -1
      let above = 9
      let code = 0
      while code lt 16
        if (state[7*code] eq 2) and (state[7*code + 6] eq 2)
          let f_high = freq_table[7*code]
          let f_low = freq_table[7*code + 6]
          if (f_low le target) and (f_high ge target) and (f_high gt f_low)
            let share = (f_high - target)/(f_high - f_low)
            let chord[code] = 0.40 + 0.90*share
            let grid = 0
            while grid lt 6
              let u0 = ((15 - code)*shape0[grid] + code*shape15[grid])/15
              let u1 = ((15 - code)*shape0[grid + 1] + code*shape15[grid + 1])/15
              if (u0 le share) and (u1 ge share) and (u1 gt u0) and (estimate[code] lt 0)
                let estimate[code] = 0.40 + 0.15*(grid + (share - u0)/(u1 - u0))
              end
              let grid = grid + 1
            end
            if estimate[code] lt 0
              let estimate[code] = chord[code]
            end
            let vx = estimate[code]
            if (vx le 0.85) and (vx gt below)
              let below = vx
            end
            if (vx gt 0.85) and (vx lt above)
              let above = vx
            end
          end
        end
        let code = code + 1
      end

      * the nearest band either side of 0.85 V, and any band whose chord would read nearer 0.85 V
      let gap = 1
      if below ge 0
        let gap = 0.85 - below
      end
      if above - 0.85 lt gap
        let gap = above - 0.85
      end
      let code = 0
      while code lt 16
        if estimate[code] ge 0
          if (estimate[code] eq below) or (estimate[code] eq above) or (abs(chord[code] - 0.85) lt gap + 0.01)
            let search_band[searches] = code
            let search_target[searches] = target
            let search_low[searches] = floor((estimate[code] - 0.40)/0.15)
            if search_low[searches] gt 5
              let search_low[searches] = 5
            end
            let searches = searches + 1
          end
        end
        let code = code + 1
      end
      let t = t + 1
    end
  end

  * then bracket each crossing between neighbouring grid points, stepping along the band if it lies outside
  if head eq queued
    let s = 0
    while s lt searches
      let base = 7*search_band[s]
      let low = search_low[s]
      let target = search_target[s]
      let moving = 1
      while moving
        let moving = 0
        if (state[base + low] eq 2) and (state[base + low + 1] eq 2)
          let f0 = freq_table[base + low]
          let f1 = freq_table[base + low + 1]
          if (f0 gt target) and (f1 gt target) and (low lt 5)
            let low = low + 1
            let moving = 1
          end
          if (f0 lt target) and (f1 lt target) and (low gt 0)
            let low = low - 1
            let moving = 1
          end
        end
      end
      let search_low[s] = low
      foreach offset 0 1
        let n = base + low + $offset
        if state[n] eq 0
          let queue[queued] = n
          let state[n] = 1
          let queued = queued + 1
        end
      end
      let s = s + 1
    end
  end
end

* band table in band and VCTRL order
echo "band vctrl freq amp cvctrl tail dutyp dutyn" > bands.txt
let points_read = 0
let n = 0
while n lt 112
  let row_code = floor(n/7)
  let row_vctrl = 0.40 + 0.15*(n - 7*row_code)
  if state[n] eq 2
    let row_freq = freq_table[n]
    let row_amp = amp_table[n]
    let row_cvctrl = cvctrl_table[n]
    let row_tail = tail_table[n]
    let row_dutyp = dutyp_table[n]
    let row_dutyn = dutyn_table[n]
    echo "$&row_code $&row_vctrl $&row_freq $&row_amp $&row_cvctrl $&row_tail $&row_dutyp $&row_dutyn" >> bands.txt
    let points_read = points_read + 1
  end
  if state[n] eq 3
    echo "$&row_code $&row_vctrl failed failed failed failed failed failed" >> bands.txt
  end
  let n = n + 1
end
echo "points: $&points_read of 112"

* crossings of both targets between neighbouring points of a band; the one nearest VCTRL 0.85 V is each preset
let preset_code = vector(2)*0 - 1
let preset_lock = vector(2)*0
let preset_near = vector(2)*0
let preset_span = vector(2)*0
let preset_best = vector(2)*0 + 1e9
let code = 0
while code lt 16
  let previous = -1
  let grid = 0
  while grid lt 7
    let n = 7*code + grid
    if state[n] eq 3
      let previous = -1
    end
    if state[n] eq 2
      if previous ge 0
        let f0 = freq_table[previous]
        let f1 = freq_table[n]
        let v0 = 0.40 + 0.15*(previous - 7*code)
        let v1 = 0.40 + 0.15*grid
        let t = 0
        while t lt 2
          let target = targets[t]
          if ((f0 - target)*(f1 - target) le 0) and (f0 ne f1)
            let vx = v0 + (target - f0)*(v1 - v0)/(f1 - f0)
            if abs(vx - 0.85) lt preset_best[t]
              let preset_best[t] = abs(vx - 0.85)
              let preset_lock[t] = vx
              let preset_code[t] = code
              let preset_span[t] = v1 - v0
              let preset_near[t] = n
              if abs(vx - v0) lt abs(vx - v1)
                let preset_near[t] = previous
              end
            end
          end
          let t = t + 1
        end
      end
      let previous = n
    end
    let grid = grid + 1
  end
  let code = code + 1
end

* a start from a small kick at the point of largest settled amplitude, where the swing stresses the
* devices most, so that the stress figure also holds any overshoot of a natural start
let biggest = 0
let k = 1
while k lt 112
  if amp_table[k] gt amp_table[biggest]
    let biggest = k
  end
  let k = k + 1
end
let code = floor(biggest/7)
let bit0 = vsup*(code - 2*floor(code/2))
let bit1 = vsup*(floor(code/2) - 2*floor(code/4))
let bit2 = vsup*(floor(code/4) - 2*floor(code/8))
let bit3 = vsup*floor(code/8)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
alter vb3 dc = $&bit3
let v_start = 0.40 + 0.15*(biggest - 7*code)
alter vctrl dc = $&v_start
alter @iac[pwl] = [ 0 0 10p 0 15p 0.5m 35p 0.5m 40p 0 ]
alter @vramp[pwl] = [ 0 0 1 0 ]
tran 2p 12n 0 $&h_max
let vd = v(tp) - v(tn)
let s0 = 0
let s1 = 0
let s_max = 0
let s_min = 0
meas tran s0 when vd=0 rise=1 td=10n > /dev/null
meas tran s1 when vd=0 rise=5 td=10n > /dev/null
meas tran s_max max vd from=$&s0 to=$&s1 > /dev/null
meas tran s_min min vd from=$&s0 to=$&s1 > /dev/null
if (s0 gt 10n) and (s1 gt s0) and ((s_max - s_min)/2 gt 0.98*amp_table[biggest])
  let k = 1
  while k le $#mos_pairs
    set device = $mos_pairs[$&k]
    let k = k + 1
    set node_a = $mos_pairs[$&k]
    let k = k + 1
    set node_b = $mos_pairs[$&k]
    let k = k + 1
    let stress = -1
    let stress = vecmax(abs(v($node_a) - v($node_b)))
    let worst = $stress_max
    if stress lt 0
      set stress_ok = 0
    end
    if stress gt worst
      set stress_max = "$&stress"
      set stress_where = "$device between $node_a and $node_b while starting on band $&code at vctrl $&v_start"
    end
  end
else
  set stress_ok = 0
  echo "stress: the tank did not reach its swing from a small kick on band $&code at vctrl $&v_start"
end
destroy all

if $stress_ok
  echo "stress: $stress_max V on $stress_where"
  echo "stress_max_v = $stress_max"
  echo "passive stress: $passive_max V on $passive_where (mim and poly resistors, not judged against the mos rating)"
else
  echo "stress: a terminal pair could not be read"
end
if $startup_all
  echo "start-up margin: $startup_min at $startup_where"
  echo "startup_margin_min = $startup_min"
else
  echo "start-up margin: an operating point or admittance could not be read"
end

* settled duty of both buffer outputs at each preset band and lock point, read over 40 periods
* from 61.5 ns; the buffers' duty cycle loop settles in about 45 to 60 ns from the kick
set duty_ok = 1
if (preset_code[0] lt 0) or (preset_code[1] lt 0)
  set duty_ok = 0
  echo "settled duty: no preset for a target"
end
if (preset_span[0] gt 0.16) or (preset_span[1] gt 0.16)
  set duty_ok = 0
  echo "settled duty: a preset lies between points more than one grid step apart"
end
set duty_min = 100
set duty_max = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
let t = 0
while t lt 2
  if preset_code[t] ge 0
    let pcode = preset_code[t]
    let plock = preset_lock[t]
    let nearest = preset_near[t]
    let code = pcode
    let bit0 = vsup*(code - 2*floor(code/2))
    let bit1 = vsup*(floor(code/2) - 2*floor(code/4))
    let bit2 = vsup*(floor(code/4) - 2*floor(code/8))
    let bit3 = vsup*floor(code/8)
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    alter vb3 dc = $&bit3
    alter vctrl dc = $&plock
    if gain_table[nearest] gt 0
      let i_kick = amp_table[nearest]/gain_table[nearest]
    end
    alter @iac[pwl] = [ 0 0 10p 0 15p $&i_kick 35p $&i_kick 40p 0 ]
    tran 2p $&t_loop_stop 0 $&h_max
    let half = 0.5*v(vdd)
    foreach side ckp ckn
      foreach from $&t_loop_early $&t_loop_read
        let r1 = 0
        let f40 = 0
        let r41 = 0
        meas tran r1 when v($side)=half rise=1 from=$from > /dev/null
        meas tran f40 when v($side)=half fall=40 from=$&r1 > /dev/null
        meas tran r41 when v($side)=half rise=41 from=$from > /dev/null
        if (r1 le $from) or (f40 le r1) or (r41 le f40) or (r41 ge $&t_loop_stop)
          set duty_ok = 0
          set read_ok = 0
          echo "band $&pcode vctrl $&plock: $side duty not measured over 40 periods from $from s"
        else
          set read_ok = 1
          let duty = ((f40 - r1) - 39*(r41 - r1)/40)/((r41 - r1)/40)*100
          echo "band $&pcode vctrl $&plock: $side duty $&duty % over 40 periods from $from s"
        end
      end
      if $read_ok
        let low = $duty_min
        let high = $duty_max
        if duty lt low
          set duty_min = "$&duty"
        end
        if duty gt high
          set duty_max = "$&duty"
        end
      end
    end
    destroy all
  end
  let t = t + 1
end
if $duty_ok
  echo "ck_duty_min_pct = $duty_min"
  echo "ck_duty_max_pct = $duty_max"
else
  echo "settled duty: a crossing could not be read"
end
.endc
.end
