# ---------------------------------------------------------------
# test_step_phase.py  Known answers for the phase-swept step bench
# ---------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import step_phase  # noqa: E402
from bench import write_deck  # noqa: E402
from loop import ModelError  # noqa: E402

PERIOD = 1.0e-6


# ---------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------

def square(time, period, start, high=1.2):
    return np.where(np.mod(time - start, period) < period / 2, high, 0.0)


def edge_run(edge=12.3e-6, size=0.1, overshoot=5e-3, dither_start=0.2e-6, stop=None):
    """One source edge, OUT reaching the new level with a bump of overshoot."""
    first = 0.55 if size > 0 else 0.65
    stop = stop if stop is not None else edge + step_phase.SHORT_LEVEL_S[1] + 0.5e-6
    peak = edge + 5e-6
    time = np.unique(np.concatenate((np.arange(0, stop, 5e-9), [edge, edge + 1e-6, peak, stop])))
    after = np.clip((time - edge) / 1e-6, 0, 1)
    source = first + size * after
    rise = np.clip((time - edge) / 4e-6, 0, 1)
    bump = np.exp(-((time - peak) / 1e-6) ** 2) * (time > edge)
    out = first + size * rise + np.sign(size) * overshoot * bump
    return {"time": time, "v(out)": out, "v(src)": source,
            "v(xdut.DP)": square(time, PERIOD, dither_start),
            "v(xdut.DN)": square(time, PERIOD, dither_start + 0.1e-6)}


# ---------------------------------------------------------------
# One edge
# ---------------------------------------------------------------

@pytest.mark.parametrize("size, overshoot", [(0.1, 5e-3), (-0.1, 5e-3), (0.1, 12e-3), (-0.1, 2e-3)])
def test_edge_overshoot_and_level(size, overshoot):
    figures = step_phase.measure_edge(edge_run(size=size, overshoot=overshoot), size,
                                      step_phase.SHORT_LEVEL_S)
    assert figures["overshoot_v"] == pytest.approx(overshoot, abs=2e-6)
    assert figures["level_v"] == pytest.approx((0.55 if size > 0 else 0.65) + size, abs=1e-6)
    assert figures["edge_s"] == pytest.approx(12.3e-6, abs=1e-12)


@pytest.mark.parametrize("dither_start, phase", [(0.2e-6, 0.1), (0.55e-6, 0.75)])
def test_edge_phase_from_dp(dither_start, phase):
    figures = step_phase.measure_edge(edge_run(dither_start=dither_start), 0.1,
                                      step_phase.SHORT_LEVEL_S)
    assert figures["phase"] == pytest.approx(phase, abs=0.01)
    assert figures["period_s"] == pytest.approx(PERIOD, rel=1e-3)


def test_long_run_reports_drift():
    run = edge_run(stop=12.3e-6 + 110.5e-6)
    run["v(out)"] = run["v(out)"] + 0.3e-3 * (run["time"] > 12.3e-6 + 50e-6)
    figures = step_phase.measure_edge(run, 0.1, step_phase.LONG_LEVEL_S)
    assert figures["drift_v"] == pytest.approx(0.3e-3, abs=1e-6)


def test_edge_that_never_arrives_fails():
    run = edge_run()
    run["v(out)"] = np.full_like(run["time"], 0.55)
    with pytest.raises(step_phase.PhaseError, match="output moved"):
        step_phase.measure_edge(run, 0.1, step_phase.SHORT_LEVEL_S)


def test_source_of_another_size_fails():
    with pytest.raises(step_phase.PhaseError, match="source moved"):
        step_phase.measure_edge(edge_run(size=0.05), 0.1, step_phase.SHORT_LEVEL_S)


def test_two_source_edges_fail():
    run = edge_run()
    run["v(src)"] = run["v(src)"] + 0.01 * (run["time"] > 30e-6)
    with pytest.raises(step_phase.PhaseError, match="edges"):
        step_phase.measure_edge(run, 0.1, step_phase.SHORT_LEVEL_S)


def test_missing_column_fails():
    run = edge_run()
    del run["v(xdut.DN)"]
    with pytest.raises(measure.MeasureError):
        step_phase.measure_edge(run, 0.1, step_phase.SHORT_LEVEL_S)


# ---------------------------------------------------------------
# Edge placement
# ---------------------------------------------------------------

