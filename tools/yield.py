#!/usr/bin/env python3
"""Calibration yield of the real-number model over Gaussian parameter draws, one Icarus run a corner."""

import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import zlib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["rtl/sar_cal.sv", "model/kernelbridge_model.sv", "model/model_yield.sv"]

# column order of the parameter file, which model/model_yield.sv checks
PARAMETERS = [
    "gain", "pole_hz", "vref", "vos_out_mv", "cal_step_mv",
    "bit_step0_mv", "bit_step1_mv", "bit_step2_mv", "bit_step3_mv", "bit_step4_mv", "bit_step5_mv",
    "comp_offset_mv",
]
OPTIONAL = {"vref": 0.8}
POSITIVE = ["gain", "pole_hz"]
COLUMNS = ["corner", "parameter", "mean", "sigma", "samples", "source"]
LIMIT_MV = 1.5

SET_LINE = re.compile(r"^set (\d+) (\d+) (\S+) (\S+)$")
SETS_LINE = re.compile(r"^sets (\d+)$")

FORMAT = """\
# Format: one record a line, fields separated by spaces, lines starting with # are comments.
# Each corner is a block from "corner NAME" to "end NAME" holding these records:
#   source TEXT                   the source column of the corner's rows in the spreads file
#   rng_seed N                    seed of numpy's default_rng for the corner's draws
#   seeds N                       parameter sets calibrated, numbered 1 to N
#   limit_mv X                    limit on |residual| at the input, in mV
#   pass N                        sets with DONE high and |residual| within the limit
#   yield_pct X                   pass over seeds, in percent
#   worst_mv X seed N             largest |residual| at the input and the set that gave it
#   failures N                    sets outside the limit or without DONE, each listed below
#   code N COUNT                  final trim codes, one line a code reached, in ascending order
#   fail seed N code C residual_mv X done_us T NAME=VALUE ...
#                                 a failing set with every parameter (done_us is -1 without DONE)
# The residual is (OUT - VREF)/gain after DONE, in mV at the input."""


class YieldError(Exception):
    pass


