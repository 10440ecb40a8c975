#!/usr/bin/env python3
"""Datasheet plots (doc/plots/*.png) from the run folders of a sign-off run."""
import argparse
import math
import os
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_poly_high", "ff_hot_1v62"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange",
           "ff_hot_poly_high": "tab:brown", "ff_hot_1v62": "tab:olive"}
WIDTH_PX, HEIGHT_PX, DPI = 640, 400, 100
TONE_HZ = 100e3
ENABLE_S = 1e-6
NOMINAL_GAIN_DB = 18.0


class PlotError(Exception):
    pass


# run folders

def run_folder(run, bench, corner, vcm=None, seed=None):
    """Folder of one run of bench, named as sign-off names it: CORNER[_vcm_X][_sample_N]."""
    name = corner + (f"_vcm_{float(vcm)}" if vcm is not None else "") + (f"_sample_{seed}" if seed else "")
    folder = os.path.join(run, "spec", bench, name)
    if not os.path.isdir(folder):
        bench_folder = os.path.join(run, "spec", bench)
        held = sorted(os.listdir(bench_folder)) if os.path.isdir(bench_folder) else []
        found = f"it holds {', '.join(held)}" if held else "the run has no such bench"
        raise PlotError(f"{folder}: no run of {bench} at {name} ({found})")
    return folder


def drawn_cells(run):
    """Cells that the run took from their layouts, not from their schematics."""
    folder = os.path.join(run, "netlists")
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing, so the run's views are unknown")
    return sorted(name[:-len(".spice")] for name in os.listdir(folder)
                  if name.endswith(".spice") and not name.endswith(".schematic.spice"))


def view_of(run, folder):
    """"extracted CELL" when the run's cells.spice holds a drawn cell, else "schematic"."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    used = [cell for cell in drawn_cells(run) if f".subckt {cell} " in text]
    return f"extracted {', '.join(used)}" if used else "schematic"


def source_line(bench, corners, vcm, seed, views):
    """Footer naming the run: bench, corners, common mode, seed and view."""
    where = ", ".join(corners) + (f" at vcm = {float(vcm)} V" if vcm is not None else "")
    sample = f"seed {seed}" if seed else "nominal"
    return f"{bench} bench, {where}, {sample}, {' / '.join(sorted(set(views)))}"


# figures

def new_figure():
    figure = plt.figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    return figure, figure.add_axes([0.12, 0.19, 0.76, 0.71])


def add_footer(figure, text):
    # the generator's name sits one line above the source, which runs the figure's whole width
    figure.text(0.01, 0.015, text, fontsize=7, color="0.35")
    figure.text(0.99, 0.05, "made by tools/plots.py", fontsize=7, color="0.35", ha="right")


def save(figure, path):
    # The generator's name stands in for matplotlib's version, so the same run gives the same file.
    figure.savefig(path, dpi=DPI, metadata={"Software": "tools/plots.py"}, pil_kwargs={"optimize": True})
    plt.close(figure)


def falling_crossing(frequency, gain, level, after):
    """First frequency above after where gain falls through level, interpolated in log f."""
    for index in range(np.searchsorted(frequency, after), len(frequency) - 1):
        if gain[index] >= level > gain[index + 1]:
            share = (gain[index] - level) / (gain[index] - gain[index + 1])
            low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
            return 10 ** (low + share * (high - low))
    return None


def plot_gain(run, vcm):
    figure, axes = new_figure()
    views = []
    lowest = NOMINAL_GAIN_DB
    for corner in CORNERS:
        folder = run_folder(run, "ac", corner, vcm)
        views.append(view_of(run, folder))
        frequency, columns = measure.read_wrdata(os.path.join(folder, "ac.dat"), ["vdb(out)"], scale="frequency")
        gain = columns["vdb(out)"]
        lowest = min(lowest, gain.min())

        # -3 dB from the gain at 100 kHz, as the ac bench measures it
        midband = np.interp(math.log10(TONE_HZ), np.log10(frequency), gain)
        corner_hz = falling_crossing(frequency, gain, midband - 3, TONE_HZ)
        if corner_hz is None:
            raise PlotError(f"{folder}/ac.dat: the gain never falls 3 dB below {midband:.2f} dB")
        axes.semilogx(frequency, gain, color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}: {midband:.2f} dB, {corner_hz / 1e6:.1f} MHz")
        axes.plot([corner_hz], [midband - 3], "o", color=COLOURS[corner], markersize=4)

    axes.axhline(NOMINAL_GAIN_DB, color="0.3", linestyle="--", linewidth=0.8)
    axes.text(1.3e3, NOMINAL_GAIN_DB + 1, "18 dB", fontsize=8, color="0.3")
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(max(math.floor(lowest / 10) * 10, -40), 25)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Differential gain, dots at -3 dB", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    return figure, source_line("ac", CORNERS, vcm, None, views)


def harmonic_dbc(folder):
    """Harmonics 1 to 9 in dBc and the THD of the thd bench's record, as tools/measure.py finds them."""
    time, columns = measure.read_wrdata(os.path.join(folder, "thd.dat"), ["v(out)"])
    amplitudes = measure.harmonics(time, columns["v(out)"], TONE_HZ, measure.THD_START, measure.THD_PERIODS)
    thd = measure.thd_of(amplitudes)[0]
    return [20 * math.log10(max(amplitude, 1e-15) / amplitudes[0]) for amplitude in amplitudes], thd


