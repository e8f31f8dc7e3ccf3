#!/usr/bin/env python3
# ---------------------------------------------------------------
# step_phase.py  Step overshoot swept over the dither phase
# ---------------------------------------------------------------

import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from bench import environment, write_deck  # noqa: E402
from loop import ModelError  # noqa: E402

DIRECTIONS = {"rise": (0.55, 0.1), "fall": (0.65, -0.1)}
FIRST_EDGE_S = 12e-6
COARSE_MAX_S = 25e-9
FINE_PARTS = 10
PHASE_SPAN_S = 6e-6
SWING_TOLERANCE = 0.1

# The dither settles within about 5 us of the operating point, and its
# period is 0.9 to 2 us. The reference run lasts REFERENCE_S, and the
# first edge comes at 12 us, or later where 3.5 periods do not fit in the
# 4 us spans, once the period over the last two spans before it agrees
# within SETTLED. The phase of each edge is read over 6 us or 3.5
# periods before it.
SETTLED = 0.01
SETTLED_SPAN_S = 4e-6
SPAN_PERIODS = 3.5
REFERENCE_S = 24e-6

# Every run ends 30 us after its edge and takes its level over the last
# 10 us. The worst edge of each direction runs again to 110 us, and its
# level there must equal the short run's within LEVEL_DRIFT_V. At
# ss_1p08V_70C OUT settles about 20 us after a rising edge.
SHORT_LEVEL_S = (20e-6, 30e-6)
LONG_LEVEL_S = (100e-6, 110e-6)
LEVEL_DRIFT_V = 0.1e-3


# With the lead capacitors, whose top plates are IN and FB, ngspice
# can stop a run with "Timestep too small" at node IN some
# microseconds after the edge. A run with a shorter largest step
# integrates the dither before the edge apart from the others and
# meets another phase, so an edge that stops is run once more NUDGE_S
# later, with the same step: the dither before it is that of its
# neighbours, and its phase moves by 1 ns, under half the fine step. A
# marker file in its folder says so, and the bench prints how many
# edges of each direction moved. A second stop, or a stop of the
# reference run, fails the bench.
NUDGE_S = 1e-9
STOP_TEXT = "timestep too small"
RERUN_MARK = "rerun.txt"


class PhaseError(Exception):
    pass


class StopError(Exception):
    pass


# ---------------------------------------------------------------
# One run
# ---------------------------------------------------------------

def run_deck(folder, header, netlist, params):
    write_deck("step_phase", folder, header, netlist, params=params)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    stops = [line.strip() for line in text.splitlines() if STOP_TEXT in line.lower()]
    if stops:
        raise StopError(stops[0])
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if status != 0 or errors:
        raise PhaseError(f"{folder.name}: {errors[0] if errors else f'exit status {status}'}")


def run_edge(folder, header, netlist, first, size, edge, level, span=PHASE_SPAN_S):
    """Overshoot, level and dither phase of one edge at time edge, or NUDGE_S later."""
    def params(at):
        return {"first": first, "size": size, "edge": at, "stop": at + level[1] + 0.5e-6,
                "keep": at - span - 1e-6}
    try:
        run_deck(folder, header, netlist, params(edge))
    except StopError as stop:
        (folder / "run.log").rename(folder / "stopped.log")
        (folder / RERUN_MARK).write_text(f"{stop}\nedge at {1e6 * edge:.9g} us, run again "
                                         f"{1e9 * NUDGE_S:g} ns later\n")
        try:
            run_deck(folder, header, netlist, params(edge + NUDGE_S))
        except StopError as again:
            raise PhaseError(f"{folder.name}: {again}, with the edge {1e9 * NUDGE_S:g} ns "
                             "later too") from None
    return measure_edge(measure.read_wrdata(folder / "step.txt"), size, level, span)