def read_spreads(path):
    """Corners in file order, each a dict of parameter -> (mean, sigma, samples, source)."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise YieldError(f"cannot read the spreads file: {error}")
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or [name.strip() for name in reader.fieldnames] != COLUMNS:
        raise YieldError(f"{path}: the header must be {','.join(COLUMNS)}")

    corners = {}
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise YieldError(f"{path}: row {number} does not have {len(COLUMNS)} fields")
        corner = row["corner"].strip()
        parameter = row["parameter"].strip()
        if parameter not in PARAMETERS:
            raise YieldError(f"{path}: row {number} names an unknown parameter '{parameter}'")
        try:
            mean = float(row["mean"])
            sigma = float(row["sigma"])
            samples = int(row["samples"])
        except ValueError:
            raise YieldError(f"{path}: row {number} has a mean, sigma or samples that is not a number")
        if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma < 0:
            raise YieldError(f"{path}: row {number} needs a finite mean and a sigma of at least 0")
        rows = corners.setdefault(corner, {})
        if parameter in rows:
            raise YieldError(f"{path}: {corner} {parameter} is given twice")
        rows[parameter] = (mean, sigma, samples, row["source"].strip())

    if not corners:
        raise YieldError(f"{path}: no rows")
    for corner, rows in corners.items():
        missing = [name for name in PARAMETERS if name not in rows and name not in OPTIONAL]
        if missing:
            raise YieldError(f"{path}: corner {corner} has no row for {', '.join(missing)}")
    return corners


def corner_seed(corner):
    return zlib.crc32(corner.encode())


def draw(corner, rows, seeds):
    """Array of seeds x parameters, drawn in PARAMETERS order with a fixed seed for the corner."""
    means = np.array([rows[name][0] if name in rows else OPTIONAL[name] for name in PARAMETERS])
    sigmas = np.array([rows[name][1] if name in rows else 0.0 for name in PARAMETERS])
    rng = np.random.default_rng(corner_seed(corner))
    values = means + sigmas * rng.standard_normal((seeds, len(PARAMETERS)))
    for name in POSITIVE:
        column = values[:, PARAMETERS.index(name)]
        if np.any(column <= 0):
            seed = int(np.argmax(column <= 0)) + 1
            raise YieldError(f"corner {corner}: seed {seed} draws {name} = {column[seed - 1]:.6g}, not positive")
    return values


def write_parameters(path, values):
    with open(path, "w") as handle:
        handle.write("seed " + " ".join(PARAMETERS) + "\n")
        for index, row in enumerate(values, start=1):
            handle.write(f"{index} " + " ".join(f"{value:.12g}" for value in row) + "\n")


def compile_model(work):
    binary = os.path.join(work, "model_yield.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary] + SOURCES
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(binary):
        raise YieldError("iverilog failed:\n" + result.stdout + result.stderr)
    return binary


def simulate(binary, parameter_file, seeds, log_path):
    """One vvp run over every set: list of (code, residual_mv, done_us) for seeds 1 to N."""
    result = subprocess.run(["vvp", "-n", binary, f"+params={parameter_file}"], cwd=ROOT,
                            capture_output=True, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise YieldError(f"vvp failed (exit {result.returncode}), see {log_path}")

    outcomes = []
    count = None
    for line in result.stdout.splitlines():
        match = SET_LINE.match(line)
        if match:
            seed, code = int(match.group(1)), int(match.group(2))
            residual, done_us = float(match.group(3)), float(match.group(4))
            if seed != len(outcomes) + 1 or not 0 <= code <= 63 or not math.isfinite(residual):
                raise YieldError(f"unexpected line in {log_path}: {line}")
            outcomes.append((code, residual, done_us))
            continue
        match = SETS_LINE.match(line)
        if match and count is None:
            count = int(match.group(1))
            continue
        raise YieldError(f"unparsed line in {log_path}: {line}")
    if count is None or count != seeds or len(outcomes) != seeds:
        raise YieldError(f"{log_path}: {len(outcomes)} sets reported, {seeds} expected")
    return outcomes


def corner_report(corner, rows, values, outcomes):
    seeds = len(outcomes)
    sources = sorted({rows[name][3] for name in rows})
    passed = [done_us > 0 and abs(residual) <= LIMIT_MV for _, residual, done_us in outcomes]
    magnitudes = [abs(residual) for _, residual, _ in outcomes]
    worst = int(np.argmax(magnitudes))
    histogram = {}
    for code, _, _ in outcomes:
        histogram[code] = histogram.get(code, 0) + 1

    lines = [
        f"corner {corner}",
        f"source {', '.join(sources)}",
        f"rng_seed {corner_seed(corner)}",
        f"seeds {seeds}",
        f"limit_mv {LIMIT_MV}",
        f"pass {sum(passed)}",
        f"yield_pct {100.0 * sum(passed) / seeds:.2f}",
        f"worst_mv {magnitudes[worst]:.4f} seed {worst + 1}",
        f"failures {seeds - sum(passed)}",
    ]
    lines += [f"code {code} {histogram[code]}" for code in sorted(histogram)]
    for index, ok in enumerate(passed):
        if ok:
            continue
        code, residual, done_us = outcomes[index]
        parameters = " ".join(f"{name}={value:.6g}" for name, value in zip(PARAMETERS, values[index]))
        lines.append(f"fail seed {index + 1} code {code} residual_mv {residual:.4f} done_us {done_us:.3f} {parameters}")
    lines.append(f"end {corner}")
    summary = (f"{corner}: {sum(passed)} of {seeds} seeds within {LIMIT_MV} mV ({100.0 * sum(passed) / seeds:.2f} %), "
               f"worst {magnitudes[worst]:.4f} mV at seed {worst + 1}")
    return lines, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spreads", default="model/spreads.csv")
    parser.add_argument("--output", default="model/yield.txt")
    parser.add_argument("--seeds", type=int, default=1000)
    parser.add_argument("--work", default="build/yield", help="folder for parameter files, logs and the compiled model")
    args = parser.parse_args(argv)
    if args.seeds < 1:
        parser.error("--seeds must be at least 1")

    try:
        corners = read_spreads(args.spreads)
        os.makedirs(args.work, exist_ok=True)
        work = os.path.abspath(args.work)
        binary = compile_model(work)

        blocks = []
        for corner, rows in corners.items():
            values = draw(corner, rows, args.seeds)
            parameter_file = os.path.join(work, f"{corner}.params")
            write_parameters(parameter_file, values)
            outcomes = simulate(binary, parameter_file, args.seeds, os.path.join(work, f"{corner}.log"))
            lines, summary = corner_report(corner, rows, values, outcomes)
            blocks.append(lines)
            print(summary)
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    arguments = argv if argv is not None else sys.argv[1:]
    command = " ".join(shlex.quote(word) for word in ["python3", "tools/yield.py"] + arguments)
    sources = sorted({rows[name][3] for rows in corners.values() for name in rows})
    header = [
        "# Generated by make yield (tools/yield.py). Do not edit, run make yield again.",
        f"# command: {command}",
        f"# spreads: {args.spreads}",
        f"# sources: {', '.join(sources)}",
        FORMAT,
    ]
    output_folder = os.path.dirname(args.output)
    if output_folder:
        os.makedirs(output_folder, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(header) + "\n")
        for lines in blocks:
            handle.write("\n" + "\n".join(lines) + "\n")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
