import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plots  # noqa: E402


def one_pole_db(frequency, gain_db=18.0, corner_hz=20e6):
    return gain_db - 10 * np.log10(1 + (frequency / corner_hz) ** 2)


def make_ac_run(run, corners, drawn=True):
    """A run folder with an ac run at each corner, vcm 0.4, as sign-off lays it out."""
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / ("ddcc_in.spice" if drawn else "ddcc_in.schematic.spice")).write_text("")
    frequency = np.logspace(3, 9, 241)
    for corner, corner_hz in corners.items():
        folder = run / "spec" / "ac" / f"{corner}_vcm_0.4"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(".subckt ddcc_in Y1 Y2 Y3 X VSS\n.ends\n")
        lines = [f"{f:.10e} {g:.10e}" for f, g in zip(frequency, one_pole_db(frequency, corner_hz=corner_hz))]
        (folder / "ac.dat").write_text("frequency vdb(out)\n" + "\n".join(lines) + "\n")


def test_minus_3db_of_one_pole():
    frequency = np.logspace(3, 9, 241)
    found = plots.falling_crossing(frequency, one_pole_db(frequency), 15.0, 100e3)
    assert found == pytest.approx(20e6, rel=0.01)


def test_gain_plot_names_its_runs(tmp_path):
    make_ac_run(tmp_path, {"tt": 20e6, "ss_cold": 12e6, "ss_hot": 16e6, "ff_hot": 17e6,
                            "ff_hot_poly_high": 15e6, "ff_hot_1v62": 16e6})
    figure, source = plots.plot_gain(str(tmp_path), 0.4)
    assert source == "ac bench, tt, ss_cold, ss_hot, ff_hot, ff_hot_poly_high, ff_hot_1v62 at vcm = 0.4 V, nominal, extracted ddcc_in"
    labels = [text.get_text() for text in figure.axes[0].get_legend().get_texts()]
    assert "ss_cold: 18.00 dB, 12.0 MHz" in labels


def test_schematic_run_says_so(tmp_path):
    make_ac_run(tmp_path, {"tt": 20e6, "ss_cold": 12e6, "ss_hot": 16e6, "ff_hot": 17e6,
                            "ff_hot_poly_high": 15e6, "ff_hot_1v62": 16e6}, drawn=False)
    assert plots.plot_gain(str(tmp_path), 0.4)[1].endswith("nominal, schematic")


def test_missing_corner_stops_without_writing(tmp_path, capsys):
    make_ac_run(tmp_path / "run", {"tt": 20e6, "ss_cold": 12e6})
    assert plots.main(["plots.py", str(tmp_path / "run"), "--out", str(tmp_path / "plots")]) == 1
    assert "no run of ac at ss_hot_vcm_0.4" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_missing_run_folder_stops(tmp_path, capsys):
    assert plots.main(["plots.py", str(tmp_path / "none"), "--out", str(tmp_path / "plots")]) == 1
    assert "no such run folder" in capsys.readouterr().err


def test_yield_file_is_read(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.plot_yield(str(tmp_path / "yield.txt"))
    (tmp_path / "yield.txt").write_text("0.99\n")
    with pytest.raises(plots.PlotError, match="outside a corner block"):
        plots.plot_yield(str(tmp_path / "yield.txt"))
    (tmp_path / "yield.txt").write_text("# header\ncorner tt\nseeds 4\npass 3\nworst_mv 1.7 seed 2\n"
                                        "code 31 1\ncode 32 3\nend tt\n")
    corners = plots.read_yield(str(tmp_path / "yield.txt"))
    assert corners["tt"]["codes"] == {31: 1, 32: 3}
    assert corners["tt"]["pass"] == 3


def test_calibration_plot_reads_the_trim_code(tmp_path):
    folder = tmp_path / "spec" / "calibration" / "tt_sample_1"
    folder.mkdir(parents=True)
    (tmp_path / "netlists").mkdir()
    (folder / "cells.spice").write_text("* no drawn cell\n")
    time = np.linspace(0, 24e-6, 2401)
    code = np.where(time < 8e-6, 32, 41)
    columns = {"v(out)": 0.8 + np.where(time < 13e-6, 20e-3, 0.9e-3), "v(vref)": np.full_like(time, 0.8),
               "v(done)": (time > 12.5e-6) * 1.8, "v(vdd)": np.full_like(time, 1.8)}
    columns.update({f"v(trim{bit})": (code >> bit & 1) * 1.8 for bit in range(6)})
    lines = [" ".join(f"{value:.10e}" for value in row)
             for row in zip(time, *columns.values())]
    (folder / "calibration.dat").write_text("time " + " ".join(columns) + "\n" + "\n".join(lines) + "\n")
    figure, source = plots.plot_calibration(str(tmp_path), 1)
    assert source == "calibration bench, tt, seed 1, schematic"
    assert "code 41" in figure.axes[0].get_title()
    assert math.isclose(figure.axes[1].lines[0].get_ydata()[-1], 41)
