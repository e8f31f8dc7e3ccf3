# ---------------------------------------------------------------
# test_faults.py  Planted fault patches read and apply
# ---------------------------------------------------------------

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PATCHES = sorted(CASES.glob("*.patch"))
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

def header(text):
    return text.split("\ndiff --git ", 1)[0]


def says_deliberate(text):
    words = " ".join(header(text).split())
    return text.startswith("Deliberate test bug:") and "never applied to the product" in words


def touched(text):
    return [line[len("--- a/"):].split("\t")[0] for line in text.splitlines() if line.startswith("--- a/")]


def applies(text, copy):
    """Dry run of patch -p1, as signoff applies it, on copies of the touched files."""
    files = touched(text)
    assert files, "patch touches no file"
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--fuzz=0", "-d", str(copy)],
                            input=text, capture_output=True, text=True, timeout=60)
    return result.returncode == 0


def garble(text):
    """Changes the first removed line, so the hunk no longer matches."""
    lines = text.splitlines(keepends=True)
    for k, line in enumerate(lines):
        if line.startswith("-") and not line.startswith("---"):
            lines[k] = "-" + line[1:].rstrip("\n")[::-1] + "\n"
            return "".join(lines)
    raise AssertionError("patch removes no line")


def fault_patches():
    named = []
    for path in CONFIGS:
        for fault in tomllib.loads(path.read_text()).get("fault", []):
            if "patch" in fault:
                named.append(fault["patch"])
    return named


# ---------------------------------------------------------------
# Every case is a listed, labelled patch
# ---------------------------------------------------------------

def test_cases_are_the_listed_faults():
    named = fault_patches()
    assert PATCHES, "no patch under tests/cases"
    assert len(named) == len(set(named))
    assert sorted(named) == [str(path.relative_to(ROOT)) for path in PATCHES]


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_deliberate_bug(path):
    text = path.read_text()
    assert says_deliberate(text)
    assert not says_deliberate(text[text.index("\n") + 1:])


# ---------------------------------------------------------------
# Patches apply to a copy, and a garbled one does not
# ---------------------------------------------------------------

@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_a_copy(path, tmp_path):
    assert applies(path.read_text(), tmp_path)


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_garbled_patch_does_not_apply(path, tmp_path):
    assert not applies(garble(path.read_text()), tmp_path)


def test_patch_of_a_missing_file_fails(tmp_path):
    text = PATCHES[0].read_text().replace("a/layout/", "a/missing/").replace("b/layout/", "b/missing/")
    with pytest.raises(FileNotFoundError):
        applies(text, tmp_path)
