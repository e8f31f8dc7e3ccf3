#!/usr/bin/env python3
# ---------------------------------------------------------------
# band_onset.py  Hold runs with Ccm scaled, limit-cycle onset
# ---------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError, spice_number  # noqa: E402

CELL = "kombuf"
CMIM = "cap_cmim"
CMIM_COUNT = 4
SCALE_VARIABLE = "SIGNOFF_CCM_SCALE"

INPUT_V = 0.6
LOAD_F = 50e-12
A_GAIN = 0.357

# Run length and windows
STOP_S = 1.5e-3
STOP_PER_DOUBLING_S = 0.5e-3
SPAN_S = 100e-6
SETTLE_WINDOWS = 4
SETTLE_FLOOR_MV = 0.1
SETTLE_SHARE = 0.5

OUT = "v(out)"
SP = "v(xdut.sp)"
CMC = "v(xdut.cmc)"

BENCH = "band_onset"
TABLE_HEADER = ["corner", "ccm_pf", "band_mvpp", "ripple_mvpp", "dither_us", "ccm_scale", "status"]
LOOP_HEADER = ["corner", "push_ua", "t_dec_min_ns", "t_dec_max_ns",
               "loop_band_min_mvpp", "loop_band_max_mvpp"]
RUN_FOLDER = re.compile(r"(?P<corner>.+)_ccm_scale_(?P<scale>[0-9.eE+-]+)")
DECISIONS = [f"t_dec_{chain}_{way}_ns" for chain in ("p", "n") for way in ("up", "down")]


class OnsetError(Exception):
    pass


# ---------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------

def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scale_cmim(text, scale, cell=CELL, count=CMIM_COUNT):
    """The netlist with w and l of every MIM capacitor of the cell times
    sqrt(scale), so each area and Ccm grow by scale.

    Returns the new text and the (w, l) of each unit in metres.
    """
    if not (math.isfinite(scale) and scale > 0):
        raise OnsetError(f"Ccm scale must be positive, got {scale}")
    factor = math.sqrt(scale)
    lines = logical_lines(text)
    inside = False
    found_cell = False
    units = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            inside = found_cell = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        if positional[-1].lower() != CMIM:
            continue
        sizes = {}
        changed = []
        for token in tokens:
            name, equal, value = token.partition("=")
            if equal and name.lower() in ("w", "l"):
                if name.lower() in sizes:
                    raise OnsetError(f"{tokens[0]}: {name} given twice")
                sizes[name.lower()] = spice_number(value) * factor
                token = f"{name}={1e6 * sizes[name.lower()]:.6g}u"
            changed.append(token)
        if set(sizes) != {"w", "l"}:
            raise OnsetError(f"{tokens[0]}: {CMIM} without both w and l")
        lines[index] = " ".join(changed)
        units.append((sizes["w"], sizes["l"]))
    if not found_cell:
        raise OnsetError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise OnsetError(f"subcircuit {cell} has no .ends")
    if len(units) != count:
        raise OnsetError(f"{len(units)} {CMIM} instances in {cell}, expected {count}")
    return "\n".join(lines) + "\n", units


def stop_time(scale):
    """Run length: 1.5 ms, plus 0.5 ms for each doubling of Ccm above 20 pF.

    The length is rounded to whole microseconds, so that the deck's stop
    time and the measured windows agree exactly.
    """
    length = STOP_S + STOP_PER_DOUBLING_S * max(0.0, math.log2(scale))
    return round(length * 1e6) / 1e6


# ---------------------------------------------------------------
# Decks
# ---------------------------------------------------------------

def hold_deck(header, netlist, stop, span=SPAN_S):
    start = stop - span
    return f"""kombuf band onset: DC input 0.6 V after the supply ramp, Ccm scaled
.include {header}
.include {netlist}

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
vdd  vdd 0 pwl(0 0 10u {{vdd}})
vsrc src 0 {INPUT_V}
rsrc src in 100k
xdut in out vdd 0 kombuf
cload out 0 {LOAD_F:g}

* OUT and CMC start discharged, as in the hold bench's first start
.ic v(out)=0 v(xdut.cmc)=0

.save v(out) v(vdd) v(xdut.sp) v(xdut.dp) v(xdut.dn) v(xdut.cmc)
.tran 10n {stop:.9g}

.control
run
rusage time

* ---------------------------------------------------------------
* Loop states over the last window
* ---------------------------------------------------------------
let half = v(vdd) / 2
let up_state = (v(xdut.dp) gt half) * (v(xdut.dn) lt half)
let down_state = (v(xdut.dp) lt half) * (v(xdut.dn) gt half)
let cm_high = (v(xdut.dp) gt half) * (v(xdut.dn) gt half)
let cm_low = (v(xdut.dp) lt half) * (v(xdut.dn) lt half)
meas tran up_time avg up_state from={start:.9g} to={stop:.9g}
meas tran down_time avg down_state from={start:.9g} to={stop:.9g}
meas tran high_time avg cm_high from={start:.9g} to={stop:.9g}
meas tran low_time avg cm_low from={start:.9g} to={stop:.9g}
let share_out = abs(up_time - down_time)
let share_cmx = abs(low_time - high_time)
echo "share_out = $&share_out"
echo "share_cmx = $&share_cmx"

* ---------------------------------------------------------------
* Raw points
* ---------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(out) v(xdut.sp) v(xdut.cmc)
.endc

.end
"""