@pytest.mark.parametrize("period", [0.895e-6, 1.424e-6, 25e-9 * 40])
def test_coarse_edges_cover_one_period_in_25_ns_or_less(period):
    edges, step = step_phase.coarse_edges(period)
    assert step <= step_phase.COARSE_MAX_S * (1 + 1e-12)
    assert edges[0] == step_phase.FIRST_EDGE_S
    assert edges[-1] - edges[0] >= period * (1 - 1e-12)
    assert np.allclose(np.diff(edges), step)


def test_fine_edges_surround_the_worst():
    edges = step_phase.fine_edges(20e-6, 25e-9)
    offsets = np.round((np.array(edges) - 20e-6) / 2.5e-9, 6)
    assert sorted(offsets) == [k for k in range(-9, 10) if k]


# ---------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------

def peaked(centre, width=15e-9, height=15e-3, floor=3e-3):
    """Overshoot against phase: a narrow peak at centre, in periods."""
    def overshoot(phase):
        distance = min(abs(phase - centre), 1 - abs(phase - centre)) * PERIOD
        return floor + max(0.0, height - floor) * max(0.0, 1 - distance / width)
    return overshoot


def fake_runs(monkeypatch, overshoot, drift=0.0):
    calls = []

    def run_edge(folder, header, netlist, first, size, edge, level, span):
        phase = np.mod((edge - step_phase.FIRST_EDGE_S) / PERIOD + 0.3, 1.0)
        calls.append((folder.name, edge, level))
        result = {"edge_s": edge, "phase": phase, "period_s": PERIOD,
                  "overshoot_v": overshoot(phase), "level_v": first + size}
        if level == step_phase.LONG_LEVEL_S:
            result["drift_v"] = drift
        return result

    monkeypatch.setattr(step_phase, "run_edge", run_edge)
    monkeypatch.setattr(step_phase, "reference_period",
                        lambda *args: (PERIOD, step_phase.FIRST_EDGE_S, step_phase.PHASE_SPAN_S))
    return calls


@pytest.mark.parametrize("centre", [0.37, 0.3712, 0.3788, 0.96])
def test_sweep_finds_a_narrow_peak_between_coarse_edges(tmp_path, monkeypatch, centre):
    calls = fake_runs(monkeypatch, peaked(centre))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results, confirm, period, step = step_phase.sweep(tmp_path, "h", "n", "rise", pool)
    best = max(peaked(centre)(np.mod(k / 4000, 1)) for k in range(4000))
    assert confirm["overshoot_v"] == pytest.approx(best, rel=0.1)
    assert confirm["overshoot_v"] == max(result["overshoot_v"] for result in results)
    assert calls[-1][2] == step_phase.LONG_LEVEL_S and calls[-1][1] == confirm["edge_s"]
    assert sum(1 for name, _, _ in calls if "_fine_" in name) == 18


