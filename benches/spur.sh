#!/usr/bin/env bash
# Reference spur of the detector and pump in lock, at three VCTRL lock points.
# The oscillator and divider are a phase integrator in the bench, so that the pump, filter and varactors
# are transistors while the loop still closes through real PFD edges.
set -euo pipefail

fail() { echo "spur: $*" >&2; exit 1; }

root=$(pwd)
measure=$root/build/bin/golvane-measure
gains=${SPUR_GAINS:-$root/benches/spur_kvco.txt}
presets=${SPUR_PRESETS:-$root/benches/spur_presets.txt}

# signoff supplies the models and the corner, so a plain run is refused
missing=""
for variable in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD; do
    [ -n "${!variable:-}" ] || missing="$missing $variable"
done
[ -z "$missing" ] || fail "started outside signoff (unset:$missing)"
[ -s "$SIGNOFF_HEADER" ] && grep -q '^\.temp' "$SIGNOFF_HEADER" \
    || fail "corner header $SIGNOFF_HEADER is empty or sets no temperature"
[ -s "$SIGNOFF_NETLIST" ] || fail "cell netlist $SIGNOFF_NETLIST is empty"
for cell in refbuf pfd bias pump pumpamp filter coil osc; do
    grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" || fail "cell netlist has no $cell"
done
[ -x "$measure" ] || fail "$measure is missing; run make tools"
command -v ngspice >/dev/null || fail "ngspice is not on the path"
[ -s "$gains" ] || fail "no oscillator gains at $gains"
[ -s "$presets" ] || fail "no lock presets at $presets"

points="0.40 0.85 1.30"
jobs=${SPUR_JOBS:-1}
fref=160e6
ratio=25
# Each run is a whole number of reference periods, so that its end state starts the next run at the
# same phase of the reference. The first run settles nine cycles from the operating point, and the last
# five of every run are judged. A run from the end of the one before needs no settling, because the
# restart leaves the edge offset and VCTRL where they were.
period_ns=6.25
settle=9
cycles=5
run_ns() { awk -v p=$period_ns -v n=$(($1 + cycles + 1)) 'BEGIN { print p * n }'; }
record_ns() { awk -v p=$period_ns -v n=$1 'BEGIN { t = p * n - 2.5; print (t > 0 ? t : 0) }'; }
first_ns=$(run_ns $settle)
next_ns=$(run_ns 0)
# The settle rules are rates: 1 ps for the hold rule, and 20 ps and 2 mV for the judged bounds, each
# over 15 cycles, scaled here to the window's 4.
rate() { awk -v r="$1" -v n=$cycles 'BEGIN { print r * (n - 1) / 15 }'; }
steady_ps=$(rate 1)
bound_ps=$(rate 20)
bound_mv=$(rate 2)
# a point whose edge offset still moves by more than steady_ps over the window runs on from its end
# state, up to 19 more runs (114 cycles)
runs=${SPUR_RUNS:-20}

