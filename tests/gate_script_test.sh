#!/usr/bin/env bash
# The gate bench must run both lock points from the preset row of its corner and temperature, print the
# figures of both runs, and refuse a table, a clock or a run that it cannot stand on.
set -u
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# A stand-in for ngspice: it reads the band of its deck, prints the clock frequency given for that band
# (fails where none is given, prints none where it is empty) and writes a gate table of a 4.16 GHz clock gated open for 40 periods, whose first output pulse is as
# wide as given for that band (percent of a period).
mkdir -p "$work/bin"
cat > "$work/bin/ngspice" <<'EOF'
#!/usr/bin/env bash
deck=${!#}
band=$(sed -n 's/^\.param band=\([0-9]*\) vlock=.*/\1/p' "$deck")
freq_var=FAKE_FREQ_$band
first_var=FAKE_FIRST_$band
[ -n "${!freq_var+set}" ] || { echo "no frequency for band $band"; exit 1; }
[ -z "${!freq_var}" ] || echo "freq_ghz = ${!freq_var}"
echo "enable_worst_pulse_pct = 49.5"
awk -v first="${!first_var:-50}" 'BEGIN {
    p = 240.385e-12; step = 5e-12; n = 100 * p / step
    on = 20; off = 60; delay = 3
    print "time v(ckn) v(clk_out) v(out_en) v(clear)"
    for (k = 0; k <= n; k++) {
        t = k * step; cycle = int(t / p); phase = (t - cycle * p) / p
        ck = phase < 0.5 ? 1.8 : 0
        en = (t >= on * p + 0.3 * p && t < off * p + 0.3 * p) ? 1.8 : 0
        out = 0
        if (cycle >= on + delay && cycle < off + delay) {
            start = (cycle == on + delay) ? 0.5 - first / 100 : 0
            out = (phase >= start && phase < 0.5) ? 1.8 : 0
        }
        printf "%.6e %g %g %g %g\n", t, ck, out, en, 0
    }
}' > gate.txt
EOF
chmod +x "$work/bin/ngspice"

printf '* tt\n.temp 27\n.param vdd=1.8\n' > "$work/header.spice"
printf '* tt\n.temp -40\n.param vdd=1.8\n' > "$work/header_cold.spice"
for cell in bias coil osc tankbuf outgate; do printf '.subckt %s A\n.ends %s\n' $cell $cell; done > "$work/cells.spice"
printf '# corner temp_c ratio band vctrl_v run\n' > "$work/presets.txt"
printf 'tt 27 25 8 0.8639 gate tt 27 C\ntt 27 26 2 0.7719 gate tt 27 C\n' >> "$work/presets.txt"
printf 'tt -40 25 9 0.8505 gate tt -40 C\ntt -40 26 3 0.7682 gate tt -40 C\n' >> "$work/presets.txt"

# gate PRESETS [HEADER] with FAKE_* settings in the environment
gate() {
    local presets=$1 header=${2:-$work/header.spice}
    shift 2
    rm -rf "$work/run"
    mkdir -p "$work/run"
    env -i PATH="$work/bin:$PATH" HOME="$work" SIGNOFF_HEADER="$header" SIGNOFF_NETLIST="$work/cells.spice" \
        SIGNOFF_DIR="$work/run" SIGNOFF_CORNER=tt GATE_PRESETS="$presets" "$@" benches/gate.sh > "$work/out" 2>&1
}

result() {
    if [ "$1" = 0 ]; then echo "pass: $2"; passed=$((passed + 1)); else echo "FAIL: $2: $(tail -n 2 "$work/out")"; failed=$((failed + 1)); fi
}

figures() { grep -E "^$1 = " "$work/out" | sed 's/.* = //' | tr '\n' ' '; }
# a printed value of the figure within 1.5 of the expected one (the table's 5 ps steps round a pulse)
printed() { grep -E "^$1 = " "$work/out" | awk -v want="$2" '{ d = $3 - want; if (d < 1.5 && d > -1.5) found = 1 } END { exit !found }'; }

