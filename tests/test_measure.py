# ---------------------------------------------------------------
# test_measure.py  Known answers for the transient measurements
# ---------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, table, fmt="%.15e")
    return path


def run_cli_all(*arguments):
    """Every value of each printed name, in order."""
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return result, figures


def run_cli(*arguments):
    """The last value of each printed name."""
    result, figures = run_cli_all(*arguments)
    return result, {name: values[-1] for name, values in figures.items()}


def grid(stop, count, burst_from, burst_to, seed, extra=()):
    """Random time points with a dense burst, like an adaptive step."""
    rng = np.random.default_rng(seed)
    random_points = rng.uniform(0, stop, count)
    burst = np.linspace(burst_from, burst_to, count // 4)
    return np.unique(np.concatenate(([0, stop], random_points, burst, extra)))


def tones(time, offset, amplitudes, f0, phases):
    signal = np.full_like(time, offset)
    for k, (amplitude, phase) in enumerate(zip(amplitudes, phases), 1):
        signal += amplitude * np.sin(2 * np.pi * k * f0 * time + phase)
    return signal


def triangle(time, vertex_time, vertex_value):
    """Piecewise-linear signal with every vertex placed on the grid."""
    time = np.unique(np.concatenate((time, vertex_time)))
    return time, np.interp(time, vertex_time, vertex_value)


# ---------------------------------------------------------------
# THD and PSRR
# ---------------------------------------------------------------

F0 = 1000.0
AMPLITUDES = (0.3, 0.003, 0.0015)
PHASES = (0.2, 1.0, -0.7)
THD_TRUE = 100 * np.hypot(0.01, 0.005)


@pytest.mark.parametrize("start", [0.5e-3, 1.37e-3])
def test_thd_known_harmonics(tmp_path, start):
    time = grid(3e-3, 20000, 1.2e-3, 1.21e-3, seed=1)
    out = tones(time, 0.6, AMPLITUDES, F0, PHASES)
    path = write_wrdata(tmp_path / "thd.txt", {"time": time, "v(out)": out})

    result, figures = run_cli("thd", path, "--start", start)
    assert result.returncode == 0, result.stderr
    assert figures["thd_pct"] == pytest.approx(THD_TRUE, rel=0.01)
    assert figures["fund_mvpk"] == pytest.approx(300, rel=0.001)


def test_thd_ignores_dither():
    time = grid(1.2e-3, 60000, 0.3e-3, 0.31e-3, seed=2)
    clean = tones(time, 0.6, AMPLITUDES, F0, PHASES)
    dithered = clean + 0.005 * np.sin(2 * np.pi * 1.3003e6 * time + 0.5)

    figures = [measure.measure_thd({"time": time, "v(out)": signal},
                                   "v(out)", F0, 0.1e-3)
               for signal in (clean, dithered)]
    assert figures[0]["thd_pct"] == pytest.approx(THD_TRUE, rel=0.01)
    assert figures[1]["thd_pct"] == pytest.approx(figures[0]["thd_pct"],
                                                  rel=0.002)


def test_psrr_ratio_and_sign(tmp_path):
    time = grid(3e-3, 20000, 0.7e-3, 0.71e-3, seed=3)
    supply = tones(time, 1.2, (0.05, 0.002), F0, (0.4, 0.0))
    out = tones(time, 0.6, (0.25e-3,), F0, (1.1,))
    path = write_wrdata(tmp_path / "psrr.txt",
                        {"time": time, "v(vdd)": supply, "v(out)": out})
    expected = 20 * np.log10(0.05 / 0.25e-3)

    result, figures = run_cli("psrr", path, "--start", 0.33e-3)
    assert result.returncode == 0, result.stderr
    assert figures["psrr_db"] == pytest.approx(expected, abs=0.01)

    result, figures = run_cli("psrr", path, "--start", 0.33e-3,
                              "--supply", "v(out)", "--signal", "v(vdd)")
    assert figures["psrr_db"] == pytest.approx(-expected, abs=0.01)


# ---------------------------------------------------------------
# Hold
# ---------------------------------------------------------------

def hold_run(stop, tail_mv, tail_us, ripple_mv=0.4, seed=6):
    """OUT at 0.6 V plus a tail of tail_mv at 500 us and a 1.25 us ripple."""
    us = 1e-6
    time = np.unique(np.concatenate((grid(stop * us, 20000, 0, 0, seed),
                                     np.arange(0, stop + 0.01, 0.3125) * us)))
    tail = 1e-3 * tail_mv * np.exp(-(time - 500 * us) / (tail_us * us))
    phase = (time / (1.25 * us)) % 1.0
    ripple = 1e-3 * ripple_mv * (np.abs(2 * phase - 1) - 0.5)
    return time, 0.6 + tail + ripple


# A tail with a 1 ms time constant is still 6.4 mV off in the last 100 us
# of the hold bench's 1.0 ms run (3.9 mV of a 1.5 ms run). Taken from
# there alone, the start-up error would read 3.6 mV instead of 10 mV
# (plus half the ripple).
@pytest.mark.parametrize("stop, left", [(1000, 0.6376), (1500, 0.3867)])
@pytest.mark.parametrize("tail_mv", [10, -10])
def test_hold_sees_a_slow_tail(tmp_path, tail_mv, stop, left):
    time, out = hold_run(stop, tail_mv, 1000)
    path = write_wrdata(tmp_path / "hold.txt", {"time": time, "v(out)": out})
    result, figures = run_cli("hold", path)
    assert result.returncode == 0, result.stderr
    assert figures["startup_mv"] == pytest.approx(10.2, rel=0.1)
    assert figures["tail_mv"] == pytest.approx(-left * tail_mv, rel=0.05)


def test_hold_settled_run_reads_its_ripple(tmp_path):
    time, out = hold_run(1500, 0, 1000, ripple_mv=2.2)
    path = write_wrdata(tmp_path / "hold.txt", {"time": time, "v(out)": out})
    result, figures = run_cli("hold", path)
    assert result.returncode == 0, result.stderr
    assert figures["startup_mv"] == pytest.approx(1.1, rel=0.05)
    assert figures["ripple_mvpp"] == pytest.approx(2.2, rel=0.01)


def precharged_run(stop, tail_mv, tail_us, out_drop_mv=0.4, cmc_drop_mv=0.2, seed=8):
    """A precharged start: OUT and CMC below the 1.2 V supply by the drops
    through the 10 us ramp, then OUT as in hold_run and CMC at 0.4 V."""
    us = 1e-6
    base_time, base_out = hold_run(stop, tail_mv, tail_us, seed=seed)
    time = np.unique(np.concatenate((base_time, [10 * us, 10.05 * us])))
    out = np.interp(time, base_time, base_out)
    supply = np.minimum(1.2, 1.2 * time / (10 * us))
    clamped = time <= 10.05 * us
    out = np.where(clamped, supply - 1e-3 * out_drop_mv, out)
    cmc = np.where(clamped, supply - 1e-3 * cmc_drop_mv, 0.4)
    return {"time": time, "v(out)": out, "v(xdut.CMC)": cmc, "v(vdd)": supply}


# The precharged start runs to 600 us only and is judged against the
# level where the discharged start settles.
@pytest.mark.parametrize("first, second, out_drop, cmc_drop",
                         [(4, 8, 0.4, 2.5), (8, 4, 2.5, 0.4)])
def test_hold_judges_both_starts(tmp_path, first, second, out_drop, cmc_drop):
    time, out = hold_run(1500, first, 100)
    path = write_wrdata(tmp_path / "hold.txt", {"time": time, "v(out)": out})
    pre = write_wrdata(tmp_path / "hold_pre.txt",
                       precharged_run(600, -second, 300, out_drop, cmc_drop))
    result, figures = run_cli_all("hold", path, "--precharged", pre)
    assert result.returncode == 0, result.stderr
    assert figures["startup_mv"] == [pytest.approx(first + 0.2, rel=0.02),
                                     pytest.approx(second + 0.2, rel=0.02)]
    assert figures["start_out_mv"] == [pytest.approx(out_drop, abs=1e-6)]
    assert figures["start_cmc_mv"] == [pytest.approx(cmc_drop, abs=1e-6)]


# The figures of a start whose .ic was lost to the supply ramp: OUT at
# 0.832 V and CMC at 0.507 V where the ramp ends.
@pytest.mark.parametrize("case", ["OUT discharged", "CMC discharged", "no CMC", "no supply",
                                  "kept from 490 us"])
def test_hold_precharge_missed_fails(tmp_path, case):
    time, out = hold_run(1500, 4, 100)
    path = write_wrdata(tmp_path / "hold.txt", {"time": time, "v(out)": out})
    columns = precharged_run(600, 4, 300, out_drop_mv=1200 - 832 if case == "OUT discharged" else 0.4,
                             cmc_drop_mv=1200 - 507 if case == "CMC discharged" else 0.2)
    if case == "no CMC":
        del columns["v(xdut.CMC)"]
    if case == "no supply":
        del columns["v(vdd)"]
    if case == "kept from 490 us":
        keep = columns["time"] >= 490e-6
        columns = {name: values[keep] for name, values in columns.items()}
    pre = write_wrdata(tmp_path / "hold_pre.txt", columns)
    result = subprocess.run([sys.executable, str(SCRIPT), "hold", str(path), "--precharged", str(pre)],
                            capture_output=True, text=True)
    assert result.returncode != 0, case
    assert "= " not in result.stdout
    assert "error" in result.stderr


@pytest.mark.parametrize("case", ["missing precharged", "short run", "precharged too short"])
def test_hold_bad_runs_fail(tmp_path, case):
    time, out = hold_run(1500 if case != "short run" else 800, 5, 100)
    path = write_wrdata(tmp_path / "hold.txt", {"time": time, "v(out)": out})
    arguments = ["hold", path, "--precharged", tmp_path / "hold_pre.txt"]
    if case == "precharged too short":
        write_wrdata(tmp_path / "hold_pre.txt", precharged_run(450, 5, 100))
    if case == "short run":
        arguments = arguments[:2]
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True)
    assert result.returncode != 0, case
    assert "= " not in result.stdout
    assert "error" in result.stderr


