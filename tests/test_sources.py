# ---------------------------------------------------------------
# test_sources.py  checks of the offset-by-source model
# ---------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import sources

RHIGH = {"smm_rsh": 5.0, "smm_w": 0.01, "smm_l": 0.01, "xw": -0.04, "width_loss": 0.04}


@pytest.fixture
def kit_copy(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in (sources.MOS_FILE, sources.RES_FILE):
        shutil.copy(sources.models_dir() / name, folder / name)
    return folder


def drop_line(path, pattern):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if pattern not in line]
    assert len(kept) == len(lines) - 1
    path.write_text("".join(kept))


# ---------------------------------------------------------------
# Kit coefficients
# ---------------------------------------------------------------
def test_mos_coefficients_from_kit():
    assert sources.mos_coefficients("nmos") == pytest.approx(
        {"avt": 3.9e-3, "abeta": 5e-3, "dw": 4e-3, "dl": 2e-3})
    assert sources.mos_coefficients("pmos")["avt"] == pytest.approx(2.2e-3)


def test_rhigh_coefficients_from_kit():
    assert sources.rhigh_coefficients() == pytest.approx(RHIGH)


def test_missing_mos_coefficient_fails(kit_copy):
    drop_line(kit_copy / sources.MOS_FILE, "sg13g2_lv_pmos_delvto_mm")
    with pytest.raises(sources.MissingCoefficient, match="sg13g2_lv_pmos_delvto_mm"):
        sources.mos_coefficients("pmos", kit_copy)
    assert sources.mos_coefficients("nmos", kit_copy)["avt"] == pytest.approx(3.9e-3)


def test_missing_rhigh_coefficient_fails(kit_copy):
    text = (kit_copy / sources.RES_FILE).read_text()
    start = text.index(".subckt rhigh")
    block = text[start:text.index(".ends rhigh")]
    (kit_copy / sources.RES_FILE).write_text(text[:start] + block.replace("+smm_rsh=", "+smm_gone=")
                                             + text[start + len(block):])
    with pytest.raises(sources.MissingCoefficient, match="smm_rsh"):
        sources.rhigh_coefficients(kit_copy)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sources.MissingCoefficient, match="PDK_ROOT"):
        sources.models_dir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sources.MissingCoefficient, match="nokit"):
        sources.mos_coefficients("nmos")


# ---------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------
def test_first_stage_sizes():
    assert sources.first_stage() == {"nmos": [(0.3, 8.0, 2)] * 2, "pmos": [(1.4, 5.6, 2)] * 2}
    assert sources.first_stage(gate="SN") == sources.first_stage()


def test_arm_units():
    assert sources.arm_units() == {"r1": 10, "r3": 18, "w": 0.5, "l": 98.72}


@pytest.mark.parametrize("text, value", [("0.3u", 0.3), ("61.67u", 61.67), ("150n", 0.15), ("2e-6", 2.0)])
def test_microns(text, value):
    assert sources.microns(text) == pytest.approx(value)


def test_microns_rejects_other_units():
    with pytest.raises(ValueError):
        sources.microns("3meg")


# ---------------------------------------------------------------
# Trip point
# ---------------------------------------------------------------
def test_vt_sigma():
    assert sources.vt_sigma(4e-3, 2.0, 8.0) == pytest.approx(1e-3)


def test_beta_sigma():
    assert sources.beta_sigma(0.03, 0.0, 0.0, 1.0, 9.0) == pytest.approx(0.01)
    assert sources.beta_sigma(0.0, 0.003, 0.004, 0.1, 0.1) == pytest.approx(0.05)


def test_parallel_sigma():
    assert sources.parallel_sigma(2e-3, 4) == pytest.approx(1e-3)


def test_trip_sigma_equal_gm():
    # equal gm: each threshold shift moves the trip point by half
    assert sources.trip_sigma(1e-5, 1e-5, 0.0, 3e-3, 4e-3, 0.0, 0.0) == pytest.approx(2.5e-3)
    # current-factor errors act through I / (gm_n + gm_p)
    assert sources.trip_sigma(1e-5, 1e-5, 1e-6, 0.0, 0.0, 0.03, 0.04) == pytest.approx(2.5e-3)


def test_stage_sigmas_fingers():
    coefficients = {"avt": 4e-3, "abeta": 0.0, "dw": 0.004, "dl": 0.0}
    devices = [(0.4, 10.0, 2)] * 2
    vt, beta = sources.stage_sigmas(devices, coefficients, fingers_apart=False)
    assert vt == pytest.approx(4e-3 / 2 / math.sqrt(2))
    assert beta == pytest.approx(0.01 / math.sqrt(2))
    vt, beta = sources.stage_sigmas(devices, coefficients, fingers_apart=True)
    assert vt == pytest.approx(4e-3 / 2 / math.sqrt(2))
    assert beta == pytest.approx(0.02 / 2)


def test_chain_trip_sigma_from_kit():
    stage = {"nmos": [(1.0, 16.0, 1)], "pmos": [(1.0, 16.0, 1)]}
    sigma = sources.chain_trip_sigma(1e-5, 1e-5, 0.0, stage)
    assert sigma == pytest.approx(math.hypot(3.9e-3, 2.2e-3) / 4 / 2)


# ---------------------------------------------------------------
# Arm ratio and offset
# ---------------------------------------------------------------
def test_rhigh_unit_sigma():
    # 26.04 um2 as r3_cmc sees it: sheet term 5 %um / 5.103 um
    unit = sources.rhigh_unit_sigma({**RHIGH, "smm_w": 0.0, "smm_l": 0.0}, 0.5, 56.6)
    assert unit == pytest.approx(0.05 / math.sqrt(0.46 * 56.6))
    # width term on the body width 0.42 um, 0.01 / sqrt(100) um
    unit = sources.rhigh_unit_sigma({**RHIGH, "smm_rsh": 0.0, "smm_l": 0.0}, 0.5, 100.0)
    assert unit == pytest.approx(0.001 / 0.42)


def test_ratio_sigma():
    assert sources.ratio_sigma(0.01, 10, 10, 0.5) == pytest.approx(0.25 * 0.01 * math.sqrt(0.2))


def test_trip_offset_sigma():
    assert sources.trip_offset_sigma(1e-3, 0.25) == pytest.approx(4e-3 * math.sqrt(2))


def test_arm_offset_sigma():
    assert sources.arm_offset_sigma(1e-3, 0.5, 0.6, 0.5) == pytest.approx(math.sqrt(2) * 2e-3 * 0.2)


def test_source_offset():
    assert sources.source_offset(0.6, 0.5, 100e3, 3.6e6) == pytest.approx(-0.1 / 37)
    assert sources.source_offset(0.5, 0.5) == 0.0


def test_input_sigma_and_bound():
    assert sources.input_sigma(3e-3, 4e-3) == pytest.approx(5e-3)
    assert sources.offset_bound(-2e-3, 5e-3) == pytest.approx(17e-3)


def test_offset_sources_parts_add_up():
    parts = sources.offset_sources(7.8e-6, 7.2e-6, 1.3e-6, 0.508, in_v=0.598)
    assert parts["input_sigma"] == pytest.approx(math.hypot(parts["trip_sigma"], parts["arms_sigma"]))
    assert parts["source"] == pytest.approx(-100e3 / 3.7e6 * 0.09)
