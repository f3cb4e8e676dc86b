#!/usr/bin/env bash
# Closed loop on transistors, both ratios, one ngspice process and one thread each.
# No control logic acts in this run: the bench drives the logic's ports from preset codes.
set -euo pipefail

fail() { echo "loop: $*" >&2; exit 1; }

root=$(pwd)
measure=$root/build/bin/golvane-measure
presets=$root/benches/loop_presets.txt

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || fail "$name is not set; run this bench through signoff"
done
[ -s "$SIGNOFF_HEADER" ] || fail "no corner header at $SIGNOFF_HEADER"
[ -s "$SIGNOFF_NETLIST" ] || fail "no cell netlist at $SIGNOFF_NETLIST"
grep -q "parameters_fet_${SIGNOFF_PROCESS:-none}" "$SIGNOFF_HEADER" \
    || fail "the header does not load the ${SIGNOFF_PROCESS:-unnamed} process models"
[ -x "$measure" ] || fail "$measure is missing; run make tools"
command -v ngspice >/dev/null || fail "ngspice is not on the path"
[ -s "$presets" ] || fail "no presets at $presets"

stop_ns=${LOOP_STOP_NS:-900}
cycles=32
step_ps=${LOOP_STEP_PS:-7.5}
fref=160e6

# preset per corner and ratio: band code, VCTRL, divider release, pump release, first REF edge
preset() {
    awk -v corner="$1" -v ratio="$2" '$1 == corner && $2 == ratio { print $3, $4, $5, $6, $7; found = 1 }
        END { if (!found) exit 1 }' "$presets"
}

deck() {
    local ratio=$1 band=$2 vctrl=$3 release_ns=$4 hold_ns=$5 ref_ns=$6 data=$7
    local s0=$(( ratio == 25 ? 1 : 0 )) s1=$(( ratio == 26 ? 1 : 0 ))
    local kick_high kick_low
    kick_high=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v + 0.1 }')
    kick_low=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v - 0.1 }')
    local b0=$(( band & 1 )) b1=$(( band >> 1 & 1 )) b2=$(( band >> 2 & 1 )) b3=$(( band >> 3 & 1 ))
    cat <<EOF
golvane closed loop, ratio $ratio, corner $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/golvane.sp
* KLU keeps the run within its CPU budget. Device bypass is left off: it settled the bias on a false operating point.
.option method=trap klu

vsupply vdd 0 {vdd}

* reference through its source impedance and a pad
vref ref_source 0 pulse(0 {vdd} ${ref_ns}n 100p 100p 3.025n 6.25n)
rref ref_source ref_pad 50
cref ref_pad 0 1p

* no control logic acts in this run: its ports are held at preset levels
vhigh logic_high 0 {vdd}
vlow logic_low 0 0
* the counters start at $release_ns ns, and the pump at $hold_ns ns, after the first divider edge
vrestart restart_drive 0 pwl(0 {vdd} ${release_ns}n {vdd} '${release_ns}n+100p' 0)
vhold hold_drive 0 pwl(0 {vdd} ${hold_ns}n {vdd} '${hold_ns}n+100p' 0)
rrestart restart_drive restart 1k
rhold hold_drive hold 1k
rbias_en logic_high bias_en 1k
rosc_en logic_high osc_en 1k
rpreset logic_low preset 1k
rb0 $( [ $b0 = 1 ] && echo logic_high || echo logic_low ) b0 1k
rb1 $( [ $b1 = 1 ] && echo logic_high || echo logic_low ) b1 1k
rb2 $( [ $b2 = 1 ] && echo logic_high || echo logic_low ) b2 1k
rb3 $( [ $b3 = 1 ] && echo logic_high || echo logic_low ) b3 1k
* P = 12
rp0 logic_low p0 1k
rp1 logic_low p1 1k
rp2 logic_high p2 1k
rp3 logic_high p3 1k
* S = 1 for 25, 2 for 26
rs0 $( [ $s0 = 1 ] && echo logic_high || echo logic_low ) s0 1k
rs1 $( [ $s1 = 1 ] && echo logic_high || echo logic_low ) s1 1k
rs2 logic_low s2 1k
rs3 logic_low s3 1k
rwindow logic_low window 1k
rcount_clear logic_high count_clear 1k
rout_en logic_high out_en 1k
rgate_clear logic_low gate_clear 1k

x1 vdd 0 ref_pad clk_out lp ln bias_en osc_en hold preset b0 b1 b2 b3
+ p0 p1 p2 p3 s0 s1 s2 s3 restart
+ window count_clear c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
+ out_en gate_clear ref80 present div80 late golvane
xcoil lp ln vdd coil
cload clk_out 0 200f

* tank kicked apart so the symmetric oscillator starts
.ic v(lp)=$kick_high v(ln)=$kick_low v(x1.vctrl)=$vctrl v(x1.xfilter.nr)=$vctrl v(x1.xfilter.nc)=$vctrl

.save v(x1.ref) v(x1.div) v(x1.vctrl) i(vsupply)
.tran 5p ${stop_ns}n 0 ${step_ps}p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $data v(x1.ref) v(x1.div) v(x1.vctrl) i(vsupply)
quit
.endc
.end
EOF
}

cd "$SIGNOFF_DIR"
start=$(date +%s)
pids=()
for ratio in 25 26; do
    read -r band vctrl release_ns hold_ns ref_ns < <(preset "$SIGNOFF_CORNER" $ratio) \
        || fail "no preset for corner $SIGNOFF_CORNER ratio $ratio in $presets"
    rm -f loop_$ratio.txt
    deck $ratio "$band" "$vctrl" "$release_ns" "$hold_ns" "$ref_ns" loop_$ratio.txt > loop_$ratio.sp
    ( TIMEFORMAT=%U; { time ngspice -b loop_$ratio.sp > loop_$ratio.log 2>&1; } 2> cpu_$ratio.txt ) &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
[ $status = 0 ] || fail "an ngspice run failed; see loop_25.log and loop_26.log"
for ratio in 25 26; do
    [ -s loop_$ratio.txt ] || fail "ratio $ratio wrote no data; see loop_$ratio.log"
done
elapsed=$(( $(date +%s) - start ))
cpu_seconds=$(cat cpu_25.txt cpu_26.txt | awk '$1 + 0 > worst { worst = $1 + 0 } END { print worst + 0 }')

"$measure" lock loop_25.txt loop_26.txt --ref 'v(x1.ref)' --div 'v(x1.div)' --vctrl 'v(x1.vctrl)' \
    --threshold "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" --fref $fref --cycles $cycles \
    --sequence sequence.txt
window_ns=$(awk -v stop="$stop_ns" -v n=$cycles -v f=$fref 'BEGIN { print stop - n / f * 1e9 }')
"$measure" power loop_25.txt loop_26.txt --current 'i(vsupply)' --vdd "$SIGNOFF_VDD" \
    --from "${window_ns}e-9" --to "${stop_ns}e-9"
echo "wall_minutes = $(awk -v s=$elapsed 'BEGIN { printf "%.1f", s / 60 }')"
# the longer of the two single-thread runs
echo "cpu_minutes = $(awk -v s="$cpu_seconds" 'BEGIN { printf "%.1f", s / 60 }')"
