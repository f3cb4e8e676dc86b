#!/usr/bin/env bash
# Writes the results table, every row at every corner and temperature, from sign-off's values.csv.
# usage: tools/results.sh CONFIG.toml:values.csv...
# Limits are read from the [[spec]] blocks of each configuration and the files that it includes.
set -euo pipefail

fail() { echo "results: $*" >&2; exit 1; }
[ $# -gt 0 ] || fail "no configuration and values given"

# name, min and max of every [[spec]] block of a configuration and its includes
limits() {
    local config=$1 included
    [ -s "$config" ] || fail "no configuration $config"
    included=$(sed -n 's/^include *= *"\(.*\)"/\1/p' "$config")
    for file in $included; do
        [ -s "$file" ] || fail "$config includes $file, which is missing"
        limits "$file"
    done
    awk '
        function flush() { if (name != "") print name "\t" low "\t" high "\t" unit; name = ""; low = ""; high = ""; unit = "" }
        /^\[/ { flush(); inspec = ($0 ~ /^\[\[spec\]\]/); next }
        !inspec { next }
        /^name *=/ { v = $0; sub(/^name *= *"/, "", v); sub(/".*/, "", v); name = v }
        /^min *=/ { v = $0; sub(/^min *= */, "", v); sub(/ *#.*/, "", v); low = v }
        /^max *=/ { v = $0; sub(/^max *= */, "", v); sub(/ *#.*/, "", v); high = v }
        /^unit *=/ { v = $0; sub(/^unit *= *"/, "", v); sub(/".*/, "", v); unit = v }
        END { flush() }' "$config"
}

# limits go to a scratch file outside the tree, removed however the script ends
limits_file=$(mktemp)
trap 'rm -f "$limits_file"' EXIT

echo "| row | limit | tt | tt -40 C | tt 125 C | ss 125 C | ss -40 C | ff -40 C | ff 125 C | elsewhere |"
echo "|---|---|---|---|---|---|---|---|---|---|"
for pair in "$@"; do
    config=${pair%%:*}
    values=${pair#*:}
    [ "$config" != "$pair" ] || fail "'$pair' is not CONFIG:VALUES"
    [ -s "$values" ] || fail "no values file $values"
    head -n 1 "$values" | tr -d '\r' | grep -q '^row,where,value,unit,netlist$' || fail "$values has no row,where,value,unit,netlist header"
    limits "$config" > "$limits_file"
    awk -F'\t' -v values="$values" -v limits_file="$limits_file" '
        FILENAME == limits_file { low[$1] = $2; high[$1] = $3; unit[$1] = $4; next }
        FNR == 1 { next }
        {
            sub(/\r$/, "")
            n = split($0, f, ",")
            if (n != 5 || f[1] == "" || f[2] == "" || f[3] !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) {
                print "results: garbled line " FNR " of " values ": " $0 > "/dev/stderr"; bad = 1; exit 1
            }
            row = f[1]; where = f[2]
            sub(/ temp=/, " ", where); sub(/\.0$/, "", where)
            if (!(row in seen)) { seen[row] = 1; order[++rows] = row }
            if (f[5] != "schematic") f[3] = f[3] " (" f[5] ")"
            cell[row, where] = (cell[row, where] == "" ? "" : cell[row, where] "; ") f[3]
            where_seen[row, where] = 1
            list[row] = list[row] SUBSEP where
        }
        END {
            if (bad) exit 1
            if (rows == 0) { print "results: " values " has no rows" > "/dev/stderr"; exit 1 }
            split("tt|tt -40|tt 125|ss|ss -40|ff|ff 125", column, "|")
            split("tt 27|tt -40|tt 125|ss 125|ss -40|ff -40|ff 125", alias, "|")
            for (k = 1; k <= rows; k++) {
                row = order[k]
                limit = ""
                if (low[row] != "" && high[row] != "") limit = low[row] " to " high[row]
                else if (low[row] != "") limit = "at least " low[row]
                else if (high[row] != "") limit = "at most " high[row]
                if (limit != "" && unit[row] != "") limit = limit " " unit[row]
                line = "| " row " | " limit " |"
                delete used
                for (c = 1; c <= 7; c++) {
                    v = ""
                    if ((row, column[c]) in where_seen) { v = cell[row, column[c]]; used[column[c]] = 1 }
                    else if ((row, alias[c]) in where_seen) { v = cell[row, alias[c]]; used[alias[c]] = 1 }
                    line = line " " v " |"
                }
                other = ""
                m = split(list[row], places, SUBSEP)
                for (j = 2; j <= m; j++) if (!(places[j] in used) && !((row, places[j]) in done)) {
                    done[row, places[j]] = 1
                    other = other (other == "" ? "" : ", ") places[j] ": " cell[row, places[j]]
                }
                print line " " other " |"
            }
        }' "$limits_file" "$values"
done
