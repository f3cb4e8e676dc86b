fcount: 2 GHz count over a 20 ns window from a preset of 760, hold, clear, count rate sweep, power, and counts on the prescaler output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/fcount.sp
.include spice/prescaler.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.param freq=2e9 window=20n preset=760 span=30n settle=8n lead=4n
.param prescaled=0

.subckt bench_driver VDD VSS A Y
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* prescaler-like clock through 100 ohm and an output inverter, cut off by rsel_ck while the
* prescaler clocks the counter
vck cksrc 0 pulse({vdd} {vdd*prescaled} 1n 30p 30p {0.5/freq-30p} {1/freq})
rck cksrc ckin 100
xckdrv vdd vss ckin ckdrv bench_driver
cw_ck ckdrv 0 5f
rsel_ck ckdrv ck {1 + 1e12*prescaled}

* window from the 80 MHz logic, opened and closed a quarter period into a high phase of
* the clock, while the window latch is shut, so that the count is exact; clear is set
* again a span after the window closes
vwin winsrc 0 pwl(0 0 {lead+0.25/freq} 0 {lead+0.25/freq+50p} {vdd} {lead+window+0.25/freq} {vdd} {lead+window+0.25/freq+50p} 0)
rwin winsrc window {500 + 1e12*prescaled}
cw_window window 0 10f
vclr clrsrc 0 pwl(0 0 {lead+window+span} 0 {lead+window+span+0.1n} {vdd})
rclr clrsrc clear 500
cw_clear clear 0 10f

