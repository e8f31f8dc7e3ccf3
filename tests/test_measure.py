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


def run_cli(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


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

# Spikes at 540 us and 620 us, either side of the middle of the check
# window [500, 700] us. The ripple runs from 640 us with lobes of +1.3 mV
# and -0.9 mV, so the settled value over [650, 700] us is 0.6001 V. The
# spike at 760 us lies after the check window and must not count.
@pytest.mark.parametrize("early, late, startup", [
    (+8e-3, -12e-3, 12.1),
    (-12e-3, +8e-3, 12.1),
    (+12e-3, -8e-3, 11.9),
])
def test_hold_startup_and_ripple(tmp_path, early, late, startup):
    us = 1e-6
    ripple_time = np.arange(640, 800.1, 2.5) * us
    ripple_value = 0.6 + np.resize([0, 1.3e-3, 0, -0.9e-3], len(ripple_time))
    ripple_value[ripple_time == 760 * us] = 0.62
    vertex_time = np.concatenate((
        [0, 100 * us, 535 * us, 540 * us, 545 * us, 615 * us, 620 * us,
         625 * us], ripple_time))
    vertex_value = np.concatenate((
        [0, 0.6, 0.6, 0.6 + early, 0.6, 0.6, 0.6 + late, 0.6],
        ripple_value))

    base = grid(800 * us, 4000, 651 * us, 653 * us, seed=4)
    time, out = triangle(base, vertex_time, vertex_value)
    path = write_wrdata(tmp_path / "hold.txt", {"time": time, "v(out)": out})

    result, figures = run_cli("hold", path, "--settle-from", 650e-6,
                              "--ripple-from", 650e-6)
    assert result.returncode == 0, result.stderr
    assert figures["startup_mv"] == pytest.approx(startup, abs=1e-4)
    assert figures["ripple_mvpp"] == pytest.approx(2.2, abs=1e-4)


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
