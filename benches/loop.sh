#!/usr/bin/env bash
# Closed loop on transistors. The whole form runs the top deck, both ratios, from the product's PRESET
# path. The two-run form fits the oscillator and divider at the corner, settles a loop of transistor
# refbuf, detector, pump and filter around their fit, and then runs ten reference cycles of the whole
# deck from where that settled. No control logic acts in either: the bench drives the logic's ports.
set -euo pipefail

# one compound command, read whole before it runs, so that an edit of this file cannot reach a run
{

fail() { echo "loop: $*" >&2; exit 1; }

root=$(pwd)
measure=$root/build/bin/golvane-measure
presets=${LOOP_PRESETS:-$root/benches/loop_presets.txt}
top=$root/spice/golvane.sp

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

fref=160e6
window=32
vdd=$SIGNOFF_VDD
threshold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
# VPRESET is the bias divider's 10/21 tap
preset_estimate=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v * 10 / 21 }')
step_ps=7.5
jobs=${LOOP_JOBS:-2}

# The whole form at tt, the two-run form elsewhere, unless LOOP_FORM names one.
form=${LOOP_FORM:-}
if [ -z "$form" ]; then
    [ "$SIGNOFF_CORNER" = tt ] && form=whole || form=two-run
fi
case $form in
    whole | two-run) ;;
    *) fail "LOOP_FORM is '$form', not whole or two-run" ;;
esac

# preset band and VCTRL, with the run that gave them
preset() {
    awk -v corner="$1" -v ratio="$2" '!/^#/ && $1 == corner && $2 == ratio {
            if (NF < 5 || $3 !~ /^[0-9]+$/ || $3 > 15 || $4 !~ /^[0-9]*\.?[0-9]+$/) { bad = 1; exit }
            run = $5; for (k = 6; k <= NF; k++) run = run " " $k
            print $3, $4, run; found = 1 }
        END { if (bad) exit 2; if (!found) exit 1 }' "$presets"
}

# Divider release, pump release and the first REF edge, in ns, so that the first DIV edge lands about
# 0.5 ns after a REF edge and the detector pairs the right edges. The REF edges are placed from the first
# DIV edge of the transistor runs at each corner (tt 27.00 and 27.67 ns, ss 26.93 and 27.60 ns, ff 26.85 and
# 27.58 ns for ratios 25 and 26). At ss ratio 26 the pump is released later so that the first pulse ends
# before it.
timing() {
    awk -v corner="$1" -v ratio="$2" '$1 == corner && $2 == ratio { print $3, $4, $5; found = 1 }
        END { if (!found) exit 1 }' <<'TABLE'
tt 25 21.30 28.0 1.312
tt 26 21.65 28.0 1.990
ss 25 21.30 28.0 1.228
ss 26 21.83 28.6 1.894
ff 25 21.30 28.0 1.181
ff 26 21.83 28.0 1.913
TABLE
}
timing_corner=$SIGNOFF_CORNER
case $timing_corner in ss_*) timing_corner=ss ;; ff_*) timing_corner=ff ;; esac

bits() {
    local value=$1 width=$2 k
    for ((k = 0; k < width; k++)); do echo $(( value >> k & 1 )); done
}
level() { [ "$1" = 1 ] && echo logic_high || echo logic_low; }

declare -A band vctrl_preset preset_run release_ns hold_ns ref_ns
for ratio in 25 26; do
    set +e
    line=$(preset "$SIGNOFF_CORNER" $ratio)
    code=$?
    set -e
    [ $code != 2 ] || fail "the preset for corner $SIGNOFF_CORNER ratio $ratio in $presets is garbled or names" \
        "no run (corner ratio band vctrl_v run)"
    [ $code = 0 ] || fail "no preset for corner $SIGNOFF_CORNER ratio $ratio in $presets"
    read -r band[$ratio] vctrl_preset[$ratio] preset_run[$ratio] <<<"$line"
    read -r release_ns[$ratio] hold_ns[$ratio] ref_ns[$ratio] < <(timing "$timing_corner" $ratio) \
        || fail "no divider release timing for corner $SIGNOFF_CORNER ratio $ratio"
    echo "ratio $ratio: band ${band[$ratio]}, VCTRL ${vctrl_preset[$ratio]} V, preset from ${preset_run[$ratio]}"
done

# Reference cycles after the pump's release, by corner: the whole form for each ratio, then the two-run
# settling run. With IB_PUMP held at its converged bias from the start, the whole tt loop at 103 and 99
# cycles ended with the offset settled but VCTRL still moving on the R1 C1 tail (span 4.05 mV). With the
# repaired pump (clean-clone CI of commit cb4b6be, 125 cycles) the rule first held at cycles 99 and 101 of
# the 129-cycle sequence, and read where a 104-cycle run ends, the last 32 cycles span 1.30 and 0.24 ps of
# offset and 0.50 and 0.65 mV of VCTRL (clean-clone CI of commit f3e75b0, 110 cycles), so tt runs 104.
# The ss settling run started at VCTRL 1.3 V and needed 176 cycles to meet the rule's 5 ps bound on its
# first and last offsets with 2.3 ps to spare. The ff settling run started with DN's edge flip-flop set, so
# the detector paired each DIV edge with the next REF edge, VCTRL swung between 0.61 and 1.74 V over the
# first 50 cycles, and the rule first held at cycles 171 and 166 of a 240-cycle run. Both now start from
# the preset with the phase and both detector edges held at the operating point. At ss the rule first
# holds at cycles 124 and 131 of a 180-cycle sequence, and read where a 160-cycle run ends, the drift is
# 1.15 and 1.50 ps and VCTRL spans 0.19 and 0.25 mV (settling run, ss 125 C, schematic), so ss runs 160.
# At ff it first holds at cycles 106 and 105 of a 204-cycle sequence, and read where a 130-cycle run ends,
# the last 32 cycles span 0.34 and 0.11 ps of offset and 0.08 and 0.02 mV of VCTRL (settling run, ff
# -40 C, schematic), so ff runs 130.
settle_cycles() {
    local corner=$1 column=$2
    awk -v corner="$corner" -v column="$column" '$1 == corner { print $column; found = 1 }
        END { if (!found) exit 1 }' <<'TABLE'
tt 104 104 160
ss 176 176 160
ff 176 176 130
ss_cold 176 176 200
ff_hot_low 176 176 240
ss_low_passives 176 176 200
ff_high_passives 176 176 240
TABLE
}
declare -A cycles
for ratio in 25 26; do
    if [ -n "${LOOP_CYCLES:-}" ]; then
        cycles[$ratio]=$LOOP_CYCLES
    elif [ "$form" = whole ]; then
        cycles[$ratio]=$(settle_cycles "$SIGNOFF_CORNER" $(( ratio - 23 ))) \
            || fail "no run length for corner $SIGNOFF_CORNER"
    else
        cycles[$ratio]=$(settle_cycles "$SIGNOFF_CORNER" 4) || fail "no run length for corner $SIGNOFF_CORNER"
    fi
    [[ ${cycles[$ratio]} =~ ^[0-9]+$ ]] && [ "${cycles[$ratio]}" -ge 1 ] \
        || fail "LOOP_CYCLES is '${cycles[$ratio]}', not a count"