def plot_thd(run, vcm):
    folders = {"tt": run_folder(run, "thd", "tt", vcm)}
    results = {"tt": harmonic_dbc(folders["tt"])}

    # The worst other corner goes beside tt, when the run holds any other corner.
    others = {}
    for corner in CORNERS[1:]:
        if os.path.isdir(os.path.join(run, "spec", "thd", f"{corner}_vcm_{float(vcm)}")):
            folders[corner] = run_folder(run, "thd", corner, vcm)
            others[corner] = harmonic_dbc(folders[corner])
    if others:
        worst = max(others, key=lambda corner: others[corner][1])
        results[worst] = others[worst]

    figure, axes = new_figure()
    floor = min(-140, math.floor(min(min(levels) for levels, _ in results.values()) / 20) * 20)
    orders = np.arange(1, 10)
    width = 0.8 / len(results)
    for slot, (corner, (levels, thd)) in enumerate(results.items()):
        offset = (slot - (len(results) - 1) / 2) * width
        axes.bar(orders + offset, np.array(levels) - floor, width=width, bottom=floor, color=COLOURS[corner],
                 label=f"{corner}: THD {thd:.1f} dBc")
    axes.axhline(-55, color="0.3", linestyle="--", linewidth=0.8)
    axes.text(9.45, -53, "THD limit, -55 dBc", fontsize=8, color="0.3", ha="right")
    axes.set_xticks(orders, [f"{order}\n{order * TONE_HZ / 1e3:.0f} kHz" for order in orders], fontsize=7)
    axes.set_xlim(0.4, 9.6)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("harmonic", labelpad=1)
    axes.set_ylabel("level (dBc)")
    axes.set_title("Output spectrum, 100 kHz tone at 0.8 Vpp", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    views = [view_of(run, folders[corner]) for corner in results]
    return figure, source_line("thd", list(results), vcm, None, views)


def plot_calibration(run, seed):
    folder = run_folder(run, "calibration", "tt", seed=seed)
    names = ["v(out)", "v(vref)", "v(done)", "v(vdd)"] + measure.TRIM_PINS
    time, columns = measure.read_wrdata(os.path.join(folder, "calibration.dat"), names)
    error_mv = (columns["v(out)"] - columns["v(vref)"]) * 1e3
    half = columns["v(vdd)"] / 2
    code = sum((columns[pin] > half).astype(int) << bit for bit, pin in enumerate(measure.TRIM_PINS))
    done = columns["v(done)"] > half
    if not done[-1]:
        raise PlotError(f"{folder}/calibration.dat: DONE is low at the end of the record")
    done_at = time[np.nonzero(~done)[0][-1] + 1]

    figure, axes = new_figure()
    time_us = time * 1e6
    axes.axvspan(done_at * 1e6, time_us[-1], color="tab:green", alpha=0.12, linewidth=0)
    axes.axvline(ENABLE_S * 1e6, color="0.3", linestyle=":", linewidth=0.8)
    axes.text(ENABLE_S * 1e6 + 0.2, 0.93, "EN", transform=axes.get_xaxis_transform(), fontsize=8, color="0.3")
    axes.text(done_at * 1e6 + 0.2, 0.93, f"DONE at {(done_at - ENABLE_S) * 1e6:.2f} us after EN",
              transform=axes.get_xaxis_transform(), fontsize=8, color="tab:green")
    axes.plot(time_us, error_mv, color="tab:blue", linewidth=1.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT - VREF (mV)", color="tab:blue")
    axes.set_xlim(0, time_us[-1])

    # The start-up transient before EN runs far off scale, so the scale follows the calibration alone.
    after_enable = error_mv[time >= ENABLE_S]
    span = max(abs(after_enable.min()), abs(after_enable.max())) * 1.15
    axes.set_ylim(-span, span)
    axes.grid(True, linewidth=0.3)

    trim = axes.twinx()
    trim.step(time_us, code, where="post", color="tab:orange", linewidth=1.0)
    trim.set_ylim(-4, 68)
    trim.set_yticks([0, 16, 32, 48, 63])
    trim.set_ylabel("trim code", color="tab:orange")
    final = measure.trim_code(columns)
    axes.set_title(f"Offset calibration: code {final}, {error_mv[-1]:.2f} mV at OUT after DONE", fontsize=10)
    return figure, source_line("calibration", ["tt"], None, seed, [view_of(run, folder)])


def klayout(gds, arguments):
    """Run KLayout's Python module under $PYTHON_EXE, the interpreter that has it."""
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python] + arguments, capture_output=True, text=True)
    if result.returncode:
        raise PlotError(f"{gds}: KLayout could not read it ({result.stderr.strip()[-300:]})")
    return result.stdout


