golvane prescaler: the 2/3 prescaler through the tank buffer, by 2 and by 3, swept in input frequency
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/prescaler.sp
.include spice/tankbuf.sp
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

* mc held by the bench through 1 kohm, low or high for a whole run
xpre vdd 0 ckp mc out prescaler
vmc mcs 0 dc 0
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f prescaler.list

* each run counts three output periods after two settling ones, from 3 ns, because the prescaler
* can take 2.6 ns to leave its operating point and start dividing (ss 125 C at 4.4 GHz, schematic)
let freqs = vector(7)
let freqs[0] = 3.5e9
let freqs[1] = 4.0e9
let freqs[2] = 4.4e9
let freqs[3] = 4.6e9
let freqs[4] = 4.8e9
let freqs[5] = 5.2e9
let freqs[6] = 5.6e9
let supply = 0
let j = 0
repeat 2
  let ratio = 2 + j
  let k = 0
  repeat 7
    let f = freqs[k]
    let period = 1/f
    let tstop = 3e-9 + (6*ratio + 4)*period
    let tmax = period/50
    alter @vtp[sin] = [ 0 0.3 $&f 0 0 0 ]
    alter @vtn[sin] = [ 0 0.3 $&f 0 0 180 ]
    if j = 1
      alter vmc dc = $&supply
    end
    tran $&tmax $&tstop 3e-9 $&tmax
    let const.supply = mean(v(vdd))

    let vin = v(tp) - v(tn)
    let fmhz = floor(f/1e6 + 0.5)
    set datafile = prescaler_{$&fmhz}_{$&ratio}.txt
    wrdata $datafile vin v(out) v(mc) v(ckp)
    echo $&f $&ratio $datafile >> prescaler.list
    destroy all
    let k = k + 1
  end
  let j = j + 1
end
.endc
.end