# ---------------------------------------------------------------
# Step
# ---------------------------------------------------------------

EDGES_US = (100.0, 215.37, 330.74, 446.11)
PHASES = (0.1, 0.35, 0.6, 0.85)
DITHER_US = 1.25
SKEW_NS = 10


def step_source(time, edges=EDGES_US, low=0.55, step=0.1):
    """The bench's source: 1 us edges, rising first."""
    vertex_time, vertex_value, level = [0.0], [low], low
    for index, edge in enumerate(edges):
        target = low + step if index % 2 == 0 else low
        vertex_time += [edge * 1e-6, (edge + 1) * 1e-6]
        vertex_value += [level, target]
        level = target
    vertex_time.append(time[-1])
    vertex_value.append(level)
    return np.interp(time, vertex_time, vertex_value), np.array(vertex_time[1:-1])


def dither_vertices(stop_us, phases, period_us=DITHER_US, skew_ns=SKEW_NS, vdd=1.2):
    """DP and DN square waves that put edge k at phases[k] after a rise of DP.

    DN follows DP by skew_ns, so the output stage pushes for skew_ns at
    each sweep. The dither stops from 5 to 20 us after each edge.
    """
    us, ns = 1e-6, 1e-9
    segments = zip((0.0,) + tuple(edge + 20 for edge in EDGES_US[:-1]),
                   tuple(edge + 5 for edge in EDGES_US[:-1]) + (stop_us,),
                   EDGES_US, phases)
    rises = []
    for first, last, edge, phase in segments:
        anchor = edge - phase * period_us
        count = np.arange(np.ceil((first - anchor) / period_us),
                          np.floor((last - anchor - period_us) / period_us) + 1)
        rises += list((anchor + count * period_us) * us)
    vertex_time, dp, dn = [0.0], [0.0], [0.0]
    for rise in rises:
        for at, level in ((rise, 1), (rise + period_us * us / 2, 0)):
            for corner in (at - 1 * ns, at + 1 * ns, at + skew_ns * ns - 1 * ns,
                           at + skew_ns * ns + 1 * ns):
                vertex_time.append(corner)
            dp += [1 - level, level, level, level]
            dn += [1 - level, 1 - level, 1 - level, level]
    vertex_time.append(stop_us * us)
    dp.append(0.0)
    dn.append(0.0)
    return np.array(vertex_time), vdd * np.array(dp), vdd * np.array(dn)


