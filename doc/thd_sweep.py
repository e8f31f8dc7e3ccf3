#!/usr/bin/env python3
# ---------------------------------------------------------------
# thd_sweep.py  THD against amplitude, transistors and model
# ---------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

from datasheet import (FIGURE_SIZE, SheetError, cells_view, colour, commit_text, finish,  # noqa: E402
                       read_commit, read_model, read_values, rel)
from measure import MeasureError, printed_figures  # noqa: E402

LIMIT_PCT = 1.0
POINT = re.compile(r"(?P<corner>\S+?)[ _]amp[=_](?P<amplitude>[-+0-9.eE]+)")
HEADER = ["corner", "amplitude_mvpk", "thd_pct", "view", "status"]


def parse_point(text):
    match = POINT.fullmatch(text.strip())
    if not match:
        raise SheetError(f"'{text}' names no corner and amplitude")
    try:
        amplitude = float(match["amplitude"])
    except ValueError:
        raise SheetError(f"'{text}': amplitude is not a number") from None
    return match["corner"], round(1e3 * amplitude, 6)


def status(thd):
    if thd is None:
        return "run failed"
    return "met" if thd <= LIMIT_PCT else "above 1 %"


# ---------------------------------------------------------------
# Transistor points
# ---------------------------------------------------------------

def post_figure(folder):
    """The thd bench's own printed figure, where values.csv lacks the point."""
    path = folder / "command.log"
    if not path.is_file():
        return None
    try:
        found = printed_figures(path).get("thd_pct", [])
    except MeasureError as error:
        raise SheetError(f"{rel(path)}: {error}") from None
    return found[-1] if found else None


def corner_order(corners):
    locked = tomllib.loads((ROOT / "signoff" / "kombuf.limits.toml").read_text())["corner"]
    names = [corner["name"] for corner in locked]
    return sorted(dict.fromkeys(corners), key=lambda corner: names.index(corner) if corner in names else len(names))


def transistor_points(spice, corners=()):
    """Every corner and amplitude of the sweep, with None where a run gave no figure."""
    records = [record for record in read_values(spice / "spec" / "values.csv") if record.row == "thd"]
    figures, views = {}, {}
    for record in records:
        key = parse_point(record.where)
        figures[key] = record.value
        if record.netlist == "schematic":
            views[key] = "schematic"
    folders = {parse_point(folder.name): folder for folder in sorted((spice / "spec" / "thd").glob("*"))
               if folder.is_dir()}
    keys = list(dict.fromkeys([*figures, *folders]))
    if not keys:
        raise SheetError(f"{rel(spice)} holds no thd point")

    from_logs = []
    for key, folder in folders.items():
        if (folder / "cells.spice").is_file():
            views.setdefault(key, cells_view(folder / "cells.spice"))
        if key not in figures and (figure := post_figure(folder)) is not None:
            figures[key] = figure
            from_logs.append(key)
    known = set(views.values())
    sweep_view = known.pop() if len(known) == 1 else "extracted and schematic" if known else "extracted"

    corners = corner_order([*(corner for corner, _ in keys), *corners])
    amplitudes = sorted({amplitude for _, amplitude in keys})
    points = [(corner, amplitude, figures.get((corner, amplitude)), views.get((corner, amplitude), sweep_view))
              for corner in corners for amplitude in amplitudes]
    return points, from_logs


# ---------------------------------------------------------------
# Model curves
# ---------------------------------------------------------------

def model_points(spice, corners):
    """The model's curve at each corner, from the model.json of the thd
    bench's run at that corner's lowest amplitude that wrote one."""
    folders = {}
    for folder in sorted((spice / "spec" / "thd").glob("*")):
        if folder.is_dir() and (folder / "model.json").is_file():
            corner, amplitude = parse_point(folder.name)
            folders.setdefault(corner, []).append((amplitude, folder))
    points = []
    for corner in corners:
        if corner not in folders:
            points.append((corner, None, None, "model"))
            continue
        _, folder = min(folders[corner], key=lambda item: item[0])
        amplitudes, values = read_model(folder / "model.json", corner)["predicted"]["thd_curve"]
        points += [(corner, amplitude, value, "model") for amplitude, value in zip(amplitudes, values)]
    return points


# ---------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------

def write_csv(path, points, comments):
    with open(path, "w", newline="") as stream:
        for line in comments:
            stream.write(f"# {line}\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(HEADER)
        for corner, amplitude, thd, view in points:
            table.writerow([corner, "" if amplitude is None else f"{amplitude:g}",
                            "" if thd is None else f"{thd:.5g}", view, status(thd)])


def plot(path, transistor, model, footer):
    corners = list(dict.fromkeys(point[0] for point in [*transistor, *model]))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    bottom = blended_transform_factory(axis.transData, axis.transAxes)
    for corner in corners:
        shade = colour(corners, corner)
        curve = [(amplitude, thd) for name, amplitude, thd, _ in model if name == corner and thd is not None]
        if curve:
            axis.plot(*zip(*curve), "-", color=shade, linewidth=1)
        measured = [(amplitude, thd) for name, amplitude, thd, _ in transistor if name == corner and thd is not None]
        if measured:
            axis.plot(*zip(*measured), "o", color=shade, markersize=4)
        for name, amplitude, thd, _ in transistor:
            if name == corner and thd is None:
                axis.plot(amplitude, 0.03, "x", color=shade, markersize=6, transform=bottom, clip_on=False)
    axis.axhline(LIMIT_PCT, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_xlabel("amplitude (mVpk)")
    axis.set_ylabel("THD (%)")
    axis.grid(alpha=0.3, which="both")
    finish(figure, "THD at 1 kHz, dots extracted, lines model, x run failed", footer, path, corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/thd_sweep.csv and doc/thd_sweep.png")
    parser.add_argument("sweep", nargs="?", default="build/thd_sweep", help="folder of make thd-sweep")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for thd_sweep.csv and thd_sweep.png")
    args = parser.parse_args(argv)

    sweep = Path(args.sweep)
    out = Path(args.out)
    try:
        spice_commit = commit_text(*read_commit(sweep / "spice.commit"))
        transistor, from_logs = transistor_points(sweep / "spice")
        model = model_points(sweep / "spice", list(dict.fromkeys(point[0] for point in transistor)))
    except SheetError as error:
        sys.exit(f"thd_sweep.py: {error}")

    views = ", ".join(sorted({point[3] for point in transistor}))
    comments = ["thd_sweep.csv  generated by doc/thd_sweep.py, do not edit",
                f"made by make thd-sweep from {rel(sweep)}",
                f"transistor points: bench thd over amp on the {views} core, {spice_commit}",
                "model curves: the same runs' model.json, block runs at each corner"]
    if from_logs:
        comments.append(f"{len(from_logs)} points missing from values.csv take their figure from their"
                        " run's command.log")
    out.mkdir(parents=True, exist_ok=True)
    points = transistor + model
    write_csv(out / "thd_sweep.csv", points, comments)
    plot(out / "thd_sweep.png", transistor, model,
         f"make thd-sweep | transistors and model {spice_commit}")

    failed = [point for point in points if point[2] is None]
    print(f"wrote {rel(out / 'thd_sweep.csv')} and {rel(out / 'thd_sweep.png')}: {len(points)} points,"
          f" {sum(status(point[2]) == 'met' for point in points)} met, {len(failed)} without a figure")
    if failed:
        sys.exit(f"thd_sweep.py: no figure at {len(failed)} of {len(points)} points, recorded as run failed")


if __name__ == "__main__":
    main()
