.control
set num_threads=1
save v(vctrl) v(dummy) i(vq) i(vib)
tran 10p 507n 0 20p
rusage time
let last = time[length(time) - 1]
if last lt 506.9n
  echo "error: transient stopped at $&last s"
  quit 1
end
let failed = 0

* the pump's design current, ten times its reference from the bias block
meas tran ib avg i(vib) from=10n to=507n
let icp = 10*ib
let icp_ua = icp*1e6
echo "icp_ua = $&icp_ua"

* charge into VCTRL in each reference cycle, from 2.5 ns before its REF edge
let gap = v(dummy) - v(vctrl)
let zero_fc = 0
let deviation_pct = 0
let ratio_min = 1
let edge_mv = 0
let k = 1
while k < 81
  let t1 = 3n + k*6.25n - 2.5n
  let t2 = t1 + 6.25n
  let q = 1
  meas tran q integ i(vq) from=$&t1 to=$&t2
  if q = 1
    let failed = 1
  end

  * the lead of this cycle, as the DIV source places it
  let lead = 0
  if k ge 9
    let lead = 100p
  end
  if k ge 33
    let lead = -600p
  end
  if k ge 57
    let lead = 1n
  end
  let block = floor((k - 9)/8)
  if k ge 9
    if block % 3 = 1
      let lead = -lead
    end
  end

  * DUMMY less VCTRL 0.1 ns before the cycle's first detector edge
  let t3 = t1 + 2.4n
  if lead lt 0
    let t3 = t3 + lead
  end
  let dv = 1
  meas tran dv find gap at=$&t3
  if dv = 1
    let failed = 1
  end

  let q_fc = q*1e15
  let dv_mv = dv*1e3
  let lead_ps = lead*1e12
  echo "cycle $&k lead_ps $&lead_ps charge_fc $&q_fc dummy_mv $&dv_mv"
  if k ge 5
    if k le 8
      if abs(q_fc) gt zero_fc
        let zero_fc = abs(q_fc)
      end
    end
  end
  if k ge 9
    if abs(dv_mv) gt edge_mv
      let edge_mv = abs(dv_mv)
    end
    * the second and third block of each lead follow eight cycles of the opposite lead
    if block % 3 ne 0
      let ratio = -q/(icp*lead)
      if ratio lt ratio_min
        let ratio_min = ratio
      end
      if abs(ratio - 1)*100 gt deviation_pct
        let deviation_pct = abs(ratio - 1)*100
      end
    end
  end
  let k = k + 1
end

let t1 = 3n + 9*6.25n - 2.5n
meas tran gap_high max gap from=$&t1 to=507n
meas tran gap_low min gap from=$&t1 to=507n
let dummy_peak_mv = max(abs(gap_high), abs(gap_low))*1e3

if failed = 1
  echo "error: a measurement of the train did not run"
  quit 1
end
echo "zero_lead_fc = $&zero_fc"
echo "reversal_deviation_pct = $&deviation_pct"
echo "reversal_ratio_min = $&ratio_min"
echo "dummy_edge_mv = $&edge_mv"
echo "dummy_peak_mv = $&dummy_peak_mv"
.endc
