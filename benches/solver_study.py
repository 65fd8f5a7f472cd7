"""Compares every figure that the benches of two signoff runs printed, for a change of ngspice solver."""

import sys
from pathlib import Path

from sim_figures import read_figures

# a figure may move by this share between the solvers
TOLERANCE_PCT = 0.1

# residuals near zero, held to the share of their bound instead of their own value
BOUNDS = {"parts_error_pct": 2.0}


class StudyError(Exception):
    pass


def figures(log):
    """Every 'name = value' line that a bench printed, as floats."""
    if not log.is_file():
        raise StudyError(f"{log} does not exist")
    found, garbled = read_figures(log.read_text())
    if garbled:
        name, line = next(iter(garbled.items()))
        raise StudyError(f"{log}: {name} is not a finite number: {line}")
    if not found:
        raise StudyError(f"{log} holds no figure")
    return found


def runs(spec):
    """The folder of each bench run under a signoff spec folder, by its path below it."""
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        raise StudyError(f"{spec} holds no bench run")
    return {log.parent.relative_to(spec).as_posix(): log for log in logs}


def difference_pct(a, b, name=None):
    """|b - a| against the larger magnitude, or against the bound of a residual, in percent."""
    scale = BOUNDS.get(name) or max(abs(a), abs(b))
    return 0.0 if scale == 0 else abs(b - a) / scale * 100


def compare(reference, other):
    """(run, worst figure, reference value, other value, difference in percent) for each bench run of both."""
    first, second = runs(reference), runs(other)
    if first.keys() != second.keys():
        missing = sorted(first.keys() ^ second.keys())
        raise StudyError(f"the runs differ in their bench runs: {', '.join(missing)}")
    rows = []
    for run, log in first.items():
        a, b = figures(log), figures(second[run])
        if a.keys() != b.keys():
            raise StudyError(f"{run}: the runs printed different figures: {', '.join(sorted(a.keys() ^ b.keys()))}")
        worst = max(a, key=lambda name: difference_pct(a[name], b[name], name))
        rows.append((run, worst, a[worst], b[worst], difference_pct(a[worst], b[worst], worst)))
    return rows


def main(reference, other):
    rows = compare(Path(reference), Path(other))
    for run, name, a, b, pct in rows:
        print(f"{run} {name} {a:.6g} {b:.6g} {pct:.4f}")
    worst = max(rows, key=lambda row: row[4])
    print(f"worst_difference_pct = {worst[4]:.6g}")
    return 0 if worst[4] <= TOLERANCE_PCT else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: solver_study.py REFERENCE_SPEC_FOLDER OTHER_SPEC_FOLDER")
    try:
        sys.exit(main(*sys.argv[1:]))
    except StudyError as error:
        sys.exit(f"solver study: {error}")
