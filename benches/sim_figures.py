import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import transconductor

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
LISTED = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")
RUNS = re.compile(r"runs in (\S+)\s*$")


BENCHES = {"transconductor": transconductor.figure_names}


def read_corners(limits):
    with open(limits, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file)["corner"]]


def read_figures(text):
    figures, garbled = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if math.isfinite(number):
            figures[name] = number
        else:
            garbled[name] = line.strip()
    return figures, garbled


def check(printed, bench, corners, names, root):
    if not printed.strip():
        return {}, [f"{bench}: signoff sim printed nothing"]

    # one line per corner, then the run folder
    outcomes = {}
    folder = None
    corner_line = re.compile(rf"^{re.escape(bench)} (\S+): (.*)$")
    for line in printed.splitlines():
        match = corner_line.match(line)
        if match:
            outcomes[match[1]] = match[2].strip()
        match = RUNS.search(line)
        if match:
            folder = root / match[1]

    problems = []
    if folder is None:
        problems.append(f"{bench}: no run folder was printed")
    figures = {}
    for corner in corners:
        if corner not in outcomes:
            problems.append(f"{bench} {corner}: no run was printed")
            continue
        if not LISTED.match(outcomes[corner]):
            problems.append(f"{bench} {corner}: {outcomes[corner]}")
            continue
        if folder is None:
            continue

        # the printed line stops after 30 figures, so the post's own log is read
        log = folder / bench / corner / "post.log"
        try:
            found, garbled = read_figures(log.read_text())
        except OSError as error:
            problems.append(f"{bench} {corner}: {error}")
            continue
        problems += [f"{bench} {corner}: garbled figure '{line}' in {log}" for line in garbled.values()]
        missing = [name for name in names if name not in found and name not in garbled]
        if missing:
            listed = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
            problems.append(f"{bench} {corner}: {len(missing)} of {len(names)} figures missing: {listed}")
        figures[corner] = found
    return figures, problems


def write_table(path, figures, corners, names):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["figure"] + corners)
        for name in names:
            writer.writerow([name] + [f"{figures[corner][name]:.6g}" for corner in corners])


def main():
    parser = argparse.ArgumentParser(description="checks the figures that signoff sim printed for a bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("printed", nargs="?", default="-", help="signoff sim's output, or - for stdin")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff/channel.limits.toml")
    parser.add_argument("--root", type=Path, default=ROOT, help="the project root that run folders are relative to")
    parser.add_argument("--csv", type=Path, help="table of every figure at every corner")
    args = parser.parse_args()

    printed = sys.stdin.read() if args.printed == "-" else Path(args.printed).read_text()
    corners = read_corners(args.limits)
    names = BENCHES[args.bench]()
    figures, problems = check(printed, args.bench, corners, names, args.root)
    if problems:
        sys.exit("\n".join(problems))

    for corner in corners:
        print(f"{args.bench} {corner}: {len(names)} of {len(names)} figures")
    if args.csv:
        write_table(args.csv, figures, corners, names)


if __name__ == "__main__":
    main()
