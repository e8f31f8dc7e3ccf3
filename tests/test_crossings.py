# ---------------------------------------------------------------
# test_crossings.py  Crossing rows equal the locked rows
# ---------------------------------------------------------------

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def named(path, table):
    """The entries of one array of tables of a configuration, by name."""
    with open(path, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle).get(table, [])}


def rows(path):
    return named(path, "spec")


def test_crossing_rows_are_the_locked_rows():
    locked = rows(ROOT / "signoff" / "kombuf.limits.toml")
    crossing = rows(ROOT / "crossings" / "kombuf_crossings.toml")
    assert crossing, "the crossings configuration holds no row"
    for name, row in crossing.items():
        assert name in locked, f"{name} is no locked row"
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == locked[name].get(key), f"{name}: {key} differs from the locked row"


def corners(path):
    with open(path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def test_crossings_are_the_six_unlocked_ones():
    crossing = corners(ROOT / "crossings" / "kombuf_crossings.toml")
    locked = corners(ROOT / "signoff" / "kombuf.limits.toml")
    assert len(crossing) == len(set(crossing)) == 6
    assert not set(crossing) & set(locked), "a locked corner is run again as a crossing"


def test_crossings_simulate_the_extraction():
    with open(ROOT / "crossings" / "kombuf_crossings.toml", "rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    for name in ("kombuf", "kombuf_sum", "kombuf_det", "kombuf_cmx", "kombuf_out"):
        assert cells[name].get("layout") == f"build/gds/{name}.gds", f"{name} has no layout key"


def benches(path):
    return named(path, "bench")


def test_crossing_benches_measure_as_the_locked_ones():
    """A bench that runs the same deck as in signoff/kombuf.toml reads it the same way."""
    locked = benches(ROOT / "signoff" / "kombuf.toml")
    crossing = benches(ROOT / "crossings" / "kombuf_crossings.toml")
    shared = [name for name, bench in crossing.items()
              if "deck" in bench and locked.get(name, {}).get("deck") == bench["deck"]]
    assert {"hold", "step"} <= set(shared)
    for name in shared:
        for key in ("post", "as_printed"):
            assert crossing[name].get(key) == locked[name].get(key), f"{name}: {key} differs"
