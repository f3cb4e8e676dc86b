golvane prescaler: the 2/3 prescaler through the tank buffer, by 2 and by 3, swept in input frequency
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/prescaler.sp
.include spice/tankbuf.sp
.include spice/counters.sp

.option method=trap klu

vdd vdd 0 {vdd}

* one transient that steps the input frequency from 3.5 to 5.6 GHz, with mc low for 11 input periods and
* high for 16 at each. The phase (in cycles) is piecewise linear, so the sine keeps its phase at a step.
* The first 11 periods let the prescaler leave its operating point, and the tank buffer's duty cycle
* loop settles through the 3.5 and 4.0 GHz points, well below the edge.
.param start = {11/3.5e9}
.param a1 = {start}
.param b1 = {a1 + 11/3.5e9}
.param a2 = {b1 + 16/3.5e9}
.param b2 = {a2 + 11/4.0e9}
.param a3 = {b2 + 16/4.0e9}
.param b3 = {a3 + 11/4.4e9}
.param a4 = {b3 + 16/4.4e9}
.param b4 = {a4 + 11/4.6e9}
.param a5 = {b4 + 16/4.6e9}
.param b5 = {a5 + 11/4.8e9}
.param a6 = {b5 + 16/4.8e9}
.param b6 = {a6 + 11/5.2e9}
.param a7 = {b6 + 16/5.2e9}
.param b7 = {a7 + 11/5.6e9}
.param end = {b7 + 16/5.6e9}
.param ph2 = {3.5e9*a2}
.param ph3 = {ph2 + 4.0e9*(a3 - a2)}
.param ph4 = {ph3 + 4.4e9*(a4 - a3)}
.param ph5 = {ph4 + 4.6e9*(a5 - a4)}
.param ph6 = {ph5 + 4.8e9*(a6 - a5)}
.param ph7 = {ph6 + 5.2e9*(a7 - a6)}
.param ph_end = {ph7 + 5.6e9*(end - a7)}
.csparam a1 = {a1}
.csparam b1 = {b1}
.csparam a2 = {a2}
.csparam b2 = {b2}
.csparam a3 = {a3}
.csparam b3 = {b3}
.csparam a4 = {a4}
.csparam b4 = {b4}
.csparam a5 = {a5}
.csparam b5 = {b5}
.csparam a6 = {a6}
.csparam b6 = {b6}
.csparam a7 = {a7}
.csparam b7 = {b7}
.csparam end = {end}

* tank at 0.3 V a side about vdd, through the tank resistance
vph phase 0 pwl(0 0 {a2} {ph2} {a3} {ph3} {a4} {ph4} {a5} {ph5} {a6} {ph6} {a7} {ph7} {end} {ph_end})
btp tps vdd v = 0.3*sin(6.283185307179586*v(phase))
btn tns vdd v = -0.3*sin(6.283185307179586*v(phase))
rtp tps tp 150
rtn tns tn 150

* tank buffer, ckn into an estimate of the output gate
xbuf vdd 0 tp tn ckp ckn en tankbuf
ren en vdd 1k
cin_outgate ckn 0 15f
cw_ckn ckn 0 5f
cw_ckp ckp 0 5f

* mc from the bench through 1 kohm, stepped with 50 ps edges between the points
xpre vdd 0 ckp mc out prescaler
vmc mcs 0 pwl(0 0 {b1} 0 {b1+50p} {vdd} {a2} {vdd} {a2+50p} 0 {b2} 0 {b2+50p} {vdd} {a3} {vdd} {a3+50p} 0
+ {b3} 0 {b3+50p} {vdd} {a4} {vdd} {a4+50p} 0 {b4} 0 {b4+50p} {vdd} {a5} {vdd} {a5+50p} 0
+ {b5} 0 {b5+50p} {vdd} {a6} {vdd} {a6+50p} 0 {b6} 0 {b6+50p} {vdd} {a7} {vdd} {a7+50p} 0 {b7} 0 {b7+50p} {vdd})
rmc mcs mc 1k
cw_mc mc 0 5f

* the counters at p = 12, s = 1 are the clock load; fcount is an estimate
xcnt vdd 0 out p0 p1 p2 p3 s0 s1 s2 s3 restart mc_count div div80 counters
rp0 p0 0 1k
rp1 p1 0 1k
rp2 p2 vdd 1k
rp3 p3 vdd 1k
rs0 s0 vdd 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
* restart held over the operating point, which otherwise fails to converge with the counters free
vrst rsts 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rrst rsts restart 1k
cw_mc_count mc_count 0 5f
cw_div div 0 20f
cw_div80 div80 0 10f
cin_fcount out 0 10f
cw_out out 0 10f

* the tank buffer's duty cycle loop closes through its dc-coupled stages while the tank is still, and
* newton iteration finds that loop's balance only from near half the supply (ss -40 C)
.nodeset v(xbuf.xchainp.vb)={vdd/2} v(xbuf.xchainn.vb)={vdd/2} v(ckp)={vdd/2} v(ckn)={vdd/2}
.nodeset v(xbuf.xchainp.avg)={vdd/2} v(xbuf.xchainn.avg)={vdd/2} v(xbuf.xchainp.avg1)={vdd/2} v(xbuf.xchainn.avg1)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f prescaler.list

* steps of 1/50 of the 4.8 GHz input period, so 43 a period at 5.6 GHz
let tmax = 1/(50*4.8e9)
tran $&tmax $&end 0 $&tmax
let vin = v(tp) - v(tn)
wrdata prescaler.txt vin v(out) v(mc) v(ckp)

* each point is judged on the whole output periods from two input periods after its mc step (three after a
* step to by-3) to the next step, at least three of them
let starts = vector(15)
let starts[0] = a1
let starts[1] = b1
let starts[2] = a2
let starts[3] = b2
let starts[4] = a3
let starts[5] = b3
let starts[6] = a4
let starts[7] = b4
let starts[8] = a5
let starts[9] = b5
let starts[10] = a6
let starts[11] = b6
let starts[12] = a7
let starts[13] = b7
let starts[14] = end
compose freqs values 3.5e9 3.5e9 4.0e9 4.0e9 4.4e9 4.4e9 4.6e9 4.6e9 4.8e9 4.8e9 5.2e9 5.2e9 5.6e9 5.6e9
compose ratios values 2 3 2 3 2 3 2 3 2 3 2 3 2 3
let k = 0
repeat 14
  let f = freqs[k]
  let ratio = ratios[k]
  let from = starts[k] + ratio/f
  let to = starts[k + 1]
  echo $&f $&ratio prescaler.txt $&from $&to >> prescaler.list
  let k = k + 1
end
.endc
.end
