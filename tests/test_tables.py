# ---------------------------------------------------------------
# test_tables.py  checks of the SG13G2 sizing tables
# ---------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import candidates
import tables

TT = tables.CORNERS["tt_1p20V_27C"]


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "sim"
    tables.prepare_work(folder)
    return folder


# ---------------------------------------------------------------
# Command line and files
# ---------------------------------------------------------------
@pytest.mark.parametrize("corner", ["nokit", "nokit_1p2V"])
def test_unknown_corner_lists_corners_and_writes_nothing(tmp_path, corner):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "tables.py"),
                             "--corner", corner, "--out", str(out)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    for name in tables.CORNERS:
        assert name in result.stderr
    assert not out.exists()


def test_load_names_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="mos.csv"):
        tables.load("tt_1p20V_27C", root=tmp_path)

    # with mos present, the next absent table is named
    folder = tmp_path / "tt_1p20V_27C"
    folder.mkdir()
    rows = {column: [] for column in tables.COLUMNS["mos"]}
    rows.update(device=["nmos"], l_um=[1.0], w_um=[1.0], vgs_v=[0.6], vds_v=[0.6],
                id_a=[1e-6], gm_s=[2e-5], gds_s=[1e-7], gm_id=[20.0], ic=[1.0])
    tables.write_csv(folder / "mos.csv", "mos", rows, ["test"])
    with pytest.raises(FileNotFoundError, match="inverter.csv"):
        tables.load("tt_1p20V_27C", root=tmp_path)


def test_ngspice_error_leaves_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "model_lib", lambda: tmp_path / "nokit.lib")
    with pytest.raises(tables.TableError, match="ngspice"):
        tables.build(TT, tmp_path / "out")
    folder = tmp_path / "out" / TT.name
    assert not list(folder.glob("*.csv")) and not list(folder.glob("*.tmp"))


# ---------------------------------------------------------------
# Physical sanity at tt
# ---------------------------------------------------------------
def test_mos_sweep(work):
    rows = tables.mos_table(TT, work, lengths=(1.0,))
    device = np.array(rows["device"])
    vgs = np.array(rows["vgs_v"])
    current = np.array(rows["id_a"])
    ic = np.array(rows["ic"])
    nmos, pmos = device == "nmos", device == "pmos"

    assert np.all(np.diff(current[nmos]) > 0)
    assert np.all(np.diff(current[pmos]) > 0)
    full = np.isclose(vgs, TT.vdd)
    assert current[nmos & full][0] > 2 * current[pmos & full][0]
    assert 25 < max(rows["gm_id"]) < 40
    assert ic[nmos & np.isclose(vgs, 0.1)][0] < 0.1 < 10 < ic[nmos & full][0]


def test_stack_wider_and_direction(work):
    rows = tables.stack_table(TT, work, widths=(0.15, 0.3), lengths=(4.0,))
    kind = np.array(rows["kind"])
    width = np.array(rows["w_um"])
    current = np.array(rows["i_a"])
    for name in ("nmos", "pmos"):
        narrow = current[(kind == name) & (width == 0.15)]
        wide = current[(kind == name) & (width == 0.3)]
        assert np.all(wide > 1.5 * narrow)
    # nmos current grows with the node voltage, pmos current shrinks
    assert np.all(np.diff(current[(kind == "nmos") & (width == 0.15)]) > 0)
    assert np.all(np.diff(current[(kind == "pmos") & (width == 0.15)]) < 0)


def test_inverter_trip_crowbar_delay(work):
    pmos_heavy = candidates.Inverter("later_pmos_heavy", 0.15, 0.5, 0.6, 0.5, 5.0)
    nmos_heavy = candidates.Inverter("later_nmos_heavy", 0.6, 0.5, 0.15, 0.5, 5.0)
    first = [candidates.first_stages()[0], candidates.first_stages()[-1]]
    rows = tables.inverter_table(TT, work, [pmos_heavy, nmos_heavy] + first)
    trip = rows["vt_v"]
    crowbar = rows["icrowbar_a"]

    assert trip[0] > trip[1] + 0.1
    for index in (2, 3):
        assert 0 < crowbar[index] < 10e-6
        assert rows["gain"][index] > 20
    assert 0 < rows["tpd_ns"][0] < 5 and 0 < rows["tpd_ns"][1] < 5


# ---------------------------------------------------------------
# Built tables
# ---------------------------------------------------------------
def test_built_tables_load():
    # make pytest builds the tables first, so a missing one is a failure
    for name in tables.CORNERS:
        loaded = tables.load(name)
        assert set(loaded) == set(tables.KINDS)
        for kind, table in loaded.items():
            assert tuple(table) == tables.COLUMNS[kind]
            assert len({values.size for values in table.values()}) == 1
        assert loaded["inverter"]["name"].size == len(candidates.inverters())
