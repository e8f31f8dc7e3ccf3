#!/usr/bin/env python3
# ---------------------------------------------------------------
# pvt_map.py  Model THD map over the vertices of the ranges
# ---------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, printed_figures  # noqa: E402

LIMIT_PCT = 1.0
MAP_BENCH = "map"
THD_BENCH = "thd"
MAP_FIGURES = ("model_thd_pct", "model_peak_shares")
MAP_HEADER = ["corner", "process", "vdd_v", "temp_c", "passives", "model_thd_pct",
              "model_peak_shares", "status"]
WORST_HEADER = ["corner", "model_thd_pct", "transistor_thd_pct", "model_error_db",
                "model_peak_shares", "transistor_peak_shares", "status"]
SAMPLES_HEADER = ["corner", "sample", "thd_pct", "status"]
SAMPLE = re.compile(r"(?P<corner>.+)_sample_(?P<sample>[0-9]+)")
DPI = 100


class MapError(Exception):
    pass


def rel(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# ---------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------

def load_config(config):
    try:
        with open(config, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MapError(f"{rel(config)}: {error}") from None


def read_corners(config):
    """The vertices of the configuration, in its order, with their conditions."""
    entries = load_config(config).get("corner", [])
    corners = []
    for entry in entries:
        try:
            corners.append({"corner": entry["name"], "process": entry["process"],
                            "vdd_v": float(entry["vdd"]), "temp_c": float(entry["temp"]),
                            "passives": entry.get("res", "typ")})
        except (KeyError, TypeError, ValueError) as error:
            raise MapError(f"{rel(config)}: corner {entry.get('name', '?')} lacks {error}") from None
        if {entry.get(key, "typ") for key in ("res", "cap", "hbt")} != {corners[-1]["passives"]}:
            raise MapError(f"{rel(config)}: {entry['name']} moves res, cap and hbt apart")
    names = [corner["corner"] for corner in corners]
    if not names or len(set(names)) != len(names):
        raise MapError(f"{rel(config)}: no corners, or a corner named twice")
    return corners


def figures_of(log, names):
    """The last value of each named figure in a log; None when the log or a figure is missing."""
    if not Path(log).is_file():
        return None
    try:
        found = printed_figures(log)
    except MeasureError as error:
        raise MapError(f"{rel(log)}: {error}") from None
    if any(not found.get(name) for name in names):
        return None
    values = {name: found[name][-1] for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise MapError(f"{rel(log)}: a figure is not finite")
    return values


def read_commit(path):
    """Commit on the first line, any uncommitted change on the lines after."""
    if not Path(path).is_file():
        raise MapError(f"{rel(path)} missing")
    lines = [line.rstrip() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        raise MapError(f"{rel(path)}: first line is not a commit")
    if len(lines) == 1:
        return f"commit {lines[0]}"
    return f"commit {lines[0]} with uncommitted changes ({'; '.join(line.strip() for line in lines[1:])})"


# ---------------------------------------------------------------
# Map
# ---------------------------------------------------------------

def status(thd, what="model"):
    if thd is None:
        return "run failed"
    return "met" if thd <= LIMIT_PCT else f"{what} above 1 %"


def map_points(run, corners):
    """One point a vertex, with None figures where the map bench gave none."""
    points = []
    for corner in corners:
        values = figures_of(Path(run) / "spec" / MAP_BENCH / corner["corner"] / "command.log", MAP_FIGURES)
        thd = values["model_thd_pct"] if values else None
        shares = values["model_peak_shares"] if values else None
        points.append({**corner, "model_thd_pct": thd, "model_peak_shares": shares, "status": status(thd)})
    return points


def number(value, digits=5):
    return "" if value is None else f"{value:.{digits}g}"


def write_table(path, header, rows, comments):
    with open(path, "w", newline="") as stream:
        for line in comments:
            stream.write(f"# {line}\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(header)
        for row in rows:
            table.writerow([number(row[key]) if isinstance(row[key], float) or row[key] is None else row[key]
                            for key in header])


def read_map(path):
    """Points of a map table; a vertex whose run failed has None figures."""
    if not Path(path).is_file():
        raise MapError(f"{rel(path)} missing")
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != MAP_HEADER:
        raise MapError(f"{rel(path)}: header {reader.fieldnames}, expected {','.join(MAP_HEADER)}")
    points = []
    for line, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise MapError(f"{rel(path)}: row {line} does not hold {len(MAP_HEADER)} fields")
        figures = (row["model_thd_pct"], row["model_peak_shares"])
        if row["status"] == "run failed" and figures == ("", ""):
            points.append({**row, "model_thd_pct": None, "model_peak_shares": None})
            continue
        try:
            thd, shares = (float(figure) for figure in figures)
        except ValueError:
            raise MapError(f"{rel(path)}: {row['corner']} holds {figures}, not two numbers") from None
        if not math.isfinite(thd) or thd <= 0 or not math.isfinite(shares) or not 0 <= shares <= 1:
            raise MapError(f"{rel(path)}: {row['corner']} has THD {thd} % and peak shares {shares}")
        points.append({**row, "model_thd_pct": thd, "model_peak_shares": shares})
    if not points:
        raise MapError(f"{rel(path)} holds no point")
    return points


def missing(points):
    return [point["corner"] for point in points if point["model_thd_pct"] is None]


def worst(points, count):
    """The count points of highest model THD, highest first; ties go by corner name.

    Vertices without a figure are left out here, and the spice step fails
    on them after its runs.
    """
    complete = [point for point in points if point["model_thd_pct"] is not None]
    if count < 1 or count > len(complete):
        raise MapError(f"{count} worst points asked of a map with {len(complete)} figures")
    ranked = sorted(complete, key=lambda point: (-point["model_thd_pct"], point["corner"]))
    return ranked[:count]


# ---------------------------------------------------------------
# Picture
# ---------------------------------------------------------------

def plot(path, points, footer):
    """THD of every vertex: a row for each process and passive pair, a column for each supply and temperature."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import LogNorm

    rows = list(dict.fromkeys((point["process"], point["passives"]) for point in points))
    columns = sorted({(point["vdd_v"], point["temp_c"]) for point in points})
    grid = [[math.nan] * len(columns) for _ in rows]
    for point in points:
        value = point["model_thd_pct"]
        row = rows.index((point["process"], point["passives"]))
        grid[row][columns.index((point["vdd_v"], point["temp_c"]))] = math.nan if value is None else value

    figure, axis = plt.subplots(figsize=(4.2, 4.6))
    image = axis.imshow(grid, cmap="viridis", norm=LogNorm(0.1, 10), aspect="auto")
    for row, cells in enumerate(grid):
        for column, value in enumerate(cells):
            text = "run failed" if math.isnan(value) else f"{value:.2g}"
            weight = "bold" if math.isnan(value) or value > LIMIT_PCT else "normal"
            shade = "0.3" if math.isnan(value) else "white" if value < 1 else "black"
            axis.text(column, row, text, ha="center", va="center", fontsize=7, color=shade, fontweight=weight)
    axis.set_xticks(range(len(columns)), [f"{vdd:.2f} V\n{temp:.0f} C" for vdd, temp in columns], fontsize=7)
    axis.set_yticks(range(len(rows)), [process if passives == "typ" else f"{process} {passives}"
                                       for process, passives in rows], fontsize=7)
    bar = figure.colorbar(image, ax=axis, fraction=0.06)
    bar.set_label("model THD (%)", fontsize=7)
    bar.ax.tick_params(labelsize=7)
    bar.ax.axhline(LIMIT_PCT, color="red", linewidth=1)
    figure.suptitle("Model THD at 300 mVpk, 1 kHz, bold above 1 %", fontsize=9)
    figure.text(0.01, 0.01, footer, fontsize=5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------
# Transistor runs at the worst points
# ---------------------------------------------------------------

def transistor_figures(folder):
    """THD and, where the thd bench prints it, the peak shares of one thd run."""
    values = figures_of(folder / "post.log", ("thd_pct",))
    if values is None:
        return None, None
    shares = None
    for log in (folder / "post.log", folder / "run.log"):
        found = figures_of(log, ("peak_shares",))
        if found:
            shares = found["peak_shares"]
    return values["thd_pct"], shares


def worst_points(points, thd_run):
    rows = []
    for point in points:
        thd, shares = transistor_figures(Path(thd_run) / "spec" / THD_BENCH / point["corner"])
        error = None if thd is None else 20 * math.log10(point["model_thd_pct"] / thd)
        rows.append({"corner": point["corner"], "model_thd_pct": point["model_thd_pct"],
                     "transistor_thd_pct": thd, "model_error_db": error,
                     "model_peak_shares": point["model_peak_shares"],
                     "transistor_peak_shares": shares if shares is not None else "not printed",
                     "status": status(thd, "transistors")})
    return rows


def sample_points(samples_run, corner, count):
    folder = Path(samples_run) / "spec" / THD_BENCH
    found = {}
    for path in sorted(folder.glob(f"{corner}_sample_*")):
        match = SAMPLE.fullmatch(path.name)
        if match and match["corner"] == corner:
            found[int(match["sample"])] = path
    rows = []
    for sample in range(1, count + 1):
        thd = transistor_figures(found[sample])[0] if sample in found else None
        rows.append({"corner": corner, "sample": str(sample), "thd_pct": thd,
                     "status": status(thd, "transistors")})
    return rows


def summary(rows):
    values = [row["thd_pct"] for row in rows if row["thd_pct"] is not None]
    if not values:
        return "no sample gave a figure"
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return (f"{len(values)} of {len(rows)} samples: mean {mean:.4g} %, sigma {sigma:.3g} %,"
            f" least {min(values):.4g} %, most {max(values):.4g} %,"
            f" {sum(value > LIMIT_PCT for value in values)} above 1 %")


# ---------------------------------------------------------------
# Commands
# ---------------------------------------------------------------

def command_corners(args):
    print(",".join(corner["corner"] for corner in read_corners(args.config)))


def command_row_corners(args):
    """The corners of a row, which make pvt-map-agree runs its bench at."""
    rows = load_config(args.config).get("spec", [])
    row = next((row for row in rows if row.get("name") == args.row), None)
    if row is None or not row.get("corners"):
        raise MapError(f"{rel(args.config)}: no row {args.row} with corners")
    names = {corner["corner"] for corner in read_corners(args.config)}
    if unknown := [name for name in row["corners"] if name not in names]:
        raise MapError(f"{rel(args.config)}: row {args.row} names {', '.join(unknown)}, not a vertex")
    print(",".join(row["corners"]))


def command_table(args):
    corners = read_corners(args.config)
    commit = read_commit(args.commit)
    points = map_points(args.run, corners)
    comments = ["pvt map  generated by model/pvt_map.py, do not edit",
                f"bench {MAP_BENCH} of {rel(args.config)} from {rel(args.run)}, {commit}"]
    write_table(args.csv, MAP_HEADER, points, comments)
    plot(args.png, points, f"make pvt-map | bench {MAP_BENCH} of {rel(args.config)} | {commit}")

    failed = missing(points)
    complete = len(points) - len(failed)
    for point in worst(points, min(5, complete)) if complete else []:
        print(f"{point['corner']}: model THD {point['model_thd_pct']:.4g} %,"
              f" peak shares {point['model_peak_shares']:.3g}")
    print(f"wrote {rel(args.csv)} and {rel(args.png)}: {len(points)} vertices,"
          f" {sum(point['status'] == 'met' for point in points)} within 1 %, {len(failed)} without a figure")
    if failed:
        raise MapError(f"no model figure at {', '.join(failed)}")


def command_worst(args):
    points = read_map(args.csv)
    if failed := missing(points):
        print(f"pvt_map.py: worst points taken without {', '.join(failed)}, which have no figure",
              file=sys.stderr)
    print(",".join(point["corner"] for point in worst(points, args.count)))


def command_spice(args):
    every = read_map(args.csv)
    points = worst(every, args.count)
    commit = read_commit(args.commit)
    rows = worst_points(points, args.thd)
    samples = sample_points(args.samples, points[0]["corner"], args.sample_count)
    comments = ["pvt map worst points  generated by model/pvt_map.py, do not edit",
                f"model from {rel(args.csv)}, bench {THD_BENCH} from {rel(args.thd)} and {rel(args.samples)},"
                f" {commit}",
                "model_error_db = 20 log10(model THD / transistor THD)"]
    if missing(every):
        comments.append(f"worst points taken without {', '.join(missing(every))}, which have no model figure")
    write_table(args.worst_csv, WORST_HEADER, rows, comments)
    write_table(args.samples_csv, SAMPLES_HEADER, samples, comments[:2])

    for row in rows:
        error = "no figure" if row["model_error_db"] is None else f"{row['model_error_db']:+.2f} dB"
        transistor = "run failed" if row["transistor_thd_pct"] is None else f"{row['transistor_thd_pct']:.4g} %"
        print(f"{row['corner']}: model {row['model_thd_pct']:.4g} %, transistors {transistor}, model error {error}")
    print(f"{points[0]['corner']} mismatch: {summary(samples)}")
    print(f"wrote {rel(args.worst_csv)} and {rel(args.samples_csv)}")
    failed = [row["corner"] for row in rows if row["transistor_thd_pct"] is None]
    failed += [f"{row['corner']} sample {row['sample']}" for row in samples if row["thd_pct"] is None]
    problems = [f"no transistor figure at {', '.join(failed)}"] if failed else []
    if missing(every):
        problems.append(f"no model figure at {', '.join(missing(every))}, so the worst points may be others")
    if problems:
        raise MapError("; ".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model THD map over the vertices of the ranges")
    commands = parser.add_subparsers(dest="command", required=True)

    corners = commands.add_parser("corners", help="print the vertices of the configuration")
    corners.add_argument("config")
    corners.set_defaults(handler=command_corners)

    row_corners = commands.add_parser("row-corners", help="print the corners of a row")
    row_corners.add_argument("config")
    row_corners.add_argument("row")
    row_corners.set_defaults(handler=command_row_corners)

    table = commands.add_parser("table", help="write the map table and picture from a map run")
    table.add_argument("run", help="--out folder of signoff sim of the map bench")
    table.add_argument("--config", required=True)
    table.add_argument("--commit", required=True, help="file with the commit of the run")
    table.add_argument("--csv", required=True)
    table.add_argument("--png", required=True)
    table.set_defaults(handler=command_table)

    worst_parser = commands.add_parser("worst", help="print the worst vertices of a map table")
    worst_parser.add_argument("csv")
    worst_parser.add_argument("--count", type=int, default=5)
    worst_parser.set_defaults(handler=command_worst)

    spice = commands.add_parser("spice", help="set the thd runs at the worst vertices against the map")
    spice.add_argument("csv", help="the map table")
    spice.add_argument("--thd", required=True, help="--out folder of the thd runs at the worst vertices")
    spice.add_argument("--samples", required=True, help="--out folder of the mismatch runs at the worst")
    spice.add_argument("--commit", required=True, help="file with the commit of the runs")
    spice.add_argument("--count", type=int, default=5)
    spice.add_argument("--sample-count", type=int, default=10)
    spice.add_argument("--worst-csv", required=True)
    spice.add_argument("--samples-csv", required=True)
    spice.set_defaults(handler=command_spice)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except MapError as error:
        print(f"pvt_map.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
