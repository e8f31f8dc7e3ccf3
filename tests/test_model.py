# ---------------------------------------------------------------
# test_model.py  Known answers for the error model
# ---------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
from blocks import measure, read_blocks  # noqa: E402
from loop import (CASES, Blocks, Curve, ModelError, constant, peak_shares, peak_windows,  # noqa: E402
                  simulate, sine, state_shares)


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

def flat(amps):
    return Curve([0.0, 1.2], [amps, amps])


def same_law(rates, times):
    return {case: (rates, times) for case in CASES}


def relay_blocks(delay, dead_zone=0.0, current=1e-6, ccm=20e-12, **changes):
    """A bare relay loop: megohm-free network, no pole, one fixed delay."""
    blocks = Blocks(vdd=1.2, r1=1e15, r2=1e15, r3=1e15, r4=1e15, lag_sp=1e-15, tau_cmc=1e-15,
                    vt_p=0.6, vt_n=0.6, dead_zone_p=dead_zone, dead_zone_n=dead_zone,
                    decisions=same_law((1e3, 1e5), (delay, delay)),
                    skew_rise=0.0, skew_fall=0.0, ccm=ccm,
                    cmx_up=flat(current), cmx_down=flat(current),
                    out_up=flat(0.5e-6), out_down=flat(0.5e-6))
    for name, value in changes.items():
        setattr(blocks, name, value)
    return blocks


def buffer_blocks():
    """Round figures near the typical corner's block runs."""
    volts = np.linspace(0.05, 1.15, 111)
    return Blocks(vdd=1.2, r1=2.0e6, r2=2.0e6, r3=3.6e6, r4=3.6e6, lag_sp=450e-9, tau_cmc=400e-9,
                  vt_p=0.508, vt_n=0.508, dead_zone_p=0.6e-6, dead_zone_n=0.7e-6,
                  decisions=same_law((1.8e3, 5.1e3, 18e3), (152e-9, 136e-9, 117e-9)),
                  skew_rise=1e-9, skew_fall=-1e-9, ccm=20e-12,
                  cmx_up=flat(1.4e-6), cmx_down=flat(1.5e-6),
                  out_up=Curve(volts, 0.9e-6 - 0.3e-6 * volts**2),
                  out_down=Curve(volts, 1.2e-6 * (1 - np.exp(-volts / 0.35))))


def band_of(trace, start, stop):
    data = {"time": trace.time, "sp": trace.sp}
    return measure.measure_band(data, "sp", start, stop)


def thd_of(trace):
    amplitudes = np.abs(measure.harmonics(trace.time, trace.out, 1e3, 0.5e-3, 10))
    return 100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]


# ---------------------------------------------------------------
# Relay limit cycle
# ---------------------------------------------------------------

# SP slope s = (1 - a) I / Ccm; a relay with delay tau and hysteresis h
# gives a triangle of h + 2 s tau peak to peak and a period of
# 4 tau + 2 h / s.
@pytest.mark.parametrize("delay, dead_zone", [(100e-9, 0.0), (200e-9, 0.0), (100e-9, 2e-3)])
def test_relay_limit_cycle(delay, dead_zone):
    blocks = relay_blocks(delay, dead_zone)
    slope = (1 - blocks.a) * 1e-6 / blocks.ccm
    trace = simulate(blocks, constant(0.6), 40e-6, keep_from=10e-6, step=0.25e-9, keep_every=1)
    figures = band_of(trace, 20e-6, 40e-6)
    assert figures["band_mvpp"] == pytest.approx(1e3 * (dead_zone + 2 * slope * delay), rel=0.03)
    assert figures["dither_us"] == pytest.approx(1e6 * (4 * delay + 2 * dead_zone / slope), rel=0.03)
    # the two chains see the same node, so they push at most at rounding
    shares = state_shares(trace.gates, [(20e-6, 40e-6)], 40e-6)
    assert shares["10"] + shares["01"] < 2e-3


