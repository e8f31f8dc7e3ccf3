#!/usr/bin/env python3
# ---------------------------------------------------------------
# bench.py  thd bench: transistor THD, loop shares and the model
# ---------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from blocks import measure, read_blocks  # noqa: E402
from loop import CASES, ModelError, constant, peak_shares, simulate, sine  # noqa: E402

BLOCK_DECKS = ("sum", "det", "cmx", "out")
PARAM_LINE = re.compile(r"^\.param\s", re.IGNORECASE)
THD_AMPLITUDE = 0.3
CURVE_AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5)
FOLLOW_LEVELS = (0.35, 0.6, 0.85)

# The transistor run's window: 0.1 ms to settle, then one period
SETTLE_S = 0.1e-3
PERIOD_S = 1e-3


# ---------------------------------------------------------------
# Transistor runs
# ---------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the thd bench runs under signoff")
    return value


def write_deck(name, folder, header, netlist, amplitude=None, params=None):
    """The bench deck with signoff's header and netlist in place of its includes.

    An amplitude replaces the deck's own .param amp, and each entry of
    params the value of its name on the deck's .param lines.
    """
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [line for line in lines[1:]
            if not line.lower().startswith(".include $root/spice/")]
    values = dict(params or {})
    if amplitude is not None:
        values["amp"] = amplitude
    for key, value in values.items():
        pattern = re.compile(rf"(\b{re.escape(key)}\s*=\s*)[^\s{{}}]+", re.IGNORECASE)
        found = [index for index, line in enumerate(body)
                 if PARAM_LINE.match(line) and pattern.search(line)]
        if len(found) != 1:
            raise ModelError(f"benches/{name}.sp: {len(found)} '.param {key}' lines, expected 1")
        body[found[0]] = pattern.sub(lambda match: f"{match.group(1)}{value:.9g}",
                                     body[found[0]], count=1)
    deck = [lines[0], f".include {header}", f".include {netlist}", *body]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


def view_of(netlist):
    """extracted or schematic, from the cell lines that head the netlist."""
    notes = [line for line in Path(netlist).read_text().splitlines()[:20]
             if line.startswith("* kombuf")]
    if not notes:
        raise ModelError(f"{netlist}: no cell lines at its head")
    extracted = ["extracted" in line for line in notes]
    return "extracted" if all(extracted) else "schematic" if not any(extracted) else "mixed"


def start(folder):
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                            stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder):
    status = process.wait()
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise ModelError(f"{folder.name} run failed: {reason}")


def run_transistors(work, header, netlist, thd=True, amplitude=None):
    """The thd deck beside the four block decks, two ngspice runs at a time.

    Without the thd deck the block decks run one at a time, so a map
    over many corners keeps one ngspice run for each corner it runs.
    """
    for name in BLOCK_DECKS:
        write_deck(name, work / name, header, netlist)
    if thd:
        write_deck("thd", work / "thd", header, netlist, amplitude)
    running = start(work / "thd") if thd else None
    try:
        for name in BLOCK_DECKS:
            finish(start(work / name), work / name)
    finally:
        if running:
            finish(running, work / "thd")


# ---------------------------------------------------------------
# Model predictions
# ---------------------------------------------------------------

def thd_of(time, out, amplitude):
    amplitudes = np.abs(measure.harmonics(time, out, 1 / PERIOD_S, SETTLE_S, 10))
    return 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0], amplitudes[0] / amplitude


def predict(blocks, amplitude=THD_AMPLITUDE):
    """Model figures at the run's amplitude, with the curve over CURVE_AMPLITUDES."""
    main_amplitude = amplitude
    stop = SETTLE_S + PERIOD_S
    curve = []
    outside = 0
    for amplitude in sorted({*CURVE_AMPLITUDES, main_amplitude}):
        trace = simulate(blocks, sine(amplitude), stop, keep_from=SETTLE_S - 10e-6)
        thd, gain = thd_of(trace.time, trace.out, amplitude)
        shares = peak_shares(trace.gates, PERIOD_S, SETTLE_S, stop)
        curve.append({"amplitude_mvpk": 1e3 * amplitude, "thd_pct": thd, "gain": gain,
                      "peak_shares": shares["sum"], "peak_pull_down": shares["pull_down"],
                      "peak_push": shares["push"], "outside": trace.outside})
        outside += trace.outside
    main = next(point for point in curve if point["amplitude_mvpk"] == 1e3 * main_amplitude)

    # hold at 0.6 V, from the settled start over the hold bench's 100 us windows
    hold = simulate(blocks, constant(0.6), 700e-6, keep_from=590e-6)
    data = {"time": hold.time, "out": hold.out, "sp": hold.sp}
    ripple = measure.measure_ripple(data, "out", 100e-6)
    band = measure.measure_band(data, "sp", 600e-6, 700e-6)

    # DC follow at the follow bench's levels
    settled = {}
    for level in FOLLOW_LEVELS:
        trace = simulate(blocks, constant(level), 300e-6, keep_from=200e-6)
        settled[level] = measure.mean(trace.time, trace.out)
    low, middle, high = (settled[level] for level in FOLLOW_LEVELS)
    gain = (high - low) / (FOLLOW_LEVELS[2] - FOLLOW_LEVELS[0])

    return {
        "thd_pct": main["thd_pct"],
        "gain_error_pct": 100 * (1 - gain),
        "offset_mv": 1e3 * (middle - 0.6),
        "track_mv": 1e3 * max(abs(settled[level] - level) for level in FOLLOW_LEVELS),
        "ripple_mvpp": ripple["ripple_mvpp"],
        "band_mvpp": band["band_mvpp"],
        "dither_us": band["dither_us"],
        "peak_shares": main["peak_shares"],
        "peak_pull_down": main["peak_pull_down"],
        "peak_push": main["peak_push"],
        "outside_main": main["outside"],
        "outside_curves": outside,
        "thd_curve": {"amplitude_mvpk": [point["amplitude_mvpk"] for point in curve],
                      "thd_pct": [point["thd_pct"] for point in curve]},
    }


