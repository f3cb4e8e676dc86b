#!/usr/bin/env bash
# The pump train bench's measurement must read known charges and DUMMY steps exactly, take the worst
# cycle wherever it lies, count a wrong sign as a deviation over 100 %, and fail when a measure cannot run.
set -u
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# check CASE FIGURE VALUE TOLERANCE
check() {
    local got
    got=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$work/$1.log" | tail -n 1)
    if [ -n "$got" ] && awk -v g="$got" -v w="$3" -v t="$4" 'BEGIN { d = g - w; exit !(d <= t && d >= -t) }'; then
        echo "pass: $1 $2 = $got"
        passed=$((passed + 1))
    else
        echo "FAIL: $1 $2 = ${got:-missing}, expected $3"
        failed=$((failed + 1))
    fi
}

for case in early late wrong_sign missing_current; do
    env -i PATH="$PATH" HOME="$work" ngspice -b "tests/cases/pumptrain/$case.sp" > "$work/$case.log" 2>&1
    echo $? > "$work/$case.status"
done

for case in early late; do
    [ "$(cat "$work/$case.status")" = 0 ] || { echo "FAIL: $case did not run"; failed=$((failed + 1)); }
    check $case icp_ua 500 0.01
    check $case zero_lead_fc 7 0.05
    check $case reversal_deviation_pct 50 0.1
    check $case reversal_ratio_min 0.5 0.001
    check $case dummy_edge_mv 12 0.05
done
check wrong_sign reversal_deviation_pct 130 0.1
check wrong_sign reversal_ratio_min -0.3 0.001
check wrong_sign zero_lead_fc 0 0.05
check wrong_sign dummy_edge_mv 4 0.05

if [ "$(cat "$work/missing_current.status")" != 0 ] && grep -q '^error: a measurement' "$work/missing_current.log" &&
    ! grep -q '^reversal_deviation_pct' "$work/missing_current.log"; then
    echo "pass: a train with no pump current fails"
    passed=$((passed + 1))
else
    echo "FAIL: a train with no pump current did not fail"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ $failed = 0 ]
