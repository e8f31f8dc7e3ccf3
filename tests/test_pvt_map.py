# ---------------------------------------------------------------
# test_pvt_map.py  Map vertices, table, worst points and errors
# ---------------------------------------------------------------

import itertools
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import pvt_map  # noqa: E402

CONFIG = ROOT / "crossings" / "kombuf_pvt_map.toml"


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


# ---------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------

def test_vertices_are_every_corner_of_the_ranges():
    corners = load(CONFIG)["corner"]
    expected = {("tt", vdd, temp, "typ") for vdd in (1.08, 1.32) for temp in (0, 70)}
    expected |= set(itertools.product(("ss", "ff", "sf", "fs"), (1.08, 1.32), (0, 70), ("bcs", "wcs")))
    found = set()
    for corner in corners:
        passives = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
        assert len(passives) == 1, f"{corner['name']} moves its passives apart"
        key = (corner["process"], corner["vdd"], corner["temp"], passives.pop())
        found.add(key)
        process, vdd, temp, kind = key
        name = f"{process}_{vdd:.2f}".replace(".", "p") + f"V_{temp}C" + ("" if kind == "typ" else f"_{kind}")
        assert corner["name"] == name
    assert len(corners) == len(found) == 36
    assert found == expected


def test_map_rows_and_options_are_the_projects():
    config = load(CONFIG)
    locked = {row["name"]: row for row in load(ROOT / "signoff" / "kombuf.limits.toml")["spec"]}
    rows = {row["name"]: row for row in config["spec"]}
    assert list(rows) == ["thd", "model_thd"]
    for name in rows:
        bench, figure = rows[name]["figure"].split(".")
        assert figure == locked[name]["figure"].split(".")[1]
        for key in ("min", "max", "unit"):
            assert rows[name].get(key) == locked[name].get(key)
    assert rows["thd"]["figure"] == locked["thd"]["figure"]
    assert config["spice"] == load(ROOT / "signoff" / "kombuf.toml")["spice"]


def test_map_simulates_the_extraction_without_the_thd_run():
    config = load(CONFIG)
    cells = {cell["name"]: cell for cell in config["cell"]}
    for name in ("kombuf", "kombuf_sum", "kombuf_det", "kombuf_cmx", "kombuf_out"):
        assert cells[name].get("layout") == f"build/gds/{name}.gds", f"{name} has no layout key"
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["map"]["command"].split() == ["python3", "model/bench.py", "--no-thd"]
    thd = next(bench for bench in load(ROOT / "signoff" / "kombuf.toml")["bench"] if bench["name"] == "thd")
    assert thd["command"].split() == ["python3", "model/bench.py"]
    assert benches["map"]["cell"] == thd["cell"]
    assert {key: benches["agree"][key] for key in ("command", "cell")} == {
        key: thd[key] for key in ("command", "cell")}


def test_agreement_row_takes_each_process_with_its_paired_passives():
    config = load(CONFIG)
    row = next(row for row in config["spec"] if row["name"] == "model_thd")
    corners = {corner["name"]: corner for corner in config["corner"]}
    paired = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
    expected = {name for name, corner in corners.items()
                if paired.get(corner["process"]) == corner.get("res", "typ")}
    assert len(expected) == 12
    assert set(row["corners"]) == expected
    assert row.get("reason")


def test_row_corners_prints_the_agreement_crossings(capsys):
    assert pvt_map.main(["row-corners", str(CONFIG), "model_thd"]) == 0
    printed = capsys.readouterr().out.strip().split(",")
    assert printed[:2] == ["tt_1p08V_0C", "tt_1p08V_70C"] and len(printed) == 12


def test_row_corners_of_a_missing_row_fails(capsys):
    assert pvt_map.main(["row-corners", str(CONFIG), "nokit_row"]) != 0


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

def write_config(path, names):
    entries = []
    for name in names:
        process, vdd, temp, *passives = name.split("_")
        entry = [f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd[:-1].replace('p', '.')}",
                 f"temp = {temp[:-1]}"]
        entry += [f'{key} = "{passives[0]}"' for key in ("res", "cap", "hbt")] if passives else []
        entries.append("[[corner]]\n" + "\n".join(entry) + "\n")
    path.write_text("\n".join(entries))
    return path


def write_map_run(folder, figures):
    for corner, lines in figures.items():
        run = folder / "spec" / "map" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text("\n".join(lines) + "\n")


def map_lines(thd, shares):
    return [f"model_thd_pct = {thd}", "model_band_mvpp = 9.3", f"model_peak_shares = {shares}"]


NAMES = ["tt_1p08V_0C", "fs_1p08V_70C_bcs", "ss_1p32V_0C_wcs"]


def make_map(tmp_path, figures):
    config = write_config(tmp_path / "map.toml", NAMES)
    write_map_run(tmp_path / "run", figures)
    (tmp_path / "commit.txt").write_text("abc1234\n")
    status = pvt_map.main(["table", str(tmp_path / "run"), "--config", str(config),
                           "--commit", str(tmp_path / "commit.txt"), "--csv", str(tmp_path / "map.csv"),
                           "--png", str(tmp_path / "map.png")])
    return status, tmp_path / "map.csv"