def curve_points(curve):
    volts = curve.first + curve.step * np.arange(len(curve.amps))
    return [round(float(v), 6) for v in volts], [1e6 * a for a in curve.amps]


def block_figures(blocks):
    laws = {}
    for case in CASES:
        t_d, k = blocks.decision_law(case)
        laws[case] = {"t_d_ns": 1e9 * t_d, "miller_ns_at_10mv_per_us": 1e9 * k / math.sqrt(1e4)}
    out_v, out_up = curve_points(blocks.out_up)
    out_v_down, out_down = curve_points(blocks.out_down)
    cmc_v, cmx_up = curve_points(blocks.cmx_up)
    cmc_v_down, cmx_down = curve_points(blocks.cmx_down)
    return {
        "r_mohm": [1e-6 * r for r in (blocks.r1, blocks.r2, blocks.r3, blocks.r4)],
        "a": blocks.a, "lag_sp_ns": 1e9 * blocks.lag_sp,
        "vt_p_mv": 1e3 * blocks.vt_p, "vt_n_mv": 1e3 * blocks.vt_n,
        "dead_zone_uv": [1e6 * blocks.dead_zone_p, 1e6 * blocks.dead_zone_n],
        "decision": laws,
        "skew_ns": [1e9 * blocks.skew_rise, 1e9 * blocks.skew_fall],
        "ccm_pf": 1e12 * blocks.ccm,
        "iout": {"out_v": out_v, "up_ua": out_up, "out_v_down": out_v_down, "dn_ua": out_down},
        "icmx": {"cmc_v": cmc_v, "up_ua": cmx_up, "cmc_v_down": cmc_v_down, "dn_ua": cmx_down},
    }


# ---------------------------------------------------------------
# Transistor figures of the thd run
# ---------------------------------------------------------------

def transistor_figures(path):
    """THD, the loop's shares about both extremes, and CMC there."""
    data = measure.read_wrdata(path)
    picks = ("v(src)", "v(xdut.DP)", "v(xdut.DN)", "v(vdd)", 1 / PERIOD_S, SETTLE_S)
    figures = measure.measure_thd(data, "v(out)", 1 / PERIOD_S, SETTLE_S)
    figures |= measure.measure_peak_shares(data, *picks)
    figures |= measure.measure_trough_shares(data, *picks)
    levels = measure.measure_extreme_levels(data, "v(src)", "v(xdut.CMC)", 1 / PERIOD_S, SETTLE_S)
    figures |= {"cmc_peak_v": levels["at_peak"], "cmc_trough_v": levels["at_trough"],
                "cmc_low_v": levels["lowest"], "cmc_high_v": levels["highest"]}
    return figures


# ---------------------------------------------------------------
# Bench
# ---------------------------------------------------------------

TRANSISTOR_PRINTS = ("thd_pct", "fund_mvpk", "peak_shares", "peak_pull_down", "peak_push",
                     "trough_shares", "trough_pull_up", "trough_pull",
                     "cmc_peak_v", "cmc_trough_v", "cmc_low_v", "cmc_high_v")
MODEL_PRINTS = ("thd_pct", "gain_error_pct", "offset_mv", "track_mv", "ripple_mvpp",
                "band_mvpp", "dither_us", "peak_shares")


def amplitude_of(environ):
    """The sine's amplitude: signoff's --at amp=..., else the thd row's."""
    text = environ.get("SIGNOFF_AMP")
    if not text:
        return THD_AMPLITUDE
    try:
        amplitude = float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_AMP={text!r} is not a number") from None
    if not 0 < amplitude < 0.6:
        raise ModelError(f"SIGNOFF_AMP={text!r} V leaves the supply range about 0.6 V")
    return amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(description="The thd bench, run by signoff at one corner")
    parser.add_argument("--no-thd", action="store_true",
                        help="run the four block decks and the model alone, without the transistor thd run")
    args = parser.parse_args(argv)

    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        work = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        amplitude = amplitude_of(os.environ)

        view = view_of(netlist)
        run_transistors(work, header, netlist, thd=not args.no_thd, amplitude=amplitude)
        blocks = read_blocks(work, vdd)
        predicted = predict(blocks, amplitude)
        transistor = None
        if not args.no_thd:
            transistor = transistor_figures(work / "thd" / "thd.txt")
    except (ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"thd bench: {error}", file=sys.stderr)
        return 1

    record = {"corner": corner, "view": view, "amplitude_mvpk": 1e3 * amplitude,
              "blocks": block_figures(blocks), "predicted": predicted}
    if transistor is not None:
        record["transistor"] = transistor
        record["thd_agree_db"] = abs(20 * math.log10(predicted["thd_pct"] / transistor["thd_pct"]))
    (work / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    if transistor is not None:
        for name in TRANSISTOR_PRINTS:
            print(f"{name} = {transistor[name]:.6g}")
    for name in MODEL_PRINTS:
        print(f"model_{name} = {predicted[name]:.5g}")
    if transistor is not None:
        print(f"thd_agree_db = {record['thd_agree_db']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