def add_dither(time, stop_us, phases=PHASES, **options):
    vertex_time, dp, dn = dither_vertices(stop_us, phases, **options)
    time = np.unique(np.concatenate((time, vertex_time)))
    return time, np.interp(time, vertex_time, dp), np.interp(time, vertex_time, dn)


def push_ns(phase, period_us=DITHER_US, skew_ns=SKEW_NS):
    """Time from the end of the last push to an edge at phase."""
    since_rise = 1e3 * phase * period_us
    half = 1e3 * period_us / 2
    return since_rise - skew_ns - (half if since_rise >= half + skew_ns else 0)


def exponential_steps(tau_us, gain=0.973, swings=None, phases=PHASES):
    us = 1e-6
    stop = EDGES_US[-1] + 115.37
    time = np.unique(np.concatenate((grid(stop * us, 20000, 0, 0, seed=9),
                                     np.arange(0, stop, 0.05) * us)))
    source, vertices = step_source(time)
    time = np.unique(np.concatenate((time, vertices)))
    time, dp, dn = add_dither(time, stop, phases)
    source, _ = step_source(time)
    out = np.full_like(time, 0.6 - 0.05 * gain)
    for index, edge in enumerate(EDGES_US):
        swing = (1 if index % 2 == 0 else -1) * 0.1 * gain
        if swings is not None:
            swing = swings[index]
        after = time > (edge + 0.5) * us
        out[after] += swing * (1 - np.exp(-(time[after] - (edge + 0.5) * us) / (tau_us * us)))
    return time, source, out, dp, dn


