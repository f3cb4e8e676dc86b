#!/usr/bin/env bash
# Output gate and tank buffer at both lock points of the corner. Each ratio's band and VCTRL come from
# the preset table, the deck benches/gate.sp runs once for each, side by side, and every figure of both
# runs is printed, so that each row judges the worse of the two.
set -euo pipefail

fail() { echo "gate: $*" >&2; exit 1; }

root=$(pwd)
measure=$root/build/bin/golvane-measure
presets=${GATE_PRESETS:-$root/benches/gate_presets.txt}
deck=$root/benches/gate.sp

missing=""
for variable in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER; do
    [ -n "${!variable:-}" ] || missing="$missing $variable"
done
[ -z "$missing" ] || fail "started outside signoff (unset:$missing)"
[ -s "$SIGNOFF_HEADER" ] && grep -q '^\.temp' "$SIGNOFF_HEADER" \
    || fail "corner header $SIGNOFF_HEADER is empty or sets no temperature"
[ -s "$SIGNOFF_NETLIST" ] || fail "cell netlist $SIGNOFF_NETLIST is empty"
for cell in bias coil osc tankbuf outgate; do
    grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" || fail "cell netlist has no $cell"
done
[ -s "$presets" ] || fail "no lock points at $presets"
[ -s "$deck" ] || fail "no deck at $deck"

temp=$(awk '/^\.temp/ { print $2 + 0; exit }' "$SIGNOFF_HEADER")
corner=$SIGNOFF_CORNER

# band and VCTRL of one ratio at this corner and temperature, with the run that gave them
preset() {
    awk -v corner="$corner" -v temp="$temp" -v ratio="$1" '
        /^#/ || NF == 0 || $1 == "corner" { next }
        NF < 6 || $2 !~ /^-?[0-9.]+$/ || $3 !~ /^2[56]$/ || $4 !~ /^[0-9]+$/ || $4 > 15 || $5 !~ /^[0-9]*\.[0-9]+$/ { bad = 1; next }
        $1 == corner && $2 + 0 == temp + 0 && $3 == ratio {
            run = $6; for (k = 7; k <= NF; k++) run = run " " $k
            print $4, $5, run; found++
        }
        END { if (bad) exit 2; if (found != 1) exit 1 }' "$presets"
}

ratios="25 26"
declare -A band vlock source
for ratio in $ratios; do
    row=$(preset $ratio) || fail "no single readable lock point for $corner $temp C ratio $ratio in $(basename "$presets")"
    read -r band[$ratio] vlock[$ratio] source[$ratio] <<<"$row"
done

[ -x "$measure" ] || fail "$measure is missing; run make tools"
command -v ngspice >/dev/null || fail "ngspice is not on the path"

# the deck as written, with the corner's models and cells in place of its own and the lock point set
for ratio in $ratios; do
    run=$SIGNOFF_DIR/ratio$ratio
    mkdir -p "$run"
    awk -v header="$SIGNOFF_HEADER" -v cells="$SIGNOFF_NETLIST" -v band=${band[$ratio]} -v vlock=${vlock[$ratio]} '
        NR == 1 { print; print ".include " header; print ".include " cells; next }
        /^\.lib / || /^\.include spice\// { next }
        /^\.param band=/ { print ".param band=" band " vlock=" vlock; set = 1; next }
        { print }
        END { if (!set) exit 1 }' "$deck" > "$run/gate.sp" || fail "the deck has no lock point line"
    ( cd "$run" && { ngspice -b gate.sp > gate.log 2>&1; echo $? > gate.status; } ) &
done
wait
for ratio in $ratios; do
    run=$SIGNOFF_DIR/ratio$ratio
    [ "$(cat "$run/gate.status")" = 0 ] || { tail -n 5 "$run/gate.log" >&2; fail "ratio $ratio: ngspice failed; see $run/gate.log"; }
done

# each run's clock must lie within 0.3 % of its lock frequency
for ratio in $ratios; do
    run=$SIGNOFF_DIR/ratio$ratio
    target=$(awk -v r=$ratio 'BEGIN { printf "%.2f", r * 0.16 }')
    freq=$(sed -n 's/^freq_ghz = \([-+0-9.eE]*\)$/\1/p' "$run/gate.log")
    [ -n "$freq" ] || fail "ratio $ratio: the deck printed no clock frequency"
    echo "ratio $ratio: band ${band[$ratio]}, VCTRL ${vlock[$ratio]} V (${source[$ratio]}), CK $freq GHz against $target GHz"
    awk -v f="$freq" -v t="$target" 'BEGIN { d = (f - t) / t; exit !(d <= 0.003 && d >= -0.003) }' \
        || fail "ratio $ratio: CK at $freq GHz is over 0.3 % from $target GHz; refresh $(basename "$presets")"
done

# every figure of both runs
for ratio in $ratios; do
    run=$SIGNOFF_DIR/ratio$ratio
    grep -E '^[a-z][a-z0-9_]* = ' "$run/gate.log"
    "$measure" pulses "$run/gate.txt" --clock 'v(ckn)' --out 'v(clk_out)' --enable 'v(out_en)' --clear 'v(clear)' \
        > "$run/pulses.log" || { cat "$run/pulses.log" >&2; fail "ratio $ratio: golvane-measure pulses failed"; }
    cat "$run/pulses.log"
done
