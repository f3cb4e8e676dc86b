#!/bin/bash
# known-answer check of the oscillator bench's correction for trapezoidal frequency warping,
# run on an ideal 1.2 nH, 1.2 pF tank with the correction lines taken from the bench itself
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

correction=$(sed -n '/^ *let n_steps = /,/^ *let freq = /p' benches/osc.sp)
if [ "$(printf '%s\n' "$correction" | grep -c '^ *let ')" -ne 5 ]; then
    echo "FAIL osc step: correction lines not found in benches/osc.sp"
    exit 1
fi

failed=0
for step in 5p 2p; do
    cat > "$work/tank.sp" <<DECK
ideal tank
l1 tp 0 1.2n
c1 tp 0 1.2p
.ic v(tp)=1
.option method=trap
.control
set num_threads=1
tran 1p 4n 0 $step uic
let vd = v(tp)
meas tran t_first when vd=0 rise=1 td=0.5n
meas tran t_last when vd=0 rise=11 td=0.5n
let freq_sim = 10/(t_last - t_first)
$correction
let f0 = 1/(2*pi*sqrt(1.2n*1.2p))
let raw_error = freq_sim/f0 - 1
let error = freq/f0 - 1
echo "result \$&raw_error \$&error"
.endc
.end
DECK
    result=$(cd "$work" && ngspice -b tank.sp 2>&1 | grep '^result' || true)
    read -r _ raw error <<< "${result:-result x x}"
    # the raw reading is low by (pi f h)^2/3, 0.144 % at 5 ps; the corrected one must be within 10 ppm
    if awk -v r="$raw" -v e="$error" -v s="$step" 'BEGIN {
            want = (s == "5p") ? -1.44e-3 : -2.31e-4
            exit !(r + 0 == r && e + 0 == e && r < 0.9 * want && r > 1.1 * want && e < 1e-5 && e > -1e-5) }'; then
        echo "ok osc step $step: raw $raw, corrected $error"
    else
        echo "FAIL osc step $step: raw '$raw', corrected '$error'"
        failed=1
    fi
done
exit $failed