def step_columns(time, source, out, dp, dn):
    return {"time": time, "v(out)": out, "v(src)": source,
            "v(xdut.DP)": dp, "v(xdut.DN)": dn}


def test_step_exponential_rise(tmp_path):
    time, source, out, dp, dn = exponential_steps(16)
    ripple = 0.2e-3 * np.sin(2 * np.pi * time / 1.07e-6)
    path = write_wrdata(tmp_path / "step.txt", step_columns(time, source, out + ripple, dp, dn))
    result, figures = run_cli_all("step", path, "--max-gap", 0.6)
    assert result.returncode == 0, result.stderr
    assert len(figures["rise_us"]) == len(EDGES_US)
    for rise in figures["rise_us"]:
        assert rise == pytest.approx(16 * np.log(9), rel=0.02)
    assert all(overshoot < 0.3 for overshoot in figures["overshoot_mv"])


# Piecewise-linear edges: from 5 us the output ramps over 40 us to the
# new level plus the overshoot B, and comes back within 15 us. The 10-90
# % time is then 32 S / (S + B) us and the overshoot B.
@pytest.mark.parametrize("overshoots, worst_rise, worst_fall", [
    ((3, 7, 5, 2), 5, 7),
    ((7, 3, 2, 5), 7, 5),
])
def test_step_overshoot_by_direction(tmp_path, overshoots, worst_rise, worst_fall):
    us = 1e-6
    swing = 97.3
    stop = EDGES_US[-1] + 115.37
    vertex_time, vertex_value, level = [0.0], [0.6 - swing / 2e3], 0.6 - swing / 2e3
    for index, (edge, extra) in enumerate(zip(EDGES_US, overshoots)):
        sign = 1 if index % 2 == 0 else -1
        target = level + sign * swing * 1e-3
        vertex_time += [(edge + 5) * us, (edge + 45) * us, (edge + 60) * us]
        vertex_value += [level, target + sign * extra * 1e-3, target]
        level = target
    vertex_time.append(stop * us)
    vertex_value.append(level)
    base = grid(stop * us, 20000, 0, 0, seed=10)
    time, out = triangle(base, np.array(vertex_time), np.array(vertex_value))
    source, vertices = step_source(time)
    time = np.unique(np.concatenate((time, vertices)))
    time, dp, dn = add_dither(time, stop)
    out = np.interp(time, vertex_time, vertex_value)
    source, _ = step_source(time)
    path = write_wrdata(tmp_path / "step.txt", step_columns(time, source, out, dp, dn))

    result, figures = run_cli_all("step", path, "--max-gap", 0.6)
    assert result.returncode == 0, result.stderr
    assert figures["overshoot_mv"] == [pytest.approx(extra, abs=1e-6) for extra in overshoots]
    assert figures["rise_us"] == [pytest.approx(32 * swing / (swing + extra), rel=1e-5)
                                  for extra in overshoots]
    assert figures["overshoot_rise_mv"] == [pytest.approx(worst_rise, abs=1e-6)]
    assert figures["overshoot_fall_mv"] == [pytest.approx(worst_fall, abs=1e-6)]


