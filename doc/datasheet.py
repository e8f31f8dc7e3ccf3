#!/usr/bin/env python3
# ---------------------------------------------------------------
# datasheet.py  kombuf datasheet from one sign-off run
# ---------------------------------------------------------------

import argparse
import csv
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

from measure import MeasureError, printed_figures, read_wrdata, source_edges, window  # noqa: E402
from measure import spice_number as measure_spice_number  # noqa: E402
from results import limit_text, margin  # noqa: E402

LOCKED = "kombuf"
CORE = "kombuf_core"
OUTPUT_STAGE = "kombuf_out"
THD_AMPLITUDE_MVPK = 300
OUT_VOLTS = (0.3, 0.6, 0.9)
HOLD_WINDOW = (950e-6, 956e-6)
STEP_EDGES_SHOWN = (5, 6)    # a rising and a falling edge of the step bench, counted from 1
FIGURE_SIZE = (5, 3.5)
DPI = 100
COLOURS = ("C0", "C3", "C2", "C1", "C4")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_FIGURES = ("thd_pct", "gain_error_pct", "ripple_mvpp", "band_mvpp", "dither_us")
MODEL_ROWS = ("thd_agree_db",)      # figures of a command bench that compare the model

PORTS = {
    "IN":  ("input",  "signal input, driven through the 100 kOhm source"),
    "OUT": ("output", "buffered output, holds the 50 pF net"),
    "VDD": ("supply", "positive supply"),
    "VSS": ("ground", "ground and substrate"),
}

Figure = namedtuple("Figure", "row where value unit netlist")
Row = namedtuple("Row", "name limit unit worst corner margin view status")


class SheetError(Exception):
    pass