# With unequal delays the triangle overshoots the upper threshold by
# s t_up and the lower by s t_down.
@pytest.mark.parametrize("up, down", [(100e-9, 250e-9), (250e-9, 100e-9)])
def test_relay_takes_each_direction_law(up, down):
    laws = {"p_up": ((1e3, 1e5), (up, up)), "p_down": ((1e3, 1e5), (down, down)),
            "n_up": ((1e3, 1e5), (up, up)), "n_down": ((1e3, 1e5), (down, down))}
    blocks = relay_blocks(100e-9, decisions=laws)
    slope = (1 - blocks.a) * 1e-6 / blocks.ccm
    trace = simulate(blocks, constant(0.6), 40e-6, keep_from=10e-6, step=0.25e-9, keep_every=1)
    keep = trace.time > 20e-6
    assert 1e3 * (np.max(trace.sp[keep]) - 0.6) == pytest.approx(1e3 * slope * up, rel=0.05)
    assert 1e3 * (0.6 - np.min(trace.sp[keep])) == pytest.approx(1e3 * slope * down, rel=0.05)
    figures = band_of(trace, 20e-6, 40e-6)
    assert figures["dither_us"] == pytest.approx(1e6 * 2 * (up + down), rel=0.03)


# OUT is cut from SN, so the chain with the narrower dead zone decides
# alone, CMC stops and the output stage pushes OUT for the rest of the
# run: up when it is chain P, down when it is chain N.
@pytest.mark.parametrize("zone_p, zone_n, sign", [(0.0, 2e-3, 1), (2e-3, 0.0, -1)])
def test_each_chain_takes_its_own_dead_zone(zone_p, zone_n, sign):
    blocks = relay_blocks(100e-9, current=0.1e-6, dead_zone_p=zone_p, dead_zone_n=zone_n, r4=1e18)
    trace = simulate(blocks, constant(0.6), 20e-6, keep_from=0.0, step=0.25e-9, keep_every=1)
    assert sign * (trace.out[-1] - trace.out[0]) > 0.15


# The quicker chain on the way up decides first at every rising edge,
# so OUT drifts up when it is chain P and down when it is chain N.
@pytest.mark.parametrize("quick, slow, sign", [("p", "n", 1), ("n", "p", -1)])
def test_each_chain_takes_its_own_law(quick, slow, sign):
    laws = same_law((1e3, 1e5), (100e-9, 100e-9))
    laws[f"{quick}_up"] = ((1e3, 1e5), (50e-9, 50e-9))
    laws[f"{slow}_up"] = ((1e3, 1e5), (300e-9, 300e-9))
    blocks = relay_blocks(100e-9, decisions=laws)
    trace = simulate(blocks, constant(0.6), 20e-6, keep_from=0.0, step=0.25e-9, keep_every=1)
    assert sign * (trace.out[-1] - trace.out[0]) > 2e-3


def test_relay_band_scales_with_current():
    small = band_of(simulate(relay_blocks(100e-9, current=0.5e-6), constant(0.6), 30e-6,
                             keep_from=10e-6, step=0.25e-9, keep_every=1), 10e-6, 30e-6)
    large = band_of(simulate(relay_blocks(100e-9, current=1.0e-6), constant(0.6), 30e-6,
                             keep_from=10e-6, step=0.25e-9, keep_every=1), 10e-6, 30e-6)
    assert large["band_mvpp"] / small["band_mvpp"] == pytest.approx(2.0, rel=0.05)


# ---------------------------------------------------------------
# Output stage
# ---------------------------------------------------------------

def test_linear_output_stage_has_no_harmonics():
    blocks = buffer_blocks()
    transconductor = lambda p, n, out, sp, sn: 1e-4 * (sp - sn)  # noqa: E731
    linear = simulate(blocks, sine(0.3), 1.5e-3, keep_from=0.49e-3, stage=transconductor)
    gated = simulate(blocks, sine(0.3), 1.5e-3, keep_from=0.49e-3)
    assert thd_of(linear) < 0.005
    assert thd_of(gated) > 10 * thd_of(linear)


def test_source_against_r3_sets_the_gain():
    # the loop holds SP at VT, so the source sees R3 and the DC gain is
    # (a'/a) (1 - a) / (1 - a'), a' taking the source into the signal arm
    blocks = buffer_blocks()
    transconductor = lambda p, n, out, sp, sn: 1e-3 * (sp - sn)  # noqa: E731
    outs = []
    for level in (0.4, 0.8):
        trace = simulate(blocks, constant(level), 200e-6, keep_from=150e-6, stage=transconductor)
        outs.append(measure.mean(trace.time, trace.out))
    a = blocks.a
    a_source = blocks.r1 / (blocks.r1 + blocks.r3 + 100e3)
    expected = (a_source / a) * (1 - a) / (1 - a_source)
    assert (outs[1] - outs[0]) / 0.4 == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("lag", [300e-9, 120e-9, -120e-9, -300e-9])
