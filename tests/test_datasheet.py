import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402


def make_hold_run(run, drift_of_seed, skip=None):
    """offset_hold logs at every corner and seed, as sign-off lays them out."""
    for corner in datasheet.CORNERS:
        for seed in datasheet.SEEDS:
            folder = run / "spec" / "offset_hold" / f"{corner}_sample_{seed}"
            folder.mkdir(parents=True)
            drift = drift_of_seed(seed)
            lines = ["offset_hold_mv = 0.5"]
            if skip != (corner, seed):
                lines.append(f"drift_uv_c = {drift}")
            (folder / "run.log").write_text("\n".join(lines) + "\n")
    rows = ["row,where,value,unit,netlist"]
    for corner in datasheet.CORNERS:
        row = "offset_hold_3sigma_crossings" if corner.startswith("ff_hot_") else "offset_hold_3sigma"
        rows += [f'{row},"{corner}, 3sigma of 16 samples",{value},mV,schematic' for value in (-1.2, 0.9)]
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def test_rule_from_the_three_sigma_drift(tmp_path):
    # seeds alternate +-2 uV/C: mean 0, sigma 2.066 uV/C, three sigma 6.2 uV/C
    make_hold_run(tmp_path, lambda seed: 2.0 if seed % 2 else -2.0)
    text = datasheet.drift_table(str(tmp_path))
    assert "6.2 uV/C" in text
    assert "after 186 C" in text
    assert "moved by 185 C" in text
    assert "-1.20 to 0.90 mV" in text


def test_missing_figure_is_an_error(tmp_path):
    make_hold_run(tmp_path, lambda seed: 1.0 + seed / 10, skip=("ss_hot", 3))
    with pytest.raises(SystemExit, match="drift_uv_c"):
        datasheet.drift_table(str(tmp_path))


def test_gain_ranges_need_both_ends(tmp_path):
    (tmp_path / "spec").mkdir()
    rows = ["row,where,value,unit,netlist"]
    for corner in datasheet.CORNERS:
        for vcm in ("0.0", "0.4"):
            row = "gain_3sigma_crossings" if corner.startswith("ff_hot_") else "gain_3sigma"
            rows += [f'{row},"{corner} vcm={vcm}, 3sigma of 16 samples",{value},dB,schematic'
                     for value in (17.8, 18.2)]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(SystemExit, match="no three-sigma pair at ff_hot_1v62 vcm=0.4"):
        datasheet.gain_table(str(tmp_path))
    (tmp_path / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    assert "17.80 to 18.20 dB" in datasheet.gain_table(str(tmp_path))