# The largest gain magnitude of the table, over every corner and temperature, with the run that measured
# it: the rest of its row, or else the comment line that names the row's corner.
read -r kvco_mhz kvco_row kvco_run < <(awk '
    /^#/ { name = $2; $1 = ""; $2 = ""; sub(/^ +/, ""); note[name] = $0; next }
    NF >= 2 && $2 ~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ {
        magnitude = $2 < 0 ? -$2 : $2
        if (!found || magnitude > best) {
            best = magnitude; value = $2; row = $1; run = ""
            for (k = 3; k <= NF; k++) run = run (k > 3 ? " " : "") $k
            found = 1
        }
        rows++
        next
    }
    NF > 0 && $1 != "corner" { bad = 1 }
    END {
        if (bad || !found) exit 1
        if (run == "") run = note[row]
        if (run == "") exit 2
        print value, row, run
    }' "$gains") || fail "no readable oscillator gain, or none naming its run, in $gains"
awk -v k="$kvco_mhz" 'BEGIN { exit !(k < 0) }' || fail "the oscillator gain $kvco_mhz MHz/V must be negative"
kvco=$(awk -v k="$kvco_mhz" 'BEGIN { printf "%.6e", k * 1e6 }')
echo "oscillator gain $kvco_mhz MHz/V, the largest in $(basename "$gains") ($kvco_row, from $kvco_run)"

# This run's key in the preset table: the corner, the mismatch sample (- for none) and the temperature.
sample=${SIGNOFF_SEED:--}
temp=$(awk '/^\.temp/ { print $2 + 0; exit }' "$SIGNOFF_HEADER")

# Divided phase at each lock point, from the run that measured it: the row of this sample, else the
# corner's own row, else zero.
preset() {
    local vlock=$1
    awk -v corner="$SIGNOFF_CORNER" -v sample="$sample" -v temp="$temp" -v vlock="$vlock" '
        /^#/ || NF == 0 || $1 == "corner" { next }
        NF < 6 || $3 !~ /^-?[0-9.]+$/ || $4 !~ /^[0-9.]+$/ || $5 !~ /^-?[0-9]+(\.[0-9]*)?$/ { bad = 1; next }
        $1 == corner && $3 + 0 == temp + 0 && $4 + 0 == vlock + 0 && ($2 == sample || $2 == "-") {
            run = $6; for (k = 7; k <= NF; k++) run = run " " $k
            if ($2 == sample) { own = $5; own_run = $2 " " run } else { base = $5; base_run = $2 " " run }
        }
        END {
            if (bad) exit 2
            if (own != "") print own, own_run
            else if (base != "") print base, base_run
        }' "$presets"
}

deck() {
    local mode=$1 vlock=$2 name=$3 phase=${4:-0} settling=${5:-0}
    local stop_ns record
    stop_ns=$(run_ns "$settling")
    record=$(record_ns "$settling")
    cat <<EOF
golvane reference spur, lock at VCTRL $vlock V, corner $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option method=trap klu

.param fref=$fref kvco=$kvco ratio=$ratio vlock=$vlock
* divider phase origin, level with the buffered reference edge
.param tdiv=1.095n

.subckt bench_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

vdd vdd 0 {vdd}

* reference through its source impedance and a pad
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
rref ref_source ref_in 50
cref ref_in 0 1p

xrefbuf vdd 0 ref_in ref ref80 present refbuf
xpfd vdd 0 ref div up upb dn dnb late pfd
xbias vdd 0 vdd ib_pump ib_osc ib_amp ib_buf vpreset bias
xpump vdd 0 up upb dn dnb 0 0 vpreset ib_pump vctrl dummy pump
xamp vdd 0 vctrl dummy ib_amp pumpamp
xfilter vctrl 0 filter

* varactor load: tail off, mid-range band code
xosc vdd 0 tp tn vctrl 0 0 0 vdd 0 ib_osc osc
xcoil tp tn vdd coil
* spare bias output into a diode as its consumer would sink it
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
cw_ref ref 0 40f
cw_ref80 ref80 0 20f
cw_present present 0 20f
cw_div div 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_late late 0 10f
cw_vctrl vctrl 0 20f
cw_dummy dummy 0 5f
cw_vpreset vpreset 0 20f
cw_ib_pump ib_pump 0 20f
cw_ib_amp ib_amp 0 20f
cw_ib_osc ib_osc 0 20f
cw_ib_buf ib_buf 0 20f
cw_tp tp 0 20f
cw_tn tn 0 20f

* Oscillator and divider stand-in: the divided phase, in cycles, less that of an exact 160 MHz.
* The gain is negative, and the divided frequency is exactly fref at VCTRL = vlock.
cphase phase 0 1n
rphase phase 0 1e12
bphase 0 phase i = {1n*kvco/ratio}*(v(vctrl) - {vlock})
* rising edges where the whole phase passes an integer, squared by kit inverters
bdiv div_sense 0 v = {vdd}*0.5*(1 + tanh(sin(2*pi*({fref}*(time - {tdiv}) + v(phase)))/0.05))
xdiv1 vdd 0 div_sense div_bar bench_inv
xdiv2 vdd 0 div_bar div bench_inv
EOF
    if [ "$mode" = op ]; then
        cat <<EOF

* Operating point in lock: VCTRL and the divided phase at their presets, both detector edges reset.
* These are sources, not .ic lines, because ngspice's transient fallback for a failed operating point
* drops every .ic (ff -40 C).
vhold_vctrl vctrl 0 {vlock}
vhold_phase phase 0 $phase
vhold_up xpfd.qup 0 0
vhold_upb xpfd.xup.qb 0 {vdd}
vhold_dn xpfd.qdn 0 0
vhold_dnb xpfd.xdn.qb 0 {vdd}

.control
set num_threads=1
optran 1 1 1 1n 400n 0
op
rusage time
wrnodev $name.start
quit
.endc
.end
EOF
    else
        cat <<EOF

* every node from the operating point in lock, or from the end of the previous run
.include $name.start

.save v(ref) v(div) v(vctrl) v(phase)
* A 50 ps step limit leaves about 1 mV of numerical wander on VCTRL from cycle to cycle, 20 ps none.
.tran 10p ${stop_ns}n ${record}n 20p uic

.control
set num_threads=1
run
rusage time
* a transient that gives up still writes its data, so its end is checked
let last = time[length(time) - 1]
if last lt ${stop_ns}e-9 - 1e-12
  echo "transient stopped at \$&last s"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ref) v(div) v(vctrl) v(phase)
wrnodev $name.end
quit
.endc
.end
EOF
    fi
}

