#!/usr/bin/env python3
"""Fails unless OpenROAD reads every LEF after the kit's technology LEF, with no error, no warning while it reads a file
and no warning that names a file or its macro.

usage: lef_read.py [--refused] LEF [LEF ...]
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SCRIPT = Path(__file__).resolve().with_name("lef_read.tcl")
TIMEOUT_S = 120


class CheckError(Exception):
    pass


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root) / TECH_LEF
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    return path


def contents(path):
    """Each macro of a LEF as (name, pins, obstruction rectangles)."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    macros = []
    in_obs = False
    for line in lines:
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            if len(words) < 2 or words[1] == ";":
                raise CheckError(f"{path}: a MACRO line without a name")
            macros.append([words[1], 0, 0])
            in_obs = False
        elif not macros:
            continue
        elif words[0] == "PIN":
            macros[-1][1] += 1
        elif words[0] == "OBS":
            in_obs = True
        elif in_obs and words[0] == "END":
            in_obs = False
        elif in_obs and words[0] == "RECT":
            macros[-1][2] += 1
    if not macros:
        raise CheckError(f"{path} holds no MACRO")
    return [tuple(macro) for macro in macros]


def names(text, word):
    return re.search(rf"(?<![A-Za-z0-9_.-]){re.escape(word)}(?![A-Za-z0-9_-])", text) is not None


def run(tech, paths):
    if shutil.which("openroad") is None:
        raise CheckError("openroad is not on PATH")
    environment = dict(os.environ, LEF_READ_TECH=str(tech), LEF_READ_FILES="\n".join(str(p) for p in paths))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(SCRIPT)]
    try:
        done = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"openroad took more than {TIMEOUT_S} s") from None
    return done.returncode, done.stdout


def judge(returncode, log, expected, refused=False):
    """Problems of a run of lef_read.tcl, given each file's macros as contents() finds them."""
    lines = log.splitlines()
    tail = "\n".join(lines[-10:])
    if returncode != 0 or "lef_read done" not in lines:
        raise CheckError(f"openroad stopped with exit code {returncode} before the end:\n{tail}")
    tech = [(number, line.split()) for number, line in enumerate(lines) if line.startswith("lef_read tech ")]
    if len(tech) != 1 or len(tech[0][1]) != 3 or not tech[0][1][2].isdigit() or int(tech[0][1][2]) == 0:
        raise CheckError(f"openroad read no layers from the technology LEF:\n{tail}")
    start = tech[0][0]

    read, turned_down, macros = set(), set(), {}
    for line in lines:
        if line.startswith("lef_read read "):
            read.add(line[len("lef_read read "):])
        elif line.startswith("lef_read refused "):
            turned_down.add(line[len("lef_read refused "):])
        elif line.startswith("lef_read macro "):
            words = line.split(" ", 5)
            if len(words) != 6 or not words[3].isdigit() or not words[4].isdigit():
                raise CheckError(f"garbled line from lef_read.tcl: {line}")
            macros.setdefault(words[5], []).append((words[2], int(words[3]), int(words[4])))

    if refused:
        return [f"OpenROAD read {path}, which it must refuse" for path in expected if str(path) not in turned_down]

    problems = []
    for path, cells in expected.items():
        if str(path) in turned_down:
            problems.append(f"OpenROAD refused {path}")
        elif str(path) not in read:
            problems.append(f"OpenROAD did not read {path}")
        elif sorted(macros.get(str(path), [])) != sorted(cells):
            problems.append(f"{path}: OpenROAD read {sorted(macros.get(str(path), []))} where the file holds {sorted(cells)}")
    # a warning such as an undefined layer names neither the file nor the macro, so every warning while a
    # file is read counts as well
    named = [Path(path).name for path in expected] + [cell[0] for cells in expected.values() for cell in cells]
    reading = False
    for number, line in enumerate(lines):
        if line.startswith("lef_read start "):
            reading = True
        elif line.startswith(("lef_read read ", "lef_read refused ")):
            reading = False
        elif line.startswith("[ERROR"):
            problems.append(f"OpenROAD: {line}")
        elif line.startswith("[WARNING") and number > start and (reading or any(names(line, word) for word in named)):
            problems.append(f"OpenROAD: {line}")
    return problems


def main(arguments):
    refused = arguments[:1] == ["--refused"]
    paths = arguments[1:] if refused else arguments
    if not paths:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2

    # the Makefile passes the expected files and then the folder's glob, so a file may come twice
    unique = {}
    for path in paths:
        unique.setdefault(Path(path).resolve(), Path(path))
    try:
        expected = {path: contents(path) for path in unique.values()}
        returncode, log = run(tech_lef(), list(expected))
        problems = judge(returncode, log, expected, refused)
    except CheckError as error:
        print(f"lef_read: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(problem, file=sys.stderr)
    if problems:
        return 1
    for path, cells in expected.items():
        if refused:
            print(f"{path}: refused")
        else:
            for name, pins, obstructions in cells:
                print(f"{path}: {name} read with {pins} pins and {obstructions} obstructions")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
