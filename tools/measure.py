#!/usr/bin/env python3
"""Figures that the benches compute from waveforms that ngspice writes with wrdata."""
import math
import os
import sys

import numpy as np

OUTPUT_LSB_MV = 5.6
GAIN = 7.943
# the THD decks record 9 to 51 us: one period of the 100 kHz tone to settle, then four analysed
THD_START = 10e-6
THD_PERIODS = 4


class MeasureError(Exception):
    pass


def read_wrdata(path, names, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no {scale} column in the header")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = header.index(name)
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})")
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 16:
        raise MeasureError(f"{path}: too few or ragged rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return data[:, 0], {name: data[:, index] for name, index in columns.items()}


def harmonics(time, value, frequency, start, periods, count=9):
    """Amplitudes of harmonics 1..count over a whole number of periods from start."""
    stop = start + periods / frequency
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise MeasureError("the record does not cover the analysis window")
    points = 256 * periods
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, time, value)
    samples = samples - samples.mean()
    phase = 2 * math.pi * frequency * (grid - start)
    amplitudes = []
    for order in range(1, count + 1):
        cosine = 2 * np.mean(samples * np.cos(order * phase))
        sine = 2 * np.mean(samples * np.sin(order * phase))
        amplitudes.append(math.hypot(cosine, sine))
    return amplitudes


def thd_dbc(time, value, frequency, start, periods):
    return thd_of(harmonics(time, value, frequency, start, periods))


def thd_of(amplitudes):
    """THD in dBc and the fundamental of harmonic amplitudes 1..n."""
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = sum(amplitude ** 2 for amplitude in amplitudes[1:])
    return 10 * math.log10(max(distortion, 1e-30) / amplitudes[0] ** 2), amplitudes[0]


def settle_time(time, value, done, start, band):
    """Time from start to the last exit from final +- band, with done high from then on."""
    last_out = last_exit(time, value, band)
    high = done > 0.5
    if not high[-1]:
        raise MeasureError("done is low at the end of the record")
    low = np.nonzero(~high)[0]
    done_rise = time[low[-1] + 1] if len(low) else time[0]
    return max(last_out, done_rise) - start, done_rise - start


def last_exit(time, value, band):
    """Last time the record lies outside its final value +- band."""
    outside = np.abs(value - value[-1]) > band
    return time[outside][-1] if outside.any() else time[0]


TRIM_PINS = [f"v(trim{bit})" for bit in range(6)]


def trim_code(columns):
    """Trim code read from the six pins at the end of the record."""
    half = columns["v(vdd)"][-1] / 2
    if half < 0.5:
        raise MeasureError("no supply at the end of the record")
    return sum(1 << bit for bit, pin in enumerate(TRIM_PINS) if columns[pin][-1] > half)


def run_startup(folder):
    time, columns = read_wrdata(os.path.join(folder, "startup.dat"), ["v(out)", "v(vref)"])
    if abs(columns["v(out)"][-1] - columns["v(vref)"][-1]) > 0.3:
        raise MeasureError("OUT ends far from VREF: no working operating point")
    print(f"settle_us = {max(last_exit(time, columns['v(out)'], 4e-3) - 1e-6, 0.0) * 1e6:.4f}")


def run_thd(folder, name="thd"):
    time, columns = read_wrdata(os.path.join(folder, f"{name}.dat"), ["v(out)"])
    amplitudes = harmonics(time, columns["v(out)"], 100e3, THD_START, THD_PERIODS)
    thd, fundamental = thd_of(amplitudes)
    print(f"thd_dbc = {thd:.3f}")
    print(f"h2_dbc = {20 * math.log10(max(amplitudes[1], 1e-15) / fundamental):.3f}")
    print(f"h3_dbc = {20 * math.log10(max(amplitudes[2], 1e-15) / fundamental):.3f}")
    print(f"out_vpp = {2 * fundamental:.4f}")


def run_thd_shunt(folder):
    run_thd(folder, "thd_shunt")