done
check_cycles=${LOOP_CHECK_CYCLES:-10}

# top ports in order, from the top's own subcircuit line
ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "golvane" { on = 1; for (k = 3; k <= NF; k++) print $k; next }
    on && /^\+/ { for (k = 2; k <= NF; k++) print $k; next } on { exit }' "$top")
[ -n "$ports" ] || fail "no golvane subcircuit in $top"

# logic levels of the top's inputs; outputs get a wire load
top_instance() {
    local ratio=$1 p=12 s=$(( ratio - 24 ))
    local -a b pbit sbit
    mapfile -t b < <(bits "${band[$ratio]}" 4)
    mapfile -t pbit < <(bits $p 4)
    mapfile -t sbit < <(bits $s 4)
    local nets="" port net
    for port in $ports; do
        net=$(tr 'A-Z' 'a-z' <<<"$port")
        case $net in
            vdd) ;;
            vss) net=0 ;;
            ref_in) net=ref_pad ;;
            clk_out | lp | ln | hold | preset | restart) ;;
            bias_en | osc_en | out_en | count_clear) echo "r_$net logic_high $net 1k" ;;
            window | gate_clear) echo "r_$net logic_low $net 1k" ;;
            b[0-3]) echo "r_$net $(level "${b[${net#b}]}") $net 1k" ;;
            p[0-3]) echo "r_$net $(level "${pbit[${net#p}]}") $net 1k" ;;
            s[0-3]) echo "r_$net $(level "${sbit[${net#s}]}") $net 1k" ;;
            count[0-9] | count1[01] | ref80 | present | div80 | late | vlow | vhigh) echo "cw_$net $net 0 5f" ;;
            *) fail "the top has a port $port that the loop bench does not drive or load" ;;
        esac
        nets="$nets $net"
    done
    echo "x1 $nets golvane" | fold -s -w 110 | sed '2,$s/^/+ /'
}

# The pump's mirror gates hold about 120 pF, which the bias charges over about 1.5 us, longer than the
# whole deck's operating-point fallback runs. That fallback left IB_PUMP at 0.31 V against 0.62 V (ss
# 125 C), so the pump was nearly dead through the transistor runs. The first pass of every whole deck
# therefore holds IB_PUMP where the operating point of bias, pump, buffer and filter alone puts it; that
# smaller deck converges. The settling deck's first pass holds it too: at ff -40 C that pass fell back to
# the transient, which left IB_PUMP at 0.52 V against 0.70 V, and the weak pump let the offset grow from
# 0.53 to 1.1 ns over the first 60 cycles before the loop slipped for 200 more (settling run, ff -40 C,
# commit 452366d). The source's mirror gate pg holds as much, and the fallback left it at 0.90 V against
# 0.63 V (ff -40 C) and 1.02 against 0.71 V (ss 125 C), so the source was nearly off, the sink pulled DUMMY
# to 0.05 V while HOLD steered both currents into it, and the first UP pulse then shared VCTRL with the
# sink's drain and took it from 0.85 to 0.07 V (transistor run, ff -40 C). Both gates are held.
pump_gate=""
pump_source_gate=""

# A set of whole decks shares one operating point, held at op_point when that is set, and each deck then
# starts VCTRL, the filter and DUMMY at its own voltage by .ic. The whole deck's operating point falls back
# to a transient of 1.5 (ss 125 C) to 6 (ff -40 C) CPU minutes, and started from a neighbouring deck's
# point as .nodeset it still fell back at ff -40 C. The nodes that follow VCTRL at DC outside those (the
# pump's switches, the buffer's input stage) settle within nanoseconds of the start.
op_point=""

# Whole deck. In the preset start the filter begins at VPRESET, and PRESET and HOLD hold VCTRL there
# through the pump's own switch until the pump is released. In the lock start VCTRL and the filter begin
# at a given voltage with PRESET low. The fit start is the lock start with HOLD kept high and the divider
# released early, so that DIV runs while the pump stays steered into DUMMY.
boot_ns=0
fit_release_ns=2
whole_deck() {
    local ratio=$1 start=$2 vstart=$3 stop_ns=$4 data=$5
    local kick_high kick_low preset_drive initial vhold
    local release hold extra=""
    release=$(awk -v t="${release_ns[$ratio]}" -v b=$boot_ns 'BEGIN { print t + b }')
    hold=$(awk -v t="${hold_ns[$ratio]}" -v b=$boot_ns 'BEGIN { print t + b }')
    if [ "$start" = fit ]; then
        release=$fit_release_ns
        hold=$(awk -v t="$stop_ns" 'BEGIN { print t + 1 }')
        extra="v(x1.ckp) v(x1.prescaled)"
    fi
    kick_high=$(awk -v v="$vdd" 'BEGIN { print v + 0.1 }')
    kick_low=$(awk -v v="$vdd" 'BEGIN { print v - 0.1 }')
    if [ "$start" = preset ]; then
        preset_drive="pwl(0 {vdd} ${hold}n {vdd} '${hold}n+100p' 0)"
        vhold=$preset_estimate
        vstart=@vpreset@
        initial="v(x1.vctrl)=$vstart v(x1.xfilter.nr)=$vstart v(x1.xfilter.nc)=$vstart v(x1.dummy)=$vstart"
    else
        vhold=$vstart
        preset_drive="0"
        initial="v(x1.vctrl)=$vstart v(x1.xfilter.nr)=$vstart v(x1.xfilter.nc)=$vstart v(x1.dummy)=$vstart"
    fi
    cat <<EOF
golvane closed loop, ratio $ratio, corner $SIGNOFF_CORNER, $start start
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $top
* KLU keeps the run within its CPU budget. Device bypass is left off: it settled the bias on a false operating point.
.option method=trap klu

vsupply vdd 0 {vdd}

* reference through its source impedance and a pad
vref ref_source 0 pulse(0 {vdd} ${ref_ns[$ratio]}n 100p 100p 3.025n 6.25n)
rref ref_source ref_pad 50
cref ref_pad 0 1p

* logic levels through the logic's output resistance
vhigh logic_high 0 {vdd}
vlow logic_low 0 0
vrestart restart_drive 0 pwl(0 {vdd} ${release}n {vdd} '${release}n+100p' 0)
* HOLD rises just after the operating point, at which the gated pump would leave a node floating
vhold hold_drive 0 pwl(0 0 200p {vdd} ${hold}n {vdd} '${hold}n+100p' 0)
vpreset preset_drive 0 $preset_drive
rrestart restart_drive restart 1k
rhold hold_drive hold 1k
rpreset preset_drive preset 1k

$(top_instance "$ratio")
xcoil lp ln vdd coil
cload clk_out 0 200f

* tank kicked apart so the symmetric oscillator starts
.ic v(lp)=$kick_high v(ln)=$kick_low $initial
*op vop_hold x1.vctrl 0 ${op_point:-$vhold}
*op vop_dummy x1.dummy 0 ${op_point:-$vhold}
$([ -z "$pump_gate" ] || echo "*op vop_pump_gate x1.ib_pump 0 $pump_gate")
$([ -z "$pump_source_gate" ] || echo "*op vop_pump_source_gate x1.xpump.pg 0 $pump_source_gate")

.save v(x1.ref) v(x1.div) v(x1.vctrl) v(x1.vpreset) v(clk_out) v(lp) v(ln) i(vsupply) $extra
.tran 5p ${stop_ns}n 0 ${step_ps}p uic

.control
set num_threads=1
run
rusage time
let last = time[length(time) - 1]
if last lt ${stop_ns}e-9 - 1e-12
  echo "transient stopped at \$&last s"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata $data v(x1.ref) v(x1.div) v(x1.vctrl) v(clk_out) v(lp,ln) i(vsupply) v(x1.vpreset) $extra
quit
.endc
.end
EOF
}

# The fit runs the whole deck from its fit start, one run for each VCTRL point, each from the operating
# point with VCTRL, the filter and DUMMY at that point, as the transistor runs start from theirs. The tank
# is read over about the same time after its kick as the transistor run's drift (the two reference periods
# before the pump's release at 28 ns), 16 to 28 ns, where the runs near the lock point end; the points at
# the ends of the range, which only the pull-in crosses, run 16 ns and are read from 12 ns. Against the
# windows of 20 to 32 and 16 to 20 ns, these read within 0.005 % near the lock and 0.007 % at the ends
# (fit runs, ss 125 C and ff -40 C, both ratios, schematic). A
# separate deck with VCTRL held through 10 Ohm read 0.3 % slow against the whole deck at the same VCTRL
# (ss 125 C, band 7, 0.81 V, 4.0023 against about 4.0142 GHz), because VCTRL in the product sits on the
# filter and carries the varactors' ripple. Stepped through the points in one run, each point also carried
# the previous step for the 70 ns that the varactor gates take to settle. The three points near the lock
# lie 0.1 V apart from 0.05 V below the preset's VCTRL, which the oscillator bench gives with VCTRL held,
# because the whole deck puts the lock higher.
fit_far_ns=16
fit_near_ns=28
fit_measure_ns=4
fit_near_from_ns=16
fit_delay_from_ns=6
fit_points() {
    awk -v p="${vctrl_preset[$1]}" 'BEGIN {
        n = split(sprintf("0.40 %.2f %.2f %.2f 1.30", p - 0.05, p + 0.05, p + 0.15), v, " ")
        for (k = 1; k <= n; k++) if (k == 1 || v[k] - last > 0.05) { printf "%s%s", (k > 1 ? " " : ""), v[k]; last = v[k] }
        print "" }'
}
# run length and the start of the tank's window, in ns
fit_window() {
    local point=$1 k=$2 count=$3
    if [ "$k" = 0 ] || [ "$k" = $(( count - 1 )) ]; then
        echo "$fit_far_ns $(( fit_far_ns - fit_measure_ns ))"
    else
        echo "$fit_near_ns $fit_near_from_ns"
    fi
}

# Settling deck: transistor refbuf, detector, bias, pump, buffer, filter and the band's varactors, around
# a phase integrator for the oscillator and divider. The integrator holds the divided phase in cycles,
# less that of an exact reference; its rate is the fitted frequency over M less the reference.
settle_deck() {
    local ratio=$1 stop_ns=$2 data=$3 table=$4 delay=$5
    local -a b
    mapfile -t b < <(bits "${band[$ratio]}" 4)
    local hold preset_drive phase_start=-0.08
    hold=$(awk -v t="${hold_ns[$ratio]}" -v b=$boot_ns 'BEGIN { print t + b }')
    preset_drive="pwl(0 {vdd} ${hold}n {vdd} '${hold}n+100p' 0)"
    local initial="v(vctrl)=@vpreset@ v(xfilter.nr)=@vpreset@ v(xfilter.nc)=@vpreset@ v(dummy)=@vpreset@"
    cat <<EOF
golvane settling run, ratio $ratio band ${band[$ratio]}, corner $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* KLU gave the same DIV edges and VCTRL to the last printed digit as the default solver, 15 % sooner
.option method=trap klu

.param fref=$fref ratio=$ratio tdelay=${delay}n
* phase origin at the buffered reference edge, with the divider 0.5 ns late at the start
.param tdiv=1.095n

.subckt bench_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

vdd vdd 0 {vdd}

vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
rref ref_source ref_in 50
cref ref_in 0 1p

* HOLD rises just after the operating point, at which the gated pump would leave a node floating
vhold hold_drive 0 pwl(0 0 200p {vdd} ${hold}n {vdd} '${hold}n+100p' 0)
vpreset preset_drive 0 $preset_drive
rhold hold_drive hold 1k
rpreset preset_drive preset 1k

xrefbuf vdd 0 ref_in ref ref80 present refbuf
xpfd vdd 0 ref div up upb dn dnb late pfd
xbias vdd 0 vdd ib_pump ib_osc ib_amp ib_buf vpreset bias
xpump vdd 0 up upb dn dnb hold preset vpreset ib_pump vctrl dummy pump
xamp vdd 0 vctrl dummy ib_amp pumpamp
xfilter vctrl 0 filter
* varactor load in the run's band, tail off
xosc vdd 0 tp tn vctrl b0 b1 b2 b3 0 ib_osc osc
xcoil tp tn vdd coil
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhigh logic_high 0 {vdd}
vlow logic_low 0 0
rb0 $(level "${b[0]}") b0 1k
rb1 $(level "${b[1]}") b1 1k
rb2 $(level "${b[2]}") b2 1k
rb3 $(level "${b[3]}") b3 1k

cw_ref ref 0 15f
cw_ref80 ref80 0 10f
cw_present present 0 10f
cw_div div 0 15f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_late late 0 10f
cw_vctrl vctrl 0 20f
cw_dummy dummy 0 5f
cw_vpreset vpreset 0 10f
cw_ib_pump ib_pump 0 10f
cw_ib_amp ib_amp 0 10f
cw_ib_osc ib_osc 0 20f
cw_tp tp 0 10f
cw_tn tn 0 10f

* fitted oscillator frequency against VCTRL, which stays inside the fit from 0.40 to 1.30 V
cphase phase 0 1n
rphase phase 0 1e12
bphase 0 phase i = 1n*(pwl(v(vctrl), $table)/{ratio} - {fref})
* the fitted divider delay as loop latency, a first-order lag of the same delay on the phase
bphase_drive phase_drive 0 v = v(phase)
rphase_lag phase_drive phase_late 1k
cphase_lag phase_late 0 {tdelay/1k}
bdiv div_sense 0 v = {vdd}*0.5*(1 + tanh(sin(2*pi*({fref}*(time - {tdiv}) + v(phase_late)))/0.05))
xdiv1 vdd 0 div_sense div_bar bench_inv
xdiv2 vdd 0 div_bar div bench_inv

.ic v(phase)=$phase_start v(phase_drive)=$phase_start v(phase_late)=$phase_start $initial
*op vop_hold vctrl 0 $preset_estimate
*op vop_dummy dummy 0 $preset_estimate
$([ -z "$pump_gate" ] || echo "*op vop_pump_gate ib_pump 0 $pump_gate")
$([ -z "$pump_source_gate" ] || echo "*op vop_pump_source_gate xpump.pg 0 $pump_source_gate")
* The divided phase and both detector edges are held at their start for the operating point, as in the
* spur bench. Left free, the phase integrator's node took any value there (437 V at ff -40 C), so DIV
* could start high and fall at the first step, and DN's edge came out set; the detector then paired each
* DIV edge with the next REF edge for the first 50 cycles.
*op vop_phase phase 0 $phase_start
*op vop_up xpfd.qup 0 0
*op vop_upb xpfd.xup.qb 0 {vdd}
*op vop_dn xpfd.qdn 0 0
*op vop_dnb xpfd.xdn.qb 0 {vdd}

.save v(ref) v(div) v(vctrl) v(phase) v(vpreset)
* The step is held to 15 ps. At 50 ps the detector's pulses moved by a few ps from cycle to cycle, and
* VCTRL wandered by 4.7 mV over the lock window without settling (settling run, ss 125 C, ratio 25). Against
* 10 ps, 15 ps ended the ss and ff runs at the same VCTRL within 0.01 mV, with the last 32 cycles' offset
* spans 2.63 against 2.57 ps (ss) and 0.12 against 0.04 ps (ff), in 55 % of the CPU time (ratio 25).
.tran 10p ${stop_ns}n 0 15p uic

.control
set num_threads=1
run
rusage time
let last = time[length(time) - 1]
if last lt ${stop_ns}e-9 - 1e-12
  echo "transient stopped at \$&last s"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata $data v(ref) v(div) v(vctrl) v(phase) v(vpreset)
quit
.endc
.end
EOF
}

# The whole deck's operating point fails (ff -40 C, and tt with the second-round circuits), and ngspice's
# transient fallback drops every .ic. So each run is two passes: the first finds the operating point, by
# whichever method converges, and writes it out; the second starts from it with uic and the deck's own .ic
# lines (the tank kick, the filter's start) in place of those nodes.
# The first pass holds VCTRL at the run's start voltage by a source that the second pass does not have.
# Left free there, the pump drove VCTRL and the filter to the supply, and the nodes that no .ic names
# (the filter resistors' own nodes, the varactors) then pulled VCTRL 0.5 V up in the first nanoseconds
# and left it 50 to 70 mV above its start at the pump's release (transistor run, ff -40 C).
# DUMMY is held there too. The detector idles with DN high at that point, so the sink pulls DUMMY to
# about 10 mV against the buffer, and the first UP pulse then shared VCTRL's charge with the sink's drain
# (0.89 to 0.15 V at tt). In the product DUMMY sits at VCTRL through the band search, while HOLD steers
# both currents into it.
# Each operating point is that of the first deck of the set, with VCTRL held at the deck's own start. The
# decks differ only in logic levels that settle within a nanosecond, and the first pass of ratio 26's own
# deck fell back to a transient that ran for minutes (tt and ss), while ratio 25's converged in 40 s.
# A deck whose held levels are those of the deck named by shared_start takes that deck's operating point
# as well: the transistor runs share the fit's, whose fallback took 9.7 CPU minutes at ff -40 C.
shared_start=""
run_started() {
    local name nodes ops=() first=$1 hold
    # The transient fallback is cut from its default 10 us to 0.4 us, which still charges the pump's
    # 30 pF mirror gate; the untouched tank stays at rest there.
    local first_hold
    first_hold=$(grep '^\*op ' "$first.sp" | cut -c 5-)
    for name in "$@"; do
        hold=$(grep '^\*op ' "$name.sp" | cut -c 5-)
        # a deck held where the first is shares its operating point
        [ "$name" = "$first" ] || [ "$hold" != "$first_hold" ] || continue
        if [ -n "$shared_start" ] && [ "$hold" = "$(grep '^\*op ' "$shared_start.sp" | cut -c 5-)" ]; then
            [ -s "$shared_start.start" ] || fail "no operating point $shared_start.start to share"
            cp "$shared_start.start" "$name.start"
            continue
        fi
        # PRESET is low at the operating point: held high there, the fallback settled the bias on a false
        # point with VPRESET at 1.82 V (ff -40 C). The preset start puts the filter at VPRESET by .ic instead.
        # The tank is shunted in this pass: the fallback transient of an unshunted tank at ff -40 C began to
        # oscillate and ran for over 17 CPU minutes. The second pass sets both tank nodes by its own .ic.
        local tank=0
        grep -q '^xcoil lp ln ' "$first.sp" && tank=1
        hold="$hold" awk -v tank=$tank '/^\.ic /{ next } /^\*op /{ if (!held++) print ENVIRON["hold"]; if (tank && !shunted++) print "rop_tank lp ln 1"; next } /^\.save/{ exit }
            /^vpreset preset_drive /{ print "vpreset preset_drive 0 0"; next } { print }' "$first.sp" > "${name}_op.sp"
        printf '.control\nset num_threads=1\noptran 1 1 1 1n 400n 0\nop\nrusage time\nwrnodev %s.start\nquit\n.endc\n.end\n' "$name" >> "${name}_op.sp"
        rm -f "$name.start"
        ops+=("${name}_op")
    done
    [ ${#ops[@]} = 0 ] || { simulate "${ops[@]}"; account "${ops[@]}"; }
    for name in "$@"; do
        if [ "$name" != "$first" ] && [ "$(grep '^\*op ' "$name.sp" | cut -c 5-)" = "$first_hold" ]; then
            cp "$first.start" "$name.start" 2>/dev/null || rm -f "$name.start"
        fi
        [ -s "$name.start" ] || fail "no operating point from ${name}_op; see ${name}_op.log"
        # the fallback can settle the bias on a false point, which VPRESET shows
        local vpreset
        vpreset=$(awk 'tolower($2) ~ /^v\((x1\.)?vpreset\)$/ { found = 1; v = $4; exit }
            END { if (!(found && v > 0.6 && v < 1.1)) exit 1; print v }' "$name.start") \
            || fail "the operating point of ${name}_op puts VPRESET outside 0.6 to 1.1 V; see $name.start"
        echo "operating point of ${name}_op: VPRESET $vpreset V"
        sed -i "s/@vpreset@/$vpreset/g" "$name.sp"
        nodes=$(grep '^\.ic ' "$name.sp" | grep -o 'v([^)]*)' || true)
        if [ -n "$nodes" ]; then
            grep -v -i -F -f <(printf '%s\n' $nodes) "$name.start" > "$name.start.ic" || true
        else
            cp "$name.start" "$name.start.ic"
        fi
        sed -i "0,/^\.ic /s//.include $name.start.ic\n.ic /" "$name.sp"
    done
    simulate "$@"
    account "$@"
}

# runs the named decks, at most $jobs at once, and fails on any that fails
simulate() {
    local name pids=() names=()
    for name in "$@"; do
        rm -f "$name.status"
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
        ( TIMEFORMAT=%U; { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2> "$name.cpu"
          echo $? > "$name.status" ) &
    done
    wait
    for name in "$@"; do
        [ "$(cat "$name.status" 2>/dev/null)" = 0 ] || fail "an ngspice run failed; see $name.log"
        [[ $name == *_op ]] || grep -q "^Total analysis time" "$name.log" \
            || fail "$name.log has no analysis time; the run did not finish"
    done
}

cpu_total=0
account() {
    local name seconds
    for name in "$@"; do
        seconds=$(cat "$name.cpu")
        cpu_total=$(awk -v a="$cpu_total" -v b="$seconds" 'BEGIN { print a + b }')
    done
}

cd "$SIGNOFF_DIR"
start=$(date +%s)
echo "form $form, corner $SIGNOFF_CORNER"

# IB_PUMP at the operating point of bias, pump, buffer and filter, with HOLD high and VCTRL and DUMMY held
pump_gate_of() {
    local vstart=$1
    cat > pump_gate_op.sp <<EOF
golvane pump bias operating point, corner $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
xbias vdd 0 vdd ib_pump ib_osc ib_amp ib_buf vpreset bias
xpump vdd 0 0 vdd 0 vdd vdd 0 vpreset ib_pump vctrl dummy pump
xamp vdd 0 vctrl dummy ib_amp pumpamp
xfilter vctrl 0 filter
vop_hold vctrl 0 $vstart
vop_dummy dummy 0 $vstart
* the oscillator's tail diode and the tank buffers' bias, as in the top
xlo ib_osc ib_osc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
rusage time
wrnodev pump_gate.start
quit
.endc
.end
EOF
    rm -f pump_gate.start
    simulate pump_gate_op
    account pump_gate_op
    pump_gate=$(awk '$2 == "v(ib_pump)" { print $4; found = 1 } END { if (!found) exit 1 }' pump_gate.start) \
        || fail "no IB_PUMP in pump_gate.start; see pump_gate_op.log"
    pump_source_gate=$(awk '$2 == "v(xpump.pg)" { print $4; found = 1 } END { if (!found) exit 1 }' pump_gate.start) \
        || fail "no source mirror gate in pump_gate.start; see pump_gate_op.log"
    echo "IB_PUMP $pump_gate V and the source's mirror gate $pump_source_gate V at the operating point of bias," \
        "pump, buffer and filter"
}

run_whole() {
    local ratio
    local -A stop_ns
    pump_gate_of "$preset_estimate"
    for ratio in 25 26; do
        stop_ns[$ratio]=$(awk -v n="${cycles[$ratio]}" -v f=$fref -v h="${hold_ns[25]}" -v b=$boot_ns \
            'BEGIN { printf "%.4f", b + h + n / f * 1e9 }')
        rm -f loop_$ratio.txt
        whole_deck $ratio preset 0 "${stop_ns[$ratio]}" loop_$ratio.txt > loop_$ratio.sp
    done
    run_started loop_25 loop_26
    for ratio in 25 26; do
        [ -s loop_$ratio.txt ] || fail "ratio $ratio wrote no data; see loop_$ratio.log"
    done

    "$measure" lock loop_25.txt loop_26.txt --ref 'v(x1.ref)' --div 'v(x1.div)' --vctrl 'v(x1.vctrl)' \
        --clock 'v(clk_out)' --ratio 25,26 --threshold "$threshold" --fref $fref --cycles $window \
        --sequence sequence.txt

    # power over each run's own last window, the larger printed
    local from_ns power largest=""
    for ratio in 25 26; do
        from_ns=$(awk -v stop="${stop_ns[$ratio]}" -v n=$window -v f=$fref 'BEGIN { printf "%.4f", stop - n / f * 1e9 }')
        power=$("$measure" power loop_$ratio.txt --current 'i(vsupply)' --vdd "$vdd" --clock 'v(clk_out)' \
            --ratio $ratio --threshold "$threshold" --from "${from_ns}e-9" --to "${stop_ns[$ratio]}e-9") \
            || fail "the power measurement of ratio $ratio failed"
        sed -n '/ = /!p' <<<"$power"
        power=$(sed -n 's/^power_mw = //p' <<<"$power")
        [ -n "$power" ] || fail "the power measurement of ratio $ratio printed no figure"
        largest=$(awk -v a="$largest" -v b="$power" 'BEGIN { print (a == "" || b > a) ? b : a }')
    done
    echo "power_mw = $largest"
}

# mean frequency of the tank over each point's window, and the delay from a tank edge to DIV through the
# tank buffer, prescaler and counters, each stage taken from its latest input edge, averaged over every
# point's run
fit_figures() {
    local ratio=$1 point k=0 rows="" name points count stop from
    points=$(fit_points $ratio)
    count=$(wc -w <<<"$points")
    : > fit_$ratio.delays
    for point in $points; do
        name=fit_${ratio}_$k
        read -r stop from < <(fit_window $point $k $count)
        [ -s $name.txt ] || fail "the fit run of ratio $ratio at VCTRL $point V wrote no data; see $name.log"
        "$measure" edges $name.txt --col 'v(lp,ln)' --threshold 0 > $name.tank
        "$measure" edges $name.txt --col 'v(x1.ckp)' --threshold "$threshold" > $name.ckp
        "$measure" edges $name.txt --col 'v(x1.prescaled)' --threshold "$threshold" > $name.prescaled
        "$measure" edges $name.txt --col 'v(x1.div)' --threshold "$threshold" > $name.div
        local freq
        freq=$(awk -v from="${from}e-9" -v to="${stop}e-9" '$1 >= from && $1 < to { if (!n) first = $1; last = $1; n++ }
            END { if (n < 11) exit 1; printf "%.6e", (n - 1) / (last - first) }' $name.tank) \
            || fail "ratio $ratio: the tank does not oscillate at VCTRL $point V; see $name.log"
        rows="$rows$point $freq"$'\n'
        awk -v from="${fit_delay_from_ns}e-9" '
            function latest(list, n, at,   k, best) { best = -1; for (k = 1; k <= n; k++) if (list[k] < at) best = list[k]; return best }
            FILENAME ~ /tank$/ { tank[++nt] = $1 } FILENAME ~ /ckp$/ { ckp[++nc] = $1 }
            FILENAME ~ /prescaled$/ { pre[++np] = $1 } FILENAME ~ /div$/ { if ($1 >= from) div[++nd] = $1 }
            END {
                for (k = 1; k <= nd; k++) {
                    p = latest(pre, np, div[k]); c = latest(ckp, nc, p); s = latest(tank, nt, c)
                    if (p < 0 || c < 0 || s < 0) exit 1
                    print div[k] - s
                }
            }' $name.tank $name.ckp $name.prescaled $name.div >> fit_$ratio.delays \
            || fail "ratio $ratio: a divider edge in the fit run at VCTRL $point V has no tank edge before it"
        k=$((k + 1))
    done
    printf '%s' "$rows" > fit_$ratio.table
    awk '{ total += $1; n++ } END { if (n < 1) exit 1; printf "%.4f\n", total / n * 1e9 }' fit_$ratio.delays \
        > fit_$ratio.delay || fail "ratio $ratio: no divider edge to time in the fit runs"
}

run_two() {
    local ratio settle_ns check_ns
    settle_ns=$(awk -v n="${cycles[25]}" -v f=$fref -v h="${hold_ns[25]}" -v b=$boot_ns 'BEGIN { printf "%.4f", b + h + n / f * 1e9 }')

    # fits, from the operating point at ratio 25's second point near the lock
    local fits=() point k points stop from
    pump_gate_of "$preset_estimate"
    op_point=$(fit_points 25 | awk '{ print $3 }')
    for ratio in 25 26; do
        k=0
        points=$(fit_points $ratio)
        for point in $points; do
            read -r stop from < <(fit_window $point $k $(wc -w <<<"$points"))
            rm -f fit_${ratio}_$k.txt
            whole_deck $ratio fit $point $stop fit_${ratio}_$k.txt > fit_${ratio}_$k.sp
            fits+=(fit_${ratio}_$k)
            k=$((k + 1))
        done
    done
    run_started "${fits[@]}"
    op_point=""
    for ratio in 25 26; do
        fit_figures $ratio
        echo "fit ratio $ratio band ${band[$ratio]}: divider delay $(cat fit_$ratio.delay) ns;" \
            "frequency against VCTRL:" $(awk '{ printf "%s V %.4f GHz, ", $1, $2 / 1e9 }' fit_$ratio.table)
        awk -v m=$ratio -v f=$fref 'NR == 1 { high = $2 } { low = $2 } END { exit !(high > m * f && low < m * f) }' \
            fit_$ratio.table || fail "ratio $ratio: band ${band[$ratio]} does not reach $ratio x 160 MHz over the fit"
    done
    echo "fit_delay_ps_25 = $(awk '{ printf "%.1f", $1 * 1000 }' fit_25.delay)"
    echo "fit_delay_ps_26 = $(awk '{ printf "%.1f", $1 * 1000 }' fit_26.delay)"
    for ratio in 25 26; do
        echo "fit_kvco_mean_mhz_per_v_$ratio = $(awk 'NR == 1 { v1 = $1; f1 = $2 } { v2 = $1; f2 = $2 }
            END { printf "%.1f", (f2 - f1) / (v2 - v1) / 1e6 }' fit_$ratio.table)"
    done

    # settling around the fit, from preset codes with a phase error
    for ratio in 25 26; do
        local table delay
        table=$(awk '{ printf "%s%s, %s", (NR > 1 ? ", " : ""), $1, $2 }' fit_$ratio.table)
        delay=$(cat fit_$ratio.delay)
        rm -f settle_$ratio.txt
        settle_deck $ratio "$settle_ns" settle_$ratio.txt "$table" "$delay" > settle_$ratio.sp
    done
    run_started settle_25 settle_26
    local settle
    settle=$("$measure" lock settle_25.txt settle_26.txt --ref 'v(ref)' --div 'v(div)' --vctrl 'v(vctrl)' \
        --threshold "$threshold" --fref $fref --cycles $window --sequence settle_sequence.txt) \
        || fail "the lock measurement of the settling run failed"
    sed -n '/ = /!p' <<<"$settle"
    sed -n 's/^\([a-z_]*\) = /settle_\1 = /p' <<<"$settle"
    settled=$(sed -n 's/^settled = //p' <<<"$settle")
    [ -n "$settled" ] || fail "the settling run printed no verdict"

    # ten reference cycles of the whole deck from the settled VCTRL, divider 0.5 ns late
    check_ns=$(awk -v n="$check_cycles" -v f=$fref -v h="${hold_ns[25]}" -v b=$boot_ns 'BEGIN { printf "%.4f", b + h + (n + 1) / f * 1e9 }')
    for ratio in 25 26; do
        local vlock
        vlock=$(awk -v k=$(( ratio - 25 )) '$1 == k { v = $5 } END { if (v == "") exit 1; printf "%.5f", v }' \
            settle_sequence.txt) || fail "no settled VCTRL for ratio $ratio"
        echo "ratio $ratio: transistor run from VCTRL $vlock V (settling run)"
        vlocks[$ratio]=$vlock
    done
    # held where the fits were, so that they share the first fit's operating point
    op_point=$(fit_points 25 | awk '{ print $3 }')
    shared_start=fit_25_0
    for ratio in 25 26; do
        rm -f check_$ratio.txt
        whole_deck $ratio lock "${vlocks[$ratio]}" "$check_ns" check_$ratio.txt > check_$ratio.sp
    done
    run_started check_25 check_26
    op_point=""
    shared_start=""
    for ratio in 25 26; do
        check_hold[$ratio]=$(awk -v t="${hold_ns[$ratio]}" -v b=$boot_ns 'BEGIN { print t + b }')
    done
    for ratio in 25 26; do
        [ -s check_$ratio.txt ] || fail "the transistor run of ratio $ratio wrote no data; see check_$ratio.log"
        transistor_check $ratio check_$ratio.txt
    done
    echo "transistor_count_ok = $count_all"
    echo "transistor_clock_ok = $clock_all"

    # the offset's decay over the cycles after the pump's release, and the tank's drift before it
    local correction corrected
    correction=$("$measure" correction check_25.txt check_26.txt --ref 'v(x1.ref)' --div 'v(x1.div)' \
        --vctrl 'v(x1.vctrl)' --tank 'v(lp,ln)' --threshold "$threshold" --from "${check_hold[25]}n,${check_hold[26]}n" \
        --ratio 25,26 --fref $fref --cycles "$check_cycles" --sequence check_sequence.txt) \
        || fail "the correction measurement of the transistor runs failed"
    sed -n '/ = /!p' <<<"$correction"
    sed -n 's/^\([a-z_]*\) = /transistor_\1 = /p' <<<"$correction"
    corrected=$(sed -n 's/^correction_ok = //p' <<<"$correction")
    [ -n "$corrected" ] || fail "the correction measurement printed no verdict"
    locked=$(( settled == 1 && count_all == 1 && clock_all == 1 && corrected == 1 ? 1 : 0 ))
    echo "locked = $locked"
}

count_all=1
clock_all=1
declare -A vlocks check_hold
# DIV period in tank periods, and CLK_OUT edges against M times the reference
transistor_check() {
    local ratio=$1 data=$2 hold=${check_hold[$1]}
    "$measure" edges "$data" --col 'v(lp,ln)' --threshold 0 > check_$ratio.tank
    "$measure" edges "$data" --col 'v(x1.div)' --threshold "$threshold" > check_$ratio.div
    "$measure" edges "$data" --col 'v(x1.ref)' --threshold "$threshold" > check_$ratio.ref
    "$measure" edges "$data" --col 'v(clk_out)' --threshold "$threshold" > check_$ratio.clk
    # the run must start where the settling run ended
    local v0
    v0=$(awk 'NR == 2 { print $4 }' "$data")
    awk -v a="$v0" -v b="${vlocks[$ratio]}" 'BEGIN { exit !(a - b < 0.005 && b - a < 0.005) }' \
        || { echo "ratio $ratio: the transistor run starts at VCTRL $v0 V, not ${vlocks[$ratio]} V"; count_all=0; return 0; }
    # Each DIV period is counted between points half a tank period after the tank edges that clocked its
    # two DIV edges, taken back through the fitted divider delay. Counted between the DIV edges themselves,
    # a delay of 2.01 tank periods (fit, ss 125 C, ratio 25) let one period read 26 with 250 CLK_OUT edges
    # in ten.
    local counts shift
    shift=$(awk -v d="$(cat fit_$ratio.delay)" -v m=$ratio -v f=$fref 'BEGIN { printf "%.6e", 0.5 / (m * f) - d * 1e-9 }')
    counts=$(awk -v from="${hold}e-9" -v shift="$shift" '
        FILENAME ~ /tank$/ { tank[++nt] = $1 } FILENAME ~ /div$/ { if ($1 >= from) div[++nd] = $1 + shift }
        END { if (nd < 3) exit 1
              for (k = 2; k <= nd; k++) { n = 0; for (j = 1; j <= nt; j++) if (tank[j] >= div[k-1] && tank[j] < div[k]) n++
                                          printf "%s%d", (k > 2 ? " " : ""), n }
              print "" }' check_$ratio.tank check_$ratio.div) \
        || { echo "ratio $ratio: fewer than three DIV edges after the pump release"; count_all=0; return 1; }
    local count_ok
    count_ok=$(awk -v m=$ratio '{ ok = NF >= 2; for (k = 1; k <= NF; k++) if ($k != m) ok = 0; print ok }' <<<"$counts")
    # The deliberate offset moves DIV against REF by some oscillator periods over the run, so CLK_OUT is
    # counted over whole DIV periods, and DIV must give one edge for each REF edge.
    local clock
    clock=$(awk -v from="${hold}e-9" '
        FILENAME ~ /div$/ { if ($1 >= from) div[++nd] = $1 } FILENAME ~ /clk$/ { clk[++nc] = $1 }
        FILENAME ~ /ref$/ { if ($1 >= from) ref[++nr] = $1 }
        END { if (nd < 3) exit 1; n = 0; for (j = 1; j <= nc; j++) if (clk[j] >= div[1] && clk[j] < div[nd]) n++
              r = 0; for (j = 1; j <= nr; j++) if (ref[j] >= div[1] - 3.125e-9 && ref[j] < div[nd] - 3.125e-9) r++
              print n, nd - 1, r }' check_$ratio.div check_$ratio.clk check_$ratio.ref) \
        || { echo "ratio $ratio: fewer than three DIV edges"; clock_all=0; return 1; }
    local clock_ok
    clock_ok=$(awk -v m=$ratio '{ print ($1 == m * $2 && $2 == $3) ? 1 : 0 }' <<<"$clock")
    read -r clock_edges div_periods ref_periods <<<"$clock"
    echo "transistor ratio $ratio: DIV periods in tank periods $counts; CLK_OUT $clock_edges edges in" \
        "$div_periods DIV periods and $ref_periods REF periods"
    echo "transistor_count_$ratio = $(awk '{ print $1 }' <<<"$counts")"
    echo "transistor_clock_ratio_$ratio = $(awk -v a="$clock_edges" -v b="$div_periods" 'BEGIN { printf "%.4f", a / b }')"
    [ "$count_ok" = 1 ] || count_all=0
    [ "$clock_ok" = 1 ] || clock_all=0
    return 0
}

if [ "$form" = whole ]; then
    run_whole
else
    run_two
fi

elapsed=$(( $(date +%s) - start ))
echo "wall_minutes = $(awk -v s=$elapsed 'BEGIN { printf "%.1f", s / 60 }')"
# every ngspice run of the bench, added
echo "cpu_minutes = $(awk -v s="$cpu_total" 'BEGIN { printf "%.1f", s / 60 }')"
exit
}
