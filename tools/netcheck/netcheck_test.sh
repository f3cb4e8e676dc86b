#!/usr/bin/env bash
# The product netlists and the accepted cases must pass, and every planted case must be refused.
set -u
check=$(readlink -f "$1")
cd "$(dirname "$0")/../.."
mkdir -p build
[ -x "$check" ] || { echo "FAIL: no checker at $1"; echo "0 passed, 1 failed"; exit 1; }
passed=0
failed=0

if "$check" --complete spice/*.sp > build/netcheck.log 2>&1; then
    echo "pass: product netlists"
    passed=$((passed + 1))
else
    echo "FAIL: product netlists"
    sed 's/^/  /' build/netcheck.log
    failed=$((failed + 1))
fi

for case in tests/cases/netcheck/*.sp; do
    if "$check" "$case" > build/netcheck_case.log 2>&1; then
        echo "FAIL: planted case accepted: $case"
        failed=$((failed + 1))
    elif ! grep -q '^fault: ' build/netcheck_case.log; then
        echo "FAIL: planted case refused without a fault: $case"
        failed=$((failed + 1))
    else
        echo "pass: planted case refused: $case"
        passed=$((passed + 1))
    fi
done

for case in tests/cases/netcheck/accepted/*.sp; do
    if "$check" "$case" > build/netcheck_case.log 2>&1; then
        echo "pass: accepted: $case"
        passed=$((passed + 1))
    else
        echo "FAIL: correct netlist refused: $case"
        sed 's/^/  /' build/netcheck_case.log
        failed=$((failed + 1))
    fi
done

if "$check" tests/cases/netcheck/no_such_file.sp > build/netcheck_case.log 2>&1; then
    echo "FAIL: a missing netlist passed"
    failed=$((failed + 1))
else
    echo "pass: a missing netlist fails"
    passed=$((passed + 1))
fi

echo "$passed passed, $failed failed"
[ $failed = 0 ]
