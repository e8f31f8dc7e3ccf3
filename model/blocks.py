# ---------------------------------------------------------------
# blocks.py  Block-run figures into model parameters
# ---------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from loop import CASES, Blocks, Curve, ModelError  # noqa: E402

# Gates count as settled within this share of the supply of their rail
RAIL_SHARE = 0.05


def printed(log):
    try:
        return measure.printed_figures(log)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def one(figures, name, log, count=1):
    values = figures.get(name)
    if values is None:
        raise ModelError(f"{log}: no figure {name}")
    if len(values) != count:
        raise ModelError(f"{log}: {len(values)} values of {name}, expected {count}")
    return values[0] if count == 1 else values


def dead_zone(figures, chain, log):
    """A chain's dead zone from the mean and spread of the det deck's grids.

    The det deck takes a zone on a 100 nV grid of its input, and again on
    a 90 nV grid where the first reads below zero (spread zero for one
    grid). A mean below zero that the spread reaches past zero is a zone
    whose sign the DC solver does not resolve, and it is read as zero: a
    relay with no dead zone. A zone below zero on both grids is a fault
    of the run. The zone returned is never negative.
    """
    mean = one(figures, f"dead_zone_{chain}_uv", log)
    spread = one(figures, f"dead_zone_{chain}_spread_uv", log)
    if not spread >= 0:
        raise ModelError(f"{log}: dead zone spread of chain {chain.upper()} = {spread} uV is negative")
    if mean + spread < 0:
        raise ModelError(f"{log}: dead zone of chain {chain.upper()} = {mean} +- {spread} uV"
                         " is below zero on both grids")
    return 1e-6 * max(mean, 0.0)


def held_curve(path, current, gates, levels, vdd):
    """The part of a swept curve where the gates hold the given levels."""
    try:
        data = measure.read_wrdata(path, scale="v-sweep")
        volts = data["v-sweep"]
        amps = 1e-6 * measure.column(data, current)
        held = np.ones(len(volts), dtype=bool)
        for gate, level in zip(gates, levels):
            held &= np.abs(measure.column(data, gate) - level * vdd) < RAIL_SHARE * vdd
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None

    # longest run of held points
    best = (0, 0)
    start = None
    for index, flag in enumerate(list(held) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    if best[1] - best[0] < 10:
        raise ModelError(f"{path}: fewer than 10 points hold the state")
    return Curve(volts[best[0]:best[1]], amps[best[0]:best[1]])


def read_blocks(folder, vdd):
    """Blocks from the run folders sum, det, cmx and out under folder."""
    folder = Path(folder)
    logs = {name: folder / name / "run.log" for name in ("sum", "det", "cmx", "out")}
    figures = {name: printed(log) for name, log in logs.items()}

    total = figures["sum"]
    r1, r2, r3, r4 = (1e6 * one(total, f"r{k}_mohm", logs["sum"]) for k in (1, 2, 3, 4))
    lag_sp = 1e-9 * one(total, "lag_sp_ns", logs["sum"])
    tau_cmc = 1e-9 * one(total, "tau_cmc_ns", logs["sum"])

    det = figures["det"]
    decisions = {}
    for case in CASES:
        rates = [1e3 * r for r in one(det, f"rate_{case}_mv_per_us", logs["det"], 3)]
        times = [1e-9 * t for t in one(det, f"t_det_{case}_ns", logs["det"], 3)]
        decisions[case] = (tuple(rates), tuple(times))
    skew = one(det, "skew_ns", logs["det"], 2)

    ccm = 1e-12 * one(figures["cmx"], "ccm_pf", logs["cmx"])
    cmx = folder / "cmx"
    out = folder / "out"
    blocks = Blocks(
        vdd=vdd, r1=r1, r2=r2, r3=r3, r4=r4, lag_sp=lag_sp, tau_cmc=tau_cmc,
        vt_p=1e-3 * one(det, "vt_p_mv", logs["det"]),
        vt_n=1e-3 * one(det, "vt_n_mv", logs["det"]),
        dead_zone_p=dead_zone(det, "p", logs["det"]),
        dead_zone_n=dead_zone(det, "n", logs["det"]),
        decisions=decisions,
        skew_rise=1e-9 * skew[0], skew_fall=1e-9 * skew[1],
        ccm=ccm,
        cmx_up=held_curve(cmx / "cmx_up.txt", "cmx_up_ua", ("v(dp)", "v(dn)"), (0, 0), vdd),
        cmx_down=held_curve(cmx / "cmx_dn.txt", "cmx_dn_ua", ("v(dp)", "v(dn)"), (1, 1), vdd),
        out_up=held_curve(out / "out_up.txt", "out_up_ua", ("v(dpb)", "v(dn)"), (0, 0), vdd),
        out_down=held_curve(out / "out_dn.txt", "out_dn_ua", ("v(dpb)", "v(dn)"), (1, 1), vdd))

    # sanity of what the model relies on
    for name in ("r1", "r2", "r3", "r4", "tau_cmc", "ccm"):
        if not getattr(blocks, name) > 0:
            raise ModelError(f"block figure {name} = {getattr(blocks, name)} is not positive")
    if not math.isfinite(blocks.lag_sp):
        raise ModelError(f"block figure lag_sp = {blocks.lag_sp} is not finite")
    if not 0 < blocks.vt_p < vdd or not 0 < blocks.vt_n < vdd:
        raise ModelError(f"trip points {blocks.vt_p} and {blocks.vt_n} V lie outside the supply")
    return blocks