def render_layout(gds, png, width):
    klayout(gds, [os.path.join(ROOT, "layout", "plot.py"), gds, png, str(width)])
    if not os.path.isfile(png):
        raise PlotError(f"{gds}: KLayout wrote no picture")
    return matplotlib.image.imread(png)


def layout_size_um(gds):
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout()\n"
              "layout.read(sys.argv[1])\n"
              "box = layout.top_cell().dbbox()\n"
              "print(box.width(), box.height())\n")
    width, height = klayout(gds, ["-c", script, gds]).split()
    return float(width), float(height)


def plot_layout(gds):
    if not os.path.isfile(gds):
        raise PlotError(f"{gds}: missing (make layout draws it)")
    figure = plt.figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    width_um, height_um = layout_size_um(gds)
    figure.text(0.5, 0.95, f"ddcc_in as drawn, {width_um:.1f} x {height_um:.1f} um", fontsize=10, ha="center")
    room_px = (WIDTH_PX - 20, int(HEIGHT_PX * 0.82))

    # Pixels are copied unscaled, which keeps KLayout's flat colours and the file small.
    with tempfile.TemporaryDirectory() as folder:
        trial = render_layout(gds, os.path.join(folder, "trial.png"), 1000)
        aspect = trial.shape[0] / trial.shape[1]
        width = int(min(room_px[0], room_px[1] / aspect))
        picture = render_layout(gds, os.path.join(folder, "layout.png"), width)
    rows, columns = picture.shape[:2]
    figure.figimage(picture, xo=(WIDTH_PX - columns) // 2, yo=int(HEIGHT_PX * 0.07) + (room_px[1] - rows) // 2)
    return figure, f"layout of ddcc_in from {os.path.relpath(gds, ROOT)}, drawn by Magic from layout/ddcc_in.tcl"


def read_yield(path):
    """Corner to its code histogram, pass count and seed count, from make yield's record."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing (make yield writes it)")
    corners, corner = {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "corner":
                corner = corners.setdefault(fields[1], {"codes": {}})
            elif fields[0] == "end":
                corner = None
            elif corner is None:
                raise PlotError(f"{path}:{number}: a record outside a corner block")
            elif fields[0] == "code":
                corner["codes"][int(fields[1])] = int(fields[2])
            elif fields[0] in ("seeds", "pass"):
                corner[fields[0]] = int(fields[1])
            elif fields[0] == "worst_mv":
                corner["worst_mv"] = float(fields[1])
    if not corners or any({"seeds", "pass", "worst_mv"} - set(data) for data in corners.values()):
        raise PlotError(f"{path}: no complete corner block")
    return corners


def plot_yield(path):
    corners = read_yield(path)
    figure, axes = new_figure()
    width = 0.8 / len(corners)
    for index, (name, data) in enumerate(corners.items()):
        codes = sorted(data["codes"])
        axes.bar([code - 0.4 + (index + 0.5) * width for code in codes],
                 [data["codes"][code] for code in codes], width=width,
                 label=f"{name}: {data['pass']} of {data['seeds']} within 1.5 mV, worst {data['worst_mv']:.2f} mV")
    axes.set_xlabel("final trim code")
    axes.set_ylabel("seeds")
    axes.set_xlim(-1, 64)
    axes.grid(True, linewidth=0.3, axis="y")
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Calibration yield of the model", fontsize=10)
    return figure, f"make yield on the model, from {os.path.relpath(path, ROOT)} (spreads of the schematic's model bench runs)"


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run.")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "kernelbridge"),
                        help="the run's folder (default build/signoff/kernelbridge)")
    parser.add_argument("--vcm", type=float, default=0.4,
                        help="input common mode of the ac and thd runs, in V (default 0.4)")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of the calibration run (default 1)")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "ddcc_in.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--yield", dest="yield_file", nargs="?", const=os.path.join(ROOT, "model", "yield.txt"),
                        help="add yield.png from this file (default model/yield.txt)")
    arguments = parser.parse_args(argv[1:])

    plots = [("gain.png", lambda: plot_gain(arguments.run, arguments.vcm)),
             ("thd_spectrum.png", lambda: plot_thd(arguments.run, arguments.vcm)),
             ("calibration.png", lambda: plot_calibration(arguments.run, arguments.seed)),
             ("ddcc_in_layout.png", lambda: plot_layout(arguments.gds))]
    if arguments.yield_file:
        plots.append(("yield.png", lambda: plot_yield(arguments.yield_file)))

    # Every figure is made before any file is written, so a missing run leaves the old set whole.
    try:
        if not os.path.isdir(arguments.run):
            raise PlotError(f"{arguments.run}: no such run folder")
        figures = []
        for name, make in plots:
            figure, source = make()
            add_footer(figure, source)
            figures.append((name, figure, source))
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.out, exist_ok=True)
    for name, figure, source in figures:
        path = os.path.join(arguments.out, name)
        save(figure, path)
        print(f"{os.path.relpath(path)}: {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
