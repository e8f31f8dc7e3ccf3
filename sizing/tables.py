#!/usr/bin/env python3
# ---------------------------------------------------------------
# tables.py  ngspice sweeps of the SG13G2 low-voltage MOS
# ---------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

try:
    from . import candidates
except ImportError:
    import candidates


# ---------------------------------------------------------------
# Corners and sweep settings
# ---------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp_c: float


CORNERS = {corner.name: corner for corner in (
    Corner("tt_1p20V_27C", "mos_tt", 1.20, 27.0),
    Corner("ss_1p08V_0C",  "mos_ss", 1.08,  0.0),
    Corner("ff_1p32V_70C", "mos_ff", 1.32, 70.0),
    Corner("ff_1p08V_70C", "mos_ff", 1.08, 70.0),
    Corner("fs_1p08V_70C", "mos_fs", 1.08, 70.0),
)}

KIT = "ihp-sg13g2"

ROOT      = Path(__file__).resolve().parent.parent
OUT_ROOT  = ROOT / "build" / "tables"
KINDS     = ("mos", "inverter", "stack")
PARALLEL  = 3

VGS_STEP      = 0.01
VIN_STEP      = 0.001
VNODE_START   = 0.2
VNODE_STEP    = 0.05
VNODE_MARGIN  = 0.1
EDGE_NS       = 1.0

# Input pulse of the delay bench, per inverter group
#               delay  width  max step
PULSE_NS = {
    "first": (   5.0,  400.0, 0.2),
    "later": (   1.0,   20.0, 0.01),
}

# gm n Ut / id of the EKV model at ic = 1, from 2 / (1 + sqrt(1 + 4 ic))
EKV_KNEE = 2.0 / (1.0 + math.sqrt(5.0))

COLUMNS = {
    "mos": ("device", "l_um", "w_um", "vgs_v", "vds_v", "id_a", "gm_s",
            "gds_s", "gm_id", "ic"),
    "inverter": ("name", "wn_um", "ln_um", "wp_um", "lp_um", "vt_v",
                 "icrowbar_a", "gain", "tpd_ns", "load_ff"),
    "stack": ("kind", "w_um", "l_um", "vnode_v", "i_a"),
}
TEXT_COLUMNS = {"device", "name", "kind"}


class TableError(RuntimeError):
    pass


# ---------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------
def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise TableError(f"PDK not found at {root / KIT} (set PDK_ROOT)")
    return root