def report_calibration(time, columns, enable):
    """Offset, residual, settling and DONE time of a calibration that starts at enable."""
    error = columns["v(out)"] - columns["v(vref)"]
    settle, done_at = settle_time(time, columns["v(out)"], columns["v(done)"], enable, 4e-3)
    print(f"offset_mv = {abs(error[-1]) * 1e3 / GAIN:.4f}")
    print(f"residual_lsb = {abs(error[-1]) * 1e3 / OUTPUT_LSB_MV:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"done_us = {done_at * 1e6:.4f}")
    print(f"code = {trim_code(columns)}")
    return done_at


def run_calibration(folder):
    names = ["v(out)", "v(vref)", "v(done)", "v(vdd)"] + TRIM_PINS
    time, columns = read_wrdata(os.path.join(folder, "calibration.dat"), names)
    report_calibration(time, columns, 1e-6)


def rise_time(time, value, threshold):
    """First time the record rises above threshold."""
    above = np.nonzero(value > threshold)[0]
    if not len(above):
        raise MeasureError("the signal never rises")
    return time[above[0]]


def run_enable_after_ramp(folder):
    names = ["v(out)", "v(vref)", "v(done)", "v(vdd)", "v(en)"] + TRIM_PINS
    time, columns = read_wrdata(os.path.join(folder, "enable_after_ramp.dat"), names)
    enable = rise_time(time, columns["v(en)"], columns["v(vdd)"][-1] / 2)
    if report_calibration(time, columns, enable) <= 0:
        raise MeasureError("done was high before enable")
    print(f"enable_us = {enable * 1e6:.4f}")


def run_function(folder):
    names = ["v(out)", "v(vref)", "v(inp)", "v(inn)", "v(vdd)"] + TRIM_PINS
    time, columns = read_wrdata(os.path.join(folder, "function.dat"), names)
    before_tone = np.searchsorted(time, 15.9e-6)
    if before_tone >= len(time):
        raise MeasureError("the record ends before the tone")
    residual = columns["v(out)"][before_tone] - columns["v(vref)"][before_tone]
    output = harmonics(time, columns["v(out)"], 100e3, 20e-6, 2, count=1)[0]
    source = harmonics(time, columns["v(inp)"] - columns["v(inn)"], 100e3, 20e-6, 2, count=1)[0]
    if source <= 0:
        raise MeasureError("no input tone")
    print(f"gain_db = {20 * math.log10(output / source):.4f}")
    print(f"out_vpp = {2 * output:.4f}")
    print(f"code = {trim_code(columns)}")
    print(f"offset_mv = {abs(residual) * 1e3 / GAIN:.4f}")


def release_supply(supply, output, reference, band=0.05):
    """Supply of a branch, walked down from its top, at which OUT first leaves reference +- band.

    The crossing is interpolated between the last point inside the band and the first outside it.
    A branch that stays inside down to its last point gives that point's supply."""
    order = np.argsort(-supply)
    supply, error = supply[order], np.abs(output[order] - reference) - band
    if error[0] > 0:
        raise MeasureError("OUT is off its reference at the top of the branch")
    outside = np.nonzero(error > 0)[0]
    if not len(outside):
        return supply[-1]
    bad = outside[0]
    good = bad - 1
    return supply[good] + (supply[bad] - supply[good]) * (0 - error[good]) / (error[bad] - error[good])


def run_supply_sweep(folder):
    names = ["v(out)", "v(vdd)", "v(ibias)", "v(corner)"]
    _, columns = read_wrdata(os.path.join(folder, "supply_sweep.dat"), names, scale="v-sweep")
    supply, output = columns["v(vdd)"], columns["v(out)"]
    corner = columns["v(corner)"][0]
    top = np.argmax(supply)
    up = np.arange(len(supply)) <= top
    at_corner = np.nonzero(up & (np.abs(supply - corner) < 1e-6))[0]
    if not len(at_corner):
        raise MeasureError(f"the sweep has no point at the corner's supply of {corner} V")
    reference = output[at_corner[0]]
    if abs(reference - 0.8) > 0.3:
        raise MeasureError("OUT is far from VREF at the corner's supply: no working operating point")
    rising = release_supply(supply[up], output[up], reference)
    falling = release_supply(supply[top:], output[top:], reference)

    # the ramp, from its top down on each side
    _, ramp = read_wrdata(os.path.join(folder, "supply_ramp.dat"), ["v(out)", "v(vdd)"])
    ramp_supply, ramp_output = ramp["v(vdd)"], ramp["v(out)"]
    if ramp_supply.max() < corner:
        raise MeasureError("the ramp never reaches the corner's supply")
    peak = np.argmax(ramp_supply)
    ramp_up = release_supply(ramp_supply[:peak + 1], ramp_output[:peak + 1], reference)
    ramp_down = release_supply(ramp_supply[peak:], ramp_output[peak:], reference)

    print(f"release_vdd_v = {max(rising, falling, ramp_up, ramp_down):.4f}")
    print(f"release_up_v = {rising:.4f}")
    print(f"release_down_v = {falling:.4f}")
    print(f"ramp_up_v = {ramp_up:.4f}")
    print(f"ramp_down_v = {ramp_down:.4f}")
    print(f"out_at_corner_v = {reference:.4f}")
    print(f"ibias_at_corner_v = {columns['v(ibias)'][at_corner[0]]:.4f}")


def main(argv):
    runners = {"startup": run_startup, "thd": run_thd, "thd_shunt": run_thd_shunt, "calibration": run_calibration, "function": run_function,
               "enable_after_ramp": run_enable_after_ramp, "supply_sweep": run_supply_sweep}
    if len(argv) != 2 or argv[1] not in runners:
        print(f"usage: measure.py {{{'|'.join(runners)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        runners[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