tag() { echo "$1" | tr . v; }

# one ngspice run, its user and system seconds in NAME.cpu
simulate() {
    local name=$1
    TIMEFORMAT='%U %S'
    { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2> "$name.cpu"
}

# lock figures over the judged window
lock_of() {
    "$measure" lock "$1.txt" --ref 'v(ref)' --div 'v(div)' --vctrl 'v(vctrl)' --threshold "$threshold" \
        --fref $fref --cycles $cycles
}

threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# Operating point in lock, then a first run that settles and runs without settling, each from the end
# of the one before, until the edge offset holds within steady_ps over the window.
settle_point() {
    local point=$1 phase=$2 name run lock span
    name=spur_$(tag "$point")
    deck op "$point" "$name" "$phase" > "${name}_op.sp"
    simulate "${name}_op" || { echo "ngspice failed on the operating point; see ${name}_op.log"; return 1; }
    [ -s "$name.start" ] || { echo "no operating point; see ${name}_op.log"; return 1; }
    # the fallback can settle the bias on a false point, which VPRESET shows
    awk -v vdd="$SIGNOFF_VDD" '$2 == "v(vpreset)" { v = $4 } $2 == "v(up)" { up = $4 } $2 == "v(dn)" { dn = $4 }
        END { exit !(v > 0.6 && v < 1.1 && up != "" && up < vdd / 2 && dn != "" && dn < vdd / 2) }' "$name.start" \
        || { echo "the operating point has VPRESET off 0.6 to 1.1 V or a pump switch on; see $name.start"; return 1; }
    for run in $(seq 1 "$runs"); do
        deck tran "$point" "${name}_$run" 0 "$([ "$run" = 1 ] && echo $settle || echo 0)" > "${name}_$run.sp"
        cp "$name.start" "${name}_$run.start"
        simulate "${name}_$run" || { echo "ngspice failed in run $run; see ${name}_$run.log"; return 1; }
        [ -s "${name}_$run.txt" ] && [ -s "${name}_$run.end" ] || { echo "run $run wrote no data; see ${name}_$run.log"; return 1; }
        cp "${name}_$run.txt" "$name.txt"
        cp "${name}_$run.end" "$name.end"
        echo "$run" > "$name.runs"
        lock=$(lock_of "$name") || { echo "the lock measurement failed after run $run"; return 1; }
        span=$(sed -n 's/^offset_span_ps = //p' <<<"$lock")
        awk -v s="$span" -v limit=$steady_ps 'BEGIN { exit !(s != "" && s <= limit) }' && break
        cp "$name.end" "$name.start"
    done
}

label() { [ "$1" = - ] && echo "$SIGNOFF_CORNER $temp C" || echo "$SIGNOFF_CORNER sample $1 $temp C"; }

cd "$SIGNOFF_DIR"
declare -A start_phase
for point in $points; do
    name=spur_$(tag "$point")
    rm -f "$name".* "${name}"_*
    code=0
    line=$(preset "$point") || code=$?
    [ $code != 2 ] || fail "the preset table $(basename "$presets") has a garbled row"
    if [ -n "$line" ]; then
        read -r phase_ps row_sample row_run <<<"$line"
        echo "point $point V starts from the divided phase $phase_ps ps of $(label "$row_sample") (from $row_run)"
    else
        phase_ps=0
        echo "point $point V starts from zero phase: no preset for $(label "$sample")"
    fi
    start_phase[$point]=$(awk -v p="$phase_ps" -v f=$fref 'BEGIN { printf "%.9f", p * 1e-12 * f }')
done

for point in $points; do
    name=spur_$(tag "$point")
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
    ( settle_point "$point" "${start_phase[$point]}" > "$name.result" 2>&1; echo $? > "$name.status" ) &
done
wait

cpu_total=0
for point in $points; do
    name=spur_$(tag "$point")
    for cpu in "$name"_*.cpu; do
        [ -s "$cpu" ] || continue
        cpu_total=$(awk -v a="$cpu_total" '{ print a + $1 + $2 }' "$cpu")
    done
done
for point in $points; do
    name=spur_$(tag "$point")
    [ "$(cat "$name.status" 2>/dev/null)" = 0 ] || fail "point $point V: $(tail -n 1 "$name.result" 2>/dev/null)"
    [ -s "$name.txt" ] || fail "the run at $point V wrote no data"
done

# Each point must have settled: edge offset and sampled VCTRL steady over the window, as in lock.
# The static offset is not judged here, because it is the pump's mismatch that the spur reflects.
worst=""
for point in $points; do
    name=spur_$(tag "$point")
    lock=$(lock_of "$name") || fail "the lock measurement failed at $point V"
    offset=$(sed -n 's/^offset_max_ps = //p' <<<"$lock")
    offset_span=$(sed -n 's/^offset_span_ps = //p' <<<"$lock")
    vctrl_span=$(sed -n 's/^vctrl_span_mv = //p' <<<"$lock")
    drift=$(sed -n 's/^offset_drift_ps = //p' <<<"$lock")
    [ -n "$offset" ] && [ -n "$offset_span" ] && [ -n "$vctrl_span" ] && [ -n "$drift" ] \
        || fail "no lock figures at $point V"
    awk -v a="$offset_span" -v b="$vctrl_span" -v la=$bound_ps -v lb=$bound_mv 'BEGIN { exit !(a < la && b < lb) }' \
        || fail "not settled at $point V after $(cat "$name.runs") runs: offset span $offset_span ps, drift $drift ps," \
            "sampled VCTRL span $vctrl_span mV"

    spur=$("$measure" spur "$name.txt" --col 'v(vctrl)' --fref $fref --kvco "$kvco" --cycles $cycles) \
        || fail "the spur measurement failed at $point V"
    dbc=$(sed -n 's/^spur_dbc = //p' <<<"$spur")
    ripple=$(sed -n 's/^ripple_mv = //p' <<<"$spur")
    [ -n "$dbc" ] && [ -n "$ripple" ] || fail "no spur figure at $point V"

    # the end state's divided phase
    phase_end=$(awk '$2 == "v(phase)" { print $4; exit }' "$name.end")
    [ -n "$phase_end" ] || fail "no divided phase in $name.end"
    echo "point $point V: spur $dbc dBc, ripple $ripple mV peak to peak, edge offset up to $offset ps" \
        "(span $offset_span ps, VCTRL span $vctrl_span mV) in $(cat "$name.runs") of up to $runs runs" \
        "($first_ns ns, then $next_ns ns each)"
    echo "point $point V ends at the divided phase $(awk -v p="$phase_end" -v f=$fref 'BEGIN { printf "%.3f", p / f * 1e12 }') ps"
    echo "spur_dbc_$(tag "$point") = $dbc"
    worst=$(awk -v a="$worst" -v b="$dbc" 'BEGIN { print (a == "" || b + 0 > a + 0) ? b : a }')
done
echo "oscillator gain $kvco_mhz MHz/V ($kvco_row, from $kvco_run), ratio $ratio"
echo "kvco_mhz_per_v = $kvco_mhz"
echo "cpu_minutes = $(awk -v s="$cpu_total" 'BEGIN { printf "%.2f", s / 60 }')"
echo "spur_dbc = $worst"