def measure_edge(data, size, level, span=PHASE_SPAN_S):
    time = data["time"]
    out = measure.column(data, "v(out)")
    edges = measure.source_edges(time, measure.column(data, "v(src)"))
    if len(edges) != 1:
        raise PhaseError(f"{len(edges)} edges on v(src), one expected")
    start, moved = edges[0]
    if abs(moved / size - 1) > 1e-3:
        raise PhaseError(f"the source moved {1e3 * moved:.4g} mV, not {1e3 * size:.4g} mV")
    where = f"edge at {1e6 * start:.6g} us"
    before = measure.mean(*measure.window(time, out, start - span, start,
                                          f"{where}, level before"))
    after = measure.mean(*measure.window(time, out, start + level[0], start + level[1],
                                         f"{where}, level after"))
    if abs((after - before) / size - 1) > SWING_TOLERANCE:
        raise PhaseError(f"{where}: output moved {1e3 * (after - before):.4g} mV for a "
                         f"{1e3 * size:.4g} mV source step")
    _, response = measure.window(time, out, start, time[-1], f"{where}, response")
    direction = 1 if size > 0 else -1
    extreme = np.max(response) if direction > 0 else np.min(response)
    phase, _, period = measure.dither_phase(time, measure.column(data, "v(xdut.DP)"),
                                            measure.column(data, "v(xdut.DN)"),
                                            start, span, where)
    figures = {"edge_s": start, "phase": phase, "period_s": period,
               "overshoot_v": direction * (extreme - after), "level_v": after}
    if level == LONG_LEVEL_S:
        short = measure.mean(*measure.window(time, out, start + SHORT_LEVEL_S[0],
                                             start + SHORT_LEVEL_S[1],
                                             f"{where}, short level"))
        figures["drift_v"] = after - short
    return figures


# ---------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------

def rises_in(time, dp, start, stop):
    part_time, part = measure.window(time, dp, start, stop, "reference run")
    return measure.upward_crossings(part_time, part, np.min(part), np.max(part))


def mean_period(rises, start, stop):
    if len(rises) < 3:
        raise PhaseError(f"reference run: {len(rises)} rises of DP from {1e6 * start:g} to "
                         f"{1e6 * stop:g} us, at least 3 needed")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def reference_period(folder, header, netlist, first):
    """Dither period, first edge and phase span, from a run with no edge."""
    params = {"first": first, "size": 0, "edge": 2 * REFERENCE_S, "stop": REFERENCE_S, "keep": 0}
    try:
        run_deck(folder, header, netlist, params)
    except StopError as stop:
        raise PhaseError(f"{folder.name}: {stop}") from None
    data = measure.read_wrdata(folder / "step.txt")
    time = data["time"]
    dp = measure.column(data, "v(xdut.DP)")

    tail = REFERENCE_S - 2 * SETTLED_SPAN_S
    estimate = mean_period(rises_in(time, dp, tail, REFERENCE_S), tail, REFERENCE_S)
    window = max(SETTLED_SPAN_S, SPAN_PERIODS * estimate)
    edge = max(FIRST_EDGE_S, 2 * window + SETTLED_SPAN_S)
    if edge > REFERENCE_S:
        raise PhaseError(f"reference run: a dither period of {1e9 * estimate:.4g} ns needs "
                         f"the first edge at {1e6 * edge:.3g} us, after the run's end")
    periods = [mean_period(rises_in(time, dp, end - window, end), end - window, end)
               for end in (edge - window, edge)]
    if abs(periods[1] / periods[0] - 1) > SETTLED:
        raise PhaseError(f"reference run: the dither period moves from {1e9 * periods[0]:.4g} "
                         f"to {1e9 * periods[1]:.4g} ns, not settled by the first edge")
    return periods[1], edge, max(PHASE_SPAN_S, SPAN_PERIODS * periods[1])


def coarse_edges(period, first_edge=FIRST_EDGE_S):
    """Edges 25 ns apart or closer, over one whole period and one step on."""
    count = math.ceil(period / COARSE_MAX_S)
    step = period / count
    return [first_edge + index * step for index in range(count + 1)], step


def fine_edges(worst, step):
    fine = step / FINE_PARTS
    return [worst + index * fine for index in range(1 - FINE_PARTS, FINE_PARTS) if index]


