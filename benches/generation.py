"""Wall time of olobank views for an array against drawing the array's transistors with the kit's own KLayout PCells."""

import re
from collections import namedtuple

# node count and parameters of each kit device that the ngspice netlist may hold
KIT_DEVICES = {
    "sg13_hv_nmos": (4, ("w", "l", "ng")),
    "sg13_hv_pmos": (4, ("w", "l", "ng")),
    "cap_cmim": (2, ("w", "l")),
    "rppd": (3, ("w", "l")),
}
VALUES = {"w": re.compile(r"\d+(\.\d+)?[fpnu]?"), "l": re.compile(r"\d+(\.\d+)?[fpnu]?"), "ng": re.compile(r"[1-9]\d*")}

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
