# ---------------------------------------------------------------
# test_extraction.py  No floating metal in the extracted core
# ---------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import sum as summing  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "kombuf.spice"
BODY_NET = re.compile(r"^net_(\d+)_(\d+)_(\d+)_(\d+)$")
HALF_WIDTH = 0.25


def body_origins():
    """Lower left corner of every rhigh body, arm units and dummies."""
    places = range(len(summing.PATTERN.split()))
    return {(round(summing.head_x(place) - HALF_WIDTH, 2), summing.ROW_Y) for place in places}


def floating_nets(text):
    nets = []
    for line in text.splitlines():
        if line.startswith("Rfloat"):
            fields = line.split()
            if len(fields) != 4 or fields[2] != "0":
                raise AssertionError(f"unexpected Rfloat line '{line}'")
            nets.append(fields[1])
    return nets


def origin_of(net):
    match = BODY_NET.match(net)
    if not match:
        return None
    x_whole, x_part, y_whole, y_part = match.groups()
    return (float(f"{x_whole}.{x_part}"), float(f"{y_whole}.{y_part}"))


def test_only_rhigh_bodies_float():
    # Magic gives each rhigh body a node of its own (type xres), which no
    # device terminal reaches, so signoff ties it off like floating metal.
    # Every other piece of metal must reach a device or a rail.
    result = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["signoff", "extract", "signoff/kombuf_core.toml", "kombuf"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    nets = floating_nets(EXTRACTED.read_text())
    bodies = body_origins()
    others = [net for net in nets if origin_of(net) not in bodies]
    assert not others, f"floating nets that are no rhigh body: {', '.join(others)}"
    assert len(nets) == len(set(nets)) == len(bodies)


def test_floating_nets_reject_a_garbled_line():
    try:
        floating_nets("Rfloat0 net_1_0_3_6\n")
    except AssertionError as error:
        assert "unexpected" in str(error)
    else:
        raise AssertionError("a garbled Rfloat line passed")


def test_a_metal_net_is_no_body():
    assert origin_of("net_101_75_3_6") in body_origins()
    assert origin_of("net_101_75_9_6") not in body_origins()
    assert origin_of("outd") is None
