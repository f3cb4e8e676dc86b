#!/usr/bin/env bash
# Reference spur of the detector and pump in lock, at three VCTRL lock points.
# The oscillator and divider are a phase integrator in the bench, so that the pump, filter and varactors
# are transistors while the loop still closes through real PFD edges.
set -euo pipefail

fail() { echo "spur: $*" >&2; exit 1; }

root=$(pwd)
measure=$root/build/bin/golvane-measure
gains=${SPUR_GAINS:-$root/benches/spur_kvco.txt}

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

points="0.40 0.85 1.30"
jobs=${SPUR_JOBS:-1}
# Each point starts in lock at its own VCTRL, and only the pump's small static offset is left to
# settle, so 50 reference cycles of settling are enough before the 32 judged.
stop_ns=${SPUR_STOP_NS:-500}
record_ns=300
fref=160e6
ratio=25
cycles=32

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

deck() {
    local vlock=$1 data=$2
    cat <<EOF
golvane reference spur, lock at VCTRL $vlock V, corner $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option method=trap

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

.ic v(vctrl)={vlock} v(xfilter.nr)={vlock} v(xfilter.nc)={vlock} v(dummy)={vlock} v(phase)=0

.save v(ref) v(div) v(vctrl) v(phase)
* A 50 ps step limit leaves about 1 mV of numerical wander on VCTRL from cycle to cycle, 20 ps none.
.tran 10p ${stop_ns}n $(( stop_ns - record_ns ))n 20p

.control
set num_threads=1
run
rusage time
* a transient that gives up still writes its data, so its end is checked
let last = time[length(time) - 1]
if last < ${stop_ns}e-9 - 1e-12
  echo "transient stopped at \$&last s"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata $data v(ref) v(div) v(vctrl) v(phase)
quit
.endc
.end
EOF
}

tag() { echo "$1" | tr . v; }

cd "$SIGNOFF_DIR"
for point in $points; do
    name=spur_$(tag "$point")
    rm -f "$name.txt" "$name.status"
    deck "$point" "$name.txt" > "$name.sp"
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
    ( ngspice -b "$name.sp" > "$name.log" 2>&1; echo $? > "$name.status" ) &
done
wait
for point in $points; do
    name=spur_$(tag "$point")
    [ "$(cat "$name.status" 2>/dev/null)" = 0 ] || fail "ngspice failed at $point V; see $name.log"
    [ -s "$name.txt" ] || fail "the run at $point V wrote no data; see $name.log"
done

# Each point must have settled: edge offset and sampled VCTRL steady over the window, as in lock.
# The static offset is not judged here, because it is the pump's mismatch that the spur reflects.
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
worst=""
cpu_total=0
for point in $points; do
    name=spur_$(tag "$point")
    lock=$("$measure" lock "$name.txt" --ref 'v(ref)' --div 'v(div)' --vctrl 'v(vctrl)' --threshold "$threshold" \
        --fref $fref --cycles $cycles) || fail "the lock measurement failed at $point V"
    offset=$(sed -n 's/^offset_max_ps = //p' <<<"$lock")
    offset_span=$(sed -n 's/^offset_span_ps = //p' <<<"$lock")
    vctrl_span=$(sed -n 's/^vctrl_span_mv = //p' <<<"$lock")
    drift=$(sed -n 's/^offset_drift_ps = //p' <<<"$lock")
    [ -n "$offset" ] && [ -n "$offset_span" ] && [ -n "$vctrl_span" ] && [ -n "$drift" ] \
        || fail "no lock figures at $point V"
    awk -v a="$offset_span" -v b="$vctrl_span" 'BEGIN { exit !(a < 20 && b < 2) }' \
        || fail "not settled at $point V: offset span $offset_span ps, drift $drift ps," \
            "sampled VCTRL span $vctrl_span mV"

    spur=$("$measure" spur "$name.txt" --col 'v(vctrl)' --fref $fref --kvco "$kvco" --cycles $cycles) \
        || fail "the spur measurement failed at $point V"
    dbc=$(sed -n 's/^spur_dbc = //p' <<<"$spur")
    ripple=$(sed -n 's/^ripple_mv = //p' <<<"$spur")
    [ -n "$dbc" ] && [ -n "$ripple" ] || fail "no spur figure at $point V"

    cpu=$(sed -n 's/^Total analysis time (seconds) = *//p' "$name.log" | tail -1)
    [ -n "$cpu" ] || fail "no analysis time in $name.log"
    cpu_total=$(awk -v a="$cpu_total" -v b="$cpu" 'BEGIN { print a + b }')
    echo "point $point V: spur $dbc dBc, ripple $ripple mV peak to peak, edge offset up to $offset ps," \
        "cpu ${cpu%%.*} s"
    echo "spur_dbc_$(tag "$point") = $dbc"
    worst=$(awk -v a="$worst" -v b="$dbc" 'BEGIN { print (a == "" || b + 0 > a + 0) ? b : a }')
done
echo "oscillator gain $kvco_mhz MHz/V ($kvco_row, from $kvco_run), ratio $ratio"
echo "kvco_mhz_per_v = $kvco_mhz"
echo "cpu_minutes = $(awk -v s="$cpu_total" 'BEGIN { printf "%.2f", s / 60 }')"
echo "spur_dbc = $worst"