@pytest.mark.parametrize("first, second", [(0.2, 0.7), (0.7, 0.2)])
def test_sweep_keeps_the_larger_of_two_peaks(tmp_path, monkeypatch, first, second):
    small, large = peaked(first, height=9e-3), peaked(second, height=13e-3)
    fake_runs(monkeypatch, lambda phase: max(small(phase), large(phase)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        _, confirm, _, _ = step_phase.sweep(tmp_path, "h", "n", "fall", pool)
    assert confirm["phase"] == pytest.approx(second, abs=0.005)
    assert confirm["overshoot_v"] == pytest.approx(13e-3, rel=0.05)


def test_sweep_refuses_a_drifting_level(tmp_path, monkeypatch):
    fake_runs(monkeypatch, peaked(0.5), drift=0.2e-3)
    with ThreadPoolExecutor(max_workers=2) as pool, \
            pytest.raises(step_phase.PhaseError, match="level"):
        step_phase.sweep(tmp_path, "h", "n", "rise", pool)


# ---------------------------------------------------------------
# Reference run
# ---------------------------------------------------------------

def write_reference(path, periods, switch=8e-6):
    time = np.linspace(0, step_phase.REFERENCE_S, 4801)
    period = np.where(time < switch, periods[0], periods[1])
    phase = np.cumsum(np.gradient(time) / period)
    dp = np.where(np.mod(phase, 1.0) < 0.5, 1.2, 0.0)
    names = ("time", "v(out)", "v(src)", "v(xdut.DP)", "v(xdut.DN)")
    table = np.column_stack((time, np.full_like(time, 0.55), np.full_like(time, 0.55), dp, dp))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.15e")


@pytest.mark.parametrize("periods, settled", [((1.0e-6, 1.0e-6), True), ((0.9e-6, 1.0e-6), False)])
def test_reference_run_requires_a_settled_dither(tmp_path, monkeypatch, periods, settled):
    monkeypatch.setattr(step_phase, "run_deck",
                        lambda folder, *args: write_reference(folder / "step.txt", periods))
    if settled:
        period, edge, span = step_phase.reference_period(tmp_path, "h", "n", 0.55)
        assert period == pytest.approx(periods[1], rel=0.01)
        assert (edge, span) == (step_phase.FIRST_EDGE_S, step_phase.PHASE_SPAN_S)
    else:
        with pytest.raises(step_phase.PhaseError, match="not settled"):
            step_phase.reference_period(tmp_path, "h", "n", 0.55)


@pytest.mark.parametrize("period", [1.5e-6, 1.9e-6])
def test_long_dither_periods_move_the_first_edge(tmp_path, monkeypatch, period):
    monkeypatch.setattr(step_phase, "run_deck",
                        lambda folder, *args: write_reference(folder / "step.txt", (period, period)))
    found, edge, span = step_phase.reference_period(tmp_path, "h", "n", 0.55)
    assert found == pytest.approx(period, rel=0.01)
    assert edge == pytest.approx(2 * 3.5 * found + 4e-6)
    assert span == pytest.approx(max(6e-6, 3.5 * found))
    edges, _ = step_phase.coarse_edges(found, edge)
    assert edges[0] == edge


def test_period_too_long_for_the_reference_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_phase, "run_deck",
                        lambda folder, *args: write_reference(folder / "step.txt", (3.5e-6, 3.5e-6)))
    with pytest.raises(step_phase.PhaseError, match="reference run"):
        step_phase.reference_period(tmp_path, "h", "n", 0.55)


def test_reference_run_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_phase, "run_deck", lambda *args: None)
    with pytest.raises(measure.MeasureError):
        step_phase.reference_period(tmp_path, "h", "n", 0.55)


# ---------------------------------------------------------------
# Deck and command line
# ---------------------------------------------------------------

def test_deck_takes_each_run_parameter(tmp_path):
    write_deck("step_phase", tmp_path, "/h/header.spice", "/n/cells.spice",
               params={"first": 0.65, "size": -0.1, "edge": 12.5e-6, "stop": 38e-6, "keep": 5e-6})
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert [line for line in lines if line.startswith(".param")] == [
        ".param first = 0.65 size = -0.1 edge = 1.25e-05 stop = 3.8e-05 keep = 5e-06"]


def fake_ngspice(monkeypatch, stops):
    """ngspice stand-in: the first `stops` runs stop with a too small timestep."""
    calls = []

    def run(command, cwd, stdout, stderr):
        deck = (Path(cwd) / "run.sp").read_text()
        calls.append(next(line for line in deck.splitlines() if line.startswith(".param")))
        if len(calls) <= stops:
            stdout.write("doAnalyses: TRAN:  Timestep too small; time = 2.09527e-05, "
                         "timestep = 1.25e-20: trouble with node \"in\"\n"
                         "Error: incomplete or empty netlist\n")
        else:
            stdout.write("Total analysis time (seconds) = 1\n")

        class Done:
            returncode = 0
        return Done()
    monkeypatch.setattr(step_phase.subprocess, "run", run)
    monkeypatch.setattr(step_phase.measure, "read_wrdata", lambda path: {})
    monkeypatch.setattr(step_phase, "measure_edge", lambda *args: {"overshoot_v": 1e-3})
    return calls


def edges_run(calls):
    return [float(call.split("edge = ")[1].split()[0]) for call in calls]


def test_edge_that_stops_runs_again_1_ns_later(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, stops=1)
    step_phase.run_edge(tmp_path, "/h/header.spice", "/n/cells.spice", 0.55, 0.1, 15.1e-6,
                        step_phase.SHORT_LEVEL_S)
    assert edges_run(calls) == pytest.approx([15.1e-6, 15.101e-6], abs=1e-15)
    assert "Timestep too small" in (tmp_path / step_phase.RERUN_MARK).read_text()
    assert "Timestep too small" in (tmp_path / "stopped.log").read_text()
    assert "Timestep too small" not in (tmp_path / "run.log").read_text()


