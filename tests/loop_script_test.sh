#!/usr/bin/env bash
# The loop bench must refuse to print figures when it has no simulation to stand on.
set -u
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

expect_failure() {
    local label=$1 reason=$2
    shift 2
    if env -i PATH="$PATH" HOME="$work" "$@" benches/loop.sh > "$work/out" 2>&1; then
        echo "FAIL: $label: the bench exited 0"
        failed=$((failed + 1))
    elif grep -qE '^[a-z_]+ = ' "$work/out"; then
        echo "FAIL: $label: the bench printed a figure"
        failed=$((failed + 1))
    elif ! grep -q "$reason" "$work/out"; then
        echo "FAIL: $label: it failed for another reason: $(tail -n 1 "$work/out")"
        failed=$((failed + 1))
    else
        echo "pass: $label"
        passed=$((passed + 1))
    fi
}

printf '* tt\n.include parameters_fet_tt.spice\n' > "$work/header_tt.spice"
printf '* nokit\n.param vdd=1.8\n' > "$work/header_none.spice"
printf '.subckt coil P N CT\n.ends coil\n' > "$work/cells.spice"
mkdir -p "$work/run"

expect_failure "no signoff environment" "is not set"
expect_failure "header without the corner's models" "does not load" \
    SIGNOFF_HEADER="$work/header_none.spice" SIGNOFF_NETLIST="$work/cells.spice" SIGNOFF_DIR="$work/run" \
    SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8
expect_failure "missing cell netlist" "no cell netlist" \
    SIGNOFF_HEADER="$work/header_tt.spice" SIGNOFF_NETLIST="$work/absent.spice" SIGNOFF_DIR="$work/run" \
    SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8
expect_failure "corner with no preset" "no preset for corner" \
    SIGNOFF_HEADER="$work/header_tt.spice" SIGNOFF_NETLIST="$work/cells.spice" SIGNOFF_DIR="$work/run" \
    SIGNOFF_CORNER=nokit SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8
tt=(SIGNOFF_HEADER="$work/header_tt.spice" SIGNOFF_NETLIST="$work/cells.spice" SIGNOFF_DIR="$work/run"
    SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8)
expect_failure "simulation that cannot run" "ngspice run failed" \
    "${tt[@]}" LOOP_CYCLES=1
expect_failure "two-run form that cannot run" "ngspice run failed" \
    "${tt[@]}" LOOP_CYCLES=1 LOOP_FORM=two-run
expect_failure "unknown form" "not whole or two-run" \
    "${tt[@]}" LOOP_FORM=short
expect_failure "run length that is not a count" "not a count" \
    "${tt[@]}" LOOP_CYCLES=900n

# The two-run form fits the oscillator with one whole deck for each VCTRL point, three of them 0.1 V apart
# from 0.05 V below the preset's lock point. Every deck shares one operating point, held at ratio 25's
# middle point near the lock, and starts at its own point. A stand-in ngspice that gives the pump bias its
# operating point and fails every other deck stops the bench after the fit decks are written.
mkdir -p "$work/bin"
printf '#!/bin/sh\n[ "$2" = pump_gate_op.sp ] || exit 1\nprintf ".ic v(ib_pump) = 0.6\\n.ic v(xpump.pg) = 1.2\\n" > pump_gate.start\n' > "$work/bin/ngspice"
chmod +x "$work/bin/ngspice"
fit_points() {
    for deck in "$work/run"/fit_25_?.sp; do
        awk '$1 == ".ic" { for (k = 2; k <= NF; k++) if (sub(/^v\(x1\.vctrl\)=/, "", $k)) print $k }' "$deck"
    done | sort -n | xargs
}
rm -f "$work/run"/fit_*.sp
expect_failure "two-run form with a failing ngspice" "ngspice run failed" \
    "${tt[@]}" LOOP_FORM=two-run PATH="$work/bin:$PATH"