# ---------------------------------------------------------------
# Map table and worst points
# ---------------------------------------------------------------

def test_table_holds_every_vertex_with_its_figures(tmp_path):
    status, table = make_map(tmp_path, {"tt_1p08V_0C": map_lines(0.31, 0.42),
                                        "fs_1p08V_70C_bcs": map_lines(5.9, 1.0),
                                        "ss_1p32V_0C_wcs": map_lines(0.52, 0.61)})
    assert status == 0
    points = {point["corner"]: point for point in pvt_map.read_map(table)}
    assert list(points) == NAMES
    assert points["fs_1p08V_70C_bcs"]["model_thd_pct"] == 5.9
    assert points["fs_1p08V_70C_bcs"]["status"] == "model above 1 %"
    assert points["ss_1p32V_0C_wcs"]["model_peak_shares"] == 0.61
    assert (points["ss_1p32V_0C_wcs"]["passives"], points["tt_1p08V_0C"]["passives"]) == ("wcs", "typ")
    assert "commit abc1234" in table.read_text().splitlines()[1]
    assert (tmp_path / "map.png").stat().st_size > 0


@pytest.mark.parametrize("order", [(0.31, 0.52), (0.52, 0.31)])
def test_worst_takes_the_highest_thd_in_either_order(tmp_path, order):
    first, second = order
    status, table = make_map(tmp_path, {"tt_1p08V_0C": map_lines(first, 0.4),
                                        "fs_1p08V_70C_bcs": map_lines(0.2, 0.5),
                                        "ss_1p32V_0C_wcs": map_lines(second, 0.6)})
    assert status == 0
    ranked = [point["corner"] for point in pvt_map.worst(pvt_map.read_map(table), 2)]
    expected = ["tt_1p08V_0C", "ss_1p32V_0C_wcs"] if first > second else ["ss_1p32V_0C_wcs", "tt_1p08V_0C"]
    assert ranked == expected
    with pytest.raises(pvt_map.MapError):
        pvt_map.worst(pvt_map.read_map(table), 4)


@pytest.mark.parametrize("garble", ["missing log", "missing figure", "word for number"])
def test_missing_or_garbled_map_figure_fails(tmp_path, capsys, garble):
    figures = {"tt_1p08V_0C": map_lines(0.31, 0.42), "fs_1p08V_70C_bcs": map_lines(5.9, 1.0),
               "ss_1p32V_0C_wcs": map_lines(0.52, 0.61)}
    if garble == "missing log":
        del figures["ss_1p32V_0C_wcs"]
    elif garble == "missing figure":
        figures["ss_1p32V_0C_wcs"] = figures["ss_1p32V_0C_wcs"][:2]
    else:
        figures["ss_1p32V_0C_wcs"][0] = "model_thd_pct = low"
    status, table = make_map(tmp_path, figures)
    assert status == 1
    assert "ss_1p32V_0C_wcs" in capsys.readouterr().err
    if table.is_file():
        # a vertex without a figure stands in the table, and no worst point is taken from it
        assert "ss_1p32V_0C_wcs,ss,1.32,0,wcs,,,run failed" in table.read_text()
        points = pvt_map.read_map(table)
        assert pvt_map.missing(points) == ["ss_1p32V_0C_wcs"]
        assert [point["corner"] for point in pvt_map.worst(points, 2)] == ["fs_1p08V_70C_bcs", "tt_1p08V_0C"]
        with pytest.raises(pvt_map.MapError):
            pvt_map.worst(points, 3)


