#!/usr/bin/env python3
"""Fills the generated tables of doc/datasheet.rst from a sign-off run and model/yield.txt."""
import csv
import math
import os
import re
import statistics
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plots import PlotError, read_yield, run_folder  # noqa: E402

DATASHEET = "doc/datasheet.rst"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_poly_high", "ff_hot_1v62"]
SEEDS = range(1, 17)

# offset budget once the part has moved: the specification's 1.5 mV less half an LSB of residual
OFFSET_LIMIT_MV = 1.5
RESIDUAL_MV = 0.35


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


def printed(path, name):
    """The number that a deck printed as "name = number" in its log."""
    if not os.path.isfile(path):
        raise SystemExit(f"datasheet: {path}: missing")
    with open(path) as handle:
        found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.M)
    if len(found) != 1:
        raise SystemExit(f"datasheet: {path}: {len(found)} lines of {name}, one expected")
    return float(found[0])


def three_sigma_ranges(run, *rows):
    """Where to (mean - 3 sigma, mean + 3 sigma) of statistic = "3sigma" rows, as sign-off judged them."""
    ranges = {}
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"datasheet: {path}: missing")
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["row"] in rows:
                ranges.setdefault(record["where"].split(",")[0], []).append(float(record["value"]))
    return {where: (min(values), max(values)) for where, values in ranges.items() if len(values) == 2}


def three_sigma_cell(ranges, where, unit, digits):
    if where not in ranges:
        raise SystemExit(f"datasheet: no three-sigma pair at {where}")
    low, high = ranges[where]
    return f"{low:.{digits}f} to {high:.{digits}f} {unit}"


def drift_table(run):
    """offset_hold's drift over its seeds at each corner, the three-sigma rows' far-end range, and the rule to calibrate again."""
    far = three_sigma_ranges(run, "offset_hold_3sigma", "offset_hold_3sigma_crossings")
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - drift, median magnitude", "     - drift, sigma",
             "     - drift, mean + 3 sigma magnitude", "     - far-end offset, mean - 3 sigma to mean + 3 sigma"]
    worst = 0.0
    for corner in CORNERS:
        try:
            logs = [os.path.join(run_folder(run, "offset_hold", corner, seed=seed), "run.log") for seed in SEEDS]
        except PlotError as error:
            raise SystemExit(f"datasheet: {error}")
        drift = [printed(path, "drift_uv_c") for path in logs]
        sigma = statistics.stdev(drift)
        three_sigma = abs(statistics.mean(drift)) + 3 * sigma
        worst = max(worst, three_sigma)
        lines += [f"   * - {corner}", f"     - {statistics.median(abs(value) for value in drift):.1f} uV/C",
                  f"     - {sigma:.1f} uV/C", f"     - {three_sigma:.1f} uV/C",
                  f"     - {three_sigma_cell(far, corner, 'mV', 2)}"]
    span = (OFFSET_LIMIT_MV - RESIDUAL_MV) / worst * 1000
    rule = 5 * math.floor(span / 5)
    lines += ["", f"Half an LSB of residual ({RESIDUAL_MV} mV) and the largest three-sigma drift above "
              f"({worst:.1f} uV/C) reach {OFFSET_LIMIT_MV} mV after {span:.0f} C, so a part that must hold "
              f"{OFFSET_LIMIT_MV} mV is calibrated again (EN low, then high) once its temperature has moved by "
              f"{rule} C since the last enable."]
    return "\n".join(lines) + "\n"


def gain_table(run):
    """The three-sigma gain rows' mean - 3 sigma and mean + 3 sigma at each corner and common mode."""
    ranges = three_sigma_ranges(run, "gain_3sigma", "gain_3sigma_crossings")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - vcm = 0", "     - vcm = 0.4 V"]
    for corner in CORNERS:
        lines += [f"   * - {corner}"] + [f"     - {three_sigma_cell(ranges, f'{corner} vcm={vcm}', 'dB', 2)}"
                                         for vcm in ("0.0", "0.4")]
    return "\n".join(lines) + "\n"


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/kernelbridge"
    table = subprocess.run([sys.executable, "tools/results_table.py", "--rst", run], check=True,
                           capture_output=True, text=True).stdout
    with open(DATASHEET) as handle:
        text = handle.read()
    text = replace_between(text, "results table", table)
    text = replace_between(text, "drift table", drift_table(run))
    text = replace_between(text, "gain table", gain_table(run))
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