# An edge 6 ns after a rise of DP falls inside the 10 ns push that the
# rise opens, so its push time is zero.
@pytest.mark.parametrize("phases", [(0.1, 0.45, 0.7, 0.95), (0.95, 0.7, 0.45, 0.005),
                                    (0.6, 0.25, 0.1, 0.8)])
def test_step_phase_of_each_edge(tmp_path, phases):
    time, source, out, dp, dn = exponential_steps(3, phases=phases)
    path = write_wrdata(tmp_path / "step.txt", step_columns(time, source, out, dp, dn))
    result, figures = run_cli_all("step", path, "--max-gap", 1)
    assert result.returncode == 0, result.stderr
    assert figures["phase"] == [pytest.approx(phase, abs=1e-4) for phase in phases]
    assert figures["dither_us"] == [pytest.approx(DITHER_US, rel=1e-4)] * len(phases)
    assert figures["push_ns"] == [pytest.approx(max(push_ns(phase), 0), abs=0.05)
                                  for phase in phases]


# Rising edges at 0.1 and 0.3 leave 0.8 of the period unmet.
@pytest.mark.parametrize("phases, gap_rise, gap_fall", [
    ((0.1, 0.2, 0.3, 0.7), 0.8, 0.5),
    ((0.2, 0.1, 0.7, 0.3), 0.5, 0.8),
])
def test_step_phase_gap_by_direction(tmp_path, phases, gap_rise, gap_fall):
    time, source, out, dp, dn = exponential_steps(3, phases=phases)
    path = write_wrdata(tmp_path / "step.txt", step_columns(time, source, out, dp, dn))
    result, figures = run_cli_all("step", path, "--max-gap", 0.9)
    assert result.returncode == 0, result.stderr
    assert figures["phase_gap_rise"] == [pytest.approx(gap_rise, abs=1e-4)]
    assert figures["phase_gap_fall"] == [pytest.approx(gap_fall, abs=1e-4)]

    result, figures = run_cli_all("step", path)
    assert result.returncode != 0
    assert "phase_gap" in result.stderr


@pytest.mark.parametrize("case", ["half swing", "no swing", "wrong way", "missing", "garbled",
                                  "no source", "one edge", "edges too close", "no DP",
                                  "DP stuck", "no push", "slow dither"])
def test_step_bad_runs_fail(tmp_path, case):
    swings = [0.0973, -0.0973, 0.0973, -0.0973]
    if case == "half swing":
        swings[2] = 0.05
    elif case == "no swing":
        swings[1] = 0.0
    elif case == "wrong way":
        swings[3] = 0.0973
    time, source, out, dp, dn = exponential_steps(16, swings=swings)
    columns = step_columns(time, source, out, dp, dn)
    if case == "no source":
        del columns["v(src)"]
    if case == "no DP":
        del columns["v(xdut.DP)"]
    if case == "DP stuck":
        columns["v(xdut.DP)"] = np.full_like(time, 1.2)
    if case == "no push":
        columns["v(xdut.DN)"] = dp
    if case == "slow dither":
        stop = EDGES_US[-1] + 115.37
        time, dp, dn = add_dither(time, stop, period_us=4.5)
        source, _ = step_source(time)
        columns = step_columns(time, source, np.interp(time, columns["time"], out), dp, dn)
    if case == "one edge":
        keep = time < 200e-6
        columns = {name: values[keep] for name, values in columns.items()}
    if case == "edges too close":
        columns["v(src)"] = step_source(time, edges=(100.0, 180.0, 330.74, 446.11))[0]
    path = tmp_path / "step.txt"
    if case != "missing":
        write_wrdata(path, columns)
    if case == "garbled":
        path.write_text(path.read_text().replace("e-04", "x-04", 1))

    result = subprocess.run([sys.executable, str(SCRIPT), "step", str(path), "--max-gap", "0.6"],
                            capture_output=True, text=True)
    assert result.returncode != 0, case
    assert "= " not in result.stdout
    assert "error" in result.stderr


