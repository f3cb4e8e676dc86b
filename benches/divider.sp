golvane divider: tank buffer, prescaler and counters swept in input frequency at ratios 25 and 26
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tankbuf.sp
.include spice/prescaler.sp
.include spice/counters.sp

.option method=trap

vdd vdd 0 {vdd}

* tank at 0.3 V a side about vdd, through the tank resistance
vtp tps vdd sin(0 0.3 4.4e9 0 0 0)
vtn tns vdd sin(0 0.3 4.4e9 0 0 180)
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

* s steps between 1 and 2 in the ratio change run, both bits at once with 100 ps edges, at phases
* near 0.05, 0.3, 0.55, 0.9 and 0.7 of a divider period at tt. The reload, near 0.2, is left
* clear, because a step inside its sampling window can load a mix of old and new bits. The sweep
* replaces these waveforms with a fixed s.
.param tin = {1/4.4e9}
.param t1 = {2.05e-9 + 99*tin}
.param t2 = {2.05e-9 + 158*tin}
.param t3 = {2.05e-9 + 215*tin}
.param t4 = {2.05e-9 + 275*tin}
.param t5 = {2.05e-9 + 320*tin}
vs0 s0s 0 pwl(0 {vdd} {t1} {vdd} {t1+100p} 0 {t2} 0 {t2+100p} {vdd} {t3} {vdd} {t3+100p} 0
+ {t4} 0 {t4+100p} {vdd} {t5} {vdd} {t5+100p} 0)
vs1 s1s 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t2} {vdd} {t2+100p} 0 {t3} 0 {t3+100p} {vdd}
+ {t4} {vdd} {t4+100p} 0 {t5} 0 {t5+100p} {vdd})
rs0 s0s s0 1k
rs1 s1s s1 1k

* restart released at 2 ns
vrst rsts 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst rsts restart 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f divider.list
let release = 2.05e-9

* ratio change at 4.4 GHz, five steps of s landing at different phases of the divider cycle
let f = 4.4e9
let period = 1/f
let tmax = period/50
let tstop = release + 360*period
let change1 = release + 99*period
let change2 = release + 158*period
let change3 = release + 215*period
let change4 = release + 275*period
let change5 = release + 320*period
let supply = 0
tran $&tmax $&tstop 0 $&tmax
let vin = v(tp) - v(tn)
wrdata divider_change.txt vin v(div) v(s0) v(s1) v(div80)
let const.supply = mean(v(vdd))
echo change $&f 25 divider_change.txt $&change1 26 $&change2 25 $&change3 26 $&change4 25 $&change5 26 >> divider.list
destroy all

* sweep, coarse below 4.4 GHz; every point runs five divider periods after the start-up count
let freqs = vector(7)
let freqs[0] = 3.7e9
let freqs[1] = 4.1e9
let freqs[2] = 4.4e9
let freqs[3] = 4.5e9
let freqs[4] = 4.6e9
let freqs[5] = 4.7e9
let freqs[6] = 4.8e9
let worst_margin = 1e6
let measured = 0
let j = 0
repeat 2
  let m = 25 + j
  let high0 = supply*(1 - j)
  let high1 = supply*j
  alter @vs0[pwl] = [ 0 $&high0 1 $&high0 ]
  alter @vs1[pwl] = [ 0 $&high1 1 $&high1 ]
  let k = 0
  repeat 7
    let f = freqs[k]
    let period = 1/f
    let tstop = release + (5*m + 30)*period
    let tmax = period/50
    alter @vtp[sin] = [ 0 0.3 $&f 0 0 0 ]
    alter @vtn[sin] = [ 0 0.3 $&f 0 0 180 ]
    tran $&tmax $&tstop 0 $&tmax

    let vin = v(tp) - v(tn)
    let fmhz = floor(f/1e6 + 0.5)
    set datafile = divider_{$&fmhz}_{$&m}.txt
    wrdata $datafile vin v(div) v(mc) v(out)
    echo $&f $&m $datafile >> divider.list

    * mc against the prescaler edge that samples it, two input periods after the one that raised out
    if abs(f - 4.4e9) lt 1e6
      let half = supply/2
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
      meas tran mc_fall when v(mc)=$&half fall=3 > /dev/null
      meas tran mc_rise when v(mc)=$&half rise=3 > /dev/null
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
        if margin lt const.worst_margin
          let const.worst_margin = margin
        end
        let const.measured = const.measured + 1
      end
    end
    destroy all
    let k = k + 1
  end
  let j = j + 1
end

* printed only when both ratios measured it
if measured = 2
  echo "mc_margin_ps = $&worst_margin"
end
.endc
.end
