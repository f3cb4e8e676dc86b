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