# ---------------------------------------------------------------
# Band
# ---------------------------------------------------------------

@pytest.mark.parametrize("bands", [(2, 3, 7, 4, 5), (5, 7, 4, 3, 2)])
def test_band_median_and_max(tmp_path, bands):
    us = 1e-6
    vertex_time = [0.0]
    vertex_value = [0.3 + 0.05]
    for index, band in enumerate(bands):
        for quarter, shape in enumerate(np.resize([0, 0.5, 0, -0.5], 40)):
            vertex_time.append((100 + 10 * index + 0.25 * quarter) * us)
            vertex_value.append(0.3 + shape * band * 1e-3)
    vertex_time += [150 * us, 200 * us]
    vertex_value += [0.3, 0.3 - 0.05]

    base = grid(200 * us, 3000, 120 * us, 121 * us, seed=5)
    time, sp = triangle(base, np.array(vertex_time), np.array(vertex_value))
    path = write_wrdata(tmp_path / "band.txt", {"time": time, "v(sp)": sp})

    result, figures = run_cli("band", path, "--from", 100e-6, "--to", 150e-6,
                              "--segments", 5)
    assert result.returncode == 0, result.stderr
    assert figures["band_mvpp"] == pytest.approx(4, abs=1e-6)
    assert figures["band_max_mvpp"] == pytest.approx(7, abs=1e-6)


# ---------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------

def test_repeated_time_keeps_later_point(tmp_path):
    path = write_wrdata(tmp_path / "corner.txt",
                        {"time": [0, 1e-6, 1e-6, 2e-6],
                         "v(out)": [0.0, 1.0, 2.0, 3.0]})
    data = measure.read_wrdata(path)
    assert list(data["time"]) == [0, 1e-6, 2e-6]
    assert list(data["v(out)"]) == [0.0, 2.0, 3.0]


GOOD = "time v(out)\n" + "".join(
    f"{k * 1e-5:.6e} {0.6 + 0.3 * np.sin(k * 0.0628):.6e}\n"
    for k in range(301))


def test_good_input_passes(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    result, figures = run_cli("thd", path, "--start", 0.5e-3)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"thd_pct", "fund_mvpk"}


@pytest.mark.parametrize("case, text, start", [
    ("missing", None, 0.5e-3),
    ("empty", "", 0.5e-3),
    ("header only", "time v(out)\n", 0.5e-3),
    ("garbled", GOOD.replace("6.000000e-01", "6.0000x0e-01"), 0.5e-3),
    ("header mismatch", GOOD.replace("time v(out)", "time v(out) v(sp)"),
     0.5e-3),
    ("decreasing time", GOOD.replace("1.000000e-04", "3.000000e-04"), 0.5e-3),
    ("window outside", GOOD, 2.5e-3),
])
def test_bad_input_fails(tmp_path, case, text, start):
    path = tmp_path / "bad.txt"
    if text is not None:
        path.write_text(text)

    result = subprocess.run([sys.executable, str(SCRIPT), "thd", str(path),
                             "--start", str(start)],
                            capture_output=True, text=True)
    assert result.returncode != 0, case
    assert "= " not in result.stdout
    assert "error" in result.stderr


