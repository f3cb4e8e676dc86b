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
expect_failure "simulation that cannot run" "ngspice run failed" \
    SIGNOFF_HEADER="$work/header_tt.spice" SIGNOFF_NETLIST="$work/cells.spice" SIGNOFF_DIR="$work/run" \
    SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 LOOP_STOP_NS=2

echo "$passed passed, $failed failed"
[ $failed = 0 ]
