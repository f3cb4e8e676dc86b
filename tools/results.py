#!/usr/bin/env python3
"""Writes the results table of README from a sign-off run's spec/values.csv and the configuration."""
import csv
import re
import sys
import tomllib
from pathlib import Path


def load_config(path):
    # included files add up, so rows and corners are gathered from every level
    config = tomllib.loads(Path(path).read_text())
    specs, corners = [], {}
    include = config.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        inner_specs, inner_corners = load_config(name)
        specs += inner_specs
        corners.update(inner_corners)
    specs += config.get("spec", [])
    corners.update({corner["name"]: corner for corner in config.get("corner", [])})
    return specs, corners


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']} {unit} min".replace("  ", " "))
    if "max" in spec:
        parts.append(f"{spec['max']} {unit} max".replace("  ", " "))
    text = ", ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def column_of(where, corners):
    words = where.split()
    corner = words[0]
    if corner not in corners:
        raise ValueError(f"unknown corner in '{where}'")
    temp = corners[corner]["temp"]
    sample = None
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key == "temp":
            temp = float(value)
        elif key == "sample":
            sample = value
        elif key:
            raise ValueError(f"unread part '{word}' in '{where}'")
    return (corner, float(temp)), sample


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: tools/results.py CONFIG VALUES_CSV")
    specs, corners = load_config(sys.argv[1])
    by_name = {spec["name"]: spec for spec in specs}
    order = list(corners)
    cells, columns, runs = {}, set(), {}
    with open(sys.argv[2], newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"results: no values in {sys.argv[2]}")
    for row in rows:
        name = row["row"]
        if name not in by_name:
            sys.exit(f"results: row {name} is not in the configuration")
        column, sample = column_of(row["where"], corners)
        columns.add(column)
        value = float(row["value"])
        spec = by_name[name]
        key = (name, column)
        # the worst sample stands for a column, and the count of samples goes beside it
        if "min" in spec and "max" in spec:
            middle = (spec["min"] + spec["max"]) / 2
            worse = lambda a, b: abs(a - middle) > abs(b - middle)
        elif "min" in spec:
            worse = lambda a, b: a < b
        else:
            worse = lambda a, b: a > b
        old = cells.get(key)
        if old is None or worse(value, old[0]):
            cells[key] = (value, row["netlist"])
        if sample is not None:
            runs[key] = runs.get(key, 0) + 1
    columns = sorted(columns, key=lambda c: (order.index(c[0]), c[1]))
    names = [name for name in by_name if any((name, c) in cells for c in columns)]
    header = ["row", "limit"] + [f"{corner} {temp:g} C" for corner, temp in columns]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for name in names:
        line = [name, limit_text(by_name[name])]
        for column in columns:
            if (name, column) not in cells:
                line.append("")
                continue
            value, netlist = cells[(name, column)]
            text = f"{value:.4g}"
            if (name, column) in runs:
                text += f" (worst of {runs[(name, column)]})"
            if netlist != "schematic":
                text += f" ({netlist})"
            line.append(text)
        print("| " + " | ".join(line) + " |")


if __name__ == "__main__":
    main()
