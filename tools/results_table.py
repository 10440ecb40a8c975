#!/usr/bin/env python3
"""Markdown results table for the README from a sign-off run's values.csv."""
import csv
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
        rows[spec["name"]] = (" and ".join(bounds), spec.get("unit", ""), spec.get("stretch", False))
    return rows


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
        print("usage: results_table.py build/signoff/kernelbridge/spec/values.csv", file=sys.stderr)
        return 2
    rows = rows_of(LIMITS)
    rows.update(rows_of(OWN))
    measured = {}
    with open(argv[1]) as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            measured.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    print("| row | limit | tt | worst | where | view |")
    print("|---|---|---|---|---|---|")
    for name, (limit, unit, stretch) in rows.items():
        label = f"{name} (stretch)" if stretch else name
        if name not in measured:
            print(f"| {label} | {limit} {unit} | not run | | | |")
            continue
        values = measured[name]
        typical = [value for where, value, _ in values if where.startswith("tt")]
        typical_text = f"{min(typical):.4g} to {max(typical):.4g}" if len(set(typical)) > 1 else (
            f"{typical[0]:.4g}" if typical else "")
        where, value, view = worst(values, bounds(limit))
        print(f"| {label} | {limit} {unit} | {typical_text} | {value:.4g} | {where} | {view} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
