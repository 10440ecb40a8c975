#!/usr/bin/env python3
"""Markdown results table for the README from a sign-off run's report.json and values.csv."""
import csv
import glob
import math
import os
import re
import sys

LIMITS = "signoff/kernelbridge.limits.toml"
OWN = "signoff/kernelbridge.toml"


def rows_of(path):
    """Row name to (limit text, unit, about, stretch) from a configuration, in file order."""
    import tomllib

    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = {}
    for spec in config.get("spec", []):
        bounds = []
        if "min" in spec:
            bounds.append(f">= {spec['min']}")
        if "max" in spec:
            bounds.append(f"<= {spec['max']}")
        rows[spec["name"]] = (" and ".join(bounds), spec.get("unit", ""), spec.get("stretch", False),
                              spec["figure"])
    return rows


def from_logs(folder, figure):
    """Values of BENCH.NAME from each run's log, where the run left no row value."""
    bench, name = figure.split(".", 1)
    values = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "run.log"))):
        where = os.path.basename(os.path.dirname(log)).replace("_vcm_", " vcm=").replace("_temp_", " temp=")
        with open(log) as handle:
            found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", handle.read(), re.M)
        if found:
            values.append((where, float(found[-1]), "schematic"))
    return values


def worst(values, limits):
    """The value furthest on the wrong side of the limit, or the one nearest to it."""
    low, high = limits
    def badness(value):
        scores = []
        if low is not None:
            scores.append(low - value)
        if high is not None:
            scores.append(value - high)
        return max(scores)
    return max(values, key=lambda item: badness(item[1]))


def bounds(text):
    low = high = None
    for part in text.split(" and "):
        if part.startswith(">="):
            low = float(part[2:])
        elif part.startswith("<="):
            high = float(part[2:])
    return low, high


def main(argv):
    if len(argv) != 2:
        print("usage: results_table.py build/signoff/kernelbridge", file=sys.stderr)
        return 2
    import json

    with open(os.path.join(argv[1], "report.json")) as handle:
        report = {item["name"]: item for item in json.load(handle)["checks"]["spec"]["items"]}
    rows = rows_of(LIMITS)
    rows.update(rows_of(OWN))
    measured = {}
    with open(os.path.join(argv[1], "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            measured.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    print("| row | limit | tt | worst | where | view |")
    print("|---|---|---|---|---|---|")
    for name, (limit, unit, stretch, figure) in rows.items():
        label = f"{name} (stretch)" if stretch else name
        values = measured.get(name) or from_logs(argv[1], figure)
        if not values:
            text = report[name]["text"].split(";")[0] if name in report else "not run"
            print(f"| {label} | {limit} {unit} | {text} | | | |")
            continue
        if name in report and report[name]["status"] != "pass" and name not in measured:
            missing = report[name]["text"].split(",")[0]
            values = values + [(missing, float("nan"), "schematic")]
        typical = [value for where, value, _ in values if where.startswith("tt")]
        spread = sorted({f"{min(typical):.4g}", f"{max(typical):.4g}"}, key=float) if typical else []
        typical_text = " to ".join(spread)
        gaps = [item for item in values if math.isnan(item[1])]
        where, value, view = gaps[0] if gaps else worst(values, bounds(limit))
        shown = "none" if math.isnan(value) else f"{value:.4g}"
        print(f"| {label} | {limit} {unit} | {typical_text} | {shown} | {where} | {view} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