def largest_gap_s(results):
    phases = np.array([result["phase"] for result in results])
    periods = np.array([result["period_s"] for result in results])
    return measure.largest_gap(phases) * float(np.mean(periods))


def sweep(work, header, netlist, name, pool):
    """Coarse edges over one period, fine ones about the worst, and the worst again long."""
    first, size = DIRECTIONS[name]
    period, first_edge, span = pool.submit(reference_period, work / f"{name}_reference",
                                           header, netlist, first).result()
    coarse, step = coarse_edges(period, first_edge)

    def run_all(label, edges, level):
        futures = [pool.submit(run_edge, work / f"{name}_{label}_{index:03d}", header, netlist,
                               first, size, edge, level, span) for index, edge in enumerate(edges)]
        return [dict(future.result(), sweep=label) for future in futures]

    results = run_all("coarse", coarse, SHORT_LEVEL_S)
    gap = largest_gap_s(results)
    if gap > 1.2 * COARSE_MAX_S:
        raise PhaseError(f"{name}: the coarse edges leave a gap of {1e9 * gap:.3g} ns "
                         "in the dither phase")
    worst = max(results, key=lambda result: result["overshoot_v"])
    results += run_all("fine", fine_edges(worst["edge_s"], step), SHORT_LEVEL_S)
    worst = max(results, key=lambda result: result["overshoot_v"])
    confirm = run_all("long", [worst["edge_s"]], LONG_LEVEL_S)[0]
    if abs(confirm["drift_v"]) > LEVEL_DRIFT_V:
        raise PhaseError(f"{name}: the level at 100 to 110 us after the worst edge lies "
                         f"{1e3 * confirm['drift_v']:.3g} mV from that at 20 to 30 us")
    return results + [confirm], confirm, period, step


# ---------------------------------------------------------------
# Bench
# ---------------------------------------------------------------

def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["direction", "sweep", "edge_us", "phase", "overshoot_mv",
                         "level_mv", "dither_us"])
        for name, result in rows:
            writer.writerow([name, result["sweep"], f"{1e6 * result['edge_s']:.6f}",
                             f"{result['phase']:.4f}", f"{1e3 * result['overshoot_v']:.4f}",
                             f"{1e3 * result['level_v']:.4f}",
                             f"{1e6 * result['period_s']:.4f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="The step_phase bench, run by signoff at one corner")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        work = Path(environment("SIGNOFF_DIR"))
        rows, figures = [], {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool, \
                ThreadPoolExecutor(max_workers=len(DIRECTIONS)) as directions:
            sweeps = {name: directions.submit(sweep, work, header, netlist, name, pool)
                      for name in DIRECTIONS}
            for name, future in sweeps.items():
                results, confirm, period, step = future.result()
                rows += [(name, result) for result in results]
                figures[name] = {"overshoot_mv": 1e3 * confirm["overshoot_v"],
                                 "phase": confirm["phase"], "dither_us": 1e6 * period,
                                 "step_ns": 1e9 * step, "drift_uv": 1e6 * confirm["drift_v"],
                                 "runs": len(results),
                                 "reruns": len(list(work.glob(f"{name}_*/{RERUN_MARK}")))}
        write_table(work / "step_phase.csv", rows)
    except (PhaseError, StopError, ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"step_phase bench: {error}", file=sys.stderr)
        return 1

    for name in DIRECTIONS:
        print(f"overshoot_mv = {figures[name]['overshoot_mv']:.6g}")
    for name, item in figures.items():
        print(f"overshoot_{name}_mv = {item['overshoot_mv']:.6g}")
        print(f"phase_{name} = {item['phase']:.4f}")
        print(f"dither_{name}_us = {item['dither_us']:.5g}")
        print(f"step_{name}_ns = {item['step_ns']:.4g}")
        print(f"drift_{name}_uv = {item['drift_uv']:.4g}")
        print(f"runs_{name} = {item['runs']}")
        print(f"reruns_{name} = {item['reruns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
