"""Wall time of olobank views for an array against drawing the array's transistors with the kit's own KLayout PCells."""

import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from collections import Counter, namedtuple
from contextlib import redirect_stdout
from io import StringIO
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OLOBANK = ROOT / "target/release/olobank"
VIEWS = ("gds/{}.gds", "spice/{}.spice", "lvs/{}.spice", "lef/{}.lef")
REPEAT = 5

# node count and parameters of each kit device that the ngspice netlist may hold
KIT_DEVICES = {
    "sg13_hv_nmos": (4, ("w", "l", "ng")),
    "sg13_hv_pmos": (4, ("w", "l", "ng")),
    "cap_cmim": (2, ("w", "l")),
    "rppd": (3, ("w", "l")),
}
VALUES = {"w": re.compile(r"\d+(\.\d+)?[fpnu]?"), "l": re.compile(r"\d+(\.\d+)?[fpnu]?"), "ng": re.compile(r"[1-9]\d*")}

KIT_PYTHON = "ihp-sg13g2/libs.tech/klayout/python"
LIBRARY = "SG13_dev"
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
PCELL_PARAMETERS = ("w", "l", "ng")
GAP_NM = 2000

Device = namedtuple("Device", "model values")


class BenchError(Exception):
    pass


# netlist

def read_cells(text):
    """Each subcircuit of the netlist with its ports and its element lines, which must all be subcircuit calls."""
    cells, body = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if any(word.startswith("m=") for word in words):
            raise BenchError(f"line {number} sets m=, which the project never writes: {line.strip()}")
        if words[0] == ".subckt" and body is None and len(words) > 1 and words[1] not in cells:
            body = []
            cells[words[1]] = (words[2:], body)
        elif words[0] == ".ends" and body is not None and len(words) <= 2:
            body = None
        elif words[0].startswith("x") and body is not None:
            body.append((number, words))
        else:
            raise BenchError(f"line {number} is garbled: {line.strip()}")
    if body is not None:
        raise BenchError("the last .subckt has no .ends")
    return cells


def read_devices(text, top):
    """Every kit device under the top cell, once for each instance of the subcircuit that holds it."""
    cells = read_cells(text)
    if top not in cells:
        raise BenchError(f"the netlist has no subcircuit {top}")

    def expand(cell, above):
        if cell in above:
            raise BenchError(f"{cell} holds itself")
        devices = []
        for number, words in cells[cell][1]:
            named = [word for word in words[1:] if "=" in word]
            plain = words[1:len(words) - len(named)]
            if not plain or any("=" in word for word in plain):
                raise BenchError(f"line {number} is garbled: {' '.join(words)}")
            model, nodes = plain[-1], plain[:-1]
            parameters = dict(word.split("=", 1) for word in named)

            if model in KIT_DEVICES:
                count, names = KIT_DEVICES[model]
                if len(nodes) != count or len(parameters) != len(named) or set(parameters) != set(names):
                    raise BenchError(f"line {number} is not a {model} with {count} nodes and {', '.join(names)}")
                if not all(VALUES[name].fullmatch(parameters[name]) for name in names):
                    raise BenchError(f"line {number} has a garbled value: {' '.join(named)}")
                devices.append(Device(model, tuple(parameters[name] for name in names)))
            elif model in cells:
                if named or len(nodes) != len(cells[model][0]):
                    raise BenchError(f"line {number} does not match the ports of {model}")
                devices += expand(model, above | {cell})
            else:
                raise BenchError(f"line {number} calls {model}, which is neither a kit device nor a subcircuit")
        return devices

    return expand(top, frozenset())


# olobank

def time_views(array, folder):
    seconds = []
    for _ in range(REPEAT):
        shutil.rmtree(folder, ignore_errors=True)
        start = time.perf_counter()
        subprocess.run([OLOBANK, "views", "--out", folder, array], check=True, stdout=subprocess.DEVNULL)
        seconds.append(time.perf_counter() - start)
        missing = [view.format(array) for view in VIEWS if not (folder / view.format(array)).is_file()]
        if missing:
            raise BenchError(f"olobank views wrote no {', '.join(missing)}")
    return seconds


# kit pcells

def draw_pcells(netlist, top, gds):
    """One PCell instance for each transistor of the netlist, on a grid, written to gds. Prints the times as JSON."""
    devices = [device for device in read_devices(Path(netlist).read_text(), top) if device.model in PCELLS]
    kit = Path(os.environ["PDK_ROOT"]) / KIT_PYTHON
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]

    # the kit is shared, so no bytecode is written into its folders
    sys.dont_write_bytecode = True

    start = time.perf_counter()
    import klayout.db as db
    import sg13g2_pycell_lib
    loaded = time.perf_counter() - start

    # produce() prints a failed PCell's traceback and leaves its cell empty, so anything printed fails the run
    layout = db.Layout()
    printed = StringIO()
    start = time.perf_counter()
    with redirect_stdout(printed):
        variants = {}
        for device in devices:
            if device not in variants:
                parameters = dict(zip(PCELL_PARAMETERS, device.values))
                variants[device] = layout.create_cell(PCELLS[device.model], LIBRARY, parameters)
        pitch_x = max(cell.bbox().width() for cell in variants.values()) + GAP_NM
        pitch_y = max(cell.bbox().height() for cell in variants.values()) + GAP_NM
        columns = math.ceil(math.sqrt(len(devices)))
        top_cell = layout.create_cell(top)
        for index, device in enumerate(devices):
            row, column = divmod(index, columns)
            placement = db.Trans(db.Vector(column * pitch_x, row * pitch_y))
            top_cell.insert(db.CellInstArray(variants[device].cell_index(), placement))
        layout.write(str(gds))
    drawn = time.perf_counter() - start

    if printed.getvalue().strip():
        sys.exit(f"the PCells printed:\n{printed.getvalue()}")
    for device, cell in variants.items():
        given = cell.pcell_parameters_by_name()
        if cell.bbox().empty() or given["model"] != device.model or tuple(given[name] for name in PCELL_PARAMETERS) != device.values:
            sys.exit(f"the {PCELLS[device.model]} variant of {device} is empty or has other parameters: {given}")
    print(json.dumps({
        "load": loaded, "draw": drawn, "variants": len(variants), "instances": top_cell.child_instances(),
        "library": sg13g2_pycell_lib.__file__, "klayout": db.__version__,
    }))


