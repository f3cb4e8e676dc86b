golvane divider: tank buffer, prescaler and counters swept in input frequency at ratios 25 and 26
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tankbuf.sp
.include spice/prescaler.sp
.include spice/counters.sp

.option method=trap

vdd vdd 0 {vdd}

* tank at 0.3 V a side about vdd, through the tank resistance
vtp tps vdd sin(0 0.3 4e9 0 0 0)
vtn tns vdd sin(0 0.3 4e9 0 0 180)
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

* p = 12; s = 1 or 2, set by the sweep
rp0 p0 0 1k
rp1 p1 0 1k
rp2 p2 vdd 1k
rp3 p3 vdd 1k
rs0u s0 vdd 1k
rs0d s0 0 1g
rs1u s1 vdd 1g
rs1d s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k

* restart released at 2 ns
vrst rsts 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst rsts restart 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f divider.list

* every point runs for six divider periods after the release plus the start-up count
let freqs = vector(9)*0.2e9 + 3.2e9
let ratios = vector(2) + 25
let release = 2.05e-9
let worst_margin = 1e6
let measured = 0
let j = 0
repeat 2
  let m = ratios[j]
  if m = 25
    alter rs0u = 1e3
    alter rs0d = 1e9
    alter rs1u = 1e9
    alter rs1d = 1e3
  else
    alter rs0u = 1e9
    alter rs0d = 1e3
    alter rs1u = 1e3
    alter rs1d = 1e9
  end
  let k = 0
  repeat 9
    let f = freqs[k]
    let period = 1/f
    let tstop = release + (6*m + 30)*period
    let tmax = period/50
    alter @vtp[sin] = [ 0 0.3 $&f 0 0 0 ]
    alter @vtn[sin] = [ 0 0.3 $&f 0 0 180 ]
    tran $&tmax $&tstop 0 $&tmax

    let vin = v(tp) - v(tn)
    let fmhz = floor(f/1e6 + 0.5)
    set datafile = divider_{$&fmhz}_{$&m}.txt
    wrdata $datafile vin v(div) v(mc) v(out)
    echo $&f $&m $datafile >> divider.list

    * mc against the edge that samples it, two input periods after the one that raised out
    if abs(f - 4.4e9) < 1e6
      let half = mean(v(vdd))/2
      meas tran mc_fall when v(mc)=$&half fall=3 > /dev/null
      meas tran out_fall when v(out)=$&half rise=last to=$&mc_fall > /dev/null
      meas tran a_fall when v(xpre.a)=$&half fall=last to=$&out_fall > /dev/null
      meas tran launch_fall when v(xpre.c)=$&half rise=last to=$&a_fall > /dev/null
      let from_fall = launch_fall + period/4
      meas tran sample_fall when v(xpre.c)=$&half rise=2 from=$&from_fall > /dev/null
      meas tran mc_rise when v(mc)=$&half rise=3 > /dev/null
      meas tran out_rise when v(out)=$&half rise=last to=$&mc_rise > /dev/null
      meas tran a_rise when v(xpre.a)=$&half fall=last to=$&out_rise > /dev/null
      meas tran launch_rise when v(xpre.c)=$&half rise=last to=$&a_rise > /dev/null
      let from_rise = launch_rise + period/4
      meas tran sample_rise when v(xpre.c)=$&half rise=2 from=$&from_rise > /dev/null
      let margin = 1e12*(sample_fall - mc_fall)
      if sample_rise - mc_rise < sample_fall - mc_fall
        let margin = 1e12*(sample_rise - mc_rise)
      end
      if margin < const.worst_margin
        let const.worst_margin = margin
      end
      let const.measured = const.measured + 1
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