points=$(fit_points)
held=$(grep -l '^\*op vop_hold x1.vctrl 0 0.92$' "$work/run"/fit_25_?.sp 2>/dev/null | wc -l)
gate=$(grep -l '^\*op vop_pump_gate x1.ib_pump 0 0.6$' "$work/run"/fit_25_?.sp 2>/dev/null | wc -l)
source_gate=$(grep -l '^\*op vop_pump_source_gate x1.xpump.pg 0 1.2$' "$work/run"/fit_25_?.sp 2>/dev/null | wc -l)
if [ "$points" = "0.40 0.82 0.92 1.02 1.30" ] && [ "$held" = 5 ] && [ "$gate" = 5 ] && [ "$source_gate" = 5 ]; then
    echo "pass: fit decks at 0.40, 0.82, 0.92, 1.02 and 1.30 V for the tt preset at 0.873 V, each held at 0.92 V with both mirror gates"
    passed=$((passed + 1))
else
    echo "FAIL: fit decks at '$points' V, $held held at 0.92 V, $gate with IB_PUMP and $source_gate with pg held, for the tt preset at 0.873 V"
    failed=$((failed + 1))
fi
sed 's/^tt 25 8 0.873 /tt 25 8 1.25 /' benches/loop_presets.txt > "$work/presets_high.txt"
rm -f "$work/run"/fit_*.sp
expect_failure "two-run form with a preset near the top" "ngspice run failed" \
    "${tt[@]}" LOOP_FORM=two-run PATH="$work/bin:$PATH" LOOP_PRESETS="$work/presets_high.txt"
points=$(fit_points)
if [ "$points" = "0.40 1.20 1.30 1.40" ]; then
    echo "pass: fit decks at 0.40, 1.20, 1.30 and 1.40 V for a preset at 1.25 V"
    passed=$((passed + 1))
else
    echo "FAIL: fit decks at '$points' V for a preset at 1.25 V"
    failed=$((failed + 1))
fi

# a pump bias operating point without IB_PUMP, then without pg
mkdir -p "$work/nogate"
printf '#!/bin/sh\n[ "$2" = pump_gate_op.sp ] || exit 1\nprintf ".ic v(vpreset) = 0.8\\n" > pump_gate.start\n' > "$work/nogate/ngspice"
chmod +x "$work/nogate/ngspice"
expect_failure "pump bias operating point without IB_PUMP" "no IB_PUMP" \
    "${tt[@]}" PATH="$work/nogate:$PATH"
printf '#!/bin/sh\n[ "$2" = pump_gate_op.sp ] || exit 1\nprintf ".ic v(ib_pump) = 0.6\\n" > pump_gate.start\n' > "$work/nogate/ngspice"
expect_failure "pump bias operating point without the source's mirror gate" "no source mirror gate" \
    "${tt[@]}" PATH="$work/nogate:$PATH"

# presets: a missing ratio, a row naming no run, a garbled VCTRL
grep -v '^tt 26 ' benches/loop_presets.txt > "$work/presets_no26.txt"
sed 's/^\(tt 25 [0-9]* [0-9.]*\) .*/\1/' benches/loop_presets.txt > "$work/presets_norun.txt"
sed 's/^\(tt 25 [0-9]*\) [0-9.]*/\1 0,9x/' benches/loop_presets.txt > "$work/presets_garbled.txt"
expect_failure "preset missing for one ratio" "no preset for corner tt ratio 26" \
    "${tt[@]}" LOOP_PRESETS="$work/presets_no26.txt"
expect_failure "preset naming no run" "names no run" \
    "${tt[@]}" LOOP_PRESETS="$work/presets_norun.txt"
expect_failure "garbled preset" "garbled" \
    "${tt[@]}" LOOP_PRESETS="$work/presets_garbled.txt"
expect_failure "missing presets file" "no presets at" \
    "${tt[@]}" LOOP_PRESETS="$work/absent.txt"

# the presets in the project name their run on every row
if awk '!/^#/ && NF > 0 && NF < 5 { bad = 1 } END { exit bad }' benches/loop_presets.txt; then
    echo "pass: every preset row names its run"
    passed=$((passed + 1))
else
    echo "FAIL: a preset row in benches/loop_presets.txt names no run"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ $failed = 0 ]
