import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def write_record(path, time, columns):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for index, instant in enumerate(time):
            values = " ".join(f"{columns[name][index]:.12e}" for name in columns)
            handle.write(f"{instant:.12e} {values}\n")


def trim_pins(time, code, vdd=1.8):
    return {f"v(trim{bit})": np.full_like(time, vdd if code >> bit & 1 else 0.0) for bit in range(6)}


def test_thd_of_known_harmonics():
    time = np.linspace(20e-6, 100e-6, 20001)
    value = 0.8 + tone(time, 0.4, 100e3) + tone(time, 0.004, 300e3, 1.0) + tone(time, 0.0004, 200e3)
    thd, fundamental = measure.thd_dbc(time, value, 100e3, 20e-6, 8)
    expected = 20 * math.log10(math.hypot(0.004, 0.0004) / 0.4)
    assert thd == pytest.approx(expected, abs=0.05)
    assert fundamental == pytest.approx(0.4, rel=1e-3)


def test_thd_halves_with_half_the_harmonic():
    time = np.linspace(20e-6, 100e-6, 20001)
    strong = measure.thd_dbc(time, tone(time, 0.4, 100e3) + tone(time, 0.004, 200e3), 100e3, 20e-6, 8)[0]
    weak = measure.thd_dbc(time, tone(time, 0.4, 100e3) + tone(time, 0.002, 200e3), 100e3, 20e-6, 8)[0]
    assert strong - weak == pytest.approx(6.02, abs=0.05)


def test_thd_window_must_be_covered():
    time = np.linspace(20e-6, 60e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, tone(time, 0.4, 100e3), 100e3, 20e-6, 8)


def test_settle_time_picks_the_last_exit():
    time = np.linspace(0, 24e-6, 24001)
    value = np.full_like(time, 0.8)
    value[(time > 5e-6) & (time < 13e-6)] = 0.9
    value[(time > 13.5e-6) & (time < 13.7e-6)] = 0.805
    done = (time > 13.2e-6).astype(float) * 1.8
    settle, done_at = measure.settle_time(time, value, done, 1e-6, 4e-3)
    assert settle == pytest.approx(12.7e-6, abs=2e-9)
    assert done_at == pytest.approx(12.2e-6, abs=2e-9)


def test_settle_time_waits_for_done():
    time = np.linspace(0, 24e-6, 24001)
    value = np.full_like(time, 0.8)
    done = (time > 14e-6).astype(float) * 1.8
    settle, _ = measure.settle_time(time, value, done, 1e-6, 4e-3)
    assert settle == pytest.approx(13e-6, abs=2e-9)


def test_settle_time_fails_without_done():
    time = np.linspace(0, 24e-6, 2401)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full_like(time, 0.8), np.zeros_like(time), 1e-6, 4e-3)


def test_calibration_figures_keep_the_sign_out(tmp_path, capsys):
    time = np.linspace(0, 24e-6, 2401)
    for error in (+2.8e-3, -2.8e-3):
        out = 0.8 + error + np.zeros_like(time)
        done = (time > 13e-6) * 1.8
        columns = {"v(out)": out, "v(vref)": np.full_like(time, 0.8), "v(done)": done,
                   "v(vdd)": np.full_like(time, 1.62)}
        columns.update(trim_pins(time, 0b101001, 1.62))
        write_record(tmp_path / "calibration.dat", time, columns)
        measure.run_calibration(str(tmp_path))
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["offset_mv"]) == pytest.approx(2.8 / 7.943, rel=1e-3)
        assert float(printed["residual_lsb"]) == pytest.approx(0.5, rel=1e-3)
        assert printed["code"] == "41"


def power_up_record(time, enable_at=6e-6):
    vdd = np.clip(time / 1e-6, 0, 1) * 1.62
    out = np.where(time < 8e-6, 1.3, 0.8 + 2.8e-3)
    columns = {"v(out)": out, "v(vref)": np.full_like(time, 0.8), "v(done)": (time > 17.5e-6) * 1.62,
               "v(vdd)": vdd, "v(en)": (time > enable_at) * 1.62}
    columns.update(trim_pins(time, 0b101001, 1.62))
    return columns