def test_summing_node_lags_or_leads_a_ramp(lag):
    # CMC held by a huge Ccm and no extractor current: SP is the source's
    # share, late by a positive lag and early by a negative one
    blocks = buffer_blocks()
    blocks.lag_sp, blocks.ccm = lag, 1.0
    blocks.cmx_up = blocks.cmx_down = flat(0.0)
    rate = 1e3
    trace = simulate(blocks, lambda time: 0.5 + rate * time, 8e-6, keep_from=4e-6, keep_every=1)
    r_in = blocks.r3 + 100e3
    weight = (1 / r_in) / (1 / r_in + 1 / blocks.r1)
    share = (trace.sp - (1 - weight) * trace.cmc) / weight
    late = np.median(trace.time - (share - 0.5) / rate)
    assert late == pytest.approx(lag, abs=5e-9)


def test_curve_holds_its_ends_and_counts_them():
    curve = Curve([0.0, 0.5, 1.0], [1.0, 2.0, 4.0])
    assert curve(0.25) == pytest.approx(1.5)
    assert curve(0.75) == pytest.approx(3.0)
    assert curve(2.0) == 4.0 and curve(-1.0) == 1.0
    assert curve.outside == 2
    with pytest.raises(ModelError):
        Curve([0.0, 0.5, 1.5], [1.0, 2.0, 4.0])


# ---------------------------------------------------------------
# Peak shares
# ---------------------------------------------------------------

def gate_record(*changes):
    """(time, DP, DN) arrays from (time, "DP DN") pairs."""
    return tuple(np.array(column, dtype=float) for column in
                 zip(*((time, int(state[0]), int(state[1])) for time, state in changes)))


# Over 0.2 to 0.3 ms: state 11 for 30 us, 10 for 20 us and 01 for 10 us.
# The same states about the negative peak, and a push before the
# window, must not count.
KNOWN_RECORD = gate_record((0.0, "00"), (0.15e-3, "10"), (0.19e-3, "00"), (0.22e-3, "11"),
                           (0.25e-3, "10"), (0.27e-3, "00"), (0.28e-3, "01"), (0.29e-3, "00"),
                           (0.72e-3, "11"), (0.78e-3, "10"), (0.79e-3, "00"))


def test_peak_shares_of_a_known_record():
    shares = peak_shares(KNOWN_RECORD, 1e-3, 0.2e-3, 1.2e-3)
    assert shares["pull_down"] == pytest.approx(0.3, abs=1e-9)
    assert shares["push"] == pytest.approx(0.2, abs=1e-9)
    assert shares["sum"] == pytest.approx(0.5, abs=1e-9)


def test_peak_shares_tell_dp_from_dn():
    time, dp, dn = KNOWN_RECORD
    shares = peak_shares((time, dn, dp), 1e-3, 0.2e-3, 1.2e-3)
    assert shares["pull_down"] == pytest.approx(0.3, abs=1e-9)
    assert shares["push"] == pytest.approx(0.1, abs=1e-9)


def test_peak_shares_average_every_whole_window():
    # pull-down over the whole first window and a quarter of the second;
    # the window of the third period is cut by stop and left out
    record = gate_record((0.0, "00"), (0.2e-3, "11"), (0.3e-3, "00"), (1.2e-3, "11"),
                         (1.225e-3, "00"), (2.2e-3, "11"))
    assert peak_windows(1e-3, 0.1e-3, 2.25e-3) == [(pytest.approx(0.2e-3), pytest.approx(0.3e-3)),
                                                    (pytest.approx(1.2e-3), pytest.approx(1.3e-3))]
    shares = peak_shares(record, 1e-3, 0.1e-3, 2.25e-3)
    assert shares["pull_down"] == pytest.approx(0.625, abs=1e-9)
    assert shares["push"] == 0.0


def test_state_shares_add_to_one():
    shares = state_shares(KNOWN_RECORD, [(0.0, 1.2e-3)], 1.2e-3)
    assert sum(shares.values()) == pytest.approx(1.0)
    assert shares["01"] == pytest.approx(0.01e-3 / 1.2e-3)


