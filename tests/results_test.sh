#!/usr/bin/env bash
# tests of the results table generator
set -uo pipefail
cd "$(dirname "$0")/.."
cases=tests/cases/results
passed=0
failed=0
check() {
    if [ "$1" = 0 ]; then echo "pass: $2"; passed=$((passed + 1)); else echo "FAIL: $2"; failed=$((failed + 1)); fi
}

table=$(tools/results.sh $cases/demo.toml:$cases/values.csv 2>&1)
grep -qxF '| icp_r1 | 2.657 to 3.057 V | 2.857 |  |  | 2.727 |  |  |  | tt sample=3: 2.80 |' <<<"$table"
check $? "a row with both bounds, its corners in their columns and a sample beside them"
grep -qxF '| gate_pulse_temps | at least 45 % of a period |  |  | 46.1 |  | 42.78 |  |  |  |' <<<"$table"
check $? "temperature ends in their own columns, cold and hot apart"

tools/results.sh $cases/demo.toml:$cases/garbled.csv > /dev/null 2>&1
[ $? -ne 0 ]; check $? "a garbled value fails"
tools/results.sh $cases/demo.toml:$cases/headless.csv > /dev/null 2>&1
[ $? -ne 0 ]; check $? "a file without its header fails"
tools/results.sh $cases/demo.toml:$cases/missing.csv > /dev/null 2>&1
[ $? -ne 0 ]; check $? "a missing values file fails"
tools/results.sh $cases/nokit.toml:$cases/values.csv > /dev/null 2>&1
[ $? -ne 0 ]; check $? "a missing configuration fails"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