def test_edge_that_completes_is_run_once(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, stops=0)
    step_phase.run_edge(tmp_path, "/h/header.spice", "/n/cells.spice", 0.55, 0.1, 15.1e-6,
                        step_phase.SHORT_LEVEL_S)
    assert len(calls) == 1 and not (tmp_path / step_phase.RERUN_MARK).exists()


def test_edge_that_stops_twice_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, stops=2)
    with pytest.raises(step_phase.PhaseError, match="1 ns later too"):
        step_phase.run_edge(tmp_path, "/h/header.spice", "/n/cells.spice", 0.55, 0.1, 15.1e-6,
                            step_phase.SHORT_LEVEL_S)


def test_reference_run_that_stops_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, stops=1)
    with pytest.raises(step_phase.PhaseError, match="Timestep too small"):
        step_phase.reference_period(tmp_path, "/h/header.spice", "/n/cells.spice", 0.55)


def test_deck_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(ModelError, match="nothing"):
        write_deck("step_phase", tmp_path, "/h/header.spice", "/n/cells.spice",
                   params={"nothing": 1.0})


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert step_phase.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# ---------------------------------------------------------------
# Document table
# ---------------------------------------------------------------

sys.path.insert(0, str(ROOT / "doc"))
import step_phase_table as table_script  # noqa: E402


def write_corner(run, corner, rise=15.4, fall=12.1, up=1.0, rates=(1.8, 16.0, 5.4),
                 times=(700.0, 500.0, 600.0)):
    spec = run / "run" / "spec"
    for bench in ("step_phase", "out", "det"):
        (spec / bench / corner).mkdir(parents=True, exist_ok=True)
    (spec / "step_phase" / corner / "command.log").write_text(
        f"overshoot_mv = {rise}\novershoot_mv = {fall}\novershoot_rise_mv = {rise}\n"
        f"phase_rise = 0.4136\ndither_rise_us = 0.8952\nruns_rise = 57\n"
        f"overshoot_fall_mv = {fall}\nphase_fall = 0.7178\ndither_fall_us = 0.8950\nruns_fall = 57\n")
    (spec / "out" / corner / "run.log").write_text(
        f"iout_up_ua = 1.4\niout_up_ua = {up}\niout_up_ua = 0.8\n"
        "iout_dn_ua = 0.7\niout_dn_ua = 0.5\niout_dn_ua = 0.4\n")
    det = "".join(f"rate_n_up_mv_per_us = {rate}\nt_dec_n_up_ns = {time}\n"
                  f"rate_n_down_mv_per_us = {rate}\nt_dec_n_down_ns = {time}\n"
                  for rate, time in zip(rates, times))
    (spec / "det" / corner / "run.log").write_text(det)


def write_run(folder, commit, corners, **figures):
    folder.mkdir(parents=True)
    (folder / "commit.txt").write_text(commit + "\n")
    for corner in corners:
        write_corner(folder, corner, **figures)
    return folder


@pytest.mark.parametrize("rates, times", [((1.8, 16.0, 5.4), (700.0, 500.0, 600.0)),
                                          ((16.0, 1.8, 5.4), (500.0, 700.0, 600.0))])
def test_table_gives_s_times_t_dec_at_the_ramp_a_s(tmp_path, rates, times):
    run = write_run(tmp_path / "a", "1234abc", ["ff_1p32V_0C"], rates=rates, times=times)
    figures = table_script.corner_figures(run / "run" / "spec", "ff_1p32V_0C")
    # 1 uA into 50 pF is 20 mV/us, so SN ramps at a*20 = 7.14 mV/us
    rate = table_script.ARM_RATIO * 20.0
    expected = 600.0 - 100.0 * np.log(rate / 5.4) / np.log(16.0 / 5.4)
    assert figures["t_up"] == pytest.approx(expected)
    assert figures["st_up"] == pytest.approx(20.0 * expected * 1e-3)
    assert (figures["rise"], figures["fall"]) == (15.4, 12.1)