# both runs printed, with the short first pulse in either of them
gate "$work/presets.txt" "" FAKE_FREQ_8=4.0005 FAKE_FREQ_2=4.1590 FAKE_FIRST_8=30
status=$?
[ $status = 0 ] && [ "$(grep -c '^min_pulse_pct = ' "$work/out")" = 2 ] && printed min_pulse_pct 30 && printed min_pulse_pct 50
result $? "a 30 % first pulse at 4.00 GHz is printed beside the 50 % of 4.16 GHz ($(figures min_pulse_pct))"
gate "$work/presets.txt" "" FAKE_FREQ_8=4.0005 FAKE_FREQ_2=4.1590 FAKE_FIRST_2=35
status=$?
[ $status = 0 ] && [ "$(grep -c '^min_pulse_pct = ' "$work/out")" = 2 ] && printed min_pulse_pct 35 && printed min_pulse_pct 50
result $? "a 35 % first pulse at 4.16 GHz is printed beside the 50 % of 4.00 GHz ($(figures min_pulse_pct))"
[ "$(grep -c '^freq_ghz = ' "$work/out")" = 2 ] && [ "$(grep -c '^enable_worst_pulse_pct = ' "$work/out")" = 2 ] \
    && [ "$(grep -c '^extra_edges = ' "$work/out")" = 2 ]
result $? "the deck's and the pulse measurement's figures of both runs are printed"
grep -q '^ratio 25: band 8, VCTRL 0.8639 V (gate tt 27 C), CK 4.0005 GHz against 4.00 GHz$' "$work/out" \
    && grep -q '^ratio 26: band 2, VCTRL 0.7719 V (gate tt 27 C), CK 4.1590 GHz against 4.16 GHz$' "$work/out"
result $? "each ratio runs the row of its corner and temperature"
gate "$work/presets.txt" "$work/header_cold.spice" FAKE_FREQ_9=4.0 FAKE_FREQ_3=4.16
grep -q '^ratio 25: band 9, VCTRL 0.8505 V (gate tt -40 C)' "$work/out" && grep -q '^ratio 26: band 3, VCTRL 0.7682 V' "$work/out"
result $? "the cold end takes the -40 C rows"

# refusals, each before any figure
refuse() {
    local label=$1 reason=$2 presets=$3
    shift 3
    gate "$presets" "" "$@"
    local status=$?
    if [ $status = 0 ]; then
        echo "FAIL: $label: the bench exited 0"; failed=$((failed + 1))
    elif grep -qE '^[a-z_]+ = ' "$work/out"; then
        echo "FAIL: $label: the bench printed a figure"; failed=$((failed + 1))
    elif ! grep -q "$reason" "$work/out"; then
        echo "FAIL: $label: it failed for another reason: $(tail -n 1 "$work/out")"; failed=$((failed + 1))
    else
        echo "pass: $label"; passed=$((passed + 1))
    fi
}

refuse "a clock 0.4 % slow" "over 0.3 % from 4.00 GHz" "$work/presets.txt" FAKE_FREQ_8=3.984 FAKE_FREQ_2=4.16
refuse "a clock 0.4 % fast" "over 0.3 % from 4.16 GHz" "$work/presets.txt" FAKE_FREQ_8=4.0 FAKE_FREQ_2=4.177
refuse "a run that prints no frequency" "no clock frequency" "$work/presets.txt" FAKE_FREQ_8=4.0 FAKE_FREQ_2=
refuse "a run whose simulator fails" "ngspice failed" "$work/presets.txt" FAKE_FREQ_8=4.0
grep -v '^tt 27 26' "$work/presets.txt" > "$work/no26.txt"
refuse "a missing ratio" "no single readable lock point for tt 27 C ratio 26" "$work/no26.txt" FAKE_FREQ_8=4.0 FAKE_FREQ_2=4.16
{ cat "$work/presets.txt"; echo 'tt 27 25 7 0.9 gate tt 27 C'; } > "$work/twice.txt"
refuse "two rows for one ratio" "no single readable lock point" "$work/twice.txt" FAKE_FREQ_8=4.0 FAKE_FREQ_2=4.16
sed 's/^tt 27 25 8 0.8639/tt 27 25 16 0.8639/' "$work/presets.txt" > "$work/band16.txt"
refuse "a band code past 15" "no single readable lock point" "$work/band16.txt" FAKE_FREQ_8=4.0 FAKE_FREQ_2=4.16
sed 's/^tt 27 26 2 0.7719/tt 27 26 2 low/' "$work/presets.txt" > "$work/garbled.txt"
refuse "a VCTRL that is not a number" "no single readable lock point" "$work/garbled.txt" FAKE_FREQ_8=4.0 FAKE_FREQ_2=4.16
refuse "no preset table" "no lock points" "$work/absent.txt" FAKE_FREQ_8=4.0 FAKE_FREQ_2=4.16
if env -i PATH="$work/bin:$PATH" HOME="$work" benches/gate.sh > "$work/out" 2>&1; then
    echo "FAIL: a run outside signoff exited 0"; failed=$((failed + 1))
else
    grep -q "started outside signoff" "$work/out"; result $? "a run outside signoff is refused"
fi

echo "gate script: $passed passed, $failed failed"
[ $failed = 0 ]
