# ---------------------------------------------------------------
# test_band_onset.py  Ccm scaling, settling and onset tables
# ---------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import band_onset  # noqa: E402
from band_onset import OnsetError  # noqa: E402
from measure import MeasureError  # noqa: E402

CORE = """* kombuf, extracted by Magic
.subckt kombuf IN OUT VDD VSS
X1 a b VDD sg13_lv_pmos w=0.15u l=2u
X18 cmc VSS cap_cmim l=57.74u w=57.74u
X28 cmc VSS cap_cmim l=57.74u w=57.74u
X55 cmc VSS cap_cmim w=57.74u
+ l=57.74u
X100 cmc VSS cap_cmim l=57.74u w=57.74u
C1 cmc VSS 2f
.ends kombuf
.subckt other A B
X1 A B cap_cmim l=10u w=10u
.ends other
"""


def cmim_sizes(text, cell="kombuf"):
    sizes = []
    inside = False
    for line in band_onset.logical_lines(text):
        tokens = line.split()
        if tokens[:2] == [".subckt", cell]:
            inside = True
        elif tokens and tokens[0] == ".ends":
            inside = False
        elif inside and "cap_cmim" in tokens:
            values = dict(token.split("=") for token in tokens if "=" in token)
            sizes.append((band_onset.spice_number(values["w"]),
                          band_onset.spice_number(values["l"])))
    return sizes


# ---------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------

@pytest.mark.parametrize("scale", [4.0, 0.25])
def test_units_scale_by_area(scale):
    text, units = band_onset.scale_cmim(CORE, scale)
    assert len(units) == 4
    for w, l in cmim_sizes(text):
        assert w * l == pytest.approx(scale * 57.74e-6 ** 2, rel=1e-5)
        assert w == pytest.approx(math.sqrt(scale) * 57.74e-6, rel=1e-5)
    assert np.ravel(units) == pytest.approx(np.ravel(cmim_sizes(text)))


def test_other_lines_are_kept():
    text, _ = band_onset.scale_cmim(CORE, 4.0)
    assert "X1 a b VDD sg13_lv_pmos w=0.15u l=2u" in text
    assert "C1 cmc VSS 2f" in text
    assert np.ravel(cmim_sizes(text, "other")) == pytest.approx([10e-6, 10e-6])


@pytest.mark.parametrize("drop", [1, 2])
def test_wrong_unit_count_fails(drop):
    lines = CORE.splitlines()
    fewer = "\n".join(lines[:3] + lines[3 + drop:])
    with pytest.raises(OnsetError, match="instances"):
        band_onset.scale_cmim(fewer, 1.0)
    more = CORE.replace("C1 cmc VSS 2f", "X200 cmc VSS cap_cmim l=5u w=5u")
    with pytest.raises(OnsetError, match="5 cap_cmim"):
        band_onset.scale_cmim(more, 1.0)


def test_missing_cell_or_size_fails():
    with pytest.raises(OnsetError, match="no subcircuit"):
        band_onset.scale_cmim(CORE.replace("kombuf IN", "kombuf2 IN"), 1.0)
    with pytest.raises(OnsetError, match="no .ends"):
        band_onset.scale_cmim(CORE.split(".ends kombuf")[0], 1.0)
    with pytest.raises(OnsetError, match="both w and l"):
        band_onset.scale_cmim(CORE.replace("X18 cmc VSS cap_cmim l=57.74u w=57.74u",
                                           "X18 cmc VSS cap_cmim l=57.74u"), 1.0)


@pytest.mark.parametrize("scale", [0.0, -1.0, float("nan")])
def test_bad_scale_fails(scale):
    with pytest.raises(OnsetError):
        band_onset.scale_cmim(CORE, scale)