def test_enable_after_ramp_counts_from_enable(tmp_path, capsys):
    time = np.linspace(0, 26e-6, 2601)
    write_record(tmp_path / "enable_after_ramp.dat", time, power_up_record(time))
    measure.run_enable_after_ramp(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(2.8 / 7.943, rel=1e-3)
    assert float(printed["enable_us"]) == pytest.approx(6.01, abs=0.011)
    assert float(printed["done_us"]) == pytest.approx(11.5, abs=0.02)
    assert float(printed["settle_us"]) == pytest.approx(11.5, abs=0.02)
    assert printed["code"] == "41"


def test_enable_after_ramp_without_enable_fails(tmp_path):
    time = np.linspace(0, 26e-6, 2601)
    write_record(tmp_path / "enable_after_ramp.dat", time, power_up_record(time, enable_at=30e-6))
    with pytest.raises(measure.MeasureError):
        measure.run_enable_after_ramp(str(tmp_path))


def test_enable_after_ramp_needs_its_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run_enable_after_ramp(str(tmp_path))
    time = np.linspace(0, 26e-6, 2601)
    columns = power_up_record(time)
    del columns["v(en)"]
    write_record(tmp_path / "enable_after_ramp.dat", time, columns)
    with pytest.raises(measure.MeasureError):
        measure.run_enable_after_ramp(str(tmp_path))
    path = tmp_path / "enable_after_ramp.dat"
    write_record(path, time, power_up_record(time))
    path.write_text(path.read_text().replace("1.620000000000e+00", "high", 1))
    with pytest.raises(measure.MeasureError):
        measure.run_enable_after_ramp(str(tmp_path))


def test_trim_code_reads_bit_order():
    time = np.linspace(0, 1e-6, 20)
    for code in (1, 32, 30):
        columns = trim_pins(time, code)
        columns["v(vdd)"] = np.full_like(time, 1.8)
        assert measure.trim_code(columns) == code


def test_trim_code_needs_a_supply():
    time = np.linspace(0, 1e-6, 20)
    columns = trim_pins(time, 5)
    columns["v(vdd)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.trim_code(columns)


def test_function_gain_of_known_tone(tmp_path, capsys):
    time = np.linspace(0, 40e-6, 8001)
    inp = 0.2 + tone(time, 0.0252, 100e3)
    inn = 0.2 - tone(time, 0.0252, 100e3)
    out = 0.8 + tone(time, 0.4, 100e3)
    out = np.where(time < 16e-6, 0.8 - 3.2e-3, out)
    columns = {"v(out)": out, "v(vref)": np.full_like(time, 0.8), "v(inp)": inp, "v(inn)": inn,
               "v(vdd)": np.full_like(time, 1.8)}
    columns.update(trim_pins(time, 32))
    write_record(tmp_path / "function.dat", time, columns)
    measure.run_function(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(0.4 / 0.0504), abs=0.01)
    assert float(printed["offset_mv"]) == pytest.approx(3.2 / 7.943, rel=1e-3)
    assert printed["code"] == "32"


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run_thd(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text("time v(out)\n" + "0 0.8\n" * 10 + "1e-6 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.run_thd(str(tmp_path))


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 24e-6, 100)
    write_record(tmp_path / "calibration.dat", time, {"v(out)": time, "v(vref)": time})
    with pytest.raises(measure.MeasureError):
        measure.run_calibration(str(tmp_path))


def test_startup_settle_from_ramp_end(tmp_path, capsys):
    time = np.linspace(0, 12e-6, 12001)
    out = np.where(time < 3.5e-6, 1.5, 0.81)
    write_record(tmp_path / "startup.dat", time, {"v(out)": out, "v(vref)": np.full_like(time, 0.8)})
    measure.run_startup(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(2.5, abs=0.002)


def test_startup_stuck_output_fails(tmp_path):
    time = np.linspace(0, 12e-6, 1201)
    write_record(tmp_path / "startup.dat", time,
                 {"v(out)": np.full_like(time, 1.62), "v(vref)": np.full_like(time, 0.8)})
    with pytest.raises(measure.MeasureError):
        measure.run_startup(str(tmp_path))


def test_results_table_picks_the_worst_side():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
    import results_table

    for values in ([("tt", 17.9, "s"), ("ff_hot", 17.5, "s"), ("ss_cold", 18.2, "s")],
                   [("ss_cold", 18.2, "s"), ("ff_hot", 17.5, "s"), ("tt", 17.9, "s")]):
        assert results_table.worst(values, 17.7, 18.3)[0] == "ff_hot"
    for values in ([("a", -60.0, "s"), ("b", -52.0, "s")], [("b", -52.0, "s"), ("a", -60.0, "s")]):
        assert results_table.worst(values, None, -55.0)[0] == "b"
    assert results_table.limit_text(17.7, 18.3, "dB") == ">= 17.7 and <= 18.3 dB"


def test_release_supply_interpolates_the_band_edge():
    supply = np.array([1.98, 1.62, 1.5, 1.44, 1.38])
    output = np.array([0.80, 0.79, 0.77, 0.74, 0.60])
    # 0.79 is the reference; the band edge of 50 mV lies between 1.44 V (0.05 off) and 1.38 V
    edge = measure.release_supply(supply, output, 0.79)
    assert edge == pytest.approx(1.44, abs=1e-9)
    output[3] = 0.76
    edge = measure.release_supply(supply, output, 0.79)
    assert 1.38 < edge < 1.44


def test_release_supply_walks_from_the_top_in_any_order():
    supply = np.array([1.2, 1.26, 1.32, 1.98, 1.8])
    output = np.array([0.1, 0.6, 0.78, 0.79, 0.79])
    assert measure.release_supply(supply, output, 0.79) == pytest.approx(
        1.26 + 0.06 * (0 - 0.14) / (-0.04 - 0.14))


def test_release_supply_fails_off_band_at_the_top():
    with pytest.raises(measure.MeasureError):
        measure.release_supply(np.array([1.98, 1.8]), np.array([0.02, 0.79]), 0.79)


def test_supply_sweep_finds_a_latched_branch(tmp_path, capsys):
    steps = np.arange(22.0)
    supply = np.interp(steps, [0, 2, 3, 10, 11, 12, 13, 14, 21], [0, 1.0, 1.2, 1.62, 1.8, 1.98, 1.8, 1.62, 1.2])
    output = np.where(supply >= 1.3, 0.79, 0.02)
    # a second state on the rising branch up to 1.5 V
    output[:8] = 0.02
    with open(tmp_path / "supply_sweep.dat", "w") as handle:
        handle.write("v-sweep v(out) v(vdd) v(ibias) v(corner)\n")
        for step, vdd, out in zip(steps, supply, output):
            handle.write(f"{step:.6e} {out:.6e} {vdd:.6e} 0.4 1.62\n")
    time = np.linspace(0, 32e-6, 3201)
    ramp_supply = np.interp(np.interp(time, [0, 20e-6, 22e-6, 32e-6], [0, 12, 12, 21]),
                            [0, 2, 3, 10, 11, 12, 13, 14, 21], [0, 1.0, 1.2, 1.62, 1.8, 1.98, 1.8, 1.62, 1.2])
    write_record(tmp_path / "supply_ramp.dat", time,
                 {"v(out)": np.where(ramp_supply >= 1.3, 0.79, 0.02), "v(vdd)": ramp_supply})
    measure.run_supply_sweep(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["release_up_v"]) > 1.44
    assert 1.26 < float(figures["release_down_v"]) < 1.32
    assert float(figures["release_vdd_v"]) == float(figures["release_up_v"])
