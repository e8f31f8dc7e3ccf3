# ---------------------------------------------------------------
# test_crossings.py  Crossing rows equal the locked rows
# ---------------------------------------------------------------

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows(path):
    with open(path, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}


def test_crossing_rows_are_the_locked_rows():
    locked = rows(ROOT / "signoff" / "kombuf.limits.toml")
    crossing = rows(ROOT / "crossings" / "kombuf_crossings.toml")
    assert crossing, "the crossings configuration holds no row"
    for name, row in crossing.items():
        assert name in locked, f"{name} is no locked row"
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == locked[name].get(key), f"{name}: {key} differs from the locked row"


def test_crossings_name_no_locked_corner_twice():
    with open(ROOT / "crossings" / "kombuf_crossings.toml", "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    assert len(corners) == len(set(corners)) == 8