@pytest.mark.parametrize("garble", ["level 2", "nan time", "falling time", "short DN", "empty",
                                    "start before record", "no whole window", "stop before last"])
def test_garbled_gate_record_fails(garble):
    time, dp, dn = (column.copy() for column in KNOWN_RECORD)
    start, stop = 0.2e-3, 1.2e-3
    if garble == "level 2":
        dp[3] = 2
    elif garble == "nan time":
        time[4] = np.nan
    elif garble == "falling time":
        time[4], time[5] = time[5], time[4]
    elif garble == "short DN":
        dn = dn[:-1]
    elif garble == "empty":
        time, dp, dn = np.array([]), np.array([]), np.array([])
    elif garble == "start before record":
        time = time + 0.25e-3
    elif garble == "no whole window":
        start, stop = 0.25e-3, 0.35e-3
    else:
        stop = 0.75e-3
        start = 0.1e-3
    with pytest.raises(ModelError):
        peak_shares((time, dp, dn), 1e-3, start, stop)


def test_simulation_records_its_gates():
    blocks = buffer_blocks()
    trace = simulate(blocks, sine(0.3), 0.5e-3, keep_from=0.19e-3)
    time, dp, dn = trace.gates
    assert time[0] == 0.0 and np.all(np.diff(time) > 0)
    assert np.all((np.diff(dp) != 0) | (np.diff(dn) != 0))
    shares = peak_shares(trace.gates, 1e-3, 0.2e-3, 0.5e-3)
    assert 0.0 < shares["sum"] <= 1.0


# ---------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------

def write_runs(folder):
    logs = {
        "sum": ["r1_mohm = 2.0", "r2_mohm = 2.0", "r3_mohm = 3.6", "r4_mohm = 3.6",
                "a_p = 0.357", "a_n = 0.357", "lag_sp_ns = 450", "tau_cmc_ns = 400"],
        "det": ["vt_p_mv = 508", "vt_n_mv = 509", "dead_zone_p_uv = 0.6", "dead_zone_n_uv = 0.7",
                "dead_zone_p_spread_uv = 0.01", "dead_zone_n_spread_uv = 0.02",
                *[line for case, scale in zip(CASES, (1.0, 1.1, 1.2, 1.3))
                  for line in (f"rate_{case}_mv_per_us = 1.8", f"t_det_{case}_ns = {152 * scale:g}",
                               f"rate_{case}_mv_per_us = 5.1", f"t_det_{case}_ns = {136 * scale:g}",
                               f"rate_{case}_mv_per_us = 18", f"t_det_{case}_ns = {117 * scale:g}")],
                "skew_ns = 0.9", "skew_ns = -1.2"],
        "cmx": ["icmx_min_ua = 1.07", "ccm_pf = 20.3"],
        "out": ["iout_balance_pct = 18"],
    }
    for name, lines in logs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text("Doing analysis\n" + "\n".join(lines) + "\n")
    volts = np.linspace(0.05, 1.15, 111)
    for name, current, gates, level in (("cmx_up", "cmx_up_ua", "v(dp) v(dn)", 0.0),
                                        ("cmx_dn", "cmx_dn_ua", "v(dp) v(dn)", 1.2),
                                        ("out_up", "out_up_ua", "v(dpb) v(dn)", 0.0),
                                        ("out_dn", "out_dn_ua", "v(dpb) v(dn)", 1.2)):
        block = "cmx" if name.startswith("cmx") else "out"
        # the state holds up to 0.8 V only, as where SP reaches VT
        held = np.where(volts < 0.795, level, 1.2 - level)
        rows = [f"{v:.6e} {1.0 + v:.6e} {g:.6e} {g:.6e}" for v, g in zip(volts, held)]
        (folder / block / f"{name}.txt").write_text(f"v-sweep {current} {gates}\n" + "\n".join(rows) + "\n")