def ccm_deck(header, units):
    """The scaled units alone in parallel, read at 1 kHz as the cmx bench reads Ccm."""
    devices = "\n".join(f"xccm{index} top 0 {CMIM} w={1e6 * w:.6g}u l={1e6 * l:.6g}u"
                        for index, (w, l) in enumerate(units))
    return f"""kombuf band onset: Ccm of the scaled MIM units
.include {header}

vccm top 0 dc 0 ac 1
{devices}

.control
ac lin 1 1k 1k
let ccm_pf = -1e12 * imag(i(vccm)) / (2 * pi * 1k)
echo "ccm_pf = $&ccm_pf"
.endc

.end
"""


def run_ngspice(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if "error" in line.lower() or "failed" in line.lower()]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise OnsetError(f"{log.name}: {reason}")
    return log


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------

def window_spread(data, signal, stop, span=SPAN_S, count=SETTLE_WINDOWS):
    """Largest minus smallest mean of the last count windows of span before stop."""
    if count < 2:
        raise MeasureError("the spread needs at least 2 windows")
    _, means = measure.window_means(data["time"], measure.column(data, signal),
                                    stop - count * span, stop, span)
    if len(means) != count:
        raise MeasureError(f"{len(means)} windows of {1e6 * span:g} us, expected {count}")
    return float(means.max() - means.min())


def settle_limit_mv(ripple_mvpp):
    """OUT counts as settled when its window means spread less than this."""
    return max(SETTLE_FLOOR_MV, SETTLE_SHARE * ripple_mvpp)


def hold_figures(data, stop, span=SPAN_S):
    """Ripple, band and settling of one hold run, in the units printed."""
    ripple = measure.measure_ripple(data, OUT, span)
    band = measure.measure_band(data, SP, stop - span, stop)
    before = measure.measure_band(data, SP, stop - 2 * span, stop - span)
    figures = {
        "ripple_mvpp": ripple["ripple_mvpp"],
        "band_mvpp": band["band_mvpp"],
        "band_max_mvpp": band["band_max_mvpp"],
        "dither_us": band["dither_us"],
        "band_before_mvpp": before["band_mvpp"],
        "out_spread_mv": 1e3 * window_spread(data, OUT, stop, span),
        "sp_spread_mv": 1e3 * window_spread(data, SP, stop, span),
        "cmc_spread_mv": 1e3 * window_spread(data, CMC, stop, span),
    }
    limit = settle_limit_mv(figures["ripple_mvpp"])
    if figures["out_spread_mv"] > limit:
        raise MeasureError(f"OUT not settled: its means over the last {SETTLE_WINDOWS} windows "
                           f"of {1e6 * span:g} us spread {figures['out_spread_mv']:.3g} mV, "
                           f"more than {limit:.3g} mV")
    return figures


def one_figure(figures, name, where):
    values = figures.get(name)
    if not values or len(values) != 1:
        raise OnsetError(f"{where}: {len(values or [])} values of {name}, expected 1")
    return values[0]


# ---------------------------------------------------------------
# Bench
# ---------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise OnsetError(f"{name} is not set; the bench runs under signoff")
    return value


def bench(folder, header, netlist, scale):
    folder = Path(folder)
    text, units = scale_cmim(Path(netlist).read_text(), scale)
    (folder / "cells_scaled.spice").write_text(text)
    stop = stop_time(scale)

    (folder / "ccm.sp").write_text(ccm_deck(header, units))
    ccm_log = run_ngspice(folder, "ccm.sp")
    ccm_pf = one_figure(measure.printed_figures(ccm_log), "ccm_pf", ccm_log.name)

    (folder / "hold.sp").write_text(hold_deck(header, folder / "cells_scaled.spice", stop))
    hold_log = run_ngspice(folder, "hold.sp")
    printed = measure.printed_figures(hold_log)
    shares = {name: one_figure(printed, name, hold_log.name) for name in ("share_out", "share_cmx")}

    data = measure.read_wrdata(folder / "hold.txt")
    if not math.isclose(data["time"][-1], stop, rel_tol=1e-9):
        raise OnsetError(f"hold.txt ends at {data['time'][-1]:g} s, the run at {stop:g} s")
    figures = hold_figures(data, stop)
    return {"ccm_scale": scale, "ccm_pf": ccm_pf, "unit_um": 1e6 * units[0][0],
            "stop_us": 1e6 * stop, **figures, **shares}


