#!/usr/bin/env bash
# tests of tools/bench_cpu.py, the per-bench CPU figures that .ci/run prints
set -uo pipefail
cd "$(dirname "$0")/.."
tool=tools/bench_cpu.py
cases=tests/cases/bench_cpu
passed=0
failed=0
check() {
    if [ "$2" = ok ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL: $1"; fi
}

# known sums and longest runs, largest first whatever the order of the samples (ticks of this machine's CLK_TCK)
ticks=$(getconf CLK_TCK)
scaled=$(mktemp)
awk -v t="$ticks" 'NR == 1 { print; next } { $3 = $3 * t / 100; print }' $cases/two_benches.txt > "$scaled"
out=$(python3 $tool report "$scaled")
first=$(echo "$out" | head -n 1)
[ "$first" = "$(printf '%-28s %11s %11s %13s' bench 'CPU min' 'CPU s' 'longest run')" ] && check "heading" ok || check "heading: $first" no
second=$(echo "$out" | sed -n 2p)
[[ "$second" =~ ^"golvane loop".*" 27.0 s "+"20.0 wall min"$ ]] && check "loop first with 27 s, ss run 20 min" ok || check "loop first with 27 s, ss run 20 min: $second" no
echo "$out" | grep -q '^golvane gate .* 9.0 s  *10.0 wall min$' && check "gate 9 s, ss run 10 min" ok || check "gate 9 s, ss run 10 min" no
echo "$out" | grep -q '^prescaler prescaler .* 0.6 s  *0.1 wall min$' && check "prescaler apart" ok || check "prescaler apart" no
reversed=$(mktemp)
{ head -n 1 "$scaled"; tail -n +2 "$scaled" | tac; } > "$reversed"
[ "$(python3 $tool report "$reversed")" = "$out" ] && check "order of samples" ok || check "order of samples" no
rm -f "$scaled" "$reversed"

# garbled, empty, headless, backwards, old and missing tables fail
for name in garbled header_only no_header backwards old_table missing; do
    if python3 $tool report $cases/$name.txt >/dev/null 2>&1; then check "$name refused" no; else check "$name refused" ok; fi
done

# a busy process in a bench folder is seen with its own CPU time, less at most two samples
root=$(mktemp -d)
mkdir -p "$root/golvane/spec/busy/tt"
python3 $tool watch "$root" "$root/samples.txt" &
watcher=$!
own=$( cd "$root/golvane/spec/busy/tt" && TIMEFORMAT='%U %S'; { time python3 -c 'sum(range(200000000))'; } 2>&1 | awk '{ print $1 + $2 }')
sleep 1.5
kill -TERM $watcher
wait $watcher
seen=$(python3 $tool report "$root/samples.txt" | awk '$1 == "golvane" && $2 == "busy" { print $5 }')
if [ -n "$seen" ] && awk -v s="$seen" -v o="$own" 'BEGIN { exit !(s <= o + 0.1 && s >= o - 2.1 && s > 0) }'; then
    check "busy process $seen s against its own $own s" ok; echo "busy process seen at $seen s of its own $own s"
else
    check "busy process ${seen:-unseen} s against its own $own s" no
fi
rm -rf "$root"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