def test_block_runs_give_the_parameters(tmp_path):
    write_runs(tmp_path)
    blocks = read_blocks(tmp_path, 1.2)
    assert blocks.a == pytest.approx(2.0 / 5.6)
    assert blocks.vt_n - blocks.vt_p == pytest.approx(1e-3)
    assert (blocks.dead_zone_p, blocks.dead_zone_n) == (pytest.approx(0.6e-6), pytest.approx(0.7e-6))
    assert blocks.ccm == pytest.approx(20.3e-12)
    assert blocks.out_up.last == pytest.approx(0.79) and blocks.out_up.first == pytest.approx(0.05)
    assert blocks.cmx_down(0.5) == pytest.approx(1.5e-6)
    laws = [blocks.decision_law(case) for case in CASES]
    assert all(t_d > 0 and k > 0 for t_d, k in laws)
    # every case keeps its own times, so the laws scale as written
    for (t_d, k), scale in zip(laws, (1.0, 1.1, 1.2, 1.3)):
        assert t_d == pytest.approx(scale * laws[0][0]) and k == pytest.approx(scale * laws[0][1])


# a garbled log: the block, the line as written and the line as garbled
GARBLED_LINES = {
    "word for number": ("sum", "r3_mohm = 3.6", "r3_mohm = three"),
    "one skew": ("det", "skew_ns = -1.2\n", ""),
    "no chain N law": ("det", "t_det_n_down_ns", "t_det_ns"),
    "no dead zone": ("det", "dead_zone_n_uv = 0.7\n", ""),
    "no zone spread": ("det", "dead_zone_p_spread_uv = 0.01\n", ""),
    "zone below zero on both grids": ("det", "dead_zone_n_uv = 0.7", "dead_zone_n_uv = -0.5"),
    "negative spread": ("det", "dead_zone_p_spread_uv = 0.01", "dead_zone_p_spread_uv = -0.01"),
}


@pytest.mark.parametrize("garble", ["missing log", "missing curve", "no held state", *GARBLED_LINES])
def test_garbled_or_missing_block_figure_fails(tmp_path, garble):
    write_runs(tmp_path)
    if garble == "missing log":
        (tmp_path / "det" / "run.log").unlink()
    elif garble in GARBLED_LINES:
        block, written, garbled = GARBLED_LINES[garble]
        log = tmp_path / block / "run.log"
        assert written in log.read_text()
        log.write_text(log.read_text().replace(written, garbled))
    elif garble == "missing curve":
        (tmp_path / "out" / "out_dn.txt").unlink()
    else:
        curve = tmp_path / "cmx" / "cmx_up.txt"
        curve.write_text(curve.read_text().replace(" 0.000000e+00 0.000000e+00", " 6.000000e-01 6.000000e-01"))
    with pytest.raises(ModelError):
        read_blocks(tmp_path, 1.2)


@pytest.mark.parametrize("zone, spread, read", [(-0.513, 0.835, 0.0), (-2.49, 2.85, 0.0), (0.0, 0.0, 0.0),
                                                (0.654, 0.001, 0.654)])
def test_dead_zone_that_the_grids_do_not_resolve_reads_zero(tmp_path, zone, spread, read):
    write_runs(tmp_path)
    log = tmp_path / "det" / "run.log"
    log.write_text(log.read_text().replace("dead_zone_n_uv = 0.7", f"dead_zone_n_uv = {zone}")
                   .replace("dead_zone_n_spread_uv = 0.02", f"dead_zone_n_spread_uv = {spread}"))
    blocks = read_blocks(tmp_path, 1.2)
    assert blocks.dead_zone_n == pytest.approx(1e-6 * read, abs=1e-15)
    assert blocks.dead_zone_p == pytest.approx(0.6e-6)


def test_decision_times_that_grow_with_rate_fail():
    blocks = buffer_blocks()
    blocks.decisions["n_down"] = ((1.8e3, 5.1e3, 18e3), (100e-9, 120e-9, 150e-9))
    blocks.decision_law("p_up")
    with pytest.raises(ModelError):
        blocks.decision_law("n_down")


# ---------------------------------------------------------------
# Bench plumbing
# ---------------------------------------------------------------

def test_deck_takes_signoff_includes(tmp_path):
    bench.write_deck("thd", tmp_path, "/h/header.spice", "/n/cells.spice")
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert not any("$ROOT/spice" in line for line in lines)
    assert lines[0].startswith("kombuf thd")


