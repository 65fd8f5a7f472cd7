"""Benches of the arrays, each run from the array's own bias cell and ladder."""

import re
import sys

from bias import op_values
from channel import VCM, BenchError, SignoffBench, base, elements, report, run_deck, subcircuit

# the parts of the supply current must add up to the measured current within this share
PARTS_TOLERANCE_PCT = 2.0

# tail units of one channel on its vf tap: one each on gm1 and gm4, ten each on gm2 and gm3
TAIL_UNITS = 22


def array_ports(text, cell):
    """The ports of the array, which must be vin, vb, out0 to outN-1, vcm, vdd, vss and the two trims."""
    ports, _ = subcircuit(text, cell)
    ports = [port.lower() for port in ports]
    outputs = sorted((p for p in ports if re.fullmatch(r"out\d+", p)), key=lambda p: int(p[3:]))
    n = len(outputs)
    expected = ["vin", "vb", *(f"out{k}" for k in range(n)), "vcm", "vdd", "vss", "trim_top", "trim_bottom"]
    if n < 2 or sorted(ports) != sorted(expected):
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, not those of an array")
    return ports, n


def tap_net(k, n):
    """The net of ladder tap k of n, as the tiler names it."""
    if k == 0:
        return "trim_bottom"
    if k == n - 1:
        return "trim_top"
    return f"tap{k}"


def transistors(text, cell):
    """Each transistor of a flat netlist as (name, model, drain, gate, source), nets without their pieces."""
    _, lines = subcircuit(text, cell)
    found = []
    for words in elements(lines):
        if words[0][0] in "Xx" and len(words) >= 6 and words[5].lower() in ("sg13_hv_nmos", "sg13_hv_pmos"):
            found.append((words[0].lower(), words[5].lower(), *(base(node) for node in words[1:4])))
    if not found:
        raise BenchError(f"{cell} holds no sg13_hv transistor; the idd bench needs a flat netlist")
    return found


def either_way(device, drain, gate, source):
    """True where the device matches the patterns with its drain and source either way round."""
    _, _, d, g, s = device
    return any(
        all(re.fullmatch(pattern, net) for pattern, net in zip((drain, gate, source), order))
        for order in ((d, g, s), (s, g, d))
    )


def supply_groups(devices, n):
    """The devices whose currents make up the supply current, found by their nets.

    Group tails_k holds the tail units of channel k, whose gates are on its tap, and group followers the
    follower of each channel from vdd to its output. Group ladder is the bias cell's PMOS into the top tap, and
    group bias every other PMOS of the bias cell with a terminal on vdd.
    """
    groups = {}
    for k in range(n):
        tails = [d for d in devices if d[1].endswith("nmos") and either_way(d, rf"xc{k}_t\d", tap_net(k, n), "vss")]
        if len(tails) != TAIL_UNITS:
            raise BenchError(f"channel {k} has {len(tails)} tail units on {tap_net(k, n)}, not {TAIL_UNITS}")
        groups[f"tails{k}"] = tails
    groups["followers"] = [
        d for d in devices if d[1].endswith("nmos") and either_way(d, "vdd", r"xc\d+_v1", r"out\d+")
    ]
    if len(groups["followers"]) < n:
        raise BenchError(f"{len(groups['followers'])} followers from vdd to an output, fewer than the {n} channels")
    groups["ladder"] = [d for d in devices if d[1].endswith("pmos") and either_way(d, "trim_top", "xbias_pb", "vdd")]
    if not groups["ladder"]:
        raise BenchError("the bias cell has no PMOS from vdd into the top tap")
    ladder = {d[0] for d in groups["ladder"]}
    groups["bias"] = [
        d
        for d in devices
        if d[1].endswith("pmos")
        and d[0] not in ladder
        and "vdd" in (d[2], d[4])
        and any(net.startswith("xbias_") for net in d[2:])
    ]
    if not groups["bias"]:
        raise BenchError("the bias cell has no other PMOS on vdd")
    return groups


def idd_figures(op, n):
    """Figures of the idd bench from one .op, the supply per channel and then its parts, which must add up."""
    missing = [name for name in ("idd", *(f"tails{k}" for k in range(n)), "followers", "ladder", "bias") if name not in op]
    if missing:
        raise BenchError(f"the .op holds no {', '.join(missing)}")
    idd = op["idd"]
    if not idd > 0:
        raise BenchError(f"the array draws {idd:g} A from vdd")
    tails = [op[f"tails{k}"] for k in range(n)]
    channels = sum(tails) + op["followers"]
    parts = channels + op["ladder"] + op["bias"]
    error = 100 * abs(parts - idd) / idd
    if error > PARTS_TOLERANCE_PCT:
        raise BenchError(
            f"the channels, ladder and bias cell draw {parts * 1e6:.4f} uA, {error:.2f}% off the {idd * 1e6:.4f} uA "
            f"from vdd, more than {PARTS_TOLERANCE_PCT}%"
        )
    return [
        ("idd_per_channel_ua", idd / n * 1e6),
        ("idd_ua", idd * 1e6),
        ("channels_ua", channels * 1e6),
        ("followers_ua", op["followers"] * 1e6),
        ("ladder_ua", op["ladder"] * 1e6),
        ("bias_ua", op["bias"] * 1e6),
        ("parts_error_pct", error),
        ("i_bottom_na", tails[0] / TAIL_UNITS * 1e9),
        ("i_top_na", tails[-1] / TAIL_UNITS * 1e9),
        ("top_to_bottom", tails[-1] / tails[0]),
    ]


class Bench(SignoffBench):
    def __init__(self, cell):
        super().__init__()
        self.cell = cell
        self.ports, self.n = array_ports(self.cells, cell)

    def idd(self):
        groups = supply_groups(transistors(self.cells, self.cell), self.n)
        current = {
            name: " + ".join(
                f"abs(@n.xdut.{device[0]}.n{device[1]}[ids])" for device in devices
            )
            for name, devices in groups.items()
        }
        vectors = ["idd", *groups]
        # every port on a net of its own name; vb, the outputs and the trims are left to the array
        lines = [
            f"array {self.cell} idd",
            f".include {self.header}",
            f".include {self.netlist}",
            ".option klu",
            f"vdd vdd 0 dc {self.vdd}",
            "vss vss 0 0",
            f"vcm vcm 0 dc {VCM}",
            f"vin vin 0 dc {VCM}",
            f"xdut {' '.join(self.ports)} {self.cell}",
            ".control",
            "set num_threads=1",
            # as in the bias bench: gmin stepping from the start, past the extracted ladder's singular first step
            "option noopiter",
            "set wr_singlescale",
            "set wr_vecnames",
            "op",
            "let idd = -i(vdd)",
            *(f"let {name} = {expression}" for name, expression in current.items()),
            f"wrdata idd_op.txt {' '.join(vectors)}",
            ".endc",
            ".end",
            "",
        ]
        run_deck(self.folder, "idd", lines)
        return idd_figures(op_values(self.folder / "idd_op.txt", vectors), self.n)


BENCHES = ("idd",)


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in BENCHES or not re.fullmatch(r"array\d+", arguments[1]):
        sys.exit(f"usage: filterbank.py {'|'.join(BENCHES)} arrayN")
    bench_name, cell = arguments
    report(f"array {bench_name}", lambda: getattr(Bench(cell), bench_name)())


if __name__ == "__main__":
    main(sys.argv[1:])
