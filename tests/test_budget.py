# ---------------------------------------------------------------
# test_budget.py  Known answers for the error budget
# ---------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402
from loop import ModelError  # noqa: E402


def write_values(folder, rows):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},mV,layout' for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("pair", [(-23.0, 13.0), (13.0, -23.0)])
def test_offset_row_gives_mean_and_sigma(tmp_path, pair):
    write_values(tmp_path, [("offset", "tt_1p20V_27C, 3sigma of 30 samples", value) for value in pair])
    row = budget.offset_row(budget.bench_values(tmp_path), "tt_1p20V_27C")
    assert row["mean_mv"] == pytest.approx(-5.0)
    assert row["sigma_mv"] == pytest.approx(6.0)
    assert row["bound_mv"] == pytest.approx(23.0)


def test_offset_row_absent_and_odd(tmp_path):
    write_values(tmp_path, [("offset", "tt_1p20V_27C, 3sigma of 30 samples", -23.0)])
    values = budget.bench_values(tmp_path)
    assert budget.offset_row(values, "ss_1p08V_0C") is None
    with pytest.raises(ModelError):
        budget.offset_row(values, "tt_1p20V_27C")


def test_garbled_values_fail(tmp_path):
    write_values(tmp_path, [("ripple", "tt_1p20V_27C", "lots")])
    with pytest.raises(ModelError):
        budget.bench_values(tmp_path)


def test_missing_run_parts_fail(tmp_path):
    with pytest.raises(ModelError):
        budget.bench_values(tmp_path)
    with pytest.raises(ModelError):
        budget.model_record(tmp_path, "tt_1p20V_27C")
    log = tmp_path / "spec" / "noise" / "tt_1p20V_27C" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("noise_uvrms = 69.2\nrhigh_thermal_uvrms = 7.2\n")
    with pytest.raises(ModelError):
        budget.noise_figures(tmp_path, "tt_1p20V_27C")


def test_budget_command_fails_without_a_run(tmp_path, capsys):
    assert budget.main(["--run", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "make test" in capsys.readouterr().err
