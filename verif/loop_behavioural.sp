Golvane behavioural loop transient (verification model, ideal elements)

.param fref=160meg nratio=25 kvco=-160meg v0=0.85 icp=500u
.param r1=5.75k c1=29p c2=1.16p vdd=1.8
.param sense=1 dvinit=0 phase_error=0.5n
.param fvco0={nratio*fref}
.param tdiv1={(nratio - 4.5)/fvco0 + 2p}
.param tref1={tdiv1 - phase_error}
.param refphase={360*(1.5 - tref1*fref)}

* reference, first rising edge at tref1, which must fall in the second half of the first
* period (phase_error from -1.1 to +2 ns)
vcontrol_ref cref 0 0
aref cref refd refosc
.model refosc d_osc(cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={refphase} rise_delay=1p fall_delay=1p)

* oscillator, f = fvco0 + kvco*(vctrl - v0), linear over the whole rail
aosc vctrl vcod oscmodel
.model oscmodel d_osc(cntl_array=[0 {vdd}] freq_array=[{fvco0 - kvco*v0} {fvco0 + kvco*(vdd - v0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* divider preset to count 5, so its first rising edge is on oscillator edge nratio-4
adiv vcod divd divmodel
.model divmodel d_fdiv(div_factor={nratio} high_cycles={floor(nratio/2)} i_count=5
+ rise_delay=1p fall_delay=1p freq_in_load=0)

* tri-state pfd
ahigh high pullup
.model pullup d_pullup(load=0)
aup high refd null reset up upb pfdflop
adn high divd null reset dn dnb pfdflop
areset [up dn] reset resetgate
.model pfdflop d_dff(clk_delay=10p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model resetgate d_and(rise_delay=200p fall_delay=1p input_load=0)

* pump switches, sense=1 sinks on up (negative oscillator gain), sense=-1 is the conventional pump
abridge_up [up] [upa] switchbridge
abridge_dn [dn] [dna] switchbridge
.model switchbridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=5p t_fall=5p)
bpump 0 vctrl i = {icp}*((1+{sense})/2*v(dna) + (1-{sense})/2*v(upa))*min(1, max(0, ({vdd} - v(vctrl))/0.05))
+ - {icp}*((1+{sense})/2*v(upa) + (1-{sense})/2*v(dna))*min(1, max(0, v(vctrl)/0.05))

* filter
rfilter1 vctrl c1node {r1}
cfilter1 c1node 0 {c1}
cfilter2 vctrl 0 {c2}
.ic v(vctrl)={v0 + dvinit} v(c1node)={v0 + dvinit}

* edges for measurement
abridge_ref [refd] [refa] edgebridge
abridge_div [divd] [diva] edgebridge
.model edgebridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=2p t_fall=2p)

.option method=trap

.control
set num_threads=1
set noaskquit
let fails = 0
let period = 1/160e6
let tstop = 2.5e-6
save v(vctrl) v(refa) v(diva)
tran 10p $&tstop 0 20p

* edge offset and vctrl sample once per reference cycle, vctrl taken half a cycle after ref
let ncycles = floor((tstop - 6e-9)/period) - 1
let offset = vector(ncycles)
let vsample = vector(ncycles)
let tedge = vector(ncycles)
let k = 0
while k < ncycles
  let kk = k + 1
  let tr = -1
  let dt = -99
  let vs = -99
  meas tran tr when v(refa)=0.5 rise=kk > /dev/null
  let tstart = tr - period/2
  meas tran dt trig v(refa) val=0.5 rise=kk targ v(diva) val=0.5 rise=1 td=tstart > /dev/null
  let tsample = tr + period/2
  meas tran vs find v(vctrl) at=tsample > /dev/null
  if (tr lt 0) or (dt eq -99) or (vs eq -99)
    echo "error: edge or vctrl measure failed in reference cycle $&kk"
    let fails = fails + 1
    break
  end
  let offset[k] = dt
  let vsample[k] = vs
  let tedge[k] = tr
  let k = k + 1
end

* lock: over 32 cycles the offset moves under 20 ps and stays within 100 ps, vctrl moves under 2 mV
let first_locked = -1
let k = 31
while k < ncycles
  let window_offset = offset[k-31,k]
  let window_vctrl = vsample[k-31,k]
  let offset_span = vecmax(window_offset) - vecmin(window_offset)
  let offset_peak = vecmax(abs(window_offset))
  let vctrl_span = vecmax(window_vctrl) - vecmin(window_vctrl)
  let locked = (offset_span lt 20e-12) and (offset_peak lt 100e-12) and (vctrl_span lt 2e-3)
  if locked
    if first_locked lt 0
      let first_locked = k
    end
  else
    let first_locked = -1
  end
  let k = k + 1
end
if first_locked lt 0
  echo "error: loop not locked at the end of the run"
  let fails = fails + 1
end

let last = ncycles - 1
let first_offset_ps = offset[0]*1e12
let final_offset_ps = offset[last]*1e12
let offset_span_ps = offset_span*1e12
let vctrl_span_mv = vctrl_span*1e3
let vctrl_end = vsample[last]
echo "start_offset_ps = $&first_offset_ps"
echo "final_offset_ps = $&final_offset_ps"
echo "offset_span_ps = $&offset_span_ps"
echo "vctrl_span_mv = $&vctrl_span_mv"
echo "vctrl_end = $&vctrl_end"
if first_locked ge 0
  let lock_time_us = tedge[first_locked]*1e6
  echo "lock_time_us = $&lock_time_us"
end
destroy all

* conventional pump senses with the negative gain: positive feedback
alterparam sense = -1
reset
save v(vctrl)
tran 10p 1u 0 20p
let tend = time[length(time) - 1]
let vend = v(vctrl)[length(time) - 1]
if tend lt 0.999e-6
  echo "error: wrong-sense run stopped early"
  let fails = fails + 1
end
echo "wrong_sense_vctrl_end = $&vend"
if (vend gt 0.1) and (vend lt 1.7)
  echo "error: wrong-sense run did not reach a rail"
  let fails = fails + 1
end

echo "check_errors = $&fails"
if fails gt 0
  quit 1
end
quit
.endc

.end
