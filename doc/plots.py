#!/usr/bin/env python3
# ---------------------------------------------------------------
# plots.py  Datasheet curves from the last signoff run
# ---------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import printed_figures, read_wrdata  # noqa: E402

SPEC = ROOT / "build" / "signoff" / "kombuf" / "spec"
SIM = ROOT / "build" / "sim"
CORNERS = ("tt_1p20V_27C", "ss_1p08V_0C", "ff_1p32V_70C", "ff_1p08V_70C", "fs_1p08V_70C")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    return result.stdout.strip()


def two_panels(time, time_label, upper, lower, title, path):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for axis, (values, name) in zip(axes, (upper, lower)):
        axis.plot(time, values, linewidth=0.6)
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel(time_label)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ---------------------------------------------------------------
# One period of the thd bench
# ---------------------------------------------------------------

def plot_thd(corner, label, path):
    data = read_wrdata(SPEC / "thd" / corner / "thd" / "thd.txt")
    time, out = data["time"], data["v(out)"]
    keep = (time >= 0.1e-3) & (time <= 1.1e-3)
    time, out = time[keep], out[keep]

    # Least-squares fundamental on the raw points, for the residue only
    phase = 2 * np.pi * 1e3 * time
    basis = np.column_stack((np.ones_like(time), np.sin(phase), np.cos(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, out, rcond=None)
    residue = out - basis @ coefficients

    two_panels(1e3 * time, "time (ms)", (out, "OUT (V)"), (1e3 * residue, "OUT less fundamental (mV)"),
               f"300 mVpk at 1 kHz, {corner}, extracted ({label})", path)


# ---------------------------------------------------------------
# Dither at the summing node in hold
# ---------------------------------------------------------------

def plot_hold(corner, label, path):
    data = read_wrdata(SPEC / "hold" / corner / "hold.txt")
    time = data["time"]
    keep = (time >= 950e-6) & (time <= 960e-6)

    two_panels(1e6 * time[keep], "time (us)", (1e3 * data["v(xdut.SP)"][keep], "SP (mV)"),
               (1e3 * data["v(out)"][keep], "OUT (mV)"),
               f"hold at 0.6 V, {corner}, extracted ({label})", path)


# ---------------------------------------------------------------
# Output current of the out block bench
# ---------------------------------------------------------------

def plot_iout(label, path):
    volts = (0.3, 0.6, 0.9)
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner, style in zip(CORNERS, ("-", "--", ":", "-.")):
        values = printed_figures(SIM / f"out.{corner}" / "spec" / "out" / corner / "run.log")
        axis.plot(volts, values["iout_up_ua"], "o" + style, color="C0", label=f"up, {corner}")
        axis.plot(volts, values["iout_dn_ua"], "s" + style, color="C3", label=f"down, {corner}")
    axis.set_xlabel("OUT (V)")
    axis.set_ylabel("I_out (uA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle(f"output stage current, out bench, extracted ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet curves")
    parser.add_argument("--label", default=None,
                        help="run named on each plot (default: make test at the current commit)")
    args = parser.parse_args()
    label = args.label or f"make test, commit {commit()}"
    plot_thd("tt_1p20V_27C", label, ROOT / "doc" / "thd_tt.png")
    plot_hold("tt_1p20V_27C", label, ROOT / "doc" / "hold_tt.png")
    plot_iout(label, ROOT / "doc" / "iout.png")


if __name__ == "__main__":
    main()
