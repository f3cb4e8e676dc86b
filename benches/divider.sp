golvane divider: tank buffer, prescaler and counters swept in input frequency at ratios 25 and 26
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tankbuf.sp
.include spice/prescaler.sp
.include spice/counters.sp

.option method=trap klu

vdd vdd 0 {vdd}

* one transient: ratio changes at 4.4 GHz, then 3.7, 4.1, 4.7 and 4.8 GHz with both ratios at each.
* The phase (in cycles) is piecewise linear, so the sine keeps its phase at a step. Above the rows'
* 4.4 GHz only 4.7 and 4.8 GHz are swept, the points that bracket fmax at ss, so a divider that first
* fails at 4.5 or 4.6 GHz reads 4.4 GHz. The jump from 4.1 to 4.7 GHz upsets the divider for about a
* period (one count of 33 at ss 125 C, schematic), so the 4.7 GHz window opens two periods after it.

* the counters are released 6.1 ns in, a whole 27 cycles at 4.4 GHz, because the prescaler starts
* dividing only about 4.3 ns in at ss -40 C (divider bench, schematic), and a release before that
* shifts the divider period against the steps
.param fc = 4.4e9
.param release = {27/fc}
.param t1 = {release + 99/fc}
.param t2 = {release + 158/fc}
.param t3 = {release + 215/fc}
.param t4 = {release + 275/fc}
.param t5 = {release + 320/fc}
.param tb0 = {release + 385/fc}
.param tb1 = {tb0 + 83/3.7e9}
.param tb2 = {tb1 + 80/3.7e9}
.param tb3 = {tb2 + 80/4.1e9}
.param tb4 = {tb3 + 83/4.1e9}
.param tj = {tb4 + 52/4.7e9}
.param tb5 = {tj + 83/4.7e9}
.param tb6 = {tb5 + 80/4.7e9}
.param tb7 = {tb6 + 80/4.8e9}
.param tb8 = {tb7 + 83/4.8e9}
.param ph0 = {fc*tb0}
.param ph2 = {ph0 + 3.7e9*(tb2 - tb0)}
.param ph4 = {ph2 + 4.1e9*(tb4 - tb2)}
.param ph6 = {ph4 + 4.7e9*(tb6 - tb4)}
.param ph8 = {ph6 + 4.8e9*(tb8 - tb6)}
.csparam release = {release}
.csparam t1 = {t1}
.csparam t5 = {t5}
.csparam tb0 = {tb0}
.csparam tb1 = {tb1}
.csparam tb2 = {tb2}
.csparam tb3 = {tb3}
.csparam tb4 = {tb4}
.csparam tj = {tj}
.csparam tb5 = {tb5}
.csparam tb6 = {tb6}
.csparam tb7 = {tb7}
.csparam tb8 = {tb8}

* tank at 0.3 V a side about vdd, through the tank resistance
vph phase 0 pwl(0 0 {tb0} {ph0} {tb2} {ph2} {tb4} {ph4} {tb6} {ph6} {tb8} {ph8})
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

* divider
xpre vdd 0 ckp mc out prescaler
xcnt vdd 0 out p0 p1 p2 p3 s0 s1 s2 s3 restart mc div div80 counters
cw_mc mc 0 5f

* fcount and pfd inputs are estimates until those blocks join this bench
cin_fcount out 0 10f
cw_out out 0 10f
cin_pfd div 0 10f
cw_div div 0 10f
cw_div80 div80 0 10f

* p = 12
rp0 p0 0 1k
rp1 p1 0 1k
rp2 p2 vdd 1k
rp3 p3 vdd 1k
rs2 s2 0 1k
rs3 s3 0 1k

* s steps between 1 and 2, both bits at once with 100 ps edges. At 4.4 GHz the steps land near
* 0.05, 0.3, 0.55, 0.9 and 0.7 of a divider period at tt, clear of the reload near 0.2, because a
* step inside its sampling window can load a mix of old and new bits. The sweep's steps land at any
* phase and are judged from the period after the one that holds them.
vs0 s0s 0 pwl(0 {vdd} {t1} {vdd} {t1+100p} 0 {t2} 0 {t2+100p} {vdd} {t3} {vdd} {t3+100p} 0
+ {t4} 0 {t4+100p} {vdd} {t5} {vdd} {t5+100p} 0 {tb1} 0 {tb1+100p} {vdd} {tb3} {vdd} {tb3+100p} 0
+ {tb5} 0 {tb5+100p} {vdd} {tb7} {vdd} {tb7+100p} 0)
vs1 s1s 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t2} {vdd} {t2+100p} 0 {t3} 0 {t3+100p} {vdd}
+ {t4} {vdd} {t4+100p} 0 {t5} 0 {t5+100p} {vdd} {tb1} {vdd} {tb1+100p} 0 {tb3} 0 {tb3+100p} {vdd}
+ {tb5} {vdd} {tb5+100p} 0 {tb7} 0 {tb7+100p} {vdd})
rs0 s0s s0 1k
rs1 s1s s1 1k

* restart
vrst rsts 0 pwl(0 {vdd} {release-50p} {vdd} {release} 0)
rrst rsts restart 1k

