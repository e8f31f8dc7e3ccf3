#!/usr/bin/env python3
# ---------------------------------------------------------------
# span.py  Simulated span of the core in a sign-off run
# ---------------------------------------------------------------

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, spice_number  # noqa: E402


class SpanError(Exception):
    pass


# ---------------------------------------------------------------
# One deck
# ---------------------------------------------------------------

def deck_lines(text):
    """Lines of a deck with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def instantiates(text, cell):
    """Whether the deck places the cell at its top level."""
    depth = 0
    for line in deck_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] == cell.lower():
                return True
    return False


def tran_spans(text):
    """Stop time of every transient the deck runs, in its .tran card and
    in tran commands of its control block."""
    spans = []
    for line in deck_lines(text):
        words = line.lower().split()
        if words[0] in (".tran", "tran"):
            values = [word for word in words[1:] if word != "uic"]
            if len(values) < 2:
                raise SpanError(f"'{line}' gives no stop time")
            spans.append(spice_number(values[1]))
    return spans


# ---------------------------------------------------------------
# A run folder
# ---------------------------------------------------------------

def runs(folder, cell):
    """(configuration, bench, point, span in s, wall time in s) of every deck
    under folder that simulates the cell.

    folder holds one folder a configuration, as build/signoff does, each
    with spec/BENCH/POINT; a command bench keeps its decks in folders of
    its own below POINT. The wall time runs from the deck's writing to
    its log's last change.
    """
    found = []
    for deck in sorted(folder.glob("*/spec/*/*/**/run.sp")):
        parts = deck.relative_to(folder).parts
        config, bench, point = parts[0], parts[2], parts[3]
        text = deck.read_text(errors="replace")
        if not instantiates(text, cell):
            continue
        spans = tran_spans(text)
        if not spans:
            raise SpanError(f"{deck} places {cell} but runs no transient")
        log = deck.with_name("run.log")
        if not log.is_file():
            raise SpanError(f"{log}: no such file, so the run did not finish")
        wall = max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        found.append((config, bench, point, sum(spans), wall))
    return found


def table(found):
    """Runs, span and wall time summed by configuration and bench."""
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    for config, bench, _, span, wall in found:
        entry = totals[(config, bench)]
        entry[0] += 1
        entry[1] += span
        entry[2] += wall
    return {key: tuple(value) for key, value in sorted(totals.items())}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulated span of a cell in a sign-off run")
    parser.add_argument("folder", help="the run's configuration folders, such as build/signoff")
    parser.add_argument("--cell", default="kombuf")
    parser.add_argument("--config", action="append", required=True,
                        help="a configuration whose runs count; give one for each")
    parser.add_argument("--budget-ms", type=float, required=True)
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        missing = [name for name in args.config if not (folder / name / "spec").is_dir()]
        if missing:
            raise SpanError(f"no runs of {', '.join(missing)} under {folder}")
        found = [run for run in runs(folder, args.cell) if run[0] in args.config]
        if not found:
            raise SpanError(f"no deck under {folder} simulates {args.cell}")
    except (SpanError, MeasureError, OSError) as error:
        print(f"span.py: error: {error}", file=sys.stderr)
        return 1

    print(f"{'configuration':<14} {'bench':<10} {'runs':>5} {'span (ms)':>10} {'wall (min)':>11}")
    total_span = total_wall = 0.0
    for (config, bench), (count, span, wall) in table(found).items():
        print(f"{config:<14} {bench:<10} {count:>5} {1e3 * span:>10.3f} {wall / 60:>11.1f}")
        total_span += span
        total_wall += wall
    print(f"{'total':<14} {'':<10} {len(found):>5} {1e3 * total_span:>10.3f} {total_wall / 60:>11.1f}")

    if 1e3 * total_span > args.budget_ms * (1 + 1e-9):
        print(f"span.py: {1e3 * total_span:.3f} ms of {args.cell} simulated, over the budget of "
              f"{args.budget_ms:g} ms", file=sys.stderr)
        return 1
    print(f"span = {1e3 * total_span:.4g} ms of {args.cell}, budget {args.budget_ms:g} ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
