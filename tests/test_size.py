# ---------------------------------------------------------------
# test_size.py  Output stage and extractor choice in size.py
# ---------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import size

LEVELS = np.array([0.2, 0.3, 0.6, 0.9, 1.0])


def stack(entries):
    """A stack table from {(kind, w, l): (currents at LEVELS)} in amperes."""
    table = {"kind": [], "w_um": [], "l_um": [], "vnode_v": [], "i_a": []}
    for (kind, width, length), currents in entries.items():
        table["kind"] += [kind] * LEVELS.size
        table["w_um"] += [width] * LEVELS.size
        table["l_um"] += [length] * LEVELS.size
        table["vnode_v"] += list(LEVELS)
        table["i_a"] += list(currents)
    return {key: np.array(values, dtype=str if key == "kind" else float)
            for key, values in table.items()}


def flat(level, ends=1.0):
    return np.array([level * ends, level * ends, level, level * ends, level * ends])


# ---------------------------------------------------------------
# Balance
# ---------------------------------------------------------------

def test_balance_takes_the_worst_corner_in_either_order():
    up = {corner: np.array([0.0, 1.0, 0.0]) for corner in size.CORNERS}
    down = {corner: np.array([0.0, 1.0, 0.0]) for corner in size.CORNERS}
    down[size.SLOW] = np.array([0.0, 0.5, 0.0])
    up[size.FAST] = np.array([0.0, 0.8, 0.0])
    assert size.balance(up, down) == pytest.approx(0.5)
    assert size.balance(down, up) == pytest.approx(0.5)


# ---------------------------------------------------------------
# Output stage
# ---------------------------------------------------------------

TRIPS = {corner: 0.5 for corner in size.CORNERS}


def output_tables(pull_at_ss):
    tables = {}
    for corner in size.CORNERS:
        pull = pull_at_ss if corner == size.SLOW else 0.6e-6
        tables[corner] = stack({
            ("pmos", 0.3, 5.0): flat(0.6e-6),
            ("pmos", 0.3, 10.0): flat(0.3e-6),
            ("nmos", 0.15, 10.0): flat(pull),
            ("nmos", 0.15, 4.0): flat(2.0e-6),
        })
    return tables


def test_output_choice_is_balanced_and_carries_the_peak():
    best = size.choose_out(output_tables(0.6e-6), TRIPS)
    assert best["up_size"] == (0.3, 5.0)
    assert best["down_size"] == (0.15, 10.0)
    assert best["balance"] == pytest.approx(0.0)


def test_output_choice_reports_an_imbalance_past_the_budget(capsys):
    # 0.35 uA of pull at ss against 0.6 uA of push: 42 % at that corner
    best = size.choose_out(output_tables(0.35e-6), TRIPS)
    assert best["balance"] == pytest.approx(0.25 / 0.6)
    size.report_out(best)
    assert "misses the 20 % budget" in capsys.readouterr().out


def test_output_choice_refuses_a_pull_too_strong_at_ss():
    with pytest.raises(SystemExit, match="no output stack"):
        size.choose_out(output_tables(0.9e-6), TRIPS)


def test_output_choice_holds_the_iout_rows_at_every_corner():
    # The balanced 0.3/5 push falls to 0.28 uA at OUT = 0.9 V at
    # fs_1p08V_70C alone, under the 0.3 uA of the iout rows.
    tables = output_tables(0.6e-6)
    for corner in size.CORNERS:
        low = corner == size.SKEW_LOW
        tables[corner] = stack({
            ("pmos", 0.3, 5.0): np.array([0.6e-6, 0.6e-6, 0.6e-6, 0.28e-6 if low else 0.6e-6, 0.6e-6]),
            ("pmos", 0.3, 4.0): flat(0.7e-6),
            ("nmos", 0.15, 10.0): flat(0.6e-6),
        })
    assert size.choose_out(tables, TRIPS)["up_size"] == (0.3, 4.0)


def test_output_push_need_follows_the_trip_point(monkeypatch):
    # (0.9 - 0.1) V over 3.6 MOhm * 0.68 is 327 nA, more than half the
    # time of the 0.6 uA push. The arm is set here because the product's
    # 5.04 MOhm arm would need a trip point below 0 V to fail.
    monkeypatch.setattr(size, "UNIT_OHM", 0.2e6)
    size.choose_out(output_tables(0.6e-6), TRIPS)
    with pytest.raises(SystemExit, match="no output stack"):
        size.choose_out(output_tables(0.6e-6), {corner: 0.1 for corner in size.CORNERS})


# ---------------------------------------------------------------
# Loop shares
# ---------------------------------------------------------------

def shares_table(up, down, drive=1.0e-6):
    return stack({("pmos", 0.2, 2.0): flat(up), ("nmos", 0.2, 9.0): flat(down),
                  ("pmos", 0.3, 5.0): flat(drive), ("nmos", 0.15, 12.0): flat(drive)})