xdut vdd vss ck window clear c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 fcount
* the count starts at the preset from initial conditions on each bit's slave node s1
* (NOT Q) and master node m1 (Q when the bit's clock is low, NOT Q when it is high),
* so that a short window ends at the count that a 400 ns window reaches from zero
.func bit(n) {floor(preset/pow(2, n)) - 2*floor(preset/pow(2, n + 1))}
.ic v(xdut.t0)={vdd*bit(0)}
.ic v(xdut.xbit1.s1)={vdd*(1 - bit(1))} v(xdut.xbit1.m1)={vdd*(bit(1) + bit(0) - 2*bit(1)*bit(0))}
.ic v(xdut.xbit2.s1)={vdd*(1 - bit(2))} v(xdut.xbit2.m1)={vdd*(bit(2) + bit(1) - 2*bit(2)*bit(1))}
.ic v(xdut.xbit3.s1)={vdd*(1 - bit(3))} v(xdut.xbit3.m1)={vdd*(bit(3) + bit(2) - 2*bit(3)*bit(2))}
.ic v(xdut.xbit4.s1)={vdd*(1 - bit(4))} v(xdut.xbit4.m1)={vdd*(bit(4) + bit(3) - 2*bit(4)*bit(3))}
.ic v(xdut.xbit5.s1)={vdd*(1 - bit(5))} v(xdut.xbit5.m1)={vdd*(bit(5) + bit(4) - 2*bit(5)*bit(4))}
.ic v(xdut.xbit6.s1)={vdd*(1 - bit(6))} v(xdut.xbit6.m1)={vdd*(bit(6) + bit(5) - 2*bit(6)*bit(5))}
.ic v(xdut.xbit7.s1)={vdd*(1 - bit(7))} v(xdut.xbit7.m1)={vdd*(bit(7) + bit(6) - 2*bit(7)*bit(6))}
.ic v(xdut.xbit8.s1)={vdd*(1 - bit(8))} v(xdut.xbit8.m1)={vdd*(bit(8) + bit(7) - 2*bit(8)*bit(7))}
.ic v(xdut.xbit9.s1)={vdd*(1 - bit(9))} v(xdut.xbit9.m1)={vdd*(bit(9) + bit(8) - 2*bit(9)*bit(8))}
.ic v(xdut.xbit10.s1)={vdd*(1 - bit(10))} v(xdut.xbit10.m1)={vdd*(bit(10) + bit(9) - 2*bit(10)*bit(9))}
.ic v(xdut.xbit11.s1)={vdd*(1 - bit(11))} v(xdut.xbit11.m1)={vdd*(bit(11) + bit(10) - 2*bit(11)*bit(10))}
* gray conversion and synchronisers in the logic
cw_c0 c0 0 10f
cw_c1 c1 0 10f
cw_c2 c2 0 10f
cw_c3 c3 0 10f
cw_c4 c4 0 10f
cw_c5 c5 0 10f
cw_c6 c6 0 10f
cw_c7 c7 0 10f
cw_c8 c8 0 10f
cw_c9 c9 0 10f
cw_c10 c10 0 10f
cw_c11 c11 0 10f

* prescaler run
* the prescaler, on its own supply and cut off by rsel_prescaled in the other runs, clocks the
* counter from a squared sine. The sine's phase is piecewise linear, so the input steps from
* 4.0 to 4.4 GHz between the two windows without a phase jump. MC is held low, so the prescaler
* divides by 2 and CK has its short low phase throughout. The counters are left out, since
* every other run would carry them idle, which more than doubles the bench's time. WINDOW comes from a kit
* buffer, whose output resistance adds to that of the window latch's pass gates.
.param open1=2n wlen=12n
.param close1={open1+wlen}
.param fstep={close1+0.5n}
.param open2={close1+3.5n}
.param close2={open2+wlen}
.param tend={close2+3.1n}
.csparam open1={open1}
.csparam close1={close1}
.csparam open2={open2}
.csparam close2={close2}
.csparam tend={tend}
vddp vddp 0 {vdd}
vph phase 0 pwl(0 0 {fstep} {4.0e9*fstep} {tend+1n} {4.0e9*fstep+4.4e9*(tend+1n-fstep)})
bin insrc 0 v = {0.5*vdd*prescaled}*(1 + tanh(3*sin(6.283185307179586*v(phase))))
rin insrc ckp 50
cw_ckp ckp 0 5f
xpre vddp vss ckp 0 prescaled prescaler
cw_prescaled prescaled 0 10f
rsel_prescaled prescaled ck {1 + 1e12*(1 - prescaled)}
* the counters' clock inputs, about 100 fF
cin_counters prescaled 0 100f
vwinp winsrc_p 0 pwl(0 0 {open1} 0 {open1+50p} {vdd} {close1} {vdd} {close1+50p} 0
+ {open2} 0 {open2+50p} {vdd} {close2} {vdd} {close2+50p} 0)
xwin winsrc_p vss vss vddp vddp window_p sky130_fd_sc_hd__buf_2
rsel_window window_p window {1 + 1e12*(1 - prescaled)}

.tran 2p {lead+window+span+settle+2n} 0 10p

.control
set num_threads=1
setplot const
let rates = vector(4)
let rates[0] = 2e9
let rates[1] = 2.5e9
let rates[2] = 3e9
let rates[3] = 4e9
let counts = vector(4)
let expected = vector(4)
let held = vector(4)
let cleared = vector(4)
let power_mw = 0
let idle_power_mw = 0
let hold_ok = 0
let k = 0

* first 2 GHz from the preset with a 26 ns hold, then 10 ns windows at higher rates from zero,
* each read 3 ns after the window closes and cleared 5 ns after
let lead = 4e-9
repeat 4
  let f = const.rates[const.k]
  if const.k eq 0
    let w = 20e-9
    let start = 760
    let hold_span = 30e-9
    let read_delay = 25e-9
    let clear_settle = 8e-9
  else
    let w = 10e-9
    let start = 0
    let hold_span = 5e-9
    let read_delay = 3e-9
    let clear_settle = 3e-9
  end
  alterparam freq = $&f
  alterparam window = $&w
  alterparam preset = $&start
  alterparam span = $&hold_span
  alterparam settle = $&clear_settle
  reset
  run
  let supply = v(vdd)[0]
  let half = supply/2
  let tclose = const.lead + w + 0.25/f
  let tread = const.lead + w + read_delay
  let tclear = const.lead + w + hold_span + clear_settle
  let tstart = const.lead - 0.5e-9
  let n = 0
  let z = 0
  let e = 0
  let weight = 1
  let j = 0
  repeat 12
    let read = 0
    let zero = 0
    let early = 0
    if j eq 0
      meas tran read find v(c0) at=tread
      meas tran zero find v(c0) at=tclear
      meas tran early find v(c0) at=tstart
    end
    if j eq 1
      meas tran read find v(c1) at=tread
      meas tran zero find v(c1) at=tclear
      meas tran early find v(c1) at=tstart
    end
    if j eq 2
      meas tran read find v(c2) at=tread
      meas tran zero find v(c2) at=tclear
      meas tran early find v(c2) at=tstart
    end
    if j eq 3
      meas tran read find v(c3) at=tread
      meas tran zero find v(c3) at=tclear
      meas tran early find v(c3) at=tstart
    end
    if j eq 4
      meas tran read find v(c4) at=tread
      meas tran zero find v(c4) at=tclear
      meas tran early find v(c4) at=tstart
    end
    if j eq 5
      meas tran read find v(c5) at=tread
      meas tran zero find v(c5) at=tclear
      meas tran early find v(c5) at=tstart
    end
    if j eq 6
      meas tran read find v(c6) at=tread
      meas tran zero find v(c6) at=tclear
      meas tran early find v(c6) at=tstart
    end
    if j eq 7
      meas tran read find v(c7) at=tread
      meas tran zero find v(c7) at=tclear
      meas tran early find v(c7) at=tstart
    end
    if j eq 8
      meas tran read find v(c8) at=tread
      meas tran zero find v(c8) at=tclear
      meas tran early find v(c8) at=tstart
    end
    if j eq 9
      meas tran read find v(c9) at=tread
      meas tran zero find v(c9) at=tclear
      meas tran early find v(c9) at=tstart
    end
    if j eq 10
      meas tran read find v(c10) at=tread
      meas tran zero find v(c10) at=tclear
      meas tran early find v(c10) at=tstart
    end
    if j eq 11
      meas tran read find v(c11) at=tread
      meas tran zero find v(c11) at=tclear
      meas tran early find v(c11) at=tstart
    end
    if read gt half
      let n = n + weight
    end
    if zero gt half
      let z = z + weight
    end
    if early gt half
      let e = e + weight
    end
    let weight = weight * 2
    let j = j + 1
  end
  if e ne start
    echo "error: the counter started at $&e, not at its preset $&start"
    quit 1
  end
  let const.counts[const.k] = n
  let const.expected[const.k] = start + floor(w * f + 0.5)
  let const.cleared[const.k] = z eq 0
  if const.k eq 0
    let ton_from = const.lead + 10e-9
    let ton_to = const.lead + w
    let toff_from = tclose + 10e-9
    let toff_to = tclose + 30e-9
    let thold_a = tclose + 2e-9
    let thold_b = tclose + 28e-9
    meas tran ion avg i(vdd) from=$&ton_from to=$&ton_to
    meas tran ioff avg i(vdd) from=$&toff_from to=$&toff_to
    meas tran hold_a find v(c0) at=$&thold_a
    meas tran hold_b find v(c0) at=$&thold_b
    meas tran hold_c find v(c9) at=$&thold_a
    meas tran hold_d find v(c9) at=$&thold_b
    let const.power_mw = -ion * supply * 1e3
    let const.idle_power_mw = -ioff * supply * 1e3
    let const.hold_ok = abs(hold_a - hold_b) lt 0.1 * supply and abs(hold_c - hold_d) lt 0.1 * supply
  end
  let const.k = const.k + 1
end
setplot const

let j = 0
let fmax_count_ghz = 0
let more = 1
repeat 4
  let r = rates[j] / 1e9
  let c = counts[j]
  let e = expected[j]
  echo "rate $&r GHz: counted $&c, expected $&e"
  if abs(c - e) le 1 and more eq 1
    let fmax_count_ghz = r
  else
    let more = 0
  end
  let j = j + 1
end
let count = counts[0]
let count_expected = expected[0]
let count_error = counts[0] - expected[0]
let clear_ok = cleared[0] and cleared[1] and cleared[2] and cleared[3]
echo "count = $&count"
echo "count_expected = $&count_expected"
echo "count_error = $&count_error"
echo "clear_ok = $&clear_ok"
echo "hold_ok = $&hold_ok"
echo "fmax_count_ghz = $&fmax_count_ghz"
echo "power_mw = $&power_mw"
echo "idle_power_mw = $&idle_power_mw"

* count on the prescaler output
* every rising edge of the prescaler output between the WINDOW crossings is present, and the
* count read 3 ns after a window less the count read before it is counted; CLEAR stays low.
* Steps are 1/28 of the 4.4 GHz input period.
alterparam prescaled = 1
alterparam preset = 0
alterparam span = 1e-6
reset
let tmax = 8e-12
tran $&tmax $&tend 0 $&tmax
let half = v(vdd)[0]/2
let opens = vector(2)
let opens[0] = open1
let opens[1] = open2
let closes = vector(2)
let closes[0] = close1
let closes[1] = close2
let reads = vector(3)
let reads[0] = open1 - 0.3e-9
let reads[1] = open2 - 0.5e-9
let reads[2] = tend - 0.1e-9
let values = vector(3)
let m = 0
repeat 3
  let value = 0
  let weight = 1
  let j = 0
  let tread = reads[m]
  repeat 12
    let bit = -1
    meas tran bit find v(c$&j) at=$&tread > /dev/null
    if bit lt -0.5
      echo "error: c$&j not read at $&tread s"
      quit 1
    end
    if abs(bit - half) lt 0.3 * half
      echo "error: c$&j still changing at $&tread s"
      quit 1
    end
    if bit gt half
      let value = value + weight
    end
    let weight = weight * 2
    let j = j + 1
  end
  let values[m] = value
  let m = m + 1
end
let count_error_max = 0
let inputs = vector(2)
let inputs[0] = 4.0
let inputs[1] = 4.4
let m = 0
repeat 2
  let wopen = -1
  let wclose = -1
  let tfrom = opens[m] - 0.2e-9
  meas tran wopen when v(window)=$&half rise=1 from=$&tfrom > /dev/null
  let tfrom = closes[m] - 0.2e-9
  meas tran wclose when v(window)=$&half fall=1 from=$&tfrom > /dev/null
  if wopen lt 0 or wclose lt wopen
    echo "error: the WINDOW crossings of window $&m were not found"
    quit 1
  end
  let present = 0
  let done = 0
  let n = 1
  repeat 200
    if done eq 0
      let edge = -1
      meas tran edge when v(prescaled)=$&half rise=$&n from=$&wopen > /dev/null
      if edge lt 0
        echo "error: prescaler edge $&n of window $&m not found"
        quit 1
      end
      if edge gt wclose
        let done = 1
      else
        let present = present + 1
      end
      let n = n + 1
    end
  end
  if done eq 0
    echo "error: more than 200 prescaler edges in window $&m"
    quit 1
  end
  let counted = values[m + 1] - values[m]
  if counted lt 0
    let counted = counted + 4096
  end
  let input = inputs[m]
  echo "prescaler output at $&input GHz: counted $&counted of $&present edges"
  if abs(counted - present) gt count_error_max
    let count_error_max = abs(counted - present)
  end
  let m = m + 1
end
echo "count_error_max = $&count_error_max"
.endc
.end
