#!/usr/bin/env python3
# ---------------------------------------------------------------
# budget.py  Error and noise budget from the last sign-off run
# ---------------------------------------------------------------

import argparse
import csv
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sources  # noqa: E402
from blocks import printed  # noqa: E402
from loop import SOURCE_OHM, ModelError  # noqa: E402

CORNERS = ("tt_1p20V_27C", "ss_1p08V_0C", "ff_1p32V_70C", "ff_1p08V_70C", "fs_1p08V_70C")
INPUT = 0.6


# ---------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------

def bench_values(run):
    """Row figures of a sign-off run, as {(row, corner): [values]}."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise ModelError(f"{path}: no such file; run make test first")
    values = {}
    with path.open() as file:
        for entry in csv.DictReader(file):
            corner = entry["where"].split(",")[0].split("_sample")[0]
            try:
                values.setdefault((entry["row"], corner), []).append(float(entry["value"]))
            except (KeyError, ValueError):
                raise ModelError(f"{path}: unreadable line {entry}") from None
    return values


def bench_figure(values, row, corner, pick=max):
    found = values.get((row, corner))
    return pick(found) if found else None


def offset_row(values, corner):
    """Mean and sigma of the offset row, from its mean -+ 3 sigma pair."""
    found = values.get(("offset", corner))
    if not found:
        return None
    if len(found) != 2:
        raise ModelError(f"offset row at {corner}: {len(found)} figures, expected mean -+ 3 sigma")
    low, high = sorted(found)
    return {"mean_mv": (low + high) / 2, "sigma_mv": (high - low) / 6,
            "bound_mv": max(abs(low), abs(high))}


def model_record(run, corner):
    path = run / "spec" / "thd" / corner / "model.json"
    if not path.is_file():
        raise ModelError(f"{path}: no such file; the thd bench has not run at {corner}")
    return json.loads(path.read_text())


NOISE_GROUPS = ("rhigh_thermal", "rhigh_flicker", "source", "stage1_flicker", "stage1_thermal", "rest")


def noise_figures(run, corner):
    """The noise bench's figures: groups, total, and the first stage's bias."""
    log = run / "spec" / "noise" / corner / "run.log"
    figures = printed(log)
    wanted = [f"{group}_uvrms" for group in NOISE_GROUPS] + [
        "noise_uvrms", "rhigh_4ktr_uvrms", "stage1_gmn_us", "stage1_gmp_us", "stage1_ids_na"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ModelError(f"{log}: no figure {', '.join(missing)}")
    return {name: figures[name][0] for name in wanted}


def hold_figures(run, corner):
    log = run / "spec" / "hold" / corner / "post.log"
    return {name: values[0] for name, values in printed(log).items()}


# ---------------------------------------------------------------
# Budget at one corner
# ---------------------------------------------------------------

def corner_budget(run, corner, values, core_values):
    record = model_record(run, corner)
    blocks = record["blocks"]
    predicted = record["predicted"]
    r3 = 1e6 * blocks["r_mohm"][2]
    a = blocks["a"]
    vt = 1e-3 * blocks["vt_p_mv"]

    # offset by source, referred to IN at 0.6 V, with the first stage's
    # bias from the noise bench at the same corner
    noise = noise_figures(run, corner)
    parts = sources.offset_sources(1e-6 * noise["stage1_gmn_us"], 1e-6 * noise["stage1_gmp_us"],
                                   1e-9 * noise["stage1_ids_na"], vt, in_v=INPUT, r3_ohm=r3)
    gain_source = SOURCE_OHM / (SOURCE_OHM + r3)
    offset = [
        ("trip-point mismatch, 1 sigma, times sqrt(2)/a", "model", 1e3 * parts["trip_sigma"]),
        ("arm ratio mismatch, 1 sigma", "model", 1e3 * parts["arms_sigma"]),
        ("trip-point difference VT_N - VT_P, times 1/a", "extracted det run",
         (blocks["vt_n_mv"] - blocks["vt_p_mv"]) / a),
        ("100 kOhm source against R3", "model", 1e3 * parts["source"]),
        ("systematic, whole loop (holds the two above)", "model", predicted["offset_mv"]),
    ]
    sigma = 1e3 * parts["input_sigma"]
    offset_total = abs(predicted["offset_mv"]) + 3 * sigma

    return {
        "corner": corner,
        "offset": [{"source": name, "view": view, "mv": value} for name, view, value in offset],
        "offset_sigma_mv": sigma,
        "offset_3sigma_mv": offset_total,
        "offset_bench": offset_row(values, corner),
        "systematic_bench_mv": bench_figure(core_values, "systematic_offset", corner),
        "gain_error_pct": predicted["gain_error_pct"],
        "gain_error_source_pct": 100 * gain_source,
        "track_model_mv": predicted["track_mv"],
        "track_bench_mv": bench_figure(values, "function", corner),
        "ripple_model_mvpp": predicted["ripple_mvpp"],
        "ripple_bench_mvpp": bench_figure(values, "ripple", corner),
        "band_model_mvpp": predicted["band_mvpp"],
        "band_bench_mvpp": hold_figures(run, corner).get("band_mvpp"),
        "thd_model_pct": predicted["thd_pct"],
        "thd_transistor_pct": record["transistor"]["thd_pct"],
        "thd_agree_db": record["thd_agree_db"],
        "noise": [{"source": group, "uvrms": noise[f"{group}_uvrms"]} for group in NOISE_GROUPS],
        "noise_total_uvrms": math.sqrt(sum(noise[f"{group}_uvrms"] ** 2 for group in NOISE_GROUPS)),
        "noise_bench_uvrms": noise["noise_uvrms"],
        "noise_resistors_4ktr_uvrms": noise["rhigh_4ktr_uvrms"],
    }


# ---------------------------------------------------------------
# Report
# ---------------------------------------------------------------

def text(value, digits=3):
    return "no figure" if value is None else f"{value:.{digits}g}"


def report(budgets, commit):
    lines = [f"kombuf error and noise budget, from the sign-off run of {commit}",
             "Model figures come from the thd bench's block runs on the extracted cells;",
             "bench figures are the rows of the same run. Noise figures are estimates",
             "from .noise of the linearised input stage.", ""]
    for budget in budgets:
        lines += [f"{budget['corner']}", "  offset at IN = 0.6 V (mV)"]
        for part in budget["offset"]:
            lines.append(f"    {part['source']:<52} {part['mv']:8.3f}  {part['view']}")
        lines.append(f"    {'sigma at the input':<52} {budget['offset_sigma_mv']:8.3f}  model")
        lines.append(f"    {'|systematic| + 3 sigma':<52} {budget['offset_3sigma_mv']:8.3f}  model")
        bench = budget["offset_bench"]
        if bench:
            lines.append(f"    offset row, 30 samples: mean {bench['mean_mv']:.3g}, sigma "
                         f"{bench['sigma_mv']:.3g}, |mean| + 3 sigma {bench['bound_mv']:.3g} mV")
        else:
            lines.append("    offset row: no samples at this corner (the row runs at tt)")
        lines.append(f"    core systematic offset (kombuf_core, no mismatch): "
                     f"{text(budget['systematic_bench_mv'])} mV")
        lines.append(f"  gain error {budget['gain_error_pct']:.3f} % (source against R3 alone "
                     f"{budget['gain_error_source_pct']:.3f} %)")
        lines.append(f"  tracking error  model {budget['track_model_mv']:.3g} mV, "
                     f"follow row {text(budget['track_bench_mv'])} mV")
        lines.append(f"  ripple          model {budget['ripple_model_mvpp']:.3g} mV, "
                     f"hold row {text(budget['ripple_bench_mvpp'])} mV")
        lines.append(f"  band at SP      model {budget['band_model_mvpp']:.3g} mV, "
                     f"hold bench {text(budget['band_bench_mvpp'])} mV")
        lines.append(f"  THD at 300 mVpk model {budget['thd_model_pct']:.3g} %, "
                     f"transistors {budget['thd_transistor_pct']:.3g} %, "
                     f"{budget['thd_agree_db']:.2f} dB apart")
        lines.append("  noise 0.5 to 150 Hz at the input (uVrms, estimate from .noise)")
        for part in budget["noise"]:
            lines.append(f"    {part['source']:<52} {part['uvrms']:8.2f}")
        lines.append(f"    {'sum of the sources':<52} {text(budget['noise_total_uvrms'], 4):>8}  "
                     f"noise bench {text(budget['noise_bench_uvrms'], 4)}")
        lines.append(f"    {'4kTR of R1 || R3 on both sides, times 1/a':<52} "
                     f"{budget['noise_resistors_4ktr_uvrms']:8.2f}  formula, printed by the noise bench")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build"),
                        help="build folder of one make test, with signoff/ and commit.txt")
    parser.add_argument("--out", default=str(ROOT / "build" / "budget"))
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    signoff = run / "signoff"
    try:
        values = bench_values(signoff / "kombuf")
        core_values = bench_values(signoff / "kombuf_core")
        budgets = [corner_budget(signoff / "kombuf", corner, values, core_values)
                   for corner in CORNERS]
        commit_file = run / "commit.txt"
        if not commit_file.is_file():
            raise ModelError(f"{commit_file}: no such file; make test writes it")
        commit = commit_file.read_text()
    except (ModelError, sources.MissingCoefficient, OSError, KeyError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "budget.json").write_text(json.dumps(budgets, indent=1) + "\n")
    (out / "commit.txt").write_text(commit)
    text_report = report(budgets, commit.split()[0])
    (out / "budget.txt").write_text(text_report + "\n")
    print(text_report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
