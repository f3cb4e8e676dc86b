#!/usr/bin/env bash
# The spur bench must take the largest oscillator gain of its table with the run that measured it,
# and refuse a table it cannot read.
set -u
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

printf '* tt\n.temp 27\n.include parameters_fet_tt.spice\n' > "$work/header.spice"
for cell in refbuf pfd bias pump pumpamp filter coil osc; do printf '.subckt %s A\n.ends %s\n' $cell $cell; done \
    > "$work/cells.spice"
mkdir -p "$work/run"

spur() {
    env -i PATH="$PATH" HOME="$work" SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/cells.spice" \
        SIGNOFF_DIR="$work/run" SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SPUR_GAINS="$1" \
        benches/spur.sh > "$work/out" 2>&1
}

result() {
    if [ "$1" = 0 ]; then echo "pass: $2"; passed=$((passed + 1)); else echo "FAIL: $2: $(tail -n 2 "$work/out")"; failed=$((failed + 1)); fi
}

# largest magnitude, in either order, with its run from a comment line or from the row
printf '# tt osc tt 27 C\n# ss_cold osc ss -40 C\ncorner kvco_mhz_per_v\ntt -202.9\nss_cold -223.9\nff -207.3\n' > "$work/gains_a.txt"
printf '# tt osc tt 27 C\ncorner kvco_mhz_per_v\nss_cold -223.9 osc ss -40 C\ntt -202.9\n' > "$work/gains_b.txt"
spur "$work/gains_a.txt"
grep -q 'oscillator gain -223.9 MHz/V, the largest in gains_a.txt (ss_cold, from osc ss -40 C)' "$work/out"
result $? "the largest magnitude, last but one, with the run from its comment"
spur "$work/gains_b.txt"
grep -q 'oscillator gain -223.9 MHz/V, the largest in gains_b.txt (ss_cold, from osc ss -40 C)' "$work/out"
result $? "the largest magnitude, first, with the run from its row"

# refused tables; each must fail before any figure
refuse() {
    local label=$1 text=$2 reason=$3
    printf "$text" > "$work/gains_bad.txt"
    if spur "$work/gains_bad.txt"; then
        result 1 "$label: the bench exited 0"
    elif grep -qE '^[a-z_]+ = ' "$work/out"; then
        result 1 "$label: the bench printed a figure"
    else
        grep -q "$reason" "$work/out"
        result $? "$label"
    fi
}
refuse "a gain with no run" 'corner kvco_mhz_per_v\ntt -202.9\n' "none naming its run"
refuse "a garbled gain" '# tt osc tt 27 C\ncorner kvco_mhz_per_v\ntt -2o2.9\n' "no readable oscillator gain"
refuse "a positive gain" '# tt osc tt 27 C\ncorner kvco_mhz_per_v\ntt 202.9\n' "must be negative"
refuse "an empty table" '' "no oscillator gains"

echo "$passed passed, $failed failed"
[ $failed = 0 ]