def time_pcells(netlist, array, folder):
    runs = []
    for _ in range(REPEAT):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

        # each run takes a fresh interpreter, because the library keeps every variant that it has produced, and a
        # temp folder of its own, because the library writes its preprocessed modules there under fixed names
        command = [sys.executable, __file__, "--pcells", netlist, array, folder / f"{array}.gds"]
        done = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "TMPDIR": str(folder)})
        if done.returncode:
            raise BenchError(f"the PCell run of {array} failed:\n{done.stdout}{done.stderr}")
        runs.append(json.loads(done.stdout.splitlines()[-1]))
    return runs


# table

def commit():
    described = subprocess.run(["git", "-C", ROOT, "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
    return described.stdout.strip()


def milliseconds(seconds):
    return f"{1000 * seconds:.1f}"


def column(counts, views, runs):
    draws = [run["draw"] for run in runs]
    return {
        "sg13_hv_nmos": counts["sg13_hv_nmos"],
        "sg13_hv_pmos": counts["sg13_hv_pmos"],
        "cap_cmim and rppd, not drawn by PCell": counts["cap_cmim"] + counts["rppd"],
        "PCell variants": runs[0]["variants"],
        "olobank views, median ms": milliseconds(statistics.median(views)),
        "olobank views, least ms": milliseconds(min(views)),
        "PCells and GDS, median ms": milliseconds(statistics.median(draws)),
        "PCells and GDS, least ms": milliseconds(min(draws)),
        "median PCells / median olobank": f"{statistics.median(draws) / statistics.median(views):.1f}",
        "import of klayout.db and PCells, median ms": milliseconds(statistics.median(run["load"] for run in runs)),
    }


def main():
    parser = argparse.ArgumentParser(description="olobank views against the kit's PCells, in wall time")
    parser.add_argument("arrays", nargs="*")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/bench/generation.txt")
    parser.add_argument("--pcells", nargs=3, metavar=("NETLIST", "TOP", "GDS"), help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.pcells:
        draw_pcells(*args.pcells)
        return
    if not args.arrays:
        parser.error("name at least one array")

    columns = {}
    try:
        with tempfile.TemporaryDirectory() as scratch:
            for array in args.arrays:
                netlist = args.netlists / f"{array}.spice"
                counts = Counter(device.model for device in read_devices(netlist.read_text(), array))
                views = time_views(array, Path(scratch) / "views")
                if (Path(scratch) / "views/spice" / f"{array}.spice").read_text() != netlist.read_text():
                    raise BenchError(f"{netlist} is not the netlist that olobank views writes now")
                runs = time_pcells(netlist, array, Path(scratch) / "pcells")
                if {run["instances"] for run in runs} != {counts["sg13_hv_nmos"] + counts["sg13_hv_pmos"]}:
                    raise BenchError(f"the PCell runs of {array} placed {[run['instances'] for run in runs]} transistors")
                columns[array] = column(counts, views, runs)
                pcell_run = runs[0]
    except (BenchError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"generation.py: {error}")

    names = list(next(iter(columns.values())))
    width = max(len(name) for name in names)
    lines = [
        f"generation benchmark at {commit()}: python3 {' '.join(['benches/generation.py', *sys.argv[1:]])}, "
        f"{REPEAT} runs of each side on cpus {','.join(map(str, sorted(os.sched_getaffinity(0))))}",
        "",
        f"{'':{width}}  " + "  ".join(f"{array:>9}" for array in columns),
        *(f"{name:{width}}  " + "  ".join(f"{values[name]:>9}" for values in columns.values()) for name in names),
        "",
        f"olobank: {OLOBANK.relative_to(ROOT)} views --out TMP ARRAY, all four views of the whole array, timed around the process.",
        f"PCells: klayout.db {pcell_run['klayout']} without GUI, library {LIBRARY} registered by import sg13g2_pycell_lib "
        f"({pcell_run['library']}) with the cni package of pycell4klayout-api on sys.path, in a fresh python3 for each run.",
        f"Each transistor is one flat instance of {' or '.join(sorted(set(PCELLS.values())))} with {', '.join(PCELL_PARAMETERS)} "
        "set from the netlist and every other parameter at its default, and model checked against the device's own.",
        "Timed from the first variant to the end of writing the GDS, without loading the library. "
        "Rings, routing, capacitors and resistors are not drawn on this side.",
    ]

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
