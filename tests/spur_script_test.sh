#!/usr/bin/env bash
# The spur bench must take the largest oscillator gain of its table with the run that measured it,
# start each point from its own preset row, and refuse a table it cannot read.
set -u
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

printf '* tt\n.temp 27\n.include parameters_fet_tt.spice\n' > "$work/header.spice"
printf '* tt\n.temp 125\n.include parameters_fet_tt.spice\n' > "$work/header_hot.spice"
for cell in refbuf pfd bias pump pumpamp filter coil osc; do printf '.subckt %s A\n.ends %s\n' $cell $cell; done \
    > "$work/cells.spice"
mkdir -p "$work/run"

printf '# tt osc tt 27 C\ncorner kvco_mhz_per_v\ntt -202.9\n' > "$work/gains.txt"
printf 'corner sample temp_c vctrl_v phase_ps run\ntt - 27 0.40 111.950 spur tt 27 C\n' > "$work/presets.txt"
printf 'tt 4 27 0.40 113.320 spur tt sample 4 27 C\ntt - 27 0.85 47.850 spur tt 27 C\n' >> "$work/presets.txt"

# spur GAINS [PRESETS [SEED [HEADER]]]
spur() {
    env -i PATH="$PATH" HOME="$work" SIGNOFF_HEADER="${4:-$work/header.spice}" SIGNOFF_NETLIST="$work/cells.spice" \
        SIGNOFF_DIR="$work/run" SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_SEED="${3:-}" \
        SPUR_GAINS="$1" SPUR_PRESETS="${2:-$work/presets.txt}" benches/spur.sh > "$work/out" 2>&1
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

# a sample's own row first, then the corner's, then zero, each with the run that gave it
spur "$work/gains.txt" "$work/presets.txt" 4
grep -q '^point 0.40 V starts from the divided phase 113.320 ps of tt sample 4 27 C (from spur tt sample 4 27 C)$' "$work/out"
result $? "a sample starts from its own row"
grep -q '^point 0.85 V starts from the divided phase 47.850 ps of tt 27 C (from spur tt 27 C)$' "$work/out"
result $? "a sample without its own row starts from the corner's"
grep -q '^point 1.30 V starts from zero phase: no preset for tt sample 4 27 C$' "$work/out"
result $? "a point without any row starts from zero phase"
spur "$work/gains.txt"
grep -q '^point 0.40 V starts from the divided phase 111.950 ps of tt 27 C (from spur tt 27 C)$' "$work/out"
result $? "the corner's run ignores a sample's row"
spur "$work/gains.txt" "$work/presets.txt" "" "$work/header_hot.spice"
grep -q '^point 0.40 V starts from zero phase: no preset for tt 125 C$' "$work/out"
result $? "a row at another temperature is not used"

# refused tables; each must fail before any figure
refuse() {
    local label=$1 gains=$2 presets=$3 reason=$4
    printf "$gains" > "$work/gains_bad.txt"
    printf "$presets" > "$work/presets_bad.txt"
    if spur "$work/gains_bad.txt" "$work/presets_bad.txt"; then
        result 1 "$label: the bench exited 0"
    elif grep -qE '^[a-z_]+ = ' "$work/out"; then
        result 1 "$label: the bench printed a figure"
    else
        grep -q "$reason" "$work/out"
        result $? "$label"
    fi
}
presets='tt - 27 0.40 111.950 spur tt 27 C\n'
refuse "a gain with no run" 'corner kvco_mhz_per_v\ntt -202.9\n' "$presets" "none naming its run"
refuse "a garbled gain" '# tt osc tt 27 C\ncorner kvco_mhz_per_v\ntt -2o2.9\n' "$presets" "no readable oscillator gain"
refuse "a positive gain" '# tt osc tt 27 C\ncorner kvco_mhz_per_v\ntt 202.9\n' "$presets" "must be negative"
refuse "an empty table" '' "$presets" "no oscillator gains"
gains='# tt osc tt 27 C\ncorner kvco_mhz_per_v\ntt -202.9\n'
refuse "a preset with no run" "$gains" 'tt - 27 0.40 111.950\n' "has a garbled row"
refuse "a garbled preset" "$gains" 'tt - 27 0.40 11l.950 spur tt 27 C\n' "has a garbled row"
refuse "no preset table" "$gains" '' "no lock presets"

echo "$passed passed, $failed failed"
[ $failed = 0 ]
