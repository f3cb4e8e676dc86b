Golvane linear phase-domain loop (verification model, ideal elements)

.param icp=500u kvco=-160meg nratio=25 fref=160meg
.param icpr1_scale=1 kvco_scale=1
.param r1=5.75k c1=29p c2=1.16p twopi=6.283185307179586
.param kpump={icp*icpr1_scale/twopi}
.param kosc={twopi*kvco*kvco_scale}
.param tdelay={0.5/fref}

* open loop, phase error driven, returned divider phase read at divo
vinj erro 0 dc 0 ac 1
eoin errdo 0 erro 0 1
tdelo errdo 0 errso 0 z0=50 td={tdelay}
rdelo errso 0 50
gpumpo vctrlo 0 errso 0 {kpump}
r1o vctrlo c1o {r1}
c1o c1o 0 {c1}
c2o vctrlo 0 {c2}
rleako vctrlo 0 1t
goscillo 0 phaseo vctrlo 0 {kosc}
cphaseo phaseo 0 1
rphaseo phaseo 0 1t
edivo divo 0 phaseo 0 {1/nratio}

* closed loop, reference phase driven, divider phase read at divc
vref refc 0 dc 0 ac 1
eerrc errdc 0 refc divc 1
tdelc errdc 0 errsc 0 z0=50 td={tdelay}
rdelc errsc 0 50
gpumpc vctrlc 0 errsc 0 {kpump}
r1c vctrlc c1c {r1}
c1c c1c 0 {c1}
c2c vctrlc 0 {c2}
rleakc vctrlc 0 1t
goscillc 0 phasec vctrlc 0 {kosc}
cphasec phasec 0 1
rphasec phasec 0 1t
edivc divc 0 phasec 0 {1/nratio}

.control
set num_threads=1
set noaskquit
let fails = 0
let fc_min = 1e30
let fc_max = 0
let pm_min = 1e30
let pm_max = -1e30
let bw_min = 1e30
let bw_max = 0
let peak_max = -1e30

foreach ratio 25 26
  foreach kscale 0.85 1 1.15
    foreach iscale 0.9 1 1.1
      alterparam nratio = $ratio
      alterparam kvco_scale = $kscale
      alterparam icpr1_scale = $iscale
      reset
      ac dec 400 10k 1g

* with the error taken as ref - div, a negative-feedback type-II loop reads -180 degrees here
      let corner_fails = 0
      let gain_low = real(v(divo)[0])
      if gain_low >= 0
        echo "error: open-loop gain at 10 kHz is not negative real, the loop sign is wrong"
        let corner_fails = corner_fails + 1
      end

      let fc = -1
      let pm = -1
      let bw = -1
      let h0 = 0
      let peak = -1e30
      meas ac fc when vdb(divo)=0 fall=1 > /dev/null
      let ph_fc = cph(v(divo))
      meas ac ph_at_fc find ph_fc at=fc > /dev/null
      let pm = 180 + ph_at_fc*180/pi
      meas ac h0 find vdb(divc) at=10k > /dev/null
      let closed_db = vdb(divc) - h0
      meas ac bw when closed_db=-3 fall=1 > /dev/null
      meas ac peak max closed_db > /dev/null

      if fc <= 0
        echo "error: crossover not found for N=$ratio kvco x$kscale icp.r1 x$iscale"
        let corner_fails = corner_fails + 1
      end
      if (pm <= 0) or (pm >= 180)
        echo "error: no phase margin for N=$ratio kvco x$kscale icp.r1 x$iscale"
        let corner_fails = corner_fails + 1
      end
      if bw <= 0
        echo "error: closed-loop -3 dB not found for N=$ratio kvco x$kscale icp.r1 x$iscale"
        let corner_fails = corner_fails + 1
      end

      let fc_mhz = fc/1e6
      let bw_mhz = bw/1e6
      let tag_k = $kscale*100
      let tag_i = $iscale*100
      set ktag = "$&tag_k"
      set itag = "$&tag_i"
      set corner = "n{$ratio}_kvco{$ktag}_icpr{$itag}"
      let fails = fails + corner_fails
      if corner_fails eq 0
        echo "fc_mhz_{$corner} = $&fc_mhz"
        echo "pm_deg_{$corner} = $&pm"
        echo "bw_mhz_{$corner} = $&bw_mhz"
        echo "peak_db_{$corner} = $&peak"
      end

      let fc_min = min(fc_min, fc_mhz)
      let fc_max = max(fc_max, fc_mhz)
      let pm_min = min(pm_min, pm)
      let pm_max = max(pm_max, pm)
      let bw_min = min(bw_min, bw_mhz)
      let bw_max = max(bw_max, bw_mhz)
      let peak_max = max(peak_max, peak)
      destroy all
    end
  end
end

if fails eq 0
  echo "fc_min_mhz = $&fc_min"
  echo "fc_max_mhz = $&fc_max"
  echo "pm_min_deg = $&pm_min"
  echo "pm_max_deg = $&pm_max"
  echo "bw_min_mhz = $&bw_min"
  echo "bw_max_mhz = $&bw_max"
  echo "peak_max_db = $&peak_max"
end
echo "check_errors = $&fails"
if fails > 0
  quit 1
end
quit
.endc

.end