def test_band_dither_period(tmp_path):
    # 2.5 us triangle with a small fast wiggle on top
    period = 2.5e-6
    time = np.sort(np.concatenate((np.linspace(100e-6, 150e-6, 4001),
                                   np.random.default_rng(7).uniform(100e-6, 150e-6, 500))))
    phase = (time / period) % 1.0
    triangle = 0.5 + 8e-3 * (np.abs(2 * phase - 1) - 0.5)
    wiggle = 0.3e-3 * np.sin(2 * np.pi * time / 0.13e-6)
    path = write_wrdata(tmp_path / "dither.txt", {"time": time, "v(sp)": triangle + wiggle})
    result, figures = run_cli("band", path, "--from", 100e-6, "--to", 150e-6)
    assert result.returncode == 0, result.stderr
    assert figures["dither_us"] == pytest.approx(2.5, rel=0.01)


# ---------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------

def test_printed_figures_keep_echoed_lines_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\n"
                   "cmc_trip            =  4.570000e-01\n"
                   "skew_ns = 0.892\n"
                   "skew_ns = -1.192\n"
                   "Error: something else\n")
    assert measure.printed_figures(log) == {"skew_ns": [0.892, -1.192]}


@pytest.mark.parametrize("line", ["skew_ns = fast", "skew_ns = nan"])
def test_printed_figures_fail_on_a_garbled_value(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(line + "\n")
    with pytest.raises(measure.MeasureError):
        measure.printed_figures(log)


def test_printed_figures_fail_on_a_missing_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.printed_figures(tmp_path / "run.log")


# ---------------------------------------------------------------
# Loop states about the positive peak
# ---------------------------------------------------------------

def states_run(path, p_duty, n_duty, period=5e-6, supply=1.08):
    """A 1 kHz source from 0 with DP and DN square waves about its peak.

    DP is high for p_duty of each dither period, DN for n_duty of it,
    both starting together, so DP and DN are high together for the
    shorter of the two and DP alone for the rest of DP's time.
    """
    time = np.arange(0.15e-3, 1.25e-3, period / 200)
    phase = (time / period) % 1.0
    dp = np.where(phase < p_duty, supply, 0.0)
    dn = np.where(phase < n_duty, supply, 0.0)
    source = 0.6 + 0.3 * np.sin(2 * np.pi * 1e3 * time)
    return write_wrdata(path, {"time": time, "v(src)": source, "v(vdd)": np.full_like(time, supply),
                               "v(xdut.DP)": dp, "v(xdut.DN)": dn})


@pytest.mark.parametrize("p_duty, n_duty, pull_down, push", [
    (0.6, 0.3, 0.3, 0.3),
    (0.3, 0.6, 0.3, 0.0),
    (0.9, 0.1, 0.1, 0.8),
])
def test_peak_shares_from_the_states(tmp_path, p_duty, n_duty, pull_down, push):
    path = states_run(tmp_path / "thd.txt", p_duty, n_duty)
    result, figures = run_cli("shares", path, "--start", 0.2e-3)
    assert result.returncode == 0, result.stderr
    assert figures["peak_pull_down"] == pytest.approx(pull_down, abs=0.01)
    assert figures["peak_push"] == pytest.approx(push, abs=0.01)
    assert figures["peak_shares"] == pytest.approx(pull_down + push, abs=0.01)


def test_peak_shares_window_sits_on_the_peak(tmp_path):
    # DP high only in 0.24 to 0.26 ms: a fifth of the window about 0.25 ms
    time = np.arange(0.15e-3, 1.25e-3, 50e-9)
    dp = np.where((time > 0.24e-3) & (time < 0.26e-3), 1.2, 0.0)
    path = write_wrdata(tmp_path / "thd.txt", {
        "time": time, "v(src)": 0.6 + 0.3 * np.sin(2 * np.pi * 1e3 * time),
        "v(vdd)": np.full_like(time, 1.2), "v(xdut.DP)": dp, "v(xdut.DN)": np.zeros_like(time)})
    result, figures = run_cli("shares", path, "--start", 0.2e-3)
    assert result.returncode == 0, result.stderr
    assert figures["peak_push"] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("case", ["missing column", "window outside", "missing file"])
def test_peak_shares_bad_runs_fail(tmp_path, case):
    path = states_run(tmp_path / "thd.txt", 0.6, 0.3)
    arguments = ["shares", path, "--start", 0.2e-3]
    if case == "missing column":
        arguments += ["--dn", "v(xdut.dn)"]
    elif case == "window outside":
        arguments[3] = 0.5e-3
    else:
        arguments[1] = tmp_path / "none.txt"
    result, figures = run_cli(*arguments)
    assert result.returncode != 0
    assert not figures


# ---------------------------------------------------------------
# Loop states about the trough, and levels at both extremes
# ---------------------------------------------------------------

def extremes_run(path, columns=("v(xdut.CMC)",)):
    """DP high in 0.24 to 0.26 ms (about the peak) and in 0.72 to 0.73 ms,
    DN high in 0.74 to 0.77 ms (about the trough), CMC against the source."""
    time = np.arange(0.15e-3, 1.25e-3, 50e-9)
    source = 0.6 + 0.3 * np.sin(2 * np.pi * 1e3 * time)
    dp = np.where(((time > 0.24e-3) & (time < 0.26e-3)) | ((time > 0.72e-3) & (time < 0.73e-3)), 1.2, 0.0)
    dn = np.where((time > 0.74e-3) & (time < 0.77e-3), 1.2, 0.0)
    data = {"time": time, "v(src)": source, "v(vdd)": np.full_like(time, 1.2),
            "v(xdut.DP)": dp, "v(xdut.DN)": dn}
    if "v(xdut.CMC)" in columns:
        data["v(xdut.CMC)"] = 0.5 - 0.5 * np.sin(2 * np.pi * 1e3 * time)
    return write_wrdata(path, data)


def test_trough_shares_from_the_states(tmp_path):
    path = extremes_run(tmp_path / "thd.txt")
    result, figures = run_cli("shares", path, "--start", 0.2e-3)
    assert result.returncode == 0, result.stderr

    # trough window 0.7 to 0.8 ms: 00 for 0.6, 01 for 0.3, 10 for 0.1
    assert figures["trough_pull_up"] == pytest.approx(0.6, abs=0.01)
    assert figures["trough_pull"] == pytest.approx(0.3, abs=0.01)
    assert figures["trough_shares"] == pytest.approx(0.9, abs=0.01)

    # the peak window sees DP alone for 0.2
    assert figures["peak_push"] == pytest.approx(0.2, abs=0.01)
    assert figures["peak_shares"] == pytest.approx(0.2, abs=0.01)


def test_extreme_levels_of_a_known_signal(tmp_path):
    data = measure.read_wrdata(extremes_run(tmp_path / "thd.txt"))
    levels = measure.measure_extreme_levels(data, "v(src)", "v(xdut.CMC)", 1e3, 0.2e-3)

    # mean of sin over 18 degrees either side of its peak is sin(pi/10)/(pi/10)
    bulge = np.sin(np.pi / 10) / (np.pi / 10)
    assert levels["at_peak"] == pytest.approx(0.5 - 0.5 * bulge, abs=1e-4)
    assert levels["at_trough"] == pytest.approx(0.5 + 0.5 * bulge, abs=1e-4)
    assert levels["lowest"] == pytest.approx(0.0, abs=1e-4)
    assert levels["highest"] == pytest.approx(1.0, abs=1e-4)


def test_extreme_levels_fail_without_the_signal(tmp_path):
    data = measure.read_wrdata(extremes_run(tmp_path / "thd.txt", columns=()))
    with pytest.raises(measure.MeasureError, match="v\\(xdut.CMC\\)"):
        measure.measure_extreme_levels(data, "v(src)", "v(xdut.CMC)", 1e3, 0.2e-3)


def test_extreme_window_takes_only_a_sign(tmp_path):
    data = measure.read_wrdata(extremes_run(tmp_path / "thd.txt"))
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.extreme_window(data, "v(src)", 1e3, 0.2e-3, 0)


# ---------------------------------------------------------------
# SPICE numbers
# ---------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("57.74u", 57.74e-6), ("1meg", 1e6), ("2.5", 2.5), ("5pF", 5e-12),
                                         ("1e-6", 1e-6), ("3M", 3e-3), ("1.02m", 1.02e-3), ("490u", 490e-6),
                                         ("10n", 1e-8), ("3ms", 3e-3)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "u5", "1..2u", "m1"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.spice_number(text)