# ---------------------------------------------------------------
# Tables
# ---------------------------------------------------------------

def run_table(run):
    """One row for each run folder of the bench, failed runs included."""
    folder = Path(run) / "spec" / BENCH
    if not folder.is_dir():
        raise OnsetError(f"{folder}: no such folder")
    rows = []
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        match = RUN_FOLDER.fullmatch(path.name)
        if not match:
            raise OnsetError(f"{path}: not a run at one Ccm scale")
        row = {"corner": match["corner"], "ccm_scale": float(match["scale"]), "status": "ok"}
        try:
            figures = measure.printed_figures(path / "command.log")
            for name in ("ccm_pf", "band_mvpp", "ripple_mvpp", "dither_us"):
                row[name] = one_figure(figures, name, path.name)
            if not math.isclose(one_figure(figures, "ccm_scale", path.name), row["ccm_scale"],
                                rel_tol=1e-6):
                raise OnsetError(f"{path.name}: printed scale differs from the folder's")
        except (MeasureError, OnsetError):
            row["status"] = "failed"
        rows.append(row)
    if not rows:
        raise OnsetError(f"{folder}: no runs")
    rows.sort(key=lambda row: (row["corner"], row["ccm_scale"]))
    return rows


def loop_band(run, corner, gain=A_GAIN, load=LOAD_F):
    """2*a*S*t_dec at one corner, S from the push at OUT = 0.6 V over the
    load, t_dec the least and greatest of the det bench's twelve."""
    out_log = Path(run) / "spec" / "out" / corner / "run.log"
    det_log = Path(run) / "spec" / "det" / corner / "run.log"
    out = measure.printed_figures(out_log)
    det = measure.printed_figures(det_log)
    push = out.get("iout_up_ua")
    if not push or len(push) != 3:
        raise OnsetError(f"{out_log}: {len(push or [])} values of iout_up_ua, "
                         "expected 3 (0.3, 0.6, 0.9 V)")
    times = []
    for name in DECISIONS:
        values = det.get(name)
        if not values or len(values) != 3:
            raise OnsetError(f"{det_log}: {len(values or [])} values of {name}, expected 3")
        times.extend(values)
    if not push[1] > 0 or min(times) <= 0:
        raise OnsetError(f"{corner}: push or decision time not positive")
    slope = 1e-6 * push[1] / load
    return {"corner": corner, "push_ua": push[1],
            "t_dec_min_ns": min(times), "t_dec_max_ns": max(times),
            "loop_band_min_mvpp": 1e3 * 2 * gain * slope * 1e-9 * min(times),
            "loop_band_max_mvpp": 1e3 * 2 * gain * slope * 1e-9 * max(times)}


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=header, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{row[name]:.6g}" if isinstance(row.get(name), float)
                                    else row.get(name, "")) for name in header})


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="band_onset.py",
                                     description="Limit-cycle onset against Ccm.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="one hold run under signoff, at SIGNOFF_CCM_SCALE")
    table = commands.add_parser("table", help="CSV of a signoff sim run folder")
    table.add_argument("run")
    table.add_argument("--csv", required=True)
    loop = commands.add_parser("loop", help="2*a*S*t_dec from the out and det runs")
    loop.add_argument("run")
    loop.add_argument("--corner", required=True, help="comma-separated")
    loop.add_argument("--csv", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.command == "bench":
            scale = spice_number(environment(SCALE_VARIABLE))
            figures = bench(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                            environment("SIGNOFF_NETLIST"), scale)
            for name, value in figures.items():
                if not math.isfinite(value):
                    raise OnsetError(f"{name} is not finite")
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0

        if arguments.command == "table":
            rows = run_table(arguments.run)
            write_csv(arguments.csv, TABLE_HEADER, rows)
            failed = [f"{row['corner']} at {row['ccm_scale']:g}" for row in rows
                      if row["status"] != "ok"]
            for row in rows:
                print(" ".join(f"{name}={row.get(name, '')}" if not isinstance(row.get(name), float)
                               else f"{name}={row[name]:.4g}" for name in TABLE_HEADER))
            if failed:
                raise OnsetError(f"no figures from {', '.join(failed)}")
            return 0

        rows = [loop_band(arguments.run, corner) for corner in arguments.corner.split(",")]
        write_csv(arguments.csv, LOOP_HEADER, rows)
        for row in rows:
            print(" ".join(f"{name}={row[name]:.4g}" if isinstance(row[name], float)
                           else f"{name}={row[name]}" for name in LOOP_HEADER))
        return 0
    except (MeasureError, OnsetError, OSError) as error:
        print(f"band_onset.py: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
