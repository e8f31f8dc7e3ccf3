# ---------------------------------------------------------------
# test_operation.py  Known answers for the budget table
# ---------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import operation  # noqa: E402
from datasheet import SheetError  # noqa: E402

LOGS = {
    ("hold", "run.log"): "power_uw = 6.8\nshare_out = 0.031\nshare_cmx = 0.012\n",
    ("hold", "post.log"): "startup_mv = 0.15\nband_mvpp = 8.47\ndither_us = 1.26\n",
    ("step", "post.log"): "overshoot_rise_mv = 1.7\novershoot_fall_mv = 10.6\n",
    ("thd", "command.log"): "peak_shares = 0.65\ntrough_shares = 0.69\ncmc_peak_v = 0.42\ncmc_trough_v = 0.73\n",
    ("sum", "run.log"): "a_p = 0.36\nlag_sp_ns = 474\n",
    ("det", "run.log"): "vt_p_mv = 582.05\nvt_n_mv = 582.1\nicrowbar_ua = 4.25\nskew_ns = 5.6\nskew_ns = -2.1\n"
                        + "".join(f"t_dec_{case}_ns = {low}\nt_dec_{case}_ns = 600\nt_dec_{case}_ns = 550\n"
                                  for case, low in zip(operation.CASES, (500, 520, 540, 560))),
    ("out", "run.log"): "iout_up_ua = 1.2\niout_up_ua = 1.0\niout_up_ua = 0.7\n"
                        "iout_dn_ua = 0.5\niout_dn_ua = 0.8\niout_dn_ua = 1.0\n"
                        "iout_flat_pct = 36\niout_flat_pct = 45\niout_balance_pct = 14\n",
    ("cmx", "run.log"): "icmx_up_ua = 1.4\nicmx_up_ua = 1.4\nicmx_up_ua = 1.3\n"
                        "icmx_dn_ua = 1.0\nicmx_dn_ua = 1.5\nicmx_dn_ua = 1.6\n"
                        "icmx_high_ua = 1.09\nicmx_low_ua = 0.83\nccm_pf = 20.3\n",
}


def folder_of(spec, bench, corner):
    if bench in ("sum", "det", "out", "cmx"):
        return spec / "thd" / corner / bench
    return spec / bench / corner


def write_corner(spec, corner, skip=None):
    for (bench, name), text in LOGS.items():
        if (bench, name) == skip:
            continue
        folder = folder_of(spec, bench, corner)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)


def cells(lines, label):
    """The cells of the table's row that starts with label."""
    start = lines.index(f"   * - {label}")
    row = []
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        row.append(line[len("     -"):].strip())
    return row


def test_push_band_of_known_figures(tmp_path):
    write_corner(tmp_path, "tt")
    lines = operation.table(tmp_path, ["tt"], "a test run")

    # S = 1.0 uA / 50 pF = 20 mV/us, so 500 and 600 ns give 10 and 12 mV up
    assert cells(lines, "S*t_dec up, mV")[-1] == "10 to 12"
    assert cells(lines, "S*t_dec down, mV")[-1] == "8 to 9.6"
    assert cells(lines, "2*a*S*t_dec, S from the push at 0.6 V, mV")[-1] == "7.2 to 8.64"
    assert cells(lines, "t_dec, both chains and directions, three rates, ns")[-1] == "500 to 600"
    assert cells(lines, "skew of DPB against DN, rising, falling, ns")[-1] == "5.6, -2.1"
    assert "a test run" in lines[1]


def test_corners_keep_their_columns(tmp_path):
    write_corner(tmp_path, "tt")
    write_corner(tmp_path, "ss")
    (tmp_path / "hold" / "ss" / "run.log").write_text("power_uw = 2.5\nshare_out = 0.02\nshare_cmx = 0.01\n")
    lines = operation.table(tmp_path, ["ss", "tt"], "a test run")
    assert cells(lines, "supply power, uW")[-2:] == ["2.5", "6.8"]


@pytest.mark.parametrize("skip", [("det", "run.log"), ("thd", "command.log"), ("hold", "post.log")])
def test_missing_log_fails(tmp_path, skip):
    write_corner(tmp_path, "tt", skip)
    with pytest.raises(SheetError):
        operation.table(tmp_path, ["tt"], "a test run")


def test_missing_figure_fails(tmp_path):
    write_corner(tmp_path, "tt")
    (folder_of(tmp_path, "cmx", "tt") / "run.log").write_text("icmx_up_ua = 1.4\n")
    with pytest.raises(SheetError, match="icmx_high_ua"):
        operation.table(tmp_path, ["tt"], "a test run")


def test_block_is_replaced_between_its_markers(tmp_path):
    document = tmp_path / "operation.rst"
    document.write_text(f"head\n{operation.BEGIN}\nold\n{operation.END}\ntail\n")
    assert operation.replace_block(document, ["new"]) == f"head\n{operation.BEGIN}\n\nnew\n\n{operation.END}\ntail\n"
    document.write_text(f"head\n{operation.END}\n{operation.BEGIN}\n")
    with pytest.raises(SheetError):
        operation.replace_block(document, ["new"])
