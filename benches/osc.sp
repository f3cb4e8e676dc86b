Golvane oscillator bands
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/coil.sp
.include spice/osc.sp
.include spice/tankbuf.sp

.param code=0 vc=0.85

* supplies, split to read the core and buffer power apart
vdd vdd 0 {vdd}
vdd_osc vdd_osc 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
ven en 0 {vdd}

* band code on b3..b0
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*floor(code/8)}

* control voltage with a 30 mV ramp at 11.2 ns for the capacitance
vctrl vctrl 0 pwl(0 {vc} 11.2n {vc} 11.7n {vc+0.03})

* 100 uA into ib through a pmos mirror, as the bias block delivers it
iref pref 0 100u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpib ib pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* oscillator, coil and tank buffers
xcoil tp tn vdd_osc coil
xosc vdd_osc 0 tp tn vctrl b0 b1 b2 b3 en ib osc
xbuf vdd_buf 0 tp tn ckp ckn en tankbuf

* wire loads; 15 fF on each buffer output stands for the prescaler and outgate clock inputs until they exist
cw_tp tp 0 20f
cw_tn tn 0 20f
cw_ckp ckp 0 5f
cw_ckn ckn 0 5f
cload_ckp ckp 0 15f
cload_ckn ckn 0 15f

* kick the tank; the coil carries about 16 mA at the start
.ic v(tp)={vdd+0.05} v(tn)={vdd-0.05}
.option method=trap noinit
.save v(tp) v(tn) v(ckp) v(ckn) v(vdd) i(vctrl) i(vdd_osc) i(vdd_buf)

.control
set num_threads=1
echo "band vctrl freq amp cvctrl" > bands.txt

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $band
  foreach vcv 0.40 0.55 0.70 0.85 1.00 1.15 1.30
    alterparam vc = $vcv
    reset
    tran 2p 14.5n 0 5p
    let vd = v(tp) - v(tn)
    let half = 0.5*v(vdd)

    * frequency and amplitude over 20 periods after 5.5 ns of settling
    let t_first = 0
    let t_last = 0
    meas tran t_first when vd=0 rise=1 td=5.5n > /dev/null
    meas tran t_last when vd=0 rise=21 td=5.5n > /dev/null
    let freq = 20/(t_last - t_first)
    let vd_max = 0
    let vd_min = 0
    meas tran vd_max max vd from=$&t_first to=$&t_last > /dev/null
    meas tran vd_min min vd from=$&t_first to=$&t_last > /dev/null
    let amp = (vd_max - vd_min)/2

    * capacitance at vctrl from the charge over whole periods across the ramp, less the leakage.
    * the window is a few ns, so this is the value through the coupling capacitors, above the 2 MHz corner of the varactor bias resistors
    let q_base = 0
    let q_ramp = 0
    let t_ramp0 = 0
    let t_ramp1 = 0
    meas tran q_base integ i(vctrl) from=$&t_first to=$&t_last > /dev/null
    meas tran t_ramp0 when vd=0 rise=1 td=11n > /dev/null
    meas tran t_ramp1 when vd=0 rise=12 td=11n > /dev/null
    meas tran q_ramp integ i(vctrl) from=$&t_ramp0 to=$&t_ramp1 > /dev/null
    let cvctrl = -(q_ramp - q_base*(t_ramp1 - t_ramp0)/(t_last - t_first))/0.03

    * core and buffer power over the same periods
    let i_osc = 0
    let i_buf = 0
    meas tran i_osc avg i(vdd_osc) from=$&t_first to=$&t_last > /dev/null
    meas tran i_buf avg i(vdd_buf) from=$&t_first to=$&t_last > /dev/null
    let p_osc = -1000*i_osc*v(vdd)[0]
    let p_buf = -1000*i_buf*v(vdd)[0]

    * duty cycle of both buffer outputs over one period
    let ckp_rise = 0
    let ckp_fall = 0
    let ckp_next = 0
    let ckn_rise = 0
    let ckn_fall = 0
    let ckn_next = 0
    meas tran ckp_rise when v(ckp)=half rise=1 td=$&t_first > /dev/null
    meas tran ckp_fall when v(ckp)=half fall=1 td=$&ckp_rise > /dev/null
    meas tran ckp_next when v(ckp)=half rise=1 td=$&ckp_fall > /dev/null
    meas tran ckn_rise when v(ckn)=half rise=1 td=$&t_first > /dev/null
    meas tran ckn_fall when v(ckn)=half fall=1 td=$&ckn_rise > /dev/null
    meas tran ckn_next when v(ckn)=half rise=1 td=$&ckn_fall > /dev/null
    let duty_p = 100*(ckp_fall - ckp_rise)/(ckp_next - ckp_rise)
    let duty_n = 100*(ckn_fall - ckn_rise)/(ckn_next - ckn_rise)

    * a measure that did not run leaves its zero, and the row then holds a word that the reader rejects
    let ok = (t_first gt 0) and (t_last gt t_first) and (vd_max gt 0) and (vd_min lt 0) and (t_ramp0 gt 11n) and (t_ramp1 gt 11.7n)
    let ok = ok and (i_osc lt 0) and (i_buf lt 0) and (ckp_fall gt ckp_rise) and (ckp_next gt ckp_fall) and (ckn_fall gt ckn_rise) and (ckn_next gt ckn_fall)
    if ok
      echo "$band $vcv $&freq $&amp $&cvctrl" >> bands.txt
      echo "band $band vctrl $vcv: core $&p_osc mW, buffers $&p_buf mW, duty ckp $&duty_p % ckn $&duty_n %"
    else
      echo "$band $vcv failed failed failed" >> bands.txt
      echo "band $band vctrl $vcv: a measure failed"
    end
    destroy all
  end
end
.endc
.end