def test_view_from_netlist_head(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n* kombuf, extracted by Magic\n* kombuf_sum, extracted by Magic\n")
    assert bench.view_of(netlist) == "extracted"
    netlist.write_text("* cells\n* kombuf, schematic\n* kombuf_sum, schematic\n")
    assert bench.view_of(netlist) == "schematic"
    netlist.write_text(".subckt kombuf IN OUT VDD VSS\n")
    with pytest.raises(ModelError):
        bench.view_of(netlist)


@pytest.mark.parametrize("thd", [True, False])
def test_block_decks_run_one_at_a_time_beside_the_thd_deck(tmp_path, monkeypatch, thd):
    events = []
    monkeypatch.setattr(bench, "start", lambda folder: events.append(("start", folder.name)) or folder.name)
    monkeypatch.setattr(bench, "finish", lambda name, folder: events.append(("finish", name)))
    bench.run_transistors(tmp_path, "/h/header.spice", "/n/cells.spice", thd=thd)

    blocks = [event for event in events if event[1] != "thd"]
    assert blocks == [(step, name) for name in bench.BLOCK_DECKS for step in ("start", "finish")]
    if thd:
        assert events[0] == ("start", "thd") and events[-1] == ("finish", "thd")
    else:
        assert len(events) == len(blocks)
    assert (tmp_path / "thd" / "run.sp").is_file() == thd


def test_deck_takes_the_amplitude(tmp_path):
    bench.write_deck("thd", tmp_path, "/h/header.spice", "/n/cells.spice", 0.33)
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert [line for line in lines if line.lower().startswith(".param amp")] == [".param amp = 0.33"]


@pytest.mark.parametrize("environ, amplitude", [({}, 0.3), ({"SIGNOFF_AMP": "0.36"}, 0.36),
                                                ({"SIGNOFF_AMP": "0.05"}, 0.05)])
def test_amplitude_from_signoff(environ, amplitude):
    assert bench.amplitude_of(environ) == amplitude


@pytest.mark.parametrize("text", ["high", "0.7", "-0.3"])
def test_garbled_amplitude_fails(text):
    with pytest.raises(ModelError, match="SIGNOFF_AMP"):
        bench.amplitude_of({"SIGNOFF_AMP": text})


def write_thd_run(path, second=0.003, columns=("v(out)", "v(src)", "v(vdd)", "v(xdut.DP)", "v(xdut.DN)",
                                                  "v(xdut.CMC)")):
    """A 300 mVpk output with a second harmonic, DP high about the peak for
    0.02 ms and DN about the trough for 0.03 ms, CMC against the source."""
    time = np.arange(0.09e-3, 1.1e-3, 50e-9)
    phase = 2 * np.pi * 1e3 * time
    data = {"time": time, "v(out)": 0.6 + 0.3 * np.sin(phase) + second * np.sin(2 * phase),
            "v(src)": 0.6 + 0.3 * np.sin(phase), "v(vdd)": np.full_like(time, 1.2),
            "v(xdut.DP)": np.where((time > 0.24e-3) & (time < 0.26e-3), 1.2, 0.0),
            "v(xdut.DN)": np.where((time > 0.74e-3) & (time < 0.77e-3), 1.2, 0.0),
            "v(xdut.CMC)": 0.5 - 0.5 * np.sin(phase)}
    names = ["time", *columns]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([data[name] for name in names]), fmt="%.15e")
    return path


def test_transistor_figures_of_a_known_run(tmp_path):
    figures = bench.transistor_figures(write_thd_run(tmp_path / "thd.txt"))
    assert figures["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["fund_mvpk"] == pytest.approx(300, rel=1e-4)
    assert figures["peak_push"] == pytest.approx(0.2, abs=0.01)
    assert figures["trough_pull"] == pytest.approx(0.3, abs=0.01)
    assert figures["trough_shares"] == pytest.approx(1.0, abs=0.01)
    assert figures["cmc_trough_v"] > 0.99 > 0.01 > figures["cmc_peak_v"]
    assert figures["cmc_high_v"] == pytest.approx(1.0, abs=1e-4)


def test_transistor_figures_fail_without_cmc(tmp_path):
    path = write_thd_run(tmp_path / "thd.txt", columns=("v(out)", "v(src)", "v(vdd)", "v(xdut.DP)", "v(xdut.DN)"))
    with pytest.raises(measure.MeasureError, match="CMC"):
        bench.transistor_figures(path)
