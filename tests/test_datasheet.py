# ---------------------------------------------------------------
# test_datasheet.py  Worst figures and inputs of the datasheet
# ---------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import thd_sweep  # noqa: E402
from datasheet import Figure, SheetError  # noqa: E402

EXTRACTED = "* The cells of bench hold\n* kombuf, extracted by Magic\n.subckt kombuf IN OUT VDD VSS\n.ends\n"
SCHEMATIC = "* The cells of bench hold\n.subckt kombuf IN OUT VDD VSS\n.ends\n"
CONFIG = """kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 0
[[bench]]
name = "hold"
deck = "benches/hold.sp"
[[spec]]
name = "ripple"
figure = "hold.ripple_mvpp"
max = 10
unit = "mV"
"""


def figures(*pairs):
    return [Figure("row", where, value, "mV", "configured") for where, value in pairs]


def model(corner="tt"):
    return {"corner": corner, "view": "extracted",
            "blocks": {"iout": {"out_v": [0.3, 0.9], "up_ua": [0.9, 0.6], "out_v_down": [0.3, 0.9], "dn_ua": [0.6, 1.2]},
                       "icmx": {"cmc_v": [0.3, 0.65], "up_ua": [1.0, 0.8], "cmc_v_down": [0.3, 0.65], "dn_ua": [0.8, 1.0]}},
            "predicted": {"thd_pct": 0.2, "gain_error_pct": 0.1, "ripple_mvpp": 0.5, "band_mvpp": 9.8,
                          "dither_us": 1.2, "thd_curve": {"amplitude_mvpk": [100, 300], "thd_pct": [0.05, 0.2]}},
            "transistor": {"thd_pct": 0.18}, "thd_agree_db": 0.9}