def test_run_grows_with_larger_ccm_only():
    assert band_onset.stop_time(0.125) == pytest.approx(1.5e-3)
    assert band_onset.stop_time(1) == pytest.approx(1.5e-3)
    assert band_onset.stop_time(2) == pytest.approx(2.0e-3)
    assert band_onset.stop_time(8) == pytest.approx(3.0e-3)


def test_run_length_is_whole_microseconds():
    stop = band_onset.stop_time(11.31)
    assert stop == pytest.approx(3.25e-3)
    deck = band_onset.hold_deck("header.spice", "cells.spice", stop)
    assert ".tran 10n 0.00325\n" in deck
    assert "from=0.00315 to=0.00325" in deck
    figures = band_onset.hold_figures(hold_data(stop=float(".00325")), stop)
    assert figures["ripple_mvpp"] == pytest.approx(0.4, rel=1e-3)


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------

def triangle(time, period, low, high):
    phase = np.mod(time / period, 1.0)
    return low + (high - low) * (1 - np.abs(2 * phase - 1))


def hold_data(stop=1.5e-3, tail_mv=0.0, tail_s=1e-3):
    time = np.linspace(0, stop, 300001)
    out = 0.6 + triangle(time, 1e-6, 0, 0.4e-3) + 1e-3 * tail_mv * np.exp(-time / tail_s)
    sp = triangle(time, 1.25e-6, 0.575, 0.583)
    cmc = triangle(time, 1.25e-6, 0.55, 0.6)
    return {"time": time, "v(out)": out, "v(xdut.sp)": sp, "v(xdut.cmc)": cmc}


def test_window_spread_reads_a_step():
    time = np.linspace(0, 1e-3, 10001)
    values = np.where(time > 0.95e-3, 2e-3, 0.0)
    spread = band_onset.window_spread({"time": time, "v": values}, "v", 1e-3, 100e-6, 4)
    assert spread == pytest.approx(1e-3, rel=1e-3)
    assert band_onset.window_spread({"time": time, "v": values}, "v", 0.8e-3, 100e-6, 4) == 0


def test_window_spread_needs_its_windows():
    data = {"time": np.linspace(0, 300e-6, 3001), "v": np.zeros(3001)}
    with pytest.raises(MeasureError):
        band_onset.window_spread(data, "v", 300e-6, 100e-6, 4)
    with pytest.raises(MeasureError):
        band_onset.window_spread(data, "missing", 300e-6, 100e-6, 2)


def test_hold_figures_of_a_known_signal():
    figures = band_onset.hold_figures(hold_data(), 1.5e-3)
    assert figures["ripple_mvpp"] == pytest.approx(0.4, rel=1e-3)
    assert figures["band_mvpp"] == pytest.approx(8.0, rel=1e-3)
    assert figures["band_before_mvpp"] == pytest.approx(8.0, rel=1e-3)
    assert figures["dither_us"] == pytest.approx(1.25, rel=1e-3)
    assert figures["out_spread_mv"] < 0.01


def test_unsettled_output_fails():
    with pytest.raises(MeasureError, match="not settled"):
        band_onset.hold_figures(hold_data(tail_mv=5.0), 1.5e-3)


def test_settle_limit_follows_the_ripple():
    assert band_onset.settle_limit_mv(0.05) == pytest.approx(0.1)
    assert band_onset.settle_limit_mv(18.0) == pytest.approx(9.0)


# ---------------------------------------------------------------
# Tables
# ---------------------------------------------------------------

def write_run(root, corner, scale, figures):
    folder = root / "spec" / "band_onset" / f"{corner}_ccm_scale_{scale}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n"
                                                for name, value in figures.items()))


def figures(scale, ripple):
    return {"ccm_scale": scale, "ccm_pf": 20 * scale, "band_mvpp": 8.5 / scale,
            "ripple_mvpp": ripple, "dither_us": 1.1}


