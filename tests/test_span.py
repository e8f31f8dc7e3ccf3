# ---------------------------------------------------------------
# test_span.py  Known answers for the simulated span
# ---------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import span  # noqa: E402

HOLD = """kombuf hold
xdut in out vdd 0 kombuf
.tran 10n 1.5m 490u
.control
run
reset
tran 10n 600u
.endc
.end
"""
BLOCK = """kombuf_sum bench
xsum in fb cmc sp sn 0 kombuf_sum
.tran 10n 2m
.end
"""
OFFSET = """kombuf offset
* .tran 10n 5m in a comment
xdut in out vdd 0
+ kombuf
.tran 10n 120u
.end
"""


def write_run(folder, deck, log=True, started=0.0, took=60.0):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    os.utime(folder / "run.sp", (started, started))
    if log:
        (folder / "run.log").write_text("done\n")
        os.utime(folder / "run.log", (started + took, started + took))


def signoff_tree(root):
    write_run(root / "kombuf" / "spec" / "hold" / "tt_1p20V_27C", HOLD, took=120)
    write_run(root / "kombuf" / "spec" / "hold" / "ss_1p08V_0C", HOLD, took=240)
    for sample in range(3):
        write_run(root / "kombuf" / "spec" / "offset" / f"tt_1p20V_27C_sample_{sample}", OFFSET)
    write_run(root / "kombuf" / "spec" / "thd" / "tt_1p20V_27C" / "sum", BLOCK)
    write_run(root / "kombuf_core" / "spec" / "offset" / "tt_1p20V_27C", OFFSET)
    return root


def test_every_transient_of_the_deck_counts():
    assert span.tran_spans(HOLD) == pytest.approx([1.5e-3, 600e-6])
    assert span.tran_spans(OFFSET) == pytest.approx([120e-6])


def test_only_the_top_level_cell_counts():
    assert span.instantiates(HOLD, "kombuf")
    assert span.instantiates(OFFSET, "kombuf")
    assert not span.instantiates(BLOCK, "kombuf")
    inside = "deck\n.subckt wrap a b\nxdut a b vdd 0 kombuf\n.ends\n.tran 1n 1m\n"
    assert not span.instantiates(inside, "kombuf")


def test_runs_add_up_by_bench(tmp_path):
    found = span.runs(signoff_tree(tmp_path), "kombuf")
    totals = span.table(found)
    assert set(totals) == {("kombuf", "hold"), ("kombuf", "offset"), ("kombuf_core", "offset")}
    count, total, wall = totals[("kombuf", "hold")]
    assert (count, total, wall) == (2, pytest.approx(4.2e-3), pytest.approx(360))
    assert totals[("kombuf", "offset")][:2] == (3, pytest.approx(360e-6))


def test_budget_passes_and_fails(tmp_path, capsys):
    root = signoff_tree(tmp_path)
    arguments = [str(root), "--config", "kombuf", "--config", "kombuf_core"]
    assert span.main([*arguments, "--budget-ms", "4.7"]) == 0
    assert "span = 4.68 ms" in capsys.readouterr().out
    assert span.main([*arguments, "--budget-ms", "4.6"]) == 1


@pytest.mark.parametrize("damage", ["no log", "no tran", "missing config", "no runs"])
def test_broken_runs_fail(tmp_path, damage):
    root = signoff_tree(tmp_path)
    configs = ["--config", "kombuf"]
    if damage == "no log":
        write_run(root / "kombuf" / "spec" / "step" / "tt_1p20V_27C", HOLD, log=False)
    elif damage == "no tran":
        write_run(root / "kombuf" / "spec" / "step" / "tt_1p20V_27C", "deck\nxdut a b c 0 kombuf\n.end\n")
    elif damage == "missing config":
        configs += ["--config", "kombuf_0v6"]
    else:
        configs = ["--config", "kombuf_sum"]
        (root / "kombuf_sum" / "spec").mkdir(parents=True)
    assert span.main([str(root), *configs, "--budget-ms", "28"]) == 1
