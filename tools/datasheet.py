#!/usr/bin/env python3
"""Fills the generated tables of doc/datasheet.rst from a sign-off run and model/yield.txt."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plots import PlotError, read_yield  # noqa: E402

DATASHEET = "doc/datasheet.rst"


def replace_between(text, name, body):
    start, end = f".. {name} start\n", f".. {name} end\n"
    if start not in text or end not in text:
        raise SystemExit(f"datasheet: {DATASHEET} has no '{name}' markers")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return head + start + "\n" + body + "\n" + end + tail


def yield_table(path):
    corners = read_yield(path)
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - parameter sets", "     - within 1.5 mV", "     - worst residual",
             "     - codes reached"]
    for name, data in corners.items():
        codes = sorted(data["codes"])
        lines += [f"   * - {name}", f"     - {data['seeds']}",
                  f"     - {data['pass']} ({100 * data['pass'] / data['seeds']:.1f} %)",
                  f"     - {data['worst_mv']:.3f} mV", f"     - {codes[0]} to {codes[-1]}"]
    return "\n".join(lines) + "\n"


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/kernelbridge"
    table = subprocess.run([sys.executable, "tools/results_table.py", "--rst", run], check=True,
                           capture_output=True, text=True).stdout
    with open(DATASHEET) as handle:
        text = handle.read()
    text = replace_between(text, "results table", table)
    try:
        text = replace_between(text, "yield table", yield_table("model/yield.txt"))
    except PlotError as error:
        raise SystemExit(f"datasheet: {error}")
    with open(DATASHEET, "w") as handle:
        handle.write(text)
    print(f"datasheet: tables of {DATASHEET} filled from {run} and model/yield.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
