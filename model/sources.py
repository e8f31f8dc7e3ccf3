# ---------------------------------------------------------------
# sources.py  Follower offset by source from kit mismatch
# ---------------------------------------------------------------
import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MOS_FILE = "sg13g2_moslv_mismatch.lib"
RES_FILE = "resistors_mod_mismatch.lib"
SOURCE_OHM = 100e3

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}


class MissingCoefficient(LookupError):
    pass


# ---------------------------------------------------------------
# Kit coefficients
# ---------------------------------------------------------------

def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MissingCoefficient("PDK_ROOT is not set, so the kit's mismatch coefficients can't be read")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise MissingCoefficient(f"no ngspice model folder at {folder}")
    return folder


def read_text(path):
    if not path.is_file():
        raise MissingCoefficient(f"no model file {path}")
    return path.read_text(errors="replace")


def coefficient(text, name, path):
    """Value of '.param NAME = x' or '+NAME=x' in a model file."""
    match = re.search(rf"(?im)^\s*(?:\.param\s+|\+\s*){re.escape(name)}\s*=\s*{NUMBER}", text)
    if not match:
        raise MissingCoefficient(f"{name} not found in {path}")
    return float(match.group(1))


def mos_coefficients(kind, folder=None):
    """Local variation of sg13_lv_nmos or sg13_lv_pmos, in V um, um and um."""
    path = (folder or models_dir()) / MOS_FILE
    text = read_text(path)
    prefix = f"sg13g2_lv_{kind}"
    return {
        "avt":   coefficient(text, f"{prefix}_delvto_mm", path),
        "abeta": coefficient(text, f"{prefix}_factuo_mm", path),
        "dw":    coefficient(text, f"{prefix}_dw_mm", path) * 1e6,
        "dl":    coefficient(text, f"{prefix}_dl_mm", path) * 1e6,
    }


def rhigh_coefficients(folder=None):
    """Local variation of rhigh (r3_cmc), and the width it loses, in um."""
    path = (folder or models_dir()) / RES_FILE
    match = re.search(r"(?ims)^\.subckt\s+rhigh\b(.*?)^\.ends\s+rhigh\b", read_text(path))
    if not match:
        raise MissingCoefficient(f"subcircuit rhigh not found in {path}")
    block = match.group(1)
    loss = re.search(rf"(?im)^\s*\+\s*weff\s*=\s*w\s*-\s*{NUMBER}", block)
    if not loss:
        raise MissingCoefficient(f"weff of rhigh not found in {path}")
    return {
        "smm_rsh":    coefficient(block, "smm_rsh", path),
        "smm_w":      coefficient(block, "smm_w", path),
        "smm_l":      coefficient(block, "smm_l", path),
        "xw":         coefficient(block, "xw", path),
        "width_loss": float(loss.group(1)) * 1e6,
    }


# ---------------------------------------------------------------
# Sizes from the netlists
# ---------------------------------------------------------------

def microns(value):
    match = re.fullmatch(rf"{NUMBER}([unp]?)", value.strip().lower())
    if not match:
        raise ValueError(f"size {value!r} is not a length")
    return float(match.group(1)) * SCALE[match.group(2)]


def instances(path):
    """Subcircuit instances as (name, nodes, model, parameters)."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        position = next((index for index, word in enumerate(words) if "=" in word), len(words))
        parameters = dict(word.split("=", 1) for word in words[position:])
        found.append((words[0], words[1:position - 1], words[position - 1], parameters))
    return found


def first_stage(path=ROOT / "spice" / "kombuf_det.spice", gate="SP"):
    """Devices on one chain's input, as (w, l, ng) in um for each kind."""
    stage = {"nmos": [], "pmos": []}
    for _, nodes, model, parameters in instances(path):
        kind = model.removeprefix("sg13_lv_")
        if kind in stage and nodes[1] == gate:
            stage[kind].append((microns(parameters["w"]), microns(parameters["l"]),
                                int(parameters.get("ng", 1))))
    if not stage["nmos"] or not stage["pmos"]:
        raise ValueError(f"no first stage on {gate} in {path}")
    return stage


def arm_units(path=ROOT / "spice" / "kombuf_sum.spice"):
    """Unit counts of R1 and R3, and the unit's drawn w and l in um."""
    units = {"R1": [], "R3": []}
    for name, _, model, parameters in instances(path):
        arm = re.match(r"X(R[13])_\d+$", name, re.I)
        if arm and model == "rhigh":
            units[arm.group(1).upper()].append((microns(parameters["w"]), microns(parameters["l"])))
    sizes = set(units["R1"] + units["R3"])
    if not units["R1"] or not units["R3"] or len(sizes) != 1:
        raise ValueError(f"R1 and R3 in {path} are not rows of one rhigh unit")
    width, length = sizes.pop()
    return {"r1": len(units["R1"]), "r3": len(units["R3"]), "w": width, "l": length}