@pytest.mark.parametrize("text", ["corner,thd\ntt_1p08V_0C,0.3\n",
                                  ",".join(pvt_map.MAP_HEADER) + "\ntt_1p08V_0C,tt,1.08,0,typ,0.3,,met\n",
                                  ",".join(pvt_map.MAP_HEADER) + "\ntt_1p08V_0C,tt,1.08,0,typ,,,met\n",
                                  ",".join(pvt_map.MAP_HEADER) + "\ntt_1p08V_0C,tt,1.08,0,typ,0.3,1.4,met\n",
                                  ",".join(pvt_map.MAP_HEADER) + "\ntt_1p08V_0C,tt,1.08,0\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "map.csv"
    table.write_text(text)
    with pytest.raises(pvt_map.MapError):
        pvt_map.read_map(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(pvt_map.MapError):
        pvt_map.read_map(tmp_path / "none.csv")


def test_corners_with_passives_apart_fail(tmp_path):
    config = tmp_path / "map.toml"
    config.write_text('[[corner]]\nname = "ss_1p08V_0C_x"\nprocess = "ss"\nvdd = 1.08\ntemp = 0\n'
                      'res = "bcs"\ncap = "wcs"\nhbt = "bcs"\n')
    with pytest.raises(pvt_map.MapError):
        pvt_map.read_corners(config)


# ---------------------------------------------------------------
# Transistor runs at the worst points
# ---------------------------------------------------------------

def write_thd(folder, thd, shares=None):
    folder.mkdir(parents=True)
    lines = [f"thd_pct = {thd}"] + ([f"peak_shares = {shares}"] if shares is not None else [])
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def spice_run(tmp_path, transistor, samples):
    status, table = make_map(tmp_path, {"tt_1p08V_0C": map_lines(0.5, 0.4),
                                        "fs_1p08V_70C_bcs": map_lines(2.0, 1.0),
                                        "ss_1p32V_0C_wcs": map_lines(0.25, 0.6)})
    assert status == 0
    for corner, thd in transistor.items():
        write_thd(tmp_path / "thd" / "spec" / "thd" / corner, thd, 0.93 if corner.startswith("fs") else None)
    for sample, thd in samples.items():
        write_thd(tmp_path / "samples" / "spec" / "thd" / f"fs_1p08V_70C_bcs_sample_{sample}", thd)
    return pvt_map.main(["spice", str(table), "--thd", str(tmp_path / "thd"), "--samples",
                         str(tmp_path / "samples"), "--commit", str(tmp_path / "commit.txt"),
                         "--count", "2", "--sample-count", "3", "--worst-csv", str(tmp_path / "worst.csv"),
                         "--samples-csv", str(tmp_path / "samples.csv")])


def test_model_error_at_the_worst_points(tmp_path):
    status = spice_run(tmp_path, {"fs_1p08V_70C_bcs": 1.0, "tt_1p08V_0C": 1.0},
                       {1: 0.9, 2: 1.1, 3: 1.3})
    assert status == 0
    rows = (tmp_path / "worst.csv").read_text().splitlines()
    assert rows[3] == ("corner,model_thd_pct,transistor_thd_pct,model_error_db,model_peak_shares,"
                       "transistor_peak_shares,status")
    # the model reads high by 2 at fs and low by 2 at tt: +6.02 and -6.02 dB
    fs, tt = (row.split(",") for row in rows[4:6])
    assert fs[0] == "fs_1p08V_70C_bcs" and float(fs[3]) == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert tt[0] == "tt_1p08V_0C" and float(tt[3]) == pytest.approx(-20 * math.log10(2), abs=1e-3)
    assert (fs[5], tt[5]) == ("0.93", "not printed")
    samples = (tmp_path / "samples.csv").read_text().splitlines()[3:]
    assert [row.split(",")[1:3] for row in samples] == [["1", "0.9"], ["2", "1.1"], ["3", "1.3"]]


@pytest.mark.parametrize("missing", ["worst point", "sample"])
def test_missing_transistor_run_fails(tmp_path, missing):
    transistor = {"fs_1p08V_70C_bcs": 1.0, "tt_1p08V_0C": 1.0}
    samples = {1: 0.9, 2: 1.1, 3: 1.3}
    if missing == "worst point":
        del transistor["tt_1p08V_0C"]
    else:
        del samples[2]
    assert spice_run(tmp_path, transistor, samples) == 1
    assert "run failed" in (tmp_path / ("worst.csv" if missing == "worst point" else "samples.csv")).read_text()


def test_spice_step_fails_on_a_map_with_a_missing_vertex(tmp_path, capsys):
    config = write_config(tmp_path / "map.toml", NAMES)
    write_map_run(tmp_path / "run", {"tt_1p08V_0C": map_lines(0.5, 0.4), "fs_1p08V_70C_bcs": map_lines(2.0, 1.0)})
    (tmp_path / "commit.txt").write_text("abc1234\n")
    table = tmp_path / "map.csv"
    assert pvt_map.main(["table", str(tmp_path / "run"), "--config", str(config), "--commit",
                         str(tmp_path / "commit.txt"), "--csv", str(table), "--png", str(tmp_path / "map.png")]) == 1
    for corner in ("fs_1p08V_70C_bcs", "tt_1p08V_0C"):
        write_thd(tmp_path / "thd" / "spec" / "thd" / corner, 1.0)
    for sample in (1, 2, 3):
        write_thd(tmp_path / "samples" / "spec" / "thd" / f"fs_1p08V_70C_bcs_sample_{sample}", 1.0)
    capsys.readouterr()
    assert pvt_map.main(["worst", str(table), "--count", "2"]) == 0
    out, err = capsys.readouterr()
    assert out.strip() == "fs_1p08V_70C_bcs,tt_1p08V_0C" and "ss_1p32V_0C_wcs" in err
    assert pvt_map.main(["spice", str(table), "--thd", str(tmp_path / "thd"), "--samples",
                         str(tmp_path / "samples"), "--commit", str(tmp_path / "commit.txt"), "--count", "2",
                         "--sample-count", "3", "--worst-csv", str(tmp_path / "worst.csv"),
                         "--samples-csv", str(tmp_path / "samples.csv")]) == 1
    assert "ss_1p32V_0C_wcs" in capsys.readouterr().err
    assert "without ss_1p32V_0C_wcs" in (tmp_path / "worst.csv").read_text()