* the tank buffer's duty cycle loop closes through its dc-coupled stages while the tank is still, and
* newton iteration finds that loop's balance only from near half the supply. Without these, ss -40 C fell
* back to a transient operating point that took about 5 CPU minutes and left CKP low and CKN high.
.nodeset v(xbuf.xchainp.vb)={vdd/2} v(xbuf.xchainn.vb)={vdd/2} v(ckp)={vdd/2} v(ckn)={vdd/2}
.nodeset v(xbuf.xchainp.avg)={vdd/2} v(xbuf.xchainn.avg)={vdd/2} v(xbuf.xchainp.avg1)={vdd/2} v(xbuf.xchainn.avg1)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f divider.list

* steps of 1/25 of the 4.8 GHz input period
let tmax = 1/(25*4.8e9)
let tstop = tb8
tran $&tmax $&tstop 0 $&tmax
let vin = v(tp) - v(tn)
wrdata divider.txt vin v(div) v(s0) v(s1)
let half = mean(v(vdd))/2

* ratio changes, judged up to the frequency step
let fc = 4.4e9
let change1 = t1
let change2 = release + 158/fc
let change3 = release + 215/fc
let change4 = release + 275/fc
let change5 = t5
echo change $&fc 25 divider.txt $&change1 26 $&change2 25 $&change3 26 $&change4 25 $&change5 26 to $&tb0 >> divider.list

* 4.4 GHz from the ratio change run, 25 from the release and 26 after the last step. The 25 window
* holds three whole periods, since the first divider edge comes 21 to 25 input periods after the
* release, depending on how the prescaler starts, and a window that ends just after an edge loses one.
let from25 = release + 12/fc
echo $&fc 25 divider.txt $&from25 $&t1 >> divider.list
let start25 = release + 35/fc
echo $&fc 26 divider.txt $&t5 $&tb0 >> divider.list

* swept points, one window from each step to the next, the first at 4.7 GHz from tj
let ends = vector(9)
let ends[0] = tb0
let ends[1] = tb1
let ends[2] = tb2
let ends[3] = tb3
let ends[4] = tb4
let ends[5] = tb5
let ends[6] = tb6
let ends[7] = tb7
let ends[8] = tb8
compose freqs values 3.7e9 3.7e9 4.1e9 4.1e9 4.7e9 4.7e9 4.8e9 4.8e9
compose ratios values 26 25 25 26 26 25 25 26
let k = 0
repeat 8
  let f = freqs[k]
  let m = ratios[k]
  let window_from = ends[k]
  if k = 4
    let window_from = tj
  end
  let window_to = ends[k + 1]
  echo $&f $&m divider.txt $&window_from $&window_to >> divider.list
  let k = k + 1
end

* mc against the prescaler edge that samples it, two input periods after the one that raised out,
* in one whole period of each 4.4 GHz window
let period = 1/fc
let starts = vector(2)
let starts[0] = start25
let starts[1] = t5
let worst_margin = 1e6
let measured = 0
let j = 0
repeat 2
  let from_window = starts[j]
  let first_edge = -1
  let mc_fall = -1
  let out_fall = -1
  let a_fall = -1
  let launch_fall = -1
  let sample_fall = -1
  let mc_rise = -1
  let out_rise = -1
  let a_rise = -1
  let launch_rise = -1
  let sample_rise = -1
  meas tran first_edge when v(div)=$&half rise=1 from=$&from_window > /dev/null
  if first_edge gt 0
    meas tran mc_fall when v(mc)=$&half fall=1 from=$&first_edge > /dev/null
    meas tran mc_rise when v(mc)=$&half rise=1 from=$&first_edge > /dev/null
  end
  if mc_fall gt 0 and mc_rise gt 0
    meas tran out_fall when v(out)=$&half rise=last to=$&mc_fall > /dev/null
    meas tran out_rise when v(out)=$&half rise=last to=$&mc_rise > /dev/null
  end
  if out_fall gt 0 and out_rise gt 0
    meas tran a_fall when v(xpre.a)=$&half fall=last to=$&out_fall > /dev/null
    meas tran a_rise when v(xpre.a)=$&half fall=last to=$&out_rise > /dev/null
  end
  if a_fall gt 0 and a_rise gt 0
    meas tran launch_fall when v(xpre.c)=$&half rise=last to=$&a_fall > /dev/null
    meas tran launch_rise when v(xpre.c)=$&half rise=last to=$&a_rise > /dev/null
  end
  if launch_fall gt 0 and launch_rise gt 0
    let from_fall = launch_fall + period/4
    let from_rise = launch_rise + period/4
    meas tran sample_fall when v(xpre.c)=$&half rise=2 from=$&from_fall > /dev/null
    meas tran sample_rise when v(xpre.c)=$&half rise=2 from=$&from_rise > /dev/null
  end
  if sample_fall gt launch_fall and sample_rise gt launch_rise
    let margin = 1e12*(sample_fall - mc_fall)
    if sample_rise - mc_rise lt sample_fall - mc_fall
      let margin = 1e12*(sample_rise - mc_rise)
    end
    if margin lt worst_margin
      let worst_margin = margin
    end
    let measured = measured + 1
  end
  let j = j + 1
end

* printed only when both ratios measured it
if measured = 2
  echo "mc_margin_ps = $&worst_margin"
end
.endc
.end