def rel(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def corner_of(where):
    return re.split(r"[ ,]", where.strip())[0]


# ---------------------------------------------------------------
# Checked readers
# ---------------------------------------------------------------

def read_json(path):
    if not path.is_file():
        raise SheetError(f"{rel(path)} missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SheetError(f"{rel(path)}: not JSON ({error})") from None


def field(mapping, key, what):
    if not isinstance(mapping, dict) or key not in mapping:
        raise SheetError(f"{what}: no key '{key}'")
    return mapping[key]


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SheetError(f"{what}: {value!r} is not a finite number")
    return float(value)


def numbers(values, what, length=None):
    if not isinstance(values, list) or not values:
        raise SheetError(f"{what}: not a list of numbers")
    result = [number(value, f"{what}[{index}]") for index, value in enumerate(values)]
    if length is not None and len(result) != length:
        raise SheetError(f"{what}: {len(result)} values where {length} are needed")
    return result


def read_values(path):
    if not path.is_file():
        raise SheetError(f"{rel(path)} missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != VALUES_HEADER:
            raise SheetError(f"{rel(path)}: header {reader.fieldnames}, expected {','.join(VALUES_HEADER)}")
        records = []
        for line, record in enumerate(reader, 2):
            if None in record or None in record.values():
                raise SheetError(f"{rel(path)}:{line}: not five fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise SheetError(f"{rel(path)}:{line}: value '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise SheetError(f"{rel(path)}:{line}: value is not finite")
            records.append(Figure(record["row"], record["where"], value, record["unit"], record["netlist"]))
    return records


def read_log(path, names):
    if not path.is_file():
        raise SheetError(f"{rel(path)} missing")
    try:
        found = printed_figures(path)
    except MeasureError as error:
        raise SheetError(f"{rel(path)}: {error}") from None
    for name in names:
        if name not in found:
            raise SheetError(f"{rel(path)}: no line '{name} = number'")
    return found


def read_commit(path):
    """Commit on the first line, any uncommitted change on the lines after."""
    if not path.is_file():
        raise SheetError(f"{rel(path)} missing")
    lines = [line.rstrip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        raise SheetError(f"{rel(path)}: first line is not a commit")
    return lines[0], lines[1:]


def commit_text(commit, changes):
    if not changes:
        return f"commit {commit}"
    return f"commit {commit} with uncommitted changes ({'; '.join(change.strip() for change in changes)})"


def spice_number(text, where):
    try:
        return measure_spice_number(text)
    except MeasureError as error:
        raise SheetError(f"{rel(where)}: {error}") from None


def cells_view(path):
    """extracted, schematic or both, from the cells file of one bench run."""
    if not path.is_file():
        raise SheetError(f"{rel(path)} missing")
    text = path.read_text()
    extracted = {name.lower() for name in re.findall(r"(?m)^\* (\S+), extracted by Magic\s*$", text)}
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    if not defined:
        raise SheetError(f"{rel(path)} defines no subcircuit")
    if defined <= extracted:
        return "extracted"
    if not defined & extracted:
        return "schematic"
    return "extracted and schematic"


# ---------------------------------------------------------------
# Configurations
# ---------------------------------------------------------------

class Config:
    def __init__(self, path):
        self.path = path
        self.name = path.stem
        data = self._load(path)
        if "include" in data:
            data = self.merged(self._load(path.parent.parent / data["include"]), data)
        self.kind = data.get("kind", "")
        self.corners = data.get("corner", [])
        self.specs = data.get("spec", [])
        self.benches = {bench["name"]: bench for bench in data.get("bench", [])}
        self.cells = {cell["name"] for cell in data.get("cell", [])}
        if not self.corners:
            raise SheetError(f"{rel(path)} names no corner")

    # Included files add up, so lists of tables join rather than replace
    @staticmethod
    def merged(included, own):
        data = included | own
        for key in set(included) & set(own):
            if isinstance(included[key], list) and isinstance(own[key], list):
                data[key] = included[key] + own[key]
        return data

    @staticmethod
    def _load(path):
        if not path.is_file():
            raise SheetError(f"{rel(path)} missing")
        try:
            return tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SheetError(f"{rel(path)}: {error}") from None

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]


def load_configs(signoff):
    paths = sorted(path for path in signoff.glob("*.toml") if not path.name.endswith(".limits.toml"))
    configs = {path.stem: Config(path) for path in paths}
    for name in (LOCKED, CORE, OUTPUT_STAGE):
        if name not in configs:
            raise SheetError(f"{rel(signoff / (name + '.toml'))} missing")
    return configs


# ---------------------------------------------------------------
# Worst figure of each row
# ---------------------------------------------------------------

def worst(figures, spec):
    return min(figures, key=lambda figure: margin(figure.value, spec))


def row_view(config, spec, figures, spec_folder):
    bench = spec["figure"].split(".")[0]
    if bench in config.cells and bench not in config.benches:
        return "extracted"
    if bench not in config.benches:
        raise SheetError(f"row {spec['name']}: {rel(config.path)} has no bench {bench}")
    # A command bench may print transistor figures beside the model's, as
    # the thd bench does, so only the model's own figures are tagged model.
    name = spec["figure"].split(".", 1)[1]
    if "command" in config.benches[bench] and (name.startswith("model_") or name in MODEL_ROWS):
        return "model"
    netlists = {figure.netlist for figure in figures}
    if netlists == {"schematic"}:
        return "schematic"
    if netlists == {"layout"}:
        return "extracted"
    if netlists != {"configured"}:
        raise SheetError(f"row {spec['name']}: netlists {sorted(netlists)} in one row")
    corners = {figure.where.split(",")[0].strip() for figure in figures}
    folders = [folder for folder in sorted((spec_folder / bench).glob("*")) if folder.is_dir()
               and any(folder.name == re.sub(r"[^\w.+-]", "_", corner) or folder.name.startswith(corner + "_sample_")
                       for corner in corners)]
    if not folders:
        raise SheetError(f"row {spec['name']}: no run folder under {rel(spec_folder / bench)}")
    views = {cells_view(folder / "cells.spice") for folder in folders}
    return views.pop() if len(views) == 1 else "extracted and schematic"


def row_table(config, records, spec_folder):
    known = {spec["name"] for spec in config.specs}
    if stray := sorted({record.row for record in records} - known):
        raise SheetError(f"{rel(spec_folder / 'values.csv')}: rows {stray} are not in {rel(config.path)}")
    rows = []
    for spec in config.specs:
        figures = [record for record in records if record.row == spec["name"]]
        unit = spec.get("unit", "")
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        if not figures:
            rows.append(Row(name, limit_text(spec), unit, None, "", None, "", "no figure"))
            continue
        for figure in figures:
            if figure.unit != unit:
                raise SheetError(f"row {spec['name']}: unit {figure.unit} where {rel(config.path)} has {unit}")
            if corner_of(figure.where) not in config.corner_names:
                raise SheetError(f"row {spec['name']}: '{figure.where}' is at no corner of {rel(config.path)}")
        found = worst(figures, spec)
        distance = margin(found.value, spec)
        status = "met" if distance >= 0 else "missed"
        rows.append(Row(name, limit_text(spec), unit, found.value, corner_of(found.where), distance,
                        row_view(config, spec, figures, spec_folder), status))
    return rows


# ---------------------------------------------------------------
# Model and budget files
# ---------------------------------------------------------------

def read_model(path, corner):
    data = read_json(path)
    what = rel(path)
    if field(data, "corner", what) != corner:
        raise SheetError(f"{what}: corner is {data['corner']!r}, the folder's is {corner}")
    view = field(data, "view", what)
    if view not in ("extracted", "schematic"):
        raise SheetError(f"{what}: view {view!r} is neither extracted nor schematic")
    blocks = field(data, "blocks", what)
    curves = {}
    # each direction keeps its own span, where the gates hold the state
    for block, axis in (("iout", "out_v"), ("icmx", "cmc_v")):
        entry = field(blocks, block, f"{what} blocks")
        volts = numbers(field(entry, axis, f"{what} {block}"), f"{what} {block}.{axis}")
        volts_down = numbers(field(entry, f"{axis}_down", f"{what} {block}"), f"{what} {block}.{axis}_down")
        curves[block] = (volts,
                         numbers(field(entry, "up_ua", f"{what} {block}"), f"{what} {block}.up_ua", len(volts)),
                         volts_down,
                         numbers(field(entry, "dn_ua", f"{what} {block}"), f"{what} {block}.dn_ua",
                                 len(volts_down)))
    predicted = field(data, "predicted", what)
    model = {key: number(field(predicted, key, f"{what} predicted"), f"{what} predicted.{key}")
             for key in MODEL_FIGURES}
    curve = field(predicted, "thd_curve", f"{what} predicted")
    amplitude = numbers(field(curve, "amplitude_mvpk", f"{what} thd_curve"), f"{what} amplitude_mvpk")
    model["thd_curve"] = (amplitude, numbers(field(curve, "thd_pct", f"{what} thd_curve"),
                                             f"{what} thd_curve.thd_pct", len(amplitude)))
    transistor = number(field(field(data, "transistor", what), "thd_pct", f"{what} transistor"),
                        f"{what} transistor.thd_pct")
    agree = number(field(data, "thd_agree_db", what), f"{what} thd_agree_db")
    return {"view": view, "blocks": curves, "predicted": model, "transistor_thd_pct": transistor,
            "thd_agree_db": agree}


def read_budget(path, corners):
    data = read_json(path)
    if not isinstance(data, list) or not data:
        raise SheetError(f"{rel(path)}: not a list of corners")
    budget = {}
    for index, entry in enumerate(data):
        what = f"{rel(path)}[{index}]"
        corner = field(entry, "corner", what)
        sources = field(entry, "noise", what)
        if not isinstance(sources, list) or not sources:
            raise SheetError(f"{what}: noise is not a list of sources")
        noise = []
        for place, source in enumerate(sources):
            name = field(source, "source", f"{what} noise[{place}]")
            if not isinstance(name, str) or not name:
                raise SheetError(f"{what} noise[{place}]: source is not a name")
            noise.append((name, number(field(source, "uvrms", f"{what} noise[{place}]"),
                                       f"{what} noise[{place}].uvrms")))
        budget[corner] = {"noise": noise,
                          "total": number(field(entry, "noise_total_uvrms", what), f"{what} noise_total_uvrms"),
                          "bench": number(field(entry, "noise_bench_uvrms", what), f"{what} noise_bench_uvrms")}
    if missing := [corner for corner in corners if corner not in budget]:
        raise SheetError(f"{rel(path)}: no entry for {', '.join(missing)}")
    return budget


# ---------------------------------------------------------------
# Figures of the run
# ---------------------------------------------------------------

class Run:
    def __init__(self, folder, signoff, command, commit):
        self.folder = folder
        self.command = command
        self.configs = load_configs(signoff)
        self.locked = self.configs[LOCKED]
        self.corners = self.locked.corner_names
        if not (self.signoff(LOCKED) / "report.json").is_file():
            raise SheetError(f"{rel(self.signoff(LOCKED) / 'report.json')} missing, so {rel(folder)} holds no"
                             " sign-off run: run make test first")
        if missing := [rel(path) for path in self.inputs() if not path.is_file()]:
            raise SheetError("missing " + ", ".join(missing))
        if (folder / "commit.txt").is_file():
            self.commit, self.changes = read_commit(folder / "commit.txt")
            if commit and not self.commit.startswith(commit[:7]):
                raise SheetError(f"{rel(folder / 'commit.txt')} names {self.commit}, --commit names {commit}")
        elif commit:
            if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
                raise SheetError(f"--commit {commit} is not a commit")
            self.commit, self.changes = commit, []
        else:
            raise SheetError(f"{rel(folder / 'commit.txt')} missing and no --commit given, "
                             "so no commit names the run")
        self.label = f"{command}, {commit_text(self.commit, self.changes)}"
        self.reports = {name: read_json(self.signoff(name) / "report.json") for name in self.configs}
        for name, report in self.reports.items():
            if field(report, "verdict", f"{name} report.json") in ("PARTIAL", "ERROR"):
                raise SheetError(f"{rel(self.signoff(name) / 'report.json')}: verdict {report['verdict']}, "
                                 "not a whole run")

    def inputs(self):
        paths = [self.signoff(name) / "report.json" for name in self.configs]
        paths += [self.signoff(name) / "spec" / "values.csv" for name, config in self.configs.items() if config.specs]
        for corner in self.corners:
            paths += [self.spec("thd", corner) / "model.json", self.spec("hold", corner) / "hold.txt",
                      self.spec("step", corner) / "step.txt", self.spec("out", corner, OUTPUT_STAGE) / "run.log"]
        return paths + [self.folder / "budget" / "budget.json", ROOT / "doc" / "layout.png"]

    def signoff(self, name):
        return self.folder / "signoff" / name

    def spec(self, bench, point, config=LOCKED):
        return self.signoff(config) / "spec" / bench / point

    def rows(self, name):
        folder = self.signoff(name) / "spec"
        return row_table(self.configs[name], read_values(folder / "values.csv"), folder)

    def models(self):
        return {corner: read_model(self.spec("thd", corner) / "model.json", corner) for corner in self.corners}

    def budget(self):
        return read_budget(self.folder / "budget" / "budget.json", self.corners)

    def budget_label(self):
        made = self.folder / "budget" / "commit.txt"
        if made.is_file():
            return f"make budget, {commit_text(*read_commit(made))}"
        return f"make budget, in the build folder of {commit_text(self.commit, self.changes)}"

    def hold(self, corner):
        try:
            data = read_wrdata(self.spec("hold", corner) / "hold.txt")
        except MeasureError as error:
            raise SheetError(str(error)) from None
        return data, read_log(self.spec("hold", corner) / "post.log", ("ripple_mvpp", "band_mvpp", "dither_us"))

    def power(self, corner):
        path = self.spec("hold", corner) / "run.log"
        values = read_log(path, ("power_uw",))["power_uw"]
        if len(values) != 1:
            raise SheetError(f"{rel(path)}: {len(values)} power_uw figures, expected 1")
        return values[0]

    def step_wave(self, corner):
        try:
            data = read_wrdata(self.spec("step", corner) / "step.txt")
        except MeasureError as error:
            raise SheetError(str(error)) from None
        if "v(out)" not in data:
            raise SheetError(f"{rel(self.spec('step', corner) / 'step.txt')}: no column v(out)")
        return data

    def steps(self, corner):
        found = read_log(self.spec("step", corner) / "post.log", ("rise_us", "overshoot_mv"))
        rise, overshoot = found["rise_us"], found["overshoot_mv"]
        if len(rise) != len(overshoot) or len(rise) < 2:
            raise SheetError(f"{rel(self.spec('step', corner) / 'post.log')}: {len(rise)} rise and "
                             f"{len(overshoot)} overshoot figures")
        return rise, overshoot

    def offsets(self, spec, corner):
        folders = sorted(self.spec("offset", "").glob(f"{corner}_sample_*"),
                         key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
        if len(folders) != spec.get("samples", 0):
            raise SheetError(f"{rel(self.spec('offset', ''))}: {len(folders)} sample runs, "
                             f"the offset row asks {spec.get('samples')}")
        samples = []
        for folder in folders:
            found = read_log(folder / "run.log", ("offset_mv",))["offset_mv"]
            samples.append(found[-1])
        return samples

    def iout_points(self, corner):
        path = self.spec("out", corner, OUTPUT_STAGE) / "run.log"
        found = read_log(path, ("iout_up_ua", "iout_dn_ua"))
        for name in ("iout_up_ua", "iout_dn_ua"):
            if len(found[name]) != len(OUT_VOLTS):
                raise SheetError(f"{rel(path)}: {len(found[name])} {name} figures, not {len(OUT_VOLTS)}")
        return found["iout_up_ua"], found["iout_dn_ua"]

    def ports(self):
        path = self.spec("hold", self.corners[0]) / "cells.spice"
        if not path.is_file():
            raise SheetError(f"{rel(path)} missing")
        match = re.search(r"(?im)^\.subckt\s+kombuf\s+(.*)$", path.read_text())
        if not match:
            raise SheetError(f"{rel(path)} defines no kombuf")
        ports = match.group(1).split()
        if sorted(ports) != sorted(PORTS):
            raise SheetError(f"{rel(path)}: kombuf has ports {' '.join(ports)}, the datasheet knows {' '.join(PORTS)}")
        return ports, cells_view(path)

    def bench_conditions(self):
        deck = self.spec("hold", self.corners[0]) / "run.sp"
        if not deck.is_file():
            raise SheetError(f"{rel(deck)} missing")
        text = deck.read_text()
        source = re.search(r"(?im)^rsrc\s+\S+\s+\S+\s+(\S+)", text)
        load = re.search(r"(?im)^cload\s+\S+\s+\S+\s+(\S+)", text)
        if not source or not load:
            raise SheetError(f"{rel(deck)}: no rsrc or cload line")
        return spice_number(source.group(1), deck), spice_number(load.group(1), deck)

    def areas(self):
        found = {}
        for name, report in self.reports.items():
            for key, value in field(report, "figures", f"{name} report.json").items():
                if key.endswith(".area_um2"):
                    found[key.split(".")[0]] = (number(value, f"{name} {key}"),
                                                report["figures"].get(key.replace("area_um2", "wiring_fF")))
        if "kombuf" not in found:
            raise SheetError(f"{rel(self.signoff(CORE) / 'report.json')}: no kombuf.area_um2 figure")
        return found


# ---------------------------------------------------------------
# Plots
# ---------------------------------------------------------------

def colour(corners, corner):
    return COLOURS[corners.index(corner) % len(COLOURS)]


def finish(figure, title, footer, path, corners=()):
    figure.suptitle(title, fontsize=9)
    top = 1
    if corners:
        handles = [Line2D([], [], color=colour(corners, corner), linewidth=2) for corner in corners]
        figure.legend(handles, corners, loc="upper center", bbox_to_anchor=(0.5, 0.95), ncol=len(corners),
                      fontsize=7, frameon=False)
        top = 0.9
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, top))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def sweep_points(path=ROOT / "doc" / "thd_sweep.csv"):
    """Extracted points of the committed THD sweep, by corner; none if it is absent."""
    points = {}
    if not path.is_file():
        return points
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    for entry in csv.DictReader(rows):
        if entry.get("view") == "extracted" and entry.get("thd_pct"):
            try:
                points.setdefault(entry["corner"], []).append(
                    (float(entry["amplitude_mvpk"]), float(entry["thd_pct"])))
            except (KeyError, ValueError):
                raise SheetError(f"{rel(path)}: unreadable line {entry}") from None
    return points


def plot_thd(run, models, thd, limit, path):
    sweep = sweep_points()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in run.corners:
        amplitude, values = models[corner]["predicted"]["thd_curve"]
        axis.plot(amplitude, values, "-", color=colour(run.corners, corner), linewidth=1)
        if corner in thd:
            axis.plot(THD_AMPLITUDE_MVPK, thd[corner], "o", color=colour(run.corners, corner), markersize=5)
        swept = sweep.get(corner, [])
        if swept:
            axis.plot(*zip(*swept), "o", color=colour(run.corners, corner), markersize=5, markerfacecolor="none")
    axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_xlabel("amplitude (mVpk)")
    axis.set_ylabel("THD (%)")
    axis.grid(alpha=0.3, which="both")
    finish(figure, "THD at 1 kHz about 0.6 V, lines model, dots extracted", f"model and extracted | {run.label}",
           path, run.corners)


def plot_steps(run, limit, path):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    for corner in run.corners:
        data = run.step_wave(corner)
        edges = source_edges(data["time"], data["v(src)"]) if "v(src)" in data else []
        if len(edges) < max(STEP_EDGES_SHOWN):
            raise SheetError(f"step at {corner}: {len(edges)} source edges, "
                             f"edge {max(STEP_EDGES_SHOWN)} is shown")
        for axis, number in zip(axes, STEP_EDGES_SHOWN):
            start = 1e6 * edges[number - 1][0]
            try:
                time, values = window(data["time"], data["v(out)"], 1e-6 * (start - 5), 1e-6 * (start + 35))
            except MeasureError as error:
                raise SheetError(f"step at {corner}: {error}") from None
            axis.plot(1e6 * time - start, 1e3 * (values - 0.6), color=colour(run.corners, corner), linewidth=0.8)
    for axis, sign in zip(axes, (1, -1)):
        axis.axhline(sign * (50 + limit), color="0.5", linestyle="--", linewidth=0.8)
        axis.set_xlabel("time from the edge (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("OUT - 0.6 V (mV)")
    finish(figure, "100 mV steps, rising and falling", f"extracted | {run.label}", path, run.corners)


def plot_hold(run, path):
    figure, axes = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for corner in run.corners:
        data, _ = run.hold(corner)
        for axis, name in zip(axes, ("v(out)", "v(xdut.SP)")):
            if name not in data:
                raise SheetError(f"{rel(run.spec('hold', corner) / 'hold.txt')}: no column {name}")
            try:
                time, values = window(data["time"], data[name], *HOLD_WINDOW)
            except MeasureError as error:
                raise SheetError(f"hold at {corner}: {error}") from None
            axis.plot(1e6 * time, 1e3 * (values - values.mean()), color=colour(run.corners, corner),
                      linewidth=0.6)
    axes[0].set_ylabel("OUT less mean (mV)")
    axes[1].set_ylabel("SP less mean (mV)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    finish(figure, "hold at 0.6 V DC input", f"extracted | {run.label}", path, run.corners)


def plot_iout(run, models, budget, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in run.corners:
        volts, up, volts_down, down = models[corner]["blocks"]["iout"]
        points_up, points_down = run.iout_points(corner)
        shade = colour(run.corners, corner)
        axis.plot(volts, up, "-", color=shade, linewidth=1)
        axis.plot(volts_down, down, "--", color=shade, linewidth=1)
        axis.plot(OUT_VOLTS, points_up, "o", color=shade, markersize=4)
        axis.plot(OUT_VOLTS, points_down, "s", color=shade, markersize=4, markerfacecolor="none")
    axis.axhline(budget, color="0.5", linestyle=":", linewidth=0.8)
    axis.set_xlabel("OUT (V)")
    axis.set_ylabel("I_out (uA)")
    axis.grid(alpha=0.3)
    finish(figure, "output stage current, push solid, pull dashed", f"extracted | {run.label}", path,
           run.corners)


def plot_offset(run, samples, spec, corner, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    centre, sigma = statistics.fmean(samples), statistics.stdev(samples)
    axis.plot(np.arange(1, len(samples) + 1), samples, "o", color="C0", markersize=4)
    axis.axhline(centre, color="C0", linewidth=0.8)
    for bound in (centre - 3 * sigma, centre + 3 * sigma):
        axis.axhline(bound, color="C0", linestyle=":", linewidth=0.8)
    for bound in (spec.get("min"), spec.get("max")):
        if bound is not None:
            axis.axhline(bound, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset (mV)")
    axis.grid(alpha=0.3)
    finish(figure, f"follower offset at 0.6 V, {corner}", f"extracted | {run.label}", path)


def plot_noise(run, budget, path):
    sources = list(dict.fromkeys(name for corner in run.corners for name, _ in budget[corner]["noise"]))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    width = 0.8 / (len(sources) + 1)
    for index, source in enumerate(sources):
        heights = [dict(budget[corner]["noise"]).get(source, 0.0) for corner in run.corners]
        axis.bar(np.arange(len(run.corners)) + index * width, heights, width, label=source)
    totals = [budget[corner]["total"] for corner in run.corners]
    axis.bar(np.arange(len(run.corners)) + len(sources) * width, totals, width, color="0.3", label="total")
    axis.plot(np.arange(len(run.corners)) + len(sources) * width, [budget[corner]["bench"] for corner in run.corners],
              "D", color="k", markersize=4, label="noise bench")
    axis.set_xticks(np.arange(len(run.corners)) + len(sources) * width / 2)
    axis.set_xticklabels(run.corners, fontsize=7)
    axis.set_ylabel("input noise, 0.5 to 150 Hz (uVrms)")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=6, ncol=2)
    finish(figure, "noise budget, estimate from .noise", f"model | {run.budget_label()}", path)


# ---------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------

def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 72, break_on_hyphens=False) + "\n"


def heading(title, mark="-"):
    return f"{title}\n{mark * len(title)}\n"


def table(header, rows):
    cells = [[str(cell) for cell in header]] + [[str(cell) for cell in row] for row in rows]
    if not all(row[0] for row in cells):
        raise SheetError("a table row has an empty first cell")
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


def figure_block(image, caption, width="80 %"):
    lines = [f".. figure:: {image}", f"   :width: {width}", ""]
    lines += ["   " + line for line in paragraph(caption).splitlines()]
    return "\n".join(lines) + "\n"


def show(value):
    return "" if value is None else f"{value:.4g}"


def corner_table(config):
    rows = []
    for corner in config.corners:
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("cap", "typical")])
    return table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)


def rows_table(rows):
    return table(["Row", "Limit", "Unit", "Worst", "Worst corner", "Margin", "View", "Status"],
                 [[row.name, row.limit, row.unit, show(row.worst) or "no figure", row.corner or "none",
                   show(row.margin) or "none", row.view or "none", row.status] for row in rows])


def compose(run, staging, out):
    locked_rows = run.rows(LOCKED)
    block_rows = {name: run.rows(name) for name, config in run.configs.items()
                  if config.kind == "analog" and config.specs}
    records = read_values(run.signoff(LOCKED) / "spec" / "values.csv")
    models = run.models()
    budget = run.budget()
    offset_spec = spec_of(run.locked, "offset.offset_mv")
    thd_spec = spec_of(run.locked, "thd.thd_pct")
    overshoot_spec = spec_of(run.locked, "step.overshoot_mv")
    iout_budget = spec_of(run.configs[OUTPUT_STAGE], "out.iout_up_ua")["min"]
    offset_records = [record for record in records if record.row == offset_spec["name"]]
    if not offset_records:
        raise SheetError(f"{rel(run.signoff(LOCKED) / 'spec' / 'values.csv')} holds no offset figure")
    offset_corner = corner_of(offset_records[0].where)
    samples = run.offsets(offset_spec, offset_corner)
    check_offset(samples, [record.value for record in offset_records])
    holds = {corner: run.hold(corner)[1] for corner in run.corners}
    ports, port_view = run.ports()
    source, load = run.bench_conditions()
    areas = run.areas()
    layout = ROOT / "doc" / "layout.png"
    layout_commit = picture_commit(layout)

    names = {key: f"datasheet_{key}.png" for key in ("thd", "step", "hold", "iout", "offset", "noise")}
    thd_points = {corner_of(record.where): record.value for record in records if record.row == thd_spec["name"]}
    plot_thd(run, models, thd_points, thd_spec["max"], staging / names["thd"])
    plot_steps(run, overshoot_spec["max"], staging / names["step"])
    plot_hold(run, staging / names["hold"])
    plot_iout(run, models, iout_budget, staging / names["iout"])
    plot_offset(run, samples, offset_spec, offset_corner, staging / names["offset"])
    plot_noise(run, budget, staging / names["noise"])

    vdd = [corner["vdd"] for corner in run.locked.corners]
    temp = [corner["temp"] for corner in run.locked.corners]
    typical = run.locked.corners[0]
    model_view = {models[corner]["view"] for corner in run.corners}
    model_view = model_view.pop() if len(model_view) == 1 else "extracted and schematic"
    run_text = f"``{run.command}`` at {commit_text(run.commit, run.changes)}"
    text = [
        ".. ---------------------------------------------------------------",
        ".. datasheet.rst  kombuf datasheet, generated by doc/datasheet.py",
        ".. ---------------------------------------------------------------",
        f".. Written by ``make datasheet`` from the run in {rel(run.folder)}; edit doc/datasheet.py, not this file.",
        "",
        heading("kombuf datasheet", "="),
        heading("1. Description"),
        paragraph(
            "kombuf is a unity-gain buffer for the IHP SG13G2 1.2 V core, built from low-voltage MOS, rhigh"
            " and cap_cmim only. It holds the 50 pF electrode-bias and ADC common-mode net of an ECG patch at"
            " the voltage of a 100 kOhm source. It is a digital-based OTA, the technique described in Design"
            " of an Analog and of a Digital-Based OTA in Flexible Integrated Circuit Technology (Adibi,"
            " Rubino, Toledo and Crovetti, ICECS 2022, section II.B). A megohm summing network adds a common-mode"
            " compensation voltage (CMC) to both inputs, two long-channel inverter chains read the signs of the"
            " summed inputs against their trip point, and AND and NOR gates turn the two signs into pushes of"
            " current on the output or on CMC. The buffer has no bias current, no reference and no"
            " amplifier. A 204 fF lead capacitor across each signal arm cancels the summing node's own lag,"
            " so that chain N decides about as OUT reaches its level and a step's push ends there. The load"
            " integrates the output pushes and the 20 pF MIM capacitor Ccm"
            " integrates the CMC pushes, so the common-mode loop dithers about the trip point and the output"
            " is pushed only for the share of each dither cycle in which the two signs differ."),
        heading("2. Ports"),
        paragraph(f"The ports of the kombuf cell are listed in the table below, in the order of the {port_view}"
                  f" subcircuit simulated by {run_text}."),
        table(["Port", "Direction", "Description"], [[port, *PORTS[port]] for port in ports]),
        heading("3. Operating conditions"),
        paragraph("kombuf is specified over the ranges in the table below. The source and load are those of"
                  " the decks of the run, and every bench applies them."),
        table(["Quantity", "Minimum", "Typical", "Maximum", "Unit"],
              [["supply VDD", f"{min(vdd):.2f}", f"{typical['vdd']:.2f}", f"{max(vdd):.2f}", "V"],
               ["temperature", f"{min(temp):g}", f"{typical['temp']:g}", f"{max(temp):g}", "C"],
               ["source resistance", "", f"{source / 1e3:g}", "", "kOhm"],
               ["load capacitance", "", f"{load * 1e12:g}", "", "pF"]]),
        paragraph("Every row is held at the locked corners given in the table below."),
        corner_table(run.locked),
        heading("3.1 Simulation in a system bench", "~"),
        paragraph("kombuf switches its detector chains within a few nanoseconds twice in every period of its"
                  " common-mode dither (1.0 to 2.5 us over the locked corners), however slowly its input moves,"
                  " so a transient of kombuf must take short steps throughout. The settings in the table below"
                  " are those of the project's benches: the hold, step and thd benches completed with them at"
                  f" each of the five locked corners on the extracted core ({run_text}). ngspice can still stop"
                  " a run with \"Timestep too small\" at node IN, the top plate of the lead capacitor C3: with a"
                  " largest step of 20 ns, and with 10 ns too. On the extracted core two of the 1574 runs of"
                  " ``make step-phase`` on commit e18c5f3 stopped so, both at tt_1p32V_0C, and both completed"
                  " with a 5 ns largest step (``make step-phase`` on commit 93af42e). On the schematic netlists"
                  " of spice/, where IN carries no wiring capacitance, 5 of the 15 follow, hold and thd runs of"
                  " ``make schematic-rows`` on commit afce02c stopped so (doc/failures.rst, item 29). A run that"
                  " stops there can be run again with 5 ns; on the schematic that was not tried."),
        table(["Setting", "Value"],
              [["options", "method=gear reltol=1e-4 klu rshunt=1e12"],
               ["largest time step", "10 ns, as the print step (.tran 10n TSTOP) or as TMAX"],
               ["saved nets", "only those that the bench reads, because every accepted step is stored"]]),
        heading("4. Sign-off run"),
        paragraph(f"Every figure of this datasheet but the noise budget (section 6.6) comes from one run of"
                  f" {run_text}, which runs ``signoff run`` on each configuration in signoff/. Each table and"
                  " figure is tagged by the view that made it: extracted (the drawn layout as Magic extracted"
                  " it), schematic (the netlists in spice/) or model (the error model). The verdicts of the run"
                  " are given in the table below. A configuration of kind analog also checks DRC, LVS and"
                  " extraction of its drawn cell."),
        table(["Configuration", "Kind", "Verdict", "Not met"],
              [[name, config.kind, run.reports[name]["verdict"], unmet(run.reports[name]) or "none"]
               for name, config in run.configs.items()]),
        heading("5. Electrical characteristics"),
        heading("5.1 Rows of the specification", "~"),
        paragraph(f"The table below gives every row of the specification from {run_text}. The worst figure is"
                  " the one with the least margin to the limit over every corner and condition, and the margin"
                  " is in the row's unit. The offset figure is the worse of mean - 3 sigma and mean + 3 sigma"
                  f" over {offset_spec.get('samples')} mismatch samples. The overshoot figure is the worst of"
                  " the step bench's four edges a direction, each at a fixed eighth of the dither period; an"
                  " edge at another phase can overshoot further, and doc/crossings.rst, section 7, gives the"
                  " worst over the whole period. A stretch row gates nothing. The view column gives the tag of"
                  " each row."),
        rows_table(locked_rows),
        heading("5.2 Rows of the drawn cells", "~"),
        paragraph("Each drawn cell's own configuration holds block figures to sizing budgets. The table"
                  f" below gives those rows from the same run, every one on the extracted cell ({run_text})."),
        rows_table([row._replace(name=f"{name}: {row.name}") for name, rows in block_rows.items() for row in rows]),
        heading("5.3 Supply power", "~"),
        paragraph("The power row binds at the typical corner alone. The table below gives the supply power of"
                  " the hold bench, with a 0.6 V DC input, at every locked corner (tag extracted), from"
                  f" {run_text}."),
        table(["Corner", "VDD (V)", "Temp (C)", "Power (uW)"],
              [[corner["name"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}", f"{run.power(corner['name']):.2f}"]
               for corner in run.locked.corners]),
        heading("5.4 Error model", "~"),
        paragraph("The error model takes its parameters from block runs at each corner and predicts the"
                  " figures below. The table sets each prediction (tag model) beside the transistor figure"
                  f" (tag {model_view} for the thd bench's transistor run, extracted for the hold bench), all"
                  f" from {run_text}."),
        model_table(run, models, holds),
        heading("6. Curves"),
        heading("6.1 THD against amplitude", "~"),
        paragraph("The THD of a 1 kHz sine about 0.6 V is shown below against its amplitude. The limit is"
                  f" {thd_spec['max']:g} % at {THD_AMPLITUDE_MVPK} mVpk (dashed line)." + sweep_reference()),
        figure_block(names["thd"], f"Figure 1. THD against amplitude. The lines are the model's prediction (tag"
                     f" model) and the dots the thd row at {THD_AMPLITUDE_MVPK} mVpk (tag extracted), from"
                     f" {run_text}. The open circles are the THD sweep of doc/thd_sweep.csv (tag extracted,"
                     " made by make thd-sweep outside CI, whose first lines name its commits)."),
        heading("6.2 Step response", "~"),
        paragraph("The step bench moves the source by 100 mV about 0.6 V eight times, each edge placed at its"
                  " own eighth of the dither period. The figure shows the rising edge"
                  f" {STEP_EDGES_SHOWN[0]} and the falling edge {STEP_EDGES_SHOWN[1]} at each corner, from the"
                  " times where the source moves. The rows table holds the worst transition time and overshoot"
                  " over all eight edges. The overshoot depends on the phase of the dither that an edge meets,"
                  " and doc/crossings.rst, section 7, gives the worst over the whole period at crossings of the"
                  " supply and temperature ranges."),
        figure_block(names["step"], f"Figure 2. Step response (tag extracted), from {run_text}. The dashed"
                     f" lines lie {overshoot_spec['max']:g} mV beyond the ideal levels of +-50 mV. The overshoot"
                     " row measures from the settled level, which the gain error puts a few millivolts inside."),
        heading("6.3 Output in hold", "~"),
        paragraph("With a 0.6 V DC input, SP dithers in a triangle about the trip point and OUT carries a ripple"
                  " of a fraction of a millivolt. The figure shows"
                  f" {1e6 * (HOLD_WINDOW[1] - HOLD_WINDOW[0]):g} us of each corner, less its mean."),
        figure_block(names["hold"], f"Figure 3. OUT and SP in hold (tag extracted), from {run_text}."),
        heading("6.4 Output current", "~"),
        paragraph("The push and pull current of the output stage against OUT sets the slew and the gain of the"
                  f" differential loop. The sizing budget asks {iout_budget:g} uA or more in each direction"
                  " (dotted line)."),
        figure_block(names["iout"], "Figure 4. I_out against OUT. The lines are the thd bench's block run"
                     f" of kombuf_out (tag {model_view}), and the dots the out bench of the kombuf_out"
                     f" configuration (tag extracted), both from {run_text}."),
        heading("6.5 Offset", "~"),
        paragraph(f"The offset of the follower at 0.6 V was simulated on {len(samples)} mismatch samples with"
                  f" fixed seeds at {offset_corner}. The figure shows each sample, the mean (solid),"
                  " mean +/- 3 sigma (dotted) and the limits (dashed)."),
        figure_block(names["offset"], f"Figure 5. Offset of each mismatch sample (tag extracted), from"
                     f" {run_text}."),
        heading("6.6 Noise budget", "~"),
        paragraph("Because ngspice has no periodic noise analysis, the input noise from 0.5 to 150 Hz is an"
                  " estimate from .noise of the linearised input stage. The figure splits it by source at each corner,"
                  " beside the total of the budget and the noise bench's own figure."),
        figure_block(names["noise"], f"Figure 6. Noise budget (tag model, an estimate from .noise), from"
                     f" {run.budget_label().replace('make budget', '``make budget``')}."),
        heading("7. Layout"),
        paragraph(f"The drawn core is shown below. It occupies {areas['kombuf'][0]:,.0f} um2. The areas in the"
                  " table below are those of the drawn cells, and the wiring capacitance is that of the"
                  f" extraction, from {run_text} (tag extracted)."),
        table(["Cell", "Area (um2)", "Wiring (fF)"],
              [[cell, f"{area:,.0f}", show(wiring) or "none"] for cell, (area, wiring) in sorted(areas.items())]),
        figure_block(os.path.relpath(layout, out), f"Figure 7. The kombuf core without TopMetal1 and the MIM"
                     f" layers (tag extracted, the drawn layout), written by ``$PYTHON_EXE doc/layout_png.py``"
                     f" and last committed at {layout_commit}.", width="60 %"),
        heading("8. Related documents"),
        paragraph("The figures at the six crossings of the specification's ranges that are not locked corners are in"
                  " doc/crossings.rst."
                  " The design failures met, with their causes and fixes, are in doc/failures.rst."),
    ]
    (staging / "datasheet.rst").write_text("\n".join(text))
    return [*names.values(), "datasheet.rst"]


def write_sheet(run, out):
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet.") as staging:
        for name in compose(run, Path(staging), out):
            os.replace(Path(staging) / name, out / name)
    return out / "datasheet.rst"


def spec_of(config, figure):
    found = [spec for spec in config.specs if spec["figure"] == figure]
    if not found:
        raise SheetError(f"{rel(config.path)} has no row on {figure}")
    return found[0]


def unmet(report):
    return ", ".join(f"{check}: {item['name']}" + " (pending)" * bool(item.get("pending"))
                     for check, entry in report.get("checks", {}).items()
                     for item in entry.get("items", []) if item.get("status") == "fail")


def check_offset(samples, figures):
    centre, sigma = statistics.fmean(samples), statistics.stdev(samples)
    expected = sorted((centre - 3 * sigma, centre + 3 * sigma))
    if len(figures) != 2 or not np.allclose(sorted(figures), expected, rtol=1e-6, atol=1e-9):
        raise SheetError(f"the offset samples give {expected}, values.csv holds {figures}")


def picture_commit(path):
    if not path.is_file():
        raise SheetError(f"{rel(path)} missing")
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", str(path)], cwd=ROOT,
                           capture_output=True, text=True)
    if result.returncode or not result.stdout.strip() or dirty.stdout.strip():
        raise SheetError(f"{rel(path)} is not committed, so no commit names it")
    return result.stdout.strip()


def sweep_reference():
    if (ROOT / "doc" / "thd_sweep.csv").is_file():
        return (" The transistor sweep over amplitude, made by ``make thd-sweep``, is in doc/thd_sweep.csv"
                " and doc/thd_sweep.png.")
    return ""


def model_table(run, models, holds):
    rows = []
    for label, tag, pick in (
            ("THD at 300 mVpk (%)", "model", lambda corner: models[corner]["predicted"]["thd_pct"]),
            ("THD at 300 mVpk (%)", models[run.corners[0]]["view"], lambda corner: models[corner]["transistor_thd_pct"]),
            ("THD agreement (dB)", "model", lambda corner: models[corner]["thd_agree_db"]),
            ("gain error (%)", "model", lambda corner: models[corner]["predicted"]["gain_error_pct"]),
            ("ripple (mVpp)", "model", lambda corner: models[corner]["predicted"]["ripple_mvpp"]),
            ("ripple (mVpp)", "extracted", lambda corner: holds[corner]["ripple_mvpp"][-1]),
            ("band A at SP (mVpp)", "model", lambda corner: models[corner]["predicted"]["band_mvpp"]),
            ("band A at SP (mVpp)", "extracted", lambda corner: holds[corner]["band_mvpp"][-1]),
            ("dither period (us)", "model", lambda corner: models[corner]["predicted"]["dither_us"]),
            ("dither period (us)", "extracted", lambda corner: holds[corner]["dither_us"][-1])):
        rows.append([label, tag] + [show(pick(corner)) for corner in run.corners])
    return table(["Quantity", "Tag", *run.corners], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst from one sign-off run")
    parser.add_argument("--run", default="build", help="build folder of the run (default: build)")
    parser.add_argument("--commit", help="commit of the run, where the folder holds no commit.txt")
    parser.add_argument("--command", default="make test", help="command that made the run")
    parser.add_argument("--signoff", default=str(ROOT / "signoff"), help="folder of the configurations")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.rst and its PNGs")
    args = parser.parse_args(argv)

    folder = Path(args.run)
    if not folder.is_absolute():
        folder = Path.cwd() / folder
    try:
        run = Run(folder, Path(args.signoff), args.command, args.commit)
        path = write_sheet(run, Path(args.out))
    except SheetError as error:
        sys.exit(f"datasheet.py: {error}")
    print(f"wrote {rel(path)} from {run.label}")


if __name__ == "__main__":
    main()