def test_decision_time_holds_its_end_values_outside_the_ramps():
    det = {"rate_n_up_mv_per_us": [1.8, 5.4, 16.0], "t_dec_n_up_ns": [700.0, 600.0, 500.0]}
    assert table_script.at_rate(det, "n_up", 40.0) == 500.0
    assert table_script.at_rate(det, "n_up", 1.0) == 700.0
    with pytest.raises(table_script.SheetError):
        table_script.at_rate({"rate_n_up_mv_per_us": [1.8], "t_dec_n_up_ns": [700.0, 600.0]},
                             "n_up", 5.0)


def test_table_marks_each_corner_against_15_mv(tmp_path):
    first = write_run(tmp_path / "a", "1234abc", ["ff_1p32V_0C"], rise=15.4)
    second = write_run(tmp_path / "b", "5678def", ["tt_1p08V_0C"], rise=9.0, fall=14.9)
    lines = table_script.table([first, second], ["tt_1p08V_0C", "ff_1p32V_0C"])
    text = "\n".join(lines)
    assert "1234abc (ff_1p32V_0C)" in text and "5678def (tt_1p08V_0C)" in text
    rows = text.split("   * - ")[2:]
    assert rows[0].startswith("tt_1p08V_0C") and rows[0].rstrip().endswith("met")
    assert rows[1].startswith("ff_1p32V_0C") and rows[1].rstrip().endswith("missed")


def test_table_refuses_a_corner_in_two_runs_or_none(tmp_path):
    first = write_run(tmp_path / "a", "1234abc", ["ff_1p32V_0C"])
    second = write_run(tmp_path / "b", "5678def", ["ff_1p32V_0C"])
    with pytest.raises(table_script.SheetError, match="2 of the runs"):
        table_script.table([first, second], ["ff_1p32V_0C"])
    with pytest.raises(table_script.SheetError, match="0 of the runs"):
        table_script.table([first], ["tt_1p08V_0C"])


def test_table_takes_the_run_that_completed_a_corner(tmp_path):
    stopped = write_run(tmp_path / "a", "1234abc", ["ff_1p32V_0C"], rise=99.0)
    (stopped / "run" / "spec" / "step_phase" / "ff_1p32V_0C" / "command.log").write_text(
        "step_phase bench: rise_coarse_004: exit status -15\n")
    finished = write_run(tmp_path / "b", "5678def", ["ff_1p32V_0C"], rise=15.4)
    assert table_script.located([stopped, finished], "ff_1p32V_0C") == finished
    assert "15.40 (0.414)" in "\n".join(table_script.table([stopped, finished], ["ff_1p32V_0C"]))


def test_table_counts_the_runs_made_again(tmp_path):
    run = write_run(tmp_path / "a", "1234abc", ["tt_1p32V_0C"], rise=5.0)
    for folder in ("rise_coarse_006", "rise_coarse_025"):
        marked = run / "run" / "spec" / "step_phase" / "tt_1p32V_0C" / folder
        marked.mkdir()
        (marked / step_phase.RERUN_MARK).write_text("Timestep too small\n")
    text = "\n".join(table_script.table([run], ["tt_1p32V_0C"]))
    assert "     - 114 (2 edges 1 ns later)" in text


def test_table_refuses_a_missing_figure(tmp_path):
    run = write_run(tmp_path / "a", "1234abc", ["ff_1p32V_0C"])
    log = run / "run" / "spec" / "step_phase" / "ff_1p32V_0C" / "command.log"
    log.write_text(log.read_text().replace("phase_fall = 0.7178\n", ""))
    with pytest.raises(table_script.SheetError, match="phase_fall"):
        table_script.corner_figures(run / "run" / "spec", "ff_1p32V_0C")


def test_table_takes_only_the_corners_named(tmp_path):
    first = write_run(tmp_path / "a", "1234abc", ["ff_1p32V_0C"], rise=15.4)
    document = tmp_path / "crossings.rst"
    document.write_text(f"head\n{table_script.BEGIN}\nold\n{table_script.END}\ntail\n")
    table_script.main([str(first), "--document", str(document), "--corners", "ff_1p32V_0C"])
    text = document.read_text()
    assert "ff_1p32V_0C" in text and "tt_1p08V_0C" not in text and "old" not in text
    with pytest.raises(SystemExit):
        table_script.main([str(first), "--document", str(document), "--corners", "nokit_corner"])
    with pytest.raises(SystemExit):
        table_script.main([str(first), "--document", str(document), "--corners", "ff_1p32V_0C,tt_1p08V_0C"])