def test_table_rows_and_failed_runs(tmp_path):
    write_run(tmp_path, "tt_1p20V_27C", 2, figures(2, 18.0))
    write_run(tmp_path, "tt_1p20V_27C", 0.5, figures(0.5, 0.2))
    write_run(tmp_path, "ss_1p08V_0C", 1, {"ccm_scale": 1})
    write_run(tmp_path, "ss_1p08V_0C", 4, figures(2, 0.3))
    rows = band_onset.run_table(tmp_path)
    assert [(row["corner"], row["ccm_scale"], row["status"]) for row in rows] == [
        ("ss_1p08V_0C", 1.0, "failed"), ("ss_1p08V_0C", 4.0, "failed"),
        ("tt_1p20V_27C", 0.5, "ok"), ("tt_1p20V_27C", 2.0, "ok")]
    assert rows[2]["band_mvpp"] == pytest.approx(17.0)
    assert rows[3]["ripple_mvpp"] == pytest.approx(18.0)

    path = tmp_path / "onset.csv"
    band_onset.write_csv(path, band_onset.TABLE_HEADER, rows)
    with open(path) as stream:
        read = list(csv.DictReader(stream))
    assert read[0]["band_mvpp"] == "" and read[3]["ccm_pf"] == "40"


def test_table_refuses_other_folders(tmp_path):
    with pytest.raises(OnsetError, match="no such folder"):
        band_onset.run_table(tmp_path)
    (tmp_path / "spec" / "band_onset" / "tt_1p20V_27C").mkdir(parents=True)
    with pytest.raises(OnsetError, match="one Ccm scale"):
        band_onset.run_table(tmp_path)


def write_blocks(root, corner, push, decisions):
    out = root / "spec" / "out" / corner
    det = root / "spec" / "det" / corner
    out.mkdir(parents=True)
    det.mkdir(parents=True)
    (out / "run.log").write_text("".join(f"iout_up_ua = {value}\n" for value in push))
    lines = []
    for name, values in decisions.items():
        lines += [f"{name} = {value}\n" for value in values]
    (det / "run.log").write_text("".join(lines))


def decision_times(order):
    times = {name: [600.0, 650.0, 700.0] for name in band_onset.DECISIONS}
    times["t_dec_n_down_ns"] = [500.0, 650.0, 900.0][::order]
    return times


@pytest.mark.parametrize("order", [1, -1])
def test_loop_band_of_known_figures(tmp_path, order):
    write_blocks(tmp_path, "tt_1p20V_27C", [1.2, 1.0, 0.7][::order], decision_times(order))
    row = band_onset.loop_band(tmp_path, "tt_1p20V_27C")
    assert row["push_ua"] == pytest.approx(1.0)
    assert row["t_dec_min_ns"] == pytest.approx(500.0)
    assert row["t_dec_max_ns"] == pytest.approx(900.0)
    # 2 * 0.357 * (1 uA / 50 pF) * 500 ns
    assert row["loop_band_min_mvpp"] == pytest.approx(7.14)
    assert row["loop_band_max_mvpp"] == pytest.approx(12.852)


def test_loop_band_needs_every_figure(tmp_path):
    times = decision_times(1)
    del times["t_dec_p_up_ns"]
    write_blocks(tmp_path, "tt_1p20V_27C", [1.2, 1.0, 0.7], times)
    with pytest.raises(OnsetError, match="t_dec_p_up_ns"):
        band_onset.loop_band(tmp_path, "tt_1p20V_27C")
    write_blocks(tmp_path, "ss_1p08V_0C", [1.2, 1.0], decision_times(1))
    with pytest.raises(OnsetError, match="iout_up_ua"):
        band_onset.loop_band(tmp_path, "ss_1p08V_0C")
    with pytest.raises(MeasureError):
        band_onset.loop_band(tmp_path, "ff_1p32V_70C")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CCM_SCALE", raising=False)
    assert band_onset.main(["bench"]) == 1
    assert "SIGNOFF_CCM_SCALE" in capsys.readouterr().err
