#!/usr/bin/env python3
"""Markdown results table for the README from a sign-off run's report.json and values.csv."""
import csv
import json
import os
import sys
import tomllib

CONFIGS = ["signoff/kernelbridge.limits.toml", "signoff/kernelbridge.toml"]


def rows_of(path):
    """Row name to (bench, low, high, unit, stretch), in file order."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    return {spec["name"]: (spec["figure"].split(".")[0], spec.get("min"), spec.get("max"),
                           spec.get("unit", ""), spec.get("stretch", False))
            for spec in config.get("spec", [])}


INFINITY = float("inf")


def worst(values, low, high):
    """The value furthest on the wrong side of its limits, or the one nearest to them."""
    def badness(value):
        return max(low - value if low is not None else -INFINITY,
                   value - high if high is not None else -INFINITY)
    return max(values, key=lambda item: badness(item[1]))


# command benches whose figures come from no transistor netlist
LOGIC_VIEWS = {"model_tb": "model", "reset_tb": "RTL in Icarus", "flow": "routed SAR"}


def view_of(run, bench, drawn):
    """"extracted CELL" when the bench's netlist holds a drawn cell, else "schematic"."""
    if bench in LOGIC_VIEWS:
        return LOGIC_VIEWS[bench]
    folder = os.path.join(run, "spec", bench)
    for corner in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        path = os.path.join(folder, corner, "cells.spice")
        if os.path.exists(path):
            with open(path) as handle:
                text = handle.read()
            used = [cell for cell in drawn if f".subckt {cell} " in text]
            return f"extracted {', '.join(used)}" if used else "schematic"
    return "schematic"


def limit_text(low, high, unit):
    parts = ([f">= {low}"] if low is not None else []) + ([f"<= {high}"] if high is not None else [])
    return " and ".join(parts) + (f" {unit}" if unit else "")


def main(argv):
    rst = "--rst" in argv
    argv = [item for item in argv if item != "--rst"]
    if len(argv) != 2:
        print("usage: results_table.py [--rst] build/signoff/kernelbridge", file=sys.stderr)
        return 2
    with open(os.path.join(argv[1], "report.json")) as handle:
        report = {item["name"]: item for item in json.load(handle)["checks"]["spec"]["items"]}
    rows = {}
    for path in CONFIGS:
        rows.update(rows_of(path))
    measured = {}
    with open(os.path.join(argv[1], "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            measured.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["netlist"]))

    # The run marks a row "schematic" whenever any cell is; name the drawn cells that its bench used.
    drawn = [name[:-len(".spice")] for name in os.listdir(os.path.join(argv[1], "netlists"))
             if name.endswith(".spice") and not name.endswith(".schematic.spice")]

    header = ["row", "bench", "limit", "tt", "worst", "where", "view"]
    if rst:
        print(".. list-table::\n   :header-rows: 1\n")
        emit = lambda cells: print("\n".join(f"   {'*' if index == 0 else ' '} - {cell or 'n/a'}"
                                            for index, cell in enumerate(cells)))
    else:
        emit = lambda cells: print("| " + " | ".join(cells) + " |")
    emit(header)
    if not rst:
        print("|---|---|---|---|---|---|---|")
    for name, (bench, low, high, unit, stretch) in rows.items():
        label = f"{name} (stretch)" if stretch else name
        limit = limit_text(low, high, unit)
        if name not in measured:
            text = report[name]["text"].split(";")[0] if name in report else "not run"
            emit([label, bench, limit, text, "", "", ""])
            continue
        values = measured[name]
        typical = [value for where, value, _ in values if where.startswith("tt")]
        typical_text = " to ".join(sorted({f"{min(typical):.4g}", f"{max(typical):.4g}"}, key=float)) \
            if typical else ""
        where, value, view = worst(values, low, high)
        if bench in LOGIC_VIEWS:
            where = "no corner"
        if view == "schematic" or bench in LOGIC_VIEWS:
            view = view_of(argv[1], bench, drawn)
        if bench == "model":
            view = f"model against the whole circuit, {view}"
        emit([label, bench, limit, typical_text, f"{value:.4g}", where, view])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