@pytest.mark.parametrize("up, down, peak, trough", [
    (1.0e-6, 1.0e-6, 1 - (58 / 63 - 10 / 63) / 2, 1 - (121 / 126 - 5 / 63) / 2),
    (1.0e-6, 2.0e-6, 1 - (116 / 63 - 10 / 63) / 3, 1 - (121 / 126 - 5 / 63) / 3),
    (2.0e-6, 1.0e-6, 1 - (58 / 63 - 10 / 63) / 3, 1 - (121 / 63 - 5 / 63) / 3),
])
def test_loop_shares_split_the_dither_by_the_extractor_currents(up, down, peak, trough):
    # VT 0.5 V at tt: the peak needs 0.4 V / 5.04 MOhm from a 1 uA push
    # (5/63 of the time) and twice that through CMC; the trough half as much
    shares = size.loop_shares(shares_table(up, down), 0.5, size.TYPICAL,
                              (0.2, 2.0), (0.2, 9.0), (0.3, 5.0), (0.15, 12.0))
    assert shares["peak"] == pytest.approx(peak, rel=1e-3)
    assert shares["trough"] == pytest.approx(trough, rel=1e-3)


def test_loop_shares_saturate_at_one():
    shares = size.loop_shares(shares_table(1.0e-6, 0.1e-6), 0.5, size.TYPICAL,
                              (0.2, 2.0), (0.2, 9.0), (0.3, 5.0), (0.15, 12.0))
    assert shares["peak"] == 1.0


def test_loop_points_hold_sp_at_the_trip_point():
    points = size.loop_points(0.5, size.TYPICAL)
    for side in ("peak", "trough"):
        point = points[side]
        summed = size.ARM_RATIO * point["input"] + (1 - size.ARM_RATIO) * point["cmc"]
        assert summed == pytest.approx(0.5)
    assert points["peak"]["cmc"] < points["trough"]["cmc"]


# ---------------------------------------------------------------
# First stage
# ---------------------------------------------------------------

def inverters(entries):
    """Inverter tables from {name: (VT at every corner, crowbar)}."""
    tables = {}
    for corner in size.CORNERS:
        names = list(entries)
        tables[corner] = {
            "name": np.array(names),
            "wn_um": np.full(len(names), 0.6), "ln_um": np.full(len(names), 8.0),
            "wp_um": np.full(len(names), 1.0), "lp_um": np.full(len(names), 6.0),
            "vt_v": np.array([entries[name][0] for name in names]),
            "icrowbar_a": np.array([entries[name][1] for name in names]),
        }
    return tables


def test_first_stage_takes_the_trip_point_nearest_half_the_supply():
    vdd = {corner: 1.0 for corner in size.CORNERS}
    tables = inverters({"first_low": (0.40, 1.0e-6), "first_centred": (0.48, 1.5e-6),
                        "first_costly": (0.50, 2.5e-6)})
    assert size.choose_first(tables, vdd)["name"] == "first_centred"
    tables = inverters({"first_costly": (0.50, 2.5e-6)})
    with pytest.raises(SystemExit, match="no first stage"):
        size.choose_first(tables, vdd)


# ---------------------------------------------------------------
# Extractor
# ---------------------------------------------------------------

def extractor_tables(low_current):
    """Two pull-downs over the loop's range; one is weak at CMX_LOW_V."""
    levels = [low_current, 0.9e-6, 1.5e-6, 1.8e-6, 1.9e-6]
    return {corner: stack({
        ("pmos", 0.15, 2.0): flat(1.0e-6),
        ("nmos", 0.2, 9.0): np.array([0.7e-6, 0.9e-6, 1.5e-6, 1.8e-6, 1.9e-6]),
        ("nmos", 0.15, 4.0): np.array(levels),
        ("pmos", 0.3, 5.0): flat(0.6e-6),
        ("nmos", 0.15, 12.0): flat(0.6e-6),
    }) for corner in size.CORNERS}


def test_extractor_pull_down_must_sink_the_network_at_low_cmc():
    out = {"up_size": (0.3, 5.0), "down_size": (0.15, 12.0)}
    # the narrow stack is the smaller gate but falls under 0.6 uA at 0.25 V
    best = size.choose_cmx(extractor_tables(0.1e-6), TRIPS, out)
    assert best["down"]["size"] == (0.2, 9.0)
    best = size.choose_cmx(extractor_tables(0.7e-6), TRIPS, out)
    assert best["down"]["size"] == (0.15, 4.0)


def test_extractor_refuses_a_trip_point_that_drives_cmc_too_low():
    out = {"up_size": (0.3, 5.0), "down_size": (0.15, 12.0)}
    with pytest.raises(SystemExit, match="icmx_low"):
        size.choose_cmx(extractor_tables(0.7e-6), {corner: 0.4 for corner in size.CORNERS}, out)
