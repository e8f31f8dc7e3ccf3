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
    best = size.choose_out(output_tables(0.6e-6))
    assert best["up_size"] == (0.3, 5.0)
    assert best["down_size"] == (0.15, 10.0)
    assert best["balance"] == pytest.approx(0.0)


def test_output_choice_reports_an_imbalance_past_the_budget(capsys):
    # 0.35 uA of pull at ss against 0.6 uA of push: 42 % at that corner
    best = size.choose_out(output_tables(0.35e-6))
    assert best["balance"] == pytest.approx(0.25 / 0.6)
    size.report_out(best)
    assert "misses the 20 % budget" in capsys.readouterr().out


def test_output_choice_refuses_a_pull_too_strong_at_ss():
    with pytest.raises(SystemExit, match="no output stack"):
        size.choose_out(output_tables(0.9e-6))


# ---------------------------------------------------------------
# Extractor
# ---------------------------------------------------------------

def test_extractor_pull_down_must_sink_the_network_at_low_cmc():
    # Both stacks meet the range; only the short one keeps its current
    # at 0.2 V
    tables = {corner: stack({
        ("nmos", 0.15, 6.0): np.array([0.7e-6, 0.9e-6, 1.5e-6, 1.8e-6, 1.9e-6]),
        ("nmos", 0.15, 4.0): np.array([0.5e-6, 0.9e-6, 1.5e-6, 1.8e-6, 1.9e-6]),
    }) for corner in size.CORNERS}
    assert size.choose_cmx(tables, "nmos")["size"] == (0.15, 4.0)
    assert size.choose_cmx(tables, "nmos", 0.6e-6)["size"] == (0.15, 6.0)
    with pytest.raises(SystemExit, match="extractor"):
        size.choose_cmx(tables, "nmos", 0.8e-6)


def test_network_current_at_the_peak():
    # 3.6 MOhm at 1360 ohm/sq is 2.7 MOhm at bcs: 2 * 0.45 V / 2.7 MOhm
    assert size.network_current(0.45) == pytest.approx(0.333e-6, rel=0.01)