def model_lib():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def prepare_work(work):
    work.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    text = init.read_text()
    (work / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def deck_header(corner, title):
    return [
        f"kombuf tables {title} {corner.name}",
        f".lib {model_lib()} {corner.section}",
        f".temp {corner.temp_c:g}",
        f"vdd vdd 0 {corner.vdd:g}",
    ]


def read_raw(path):
    lines = path.read_text().splitlines()
    names = []
    points = None
    for number, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in lines[number + 1:]:
                if entry.startswith("Values:"):
                    break
                names.append(entry.split()[1])
        elif line.startswith("Values:"):
            tokens = " ".join(lines[number + 1:]).split()
            break
    else:
        raise TableError(f"{path.name}: no values")
    values = np.array(tokens, dtype=float)
    if points is None or values.size != points * (len(names) + 1):
        raise TableError(f"{path.name}: truncated raw file")
    values = values.reshape(points, len(names) + 1)[:, 1:]
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def run_deck(work, name, lines, analysis):
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    raw = work / f"{name}.raw"
    raw.unlink(missing_ok=True)

    lines = lines + [
        ".control",
        "set filetype=ascii",
        analysis,
        f"write {raw.name}",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")

    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=env,
                                    stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise TableError(f"cannot run ngspice: {error}") from None
    text = log.read_text()
    errors = [line.strip() for line in text.splitlines()
              if re.search(r"\berror\b|aborted|interrupted", line, re.I)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise TableError(f"ngspice {deck}: {detail}")
    if not raw.exists():
        raise TableError(f"ngspice {deck}: no output {raw.name}")

    # Raw files are removed after reading because the delay benches write
    # several MB each.
    data = read_raw(raw)
    raw.unlink()
    return data


def vector(data, name, deck):
    try:
        values = data[name.lower()]
    except KeyError:
        raise TableError(f"{deck}: vector {name} missing") from None
    if not np.all(np.isfinite(values)):
        raise TableError(f"{deck}: vector {name} not finite")
    return values


def opvar(instance, device, parameter):
    return f"@n.{instance}.n{device}[{parameter}]"


def check_sweep(scale, expected, deck):
    if scale.size != expected.size or not np.allclose(scale, expected, atol=1e-6):
        raise TableError(f"{deck}: sweep has {scale.size} points, "
                         f"expected {expected.size}")


def grid(start, stop, step):
    count = int(math.floor((stop - start) / step + 1e-6)) + 1
    return np.round(start + step * np.arange(count), 9)


def crossing(x, y, level, start=0, rising=None):
    # first crossing of y through level at or after index start
    above = y[start:] >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    for index in change:
        up = above[index + 1]
        if rising is None or up == rising:
            i = start + index
            fraction = (level - y[i]) / (y[i + 1] - y[i])
            return x[i] + fraction * (x[i + 1] - x[i])
    return None


# ---------------------------------------------------------------
# Single devices
# ---------------------------------------------------------------
def mos_table(corner, work, lengths=candidates.MOS_LENGTHS,
              width=candidates.MOS_WIDTH):
    vds = corner.vdd / 2
    lines = deck_header(corner, "mos")
    lines += [
        "vg g 0 0",
        "egp gp 0 vdd g 1",
    ]
    saves = []
    for index, length in enumerate(lengths):
        size = f"w={width:g}u l={length:g}u ng=1"
        lines += [
            f"vdn{index} dn{index} 0 {vds:g}",
            f"xn{index} dn{index} g 0 0 sg13_lv_nmos {size}",
            f"vdp{index} dp{index} 0 {corner.vdd - vds:g}",
            f"xp{index} dp{index} gp vdd vdd sg13_lv_pmos {size}",
        ]
        saves += [f"i(vdn{index})", f"i(vdp{index})"]
        for instance, device in ((f"xn{index}", "sg13_lv_nmos"),
                                 (f"xp{index}", "sg13_lv_pmos")):
            saves += [opvar(instance, device, "gm"), opvar(instance, device, "gds")]
    lines += [f".save {name}" for name in saves]

    data = run_deck(work, "mos", lines, f"dc vg 0 {corner.vdd:g} {VGS_STEP:g}")
    vgs = grid(0.0, corner.vdd, VGS_STEP)
    check_sweep(vector(data, "v(v-sweep)", "mos"), vgs, "mos")

    rows = {column: [] for column in COLUMNS["mos"]}
    for index, length in enumerate(lengths):
        for device, source, sign in (("nmos", f"vdn{index}", -1.0),
                                     ("pmos", f"vdp{index}", 1.0)):
            instance = f"x{device[0]}{index}"
            model = f"sg13_lv_{device}"
            current = sign * vector(data, f"i({source})", "mos")
            gm = np.abs(vector(data, opvar(instance, model, "gm"), "mos"))
            gds = np.abs(vector(data, opvar(instance, model, "gds"), "mos"))
            if np.any(current <= 0):
                raise TableError(f"mos: {device} l={length:g} has reversed drain current")
            gm_id = gm / current

            # Specific current at the EKV knee (ic = 1), found on the falling
            # side of the weak-inversion gm/id peak.
            peak = int(np.argmax(gm_id))
            level = EKV_KNEE * gm_id[peak]
            knee = crossing(vgs, gm_id, level, start=peak, rising=False)
            if knee is None:
                raise TableError(f"mos: {device} l={length:g} has no gm/id knee")
            ispec = math.exp(np.interp(knee, vgs, np.log(current)))

            rows["device"] += [device] * vgs.size
            rows["l_um"] += [length] * vgs.size
            rows["w_um"] += [width] * vgs.size
            rows["vgs_v"] += list(vgs)
            rows["vds_v"] += [vds] * vgs.size
            rows["id_a"] += list(current)
            rows["gm_s"] += list(gm)
            rows["gds_s"] += list(gds)
            rows["gm_id"] += list(gm_id)
            rows["ic"] += list(current / ispec)
    return rows


# ---------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------
def inverter_lines(prefix, stage, node_in, node_out, supply):
    return [
        f"x{prefix}n {node_out} {node_in} 0 0 sg13_lv_nmos "
        f"w={stage.wn:g}u l={stage.ln:g}u ng=1",
        f"x{prefix}p {node_out} {node_in} {supply} {supply} sg13_lv_pmos "
        f"w={stage.wp:g}u l={stage.lp:g}u ng=1",
    ]


def inverter_dc(corner, work, stages):
    lines = deck_header(corner, "inverter dc")
    lines.append("vin in 0 0")
    saves = []
    for index, stage in enumerate(stages):
        lines.append(f"vs{index} vdd sup{index} 0")
        lines += inverter_lines(index, stage, "in", f"out{index}", f"sup{index}")
        saves += [f"v(out{index})", f"i(vs{index})"]
        for side, device in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
            saves += [opvar(f"x{index}{side}", device, "gm"),
                      opvar(f"x{index}{side}", device, "gds")]
    lines += [f".save {name}" for name in saves]

    data = run_deck(work, "inverter_dc", lines,
                    f"dc vin 0 {corner.vdd:g} {VIN_STEP:g}")
    vin = vector(data, "v(v-sweep)", "inverter_dc")
    check_sweep(vin, grid(0.0, corner.vdd, VIN_STEP), "inverter_dc")

    results = []
    for index, stage in enumerate(stages):
        vout = vector(data, f"v(out{index})", "inverter_dc")
        trip = crossing(vin, vout - vin, 0.0, rising=False)
        if trip is None:
            raise TableError(f"inverter_dc: {stage.name} has no trip point")
        supply = vector(data, f"i(vs{index})", "inverter_dc")
        crowbar = float(np.interp(trip, vin, supply))
        if crowbar <= 0:
            raise TableError(f"inverter_dc: {stage.name} crowbar current not positive")

        # small-signal gain from the device conductances at the trip point
        conductance = {}
        for parameter in ("gm", "gds"):
            total = 0.0
            for side, device in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
                name = opvar(f"x{index}{side}", device, parameter)
                total += abs(float(np.interp(trip, vin, vector(data, name, "inverter_dc"))))
            conductance[parameter] = total
        gain = conductance["gm"] / conductance["gds"]
        results.append((trip, crowbar, gain))
    return results


def inverter_delay(corner, work, group, stages):
    delay, width, step = PULSE_NS[group]
    fall_start = delay + EDGE_NS + width
    stop = fall_start + EDGE_NS + width
    vdd = corner.vdd

    lines = deck_header(corner, f"inverter delay {group}")
    lines.append(f"vp a 0 pulse(0 {vdd:g} {delay:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                 f"{width:g}n {2 * (width + EDGE_NS):g}n)")
    saves = []
    for index, stage in enumerate(stages):
        lines += inverter_lines(f"d{index}", stage, "a", f"mid{index}", "vdd")
        lines += inverter_lines(index, stage, f"mid{index}", f"out{index}", "vdd")
        lines.append(f"cl{index} out{index} 0 {stage.load_ff:g}f")
        saves += [f"v(mid{index})", f"v(out{index})"]
    lines += [f".save {name}" for name in saves]

    deck = f"inverter_{group}"
    data = run_deck(work, deck, lines, f"tran {step:g}n {stop:g}n 0 {step:g}n")
    time = vector(data, "time", deck) * 1e9
    half = vdd / 2
    settle = np.searchsorted(time, fall_start)

    results = []
    for index, stage in enumerate(stages):
        mid = vector(data, f"v(mid{index})", deck)
        out = vector(data, f"v(out{index})", deck)
        if out[settle - 1] < 0.9 * vdd or out[-1] > 0.1 * vdd:
            raise TableError(f"{deck}: {stage.name} does not settle in {width:g} ns")
        mid_fall = crossing(time, mid, half, rising=False)
        out_rise = crossing(time, out, half, rising=True)
        mid_rise = crossing(time, mid, half, start=settle, rising=True)
        out_fall = crossing(time, out, half, start=settle, rising=False)
        if None in (mid_fall, out_rise, mid_rise, out_fall):
            raise TableError(f"{deck}: {stage.name} has no 50 % crossing")
        results.append(((out_rise - mid_fall) + (out_fall - mid_rise)) / 2)
    return results


def inverter_table(corner, work, stages=None):
    if stages is None:
        stages = candidates.inverters()
    static = inverter_dc(corner, work, stages)

    delays = {}
    for group in PULSE_NS:
        members = [stage for stage in stages if stage.name.startswith(group + "_")]
        if members:
            delays.update(zip(members, inverter_delay(corner, work, group, members)))
    missing = [stage.name for stage in stages if stage not in delays]
    if missing:
        raise TableError(f"inverter: no delay bench for {', '.join(missing)}")

    rows = {column: [] for column in COLUMNS["inverter"]}
    for stage, (trip, crowbar, gain) in zip(stages, static):
        rows["name"].append(stage.name)
        rows["wn_um"].append(stage.wn)
        rows["ln_um"].append(stage.ln)
        rows["wp_um"].append(stage.wp)
        rows["lp_um"].append(stage.lp)
        rows["vt_v"].append(trip)
        rows["icrowbar_a"].append(crowbar)
        rows["gain"].append(gain)
        rows["tpd_ns"].append(delays[stage])
        rows["load_ff"].append(stage.load_ff)
    return rows


# ---------------------------------------------------------------
# Series stacks
# ---------------------------------------------------------------
def stack_table(corner, work, widths=candidates.STACK_WIDTHS,
                lengths=candidates.STACK_LENGTHS):
    stop = corner.vdd - VNODE_MARGIN
    expected = grid(VNODE_START, stop, VNODE_STEP)
    lines = deck_header(corner, "stack")
    lines.append(f"vnode node 0 {VNODE_START:g}")

    # nmos stacks run from the node to ground, pmos stacks from vdd to the node
    stacks = []
    for kind in ("nmos", "pmos"):
        for width in widths:
            for length in lengths:
                index = len(stacks)
                size = f"w={width:g}u l={length:g}u ng=1"
                if kind == "nmos":
                    lines += [
                        f"va{index} node top{index} 0",
                        f"xa{index} top{index} vdd mid{index} 0 sg13_lv_nmos {size}",
                        f"xb{index} mid{index} vdd 0 0 sg13_lv_nmos {size}",
                    ]
                else:
                    lines += [
                        f"xa{index} mid{index} 0 vdd vdd sg13_lv_pmos {size}",
                        f"xb{index} bottom{index} 0 mid{index} vdd sg13_lv_pmos {size}",
                        f"va{index} node bottom{index} 0",
                    ]
                stacks.append((kind, width, length))
    lines += [f".save i(va{index})" for index in range(len(stacks))]

    data = run_deck(work, "stack", lines,
                    f"dc vnode {VNODE_START:g} {expected[-1]:g} {VNODE_STEP:g}")
    vnode = expected
    check_sweep(vector(data, "v(v-sweep)", "stack"), vnode, "stack")

    rows = {column: [] for column in COLUMNS["stack"]}
    for index, (kind, width, length) in enumerate(stacks):
        sign = 1.0 if kind == "nmos" else -1.0
        current = sign * vector(data, f"i(va{index})", "stack")
        if np.any(current <= 0):
            raise TableError(f"stack: {kind} {width:g}/{length:g} has reversed current")
        rows["kind"] += [kind] * vnode.size
        rows["w_um"] += [width] * vnode.size
        rows["l_um"] += [length] * vnode.size
        rows["vnode_v"] += list(vnode)
        rows["i_a"] += list(current)
    return rows


# ---------------------------------------------------------------
# Table files
# ---------------------------------------------------------------
def table_path(root, corner_name, kind):
    return Path(root) / corner_name / f"{kind}.csv"


def write_csv(path, kind, rows, comments):
    columns = COLUMNS[kind]
    with open(path, "w") as stream:
        for comment in comments:
            stream.write(f"# {comment}\n")
        stream.write(",".join(columns) + "\n")
        for values in zip(*(rows[column] for column in columns)):
            cells = [value if isinstance(value, str) else f"{value:.6g}"
                     for value in values]
            stream.write(",".join(cells) + "\n")


def build(corner, root=OUT_ROOT):
    folder = Path(root) / corner.name
    work = folder / "sim"
    finals = {kind: table_path(root, corner.name, kind) for kind in KINDS}
    temps = {kind: path.with_name(path.name + ".tmp") for kind, path in finals.items()}

    # Old tables go first, so a failed run never leaves a stale mixed set.
    for path in list(finals.values()) + list(temps.values()):
        path.unlink(missing_ok=True)
    prepare_work(work)

    condition = (f"corner {corner.name}, {corner.section}, vdd {corner.vdd:g} V, "
                 f"{corner.temp_c:g} C")
    comments = {
        "mos": [condition,
                "pmos vgs_v, vds_v and id_a are magnitudes (source at vdd)",
                "ic = id/ispec, ispec = id where gm_id = 0.618 max(gm_id) "
                "(EKV ic = 1), per device and l"],
        "inverter": [condition,
                     "gain = (gmn + gmp)/(gdsn + gdsp) at vt",
                     "tpd_ns = mean 50 % delay, input from a copy of the same "
                     "inverter driven by a 1 ns edge, negative where that slow "
                     "ramp crosses vt well before vdd/2"],
        "stack": [condition, "i_a is the magnitude of the stack current"],
    }
    sweeps = {
        "mos": lambda: mos_table(corner, work),
        "inverter": lambda: inverter_table(corner, work),
        "stack": lambda: stack_table(corner, work),
    }
    try:
        for kind in KINDS:
            write_csv(temps[kind], kind, sweeps[kind](), comments[kind])
    except BaseException:
        for path in temps.values():
            path.unlink(missing_ok=True)
        raise
    for kind in KINDS:
        temps[kind].replace(finals[kind])
    return finals


def load(corner, root=None):
    root = OUT_ROOT if root is None else Path(root)
    tables = {}
    for kind in KINDS:
        path = table_path(root, corner, kind)
        if not path.is_file():
            raise FileNotFoundError(f"table missing: {path} (run make tables)")
        with open(path) as stream:
            lines = [line.strip() for line in stream
                     if line.strip() and not line.startswith("#")]
        header = lines[0].split(",")
        if tuple(header) != COLUMNS[kind]:
            raise ValueError(f"{path}: unexpected columns {','.join(header)}")
        cells = [line.split(",") for line in lines[1:]]
        if not cells or any(len(row) != len(header) for row in cells):
            raise ValueError(f"{path}: empty or ragged table")
        table = {}
        for column, values in zip(header, zip(*cells)):
            if column in TEXT_COLUMNS:
                table[column] = np.array(values, dtype=str)
            else:
                table[column] = np.array(values, dtype=float)
        tables[kind] = table
    return tables


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the SG13G2 low-voltage MOS "
                                     "into sizing tables.")
    parser.add_argument("--corner", help="one corner, default every corner in parallel")
    parser.add_argument("--out", default=str(OUT_ROOT), help="table folder")
    args = parser.parse_args(argv)

    if args.corner is not None and args.corner not in CORNERS:
        print(f"tables: unknown corner {args.corner}, corners are "
              f"{', '.join(CORNERS)}", file=sys.stderr)
        return 2

    if args.corner is None:
        # One process per corner, each running one ngspice at a time, and
        # no more than PARALLEL at once because the machine is shared.
        failed = []
        names = list(CORNERS)
        for first in range(0, len(names), PARALLEL):
            processes = {name: subprocess.Popen([sys.executable, __file__, "--corner",
                                                 name, "--out", args.out])
                         for name in names[first:first + PARALLEL]}
            failed += [name for name, process in processes.items() if process.wait() != 0]
        if failed:
            print(f"tables: failed corners {', '.join(failed)}", file=sys.stderr)
            return 1
        return 0

    try:
        finals = build(CORNERS[args.corner], args.out)
    except TableError as error:
        print(f"tables: {args.corner}: {error}", file=sys.stderr)
        return 1
    for path in finals.values():
        print(f"tables: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