# ---------------------------------------------------------------
# Trip point of one chain
# ---------------------------------------------------------------

def vt_sigma(avt, width, length):
    """Threshold sigma of one instance, in V."""
    return avt / math.sqrt(width * length)


def beta_sigma(abeta, dw, dl, width, length):
    """Relative current-factor sigma of one instance."""
    return math.sqrt((abeta / math.sqrt(width * length)) ** 2 + (dw / width) ** 2 + (dl / length) ** 2)


def parallel_sigma(sigma, count):
    return sigma / math.sqrt(count)


def trip_sigma(gm_n, gm_p, current, vt_n, vt_p, beta_n, beta_p):
    """Sigma of the input where In = Ip, from both devices' shifts, in V."""
    return math.sqrt((gm_n * vt_n) ** 2 + (gm_p * vt_p) ** 2
                     + (current * beta_n) ** 2 + (current * beta_p) ** 2) / (gm_n + gm_p)


def stage_sigmas(devices, coefficients, fingers_apart=True):
    """Threshold and current-factor sigma of parallel equal instances."""
    # The extraction gives every finger an instance of its own, and so a
    # width error of its own; the schematic draws one for each device.
    sizes = set(devices)
    if len(sizes) != 1:
        raise ValueError(f"first-stage devices differ in size: {sorted(sizes)}")
    width, length, fingers = sizes.pop()
    count = len(devices)
    if fingers_apart:
        width, count = width / fingers, count * fingers
    vt = vt_sigma(coefficients["avt"], width, length)
    beta = beta_sigma(coefficients["abeta"], coefficients["dw"], coefficients["dl"], width, length)
    return parallel_sigma(vt, count), parallel_sigma(beta, count)


def chain_trip_sigma(gm_n, gm_p, current, stage=None, folder=None, fingers_apart=True):
    """Trip-point sigma of one chain at a corner, from gm and current there."""
    stage = stage or first_stage()
    vt_n, beta_n = stage_sigmas(stage["nmos"], mos_coefficients("nmos", folder), fingers_apart)
    vt_p, beta_p = stage_sigmas(stage["pmos"], mos_coefficients("pmos", folder), fingers_apart)
    return trip_sigma(gm_n, gm_p, current, vt_n, vt_p, beta_n, beta_p)


# ---------------------------------------------------------------
# Arm ratio
# ---------------------------------------------------------------

def rhigh_unit_sigma(coefficients, drawn_width, length):
    """Relative sigma of one rhigh unit, from r3_cmc's local variation."""
    width = drawn_width - coefficients["width_loss"]
    body = width + coefficients["xw"]
    sheet = 0.01 * coefficients["smm_rsh"] / math.sqrt(width * length)
    across = coefficients["smm_w"] / math.sqrt(length) / body
    along = coefficients["smm_l"] / math.sqrt(width) / length
    return math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def ratio_sigma(unit, r1_units, r3_units, a):
    """Sigma of a = R1 / (R1 + R3)."""
    return a * (1 - a) * unit * math.sqrt(1 / r1_units + 1 / r3_units)


# ---------------------------------------------------------------
# Offset at the input (OUT - IN)
# ---------------------------------------------------------------

def trip_offset_sigma(trip, a):
    """Two chains' trip points apart, referred by 1/a."""
    return math.sqrt(2) * trip / a


def arm_offset_sigma(ratio, a, in_v, trip_v):
    """a of the two sides apart, acting on IN - CMC = (IN - VT) / (1 - a)."""
    return math.sqrt(2) * ratio / a * abs(in_v - trip_v) / (1 - a)


def source_offset(in_v, trip_v, source_ohm=SOURCE_OHM, r3_ohm=3.6e6):
    """The arm current's drop in the source: gain error Rs / (Rs + R3)."""
    return -source_ohm / (source_ohm + r3_ohm) * (in_v - trip_v)


def input_sigma(*sigmas):
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


def offset_bound(mean, sigma):
    """The offset row's statistic, |mean| + 3 sigma."""
    return abs(mean) + 3 * sigma


def offset_sources(gm_n, gm_p, current, trip_v, in_v=0.6, r3_ohm=3.6e6, folder=None,
                   fingers_apart=True):
    """Offset by source at one corner, in V."""
    units = arm_units()
    a = units["r1"] / (units["r1"] + units["r3"])
    trip = chain_trip_sigma(gm_n, gm_p, current, folder=folder, fingers_apart=fingers_apart)
    unit = rhigh_unit_sigma(rhigh_coefficients(folder), units["w"], units["l"])
    ratio = ratio_sigma(unit, units["r1"], units["r3"], a)
    trips = trip_offset_sigma(trip, a)
    arms = arm_offset_sigma(ratio, a, in_v, trip_v)
    return {
        "trip_sigma":  trips,
        "arms_sigma":  arms,
        "source":      source_offset(in_v, trip_v, SOURCE_OHM, r3_ohm),
        "input_sigma": input_sigma(trips, arms),
    }