# ---------------------------------------------------------------
# Worst figure and margin
# ---------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum(order):
    spec = {"name": "ripple", "max": 10}
    found = datasheet.worst(figures(("tt", 4.0), ("ss", 7.5), ("ff", 2.0))[::order], spec)
    assert (found.where, found.value) == ("ss", 7.5)
    assert datasheet.margin(found.value, spec) == pytest.approx(2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum(order):
    spec = {"name": "psrr", "min": 35}
    found = datasheet.worst(figures(("tt", 40.0), ("ss", 33.0))[::order], spec)
    assert (found.where, found.value) == ("ss", 33.0)
    assert datasheet.margin(found.value, spec) == pytest.approx(-2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_bounds_is_by_margin(order):
    spec = {"name": "offset", "min": -9, "max": 30}
    found = datasheet.worst(figures(("tt", 25.0), ("ss", -8.0))[::order], spec)
    assert (found.where, datasheet.margin(found.value, spec)) == ("ss", pytest.approx(1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_row_table_names_worst_corner_and_view(tmp_path, order):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    lines = ["ripple,tt,0.45,mV,configured", "ripple,ss,0.59,mV,configured"][::order]
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    for corner in ("tt", "ss"):
        (spec / "hold" / corner).mkdir(parents=True)
        (spec / "hold" / corner / "cells.spice").write_text(EXTRACTED)
    config = datasheet.Config(tmp_path / "signoff" / "demo.toml")
    [row] = datasheet.row_table(config, datasheet.read_values(spec / "values.csv"), spec)
    assert (row.corner, row.worst, row.view, row.status) == ("ss", 0.59, "extracted", "met")
    assert row.margin == pytest.approx(9.41)


COMMAND_CONFIG = CONFIG.replace('deck = "benches/hold.sp"', 'command = "python3 model/bench.py"\ncell = ["kombuf"]')


@pytest.mark.parametrize("figure, view", [("hold.thd_pct", "extracted"), ("hold.peak_shares", "extracted"),
                                          ("hold.thd_agree_db", "model"), ("hold.model_thd_pct", "model")])
def test_command_bench_tags_only_the_model_figures_model(tmp_path, figure, view):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.toml").write_text(COMMAND_CONFIG.replace('figure = "hold.ripple_mvpp"',
                                                                           f'figure = "{figure}"'))
    spec = tmp_path / "spec"
    (spec / "hold" / "tt").mkdir(parents=True)
    (spec / "hold" / "tt" / "cells.spice").write_text(EXTRACTED)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nripple,tt,0.45,mV,configured\n")
    config = datasheet.Config(tmp_path / "signoff" / "demo.toml")
    [row] = datasheet.row_table(config, datasheet.read_values(spec / "values.csv"), spec)
    assert row.view == view


def test_included_rows_join_the_own_rows(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(CONFIG)
    own = 'include = "signoff/demo.limits.toml"\n[[spec]]\nname = "shares"\nfigure = "thd.peak_shares"\nmax = 0.7\n'
    (tmp_path / "signoff" / "demo.toml").write_text(own)
    config = datasheet.Config(tmp_path / "signoff" / "demo.toml")
    assert [spec["name"] for spec in config.specs] == ["ripple", "shares"]
    assert config.corner_names == ["tt", "ss"]


def test_cells_view(tmp_path):
    path = tmp_path / "cells.spice"
    for text, view in ((EXTRACTED, "extracted"), (SCHEMATIC, "schematic"),
                       (EXTRACTED + ".subckt kombuf_det SP SN\n.ends\n", "extracted and schematic")):
        path.write_text(text)
        assert datasheet.cells_view(path) == view


# ---------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------

@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\nripple,tt,abc,mV,configured\n",
                                  "row,where,value\nripple,tt,0.4\n",
                                  "row,where,value,unit,netlist\nripple,tt,0.4,mV\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(SheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(SheetError, match="values.csv missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_model_is_read(tmp_path):
    (tmp_path / "model.json").write_text(json.dumps(model()))
    found = datasheet.read_model(tmp_path / "model.json", "tt")
    assert found["blocks"]["iout"][3] == [0.6, 1.2]
    assert found["predicted"]["thd_curve"] == ([100.0, 300.0], [0.05, 0.2])


@pytest.mark.parametrize("damage", ["no file", "not json", "no agreement", "short curve", "other corner", "text"])
def test_bad_model_fails(tmp_path, damage):
    data = model("ss" if damage == "other corner" else "tt")
    if damage == "no agreement":
        del data["thd_agree_db"]
    if damage == "short curve":
        data["predicted"]["thd_curve"]["thd_pct"] = [0.2]
    if damage == "text":
        data["transistor"]["thd_pct"] = "0.18"
    path = tmp_path / "model.json"
    if damage == "not json":
        path.write_text("{corner: tt")
    elif damage != "no file":
        path.write_text(json.dumps(data))
    with pytest.raises(SheetError, match="model.json"):
        datasheet.read_model(path, "tt")


def test_budget_without_a_corner_fails(tmp_path):
    entry = {"corner": "tt", "noise": [{"source": "R1 and R2", "uvrms": 12.0}],
             "noise_total_uvrms": 12.0, "noise_bench_uvrms": 13.0}
    (tmp_path / "budget.json").write_text(json.dumps([entry]))
    assert datasheet.read_budget(tmp_path / "budget.json", ["tt"])["tt"]["noise"] == [("R1 and R2", 12.0)]
    with pytest.raises(SheetError, match="no entry for ss"):
        datasheet.read_budget(tmp_path / "budget.json", ["tt", "ss"])


def test_commit_file(tmp_path):
    (tmp_path / "commit.txt").write_text("f08155b\n M spice/kombuf.spice\n")
    assert datasheet.read_commit(tmp_path / "commit.txt") == ("f08155b", [" M spice/kombuf.spice"])
    (tmp_path / "commit.txt").write_text("not a commit\n")
    with pytest.raises(SheetError):
        datasheet.read_commit(tmp_path / "commit.txt")


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="report.json missing"):
        datasheet.main(["--run", str(tmp_path), "--commit", "f08155b", "--out", str(tmp_path / "doc")])
    assert not (tmp_path / "doc").exists()


# ---------------------------------------------------------------
# THD sweep
# ---------------------------------------------------------------

def test_sweep_points_and_status():
    assert thd_sweep.parse_point("tt_1p20V_27C amp=0.05") == ("tt_1p20V_27C", 50.0)
    assert thd_sweep.parse_point("ss_1p08V_0C_amp_0.3") == ("ss_1p08V_0C", 300.0)
    assert [thd_sweep.status(value) for value in (1.0, 1.001, None)] == ["met", "above 1 %", "run failed"]
    with pytest.raises(SheetError):
        thd_sweep.parse_point("tt_1p20V_27C")


def test_sweep_records_a_failed_point(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "thd,tt_1p20V_27C amp=0.1,0.05,%,configured\n"
                                     "thd,tt_1p20V_27C amp=0.3,0.19,%,configured\n"
                                     "thd,ss_1p08V_0C amp=0.1,0.06,%,configured\n")
    points, _ = thd_sweep.transistor_points(tmp_path)
    assert ("ss_1p08V_0C", 300.0, None, "extracted") in points
    assert len(points) == 4


def test_sweep_without_values_fails(tmp_path):
    with pytest.raises(SheetError, match="values.csv missing"):
        thd_sweep.transistor_points(tmp_path)


def test_sweep_model_curve_from_the_lowest_amplitude_run(tmp_path):
    thd = tmp_path / "spec" / "thd"
    for amplitude, first in ((0.3, 0.9), (0.05, 0.02)):
        folder = thd / f"tt_1p20V_27C_amp_{amplitude}"
        folder.mkdir(parents=True)
        record = model("tt_1p20V_27C")
        record["predicted"]["thd_curve"]["thd_pct"][0] = first
        (folder / "model.json").write_text(json.dumps(record))
    (thd / "ss_1p08V_0C_amp_0.3").mkdir()

    points = thd_sweep.model_points(tmp_path, ["tt_1p20V_27C", "ss_1p08V_0C"])
    assert points == [("tt_1p20V_27C", 100.0, 0.02, "model"), ("tt_1p20V_27C", 300.0, 0.2, "model"),
                      ("ss_1p08V_0C", None, None, "model")]


def test_sweep_points_keep_extracted_figures(tmp_path):
    path = tmp_path / "thd_sweep.csv"
    path.write_text("# generated by doc/thd_sweep.py\n"
                    "corner,amplitude_mvpk,thd_pct,view,status\n"
                    "tt_1p20V_27C,50,0.07,extracted,met\n"
                    "tt_1p20V_27C,50,0.02,model,met\n"
                    "ss_1p08V_0C,500,6.5,extracted,above 1 %\n"
                    "ff_1p32V_70C,500,,extracted,run failed\n")
    points = datasheet.sweep_points(path)
    assert points == {"tt_1p20V_27C": [(50.0, 0.07)], "ss_1p08V_0C": [(500.0, 6.5)]}
    assert datasheet.sweep_points(tmp_path / "absent.csv") == {}
    path.write_text("corner,amplitude_mvpk,thd_pct,view,status\ntt_1p20V_27C,fifty,0.07,extracted,met\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.sweep_points(path)
