"""Benches of the arrays on their own bias cell and ladder, the top tap driven through trim_top where a case sets it."""

import math
import re
import sys

import measure
from bias import op_values
from channel import (
    AMPS_PER_HZ,
    SEARCH_CALLS,
    SEARCH_TOLERANCE,
    VCM,
    BenchError,
    SignoffBench,
    base,
    elements,
    nodes,
    report,
    run_deck,
    subcircuit,
)

# the parts of the supply current must add up to the measured current within this share
PARTS_TOLERANCE_PCT = 2.0

# tail units of one channel on its vf tap: one each on gm1 and gm4, ten each on gm2 and gm3
TAIL_UNITS = 22

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
# the testbench drives these nets
DRIVEN = {"vdd", "vss", "vcm", "vin", "0"}

TOP_SETTING = 100e3
# the coarse .ac of each search spans this factor either side of its guess, as the channel's searches do
COARSE_SPAN = 4.0
# a secant step keeps the first slope unless the measured one lies within this factor of it
SLOPE_TRUST = 3.0

# the currents of the trim case's other sources; the trim source's also runs through the ladder, so it is a part
TRIM_SOURCES = ("i_trim", "i_vcm", "i_vin")
TRIM_PART = "i_trim"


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
        if words[0][0] in "Xx" and len(words) >= 6 and words[5].lower() in MODELS:
            found.append((words[0].lower(), words[5].lower(), *(base(node) for node in words[1:4])))
    if not found:
        raise BenchError(f"{cell} holds no sg13_hv transistor; the idd bench needs a flat netlist")
    return found


def seeded_nets(text, cell):
    """The nets that can take a .nodeset, by their own names and not an extracted piece's, less those driven.

    A net joined only to rppd units is left out, because the kit's r3_cmc resistor gives its terminals no diagonal
    element of their own and KLU aborts on a nodeset that finds none.
    """
    _, lines = subcircuit(text, cell)
    found = set()
    for words in elements(lines):
        transistor = words[0][0] in "Xx" and len(words) >= 6 and words[5].lower() in MODELS
        if transistor or words[0][0] in "RrCc":
            found.update(node.lower() for node in nodes(words) if "__" not in node)
    return sorted(found - DRIVEN)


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


def idd_figures(op, n, sources=()):
    """Figures of the idd bench from one .op, the supply per channel and then its parts, which must add up.

    sources names the currents of the sources other than vdd. Each is counted in the supply by its magnitude, and
    the trim source's current is also one of the parts.
    """
    names = ("idd", *(f"tails{k}" for k in range(n)), "followers", "ladder", "bias", *sources)
    missing = [name for name in names if name not in op]
    if missing:
        raise BenchError(f"the .op holds no {', '.join(missing)}")
    idd = op["idd"]
    if not (isinstance(idd, (int, float)) and idd > 0):
        raise BenchError(f"the array draws {idd} A from vdd")
    garbled = [name for name in names if not isinstance(op[name], (int, float)) or not math.isfinite(op[name])]
    if garbled:
        raise BenchError(f"the .op holds no number for {', '.join(garbled)}")
    tails = [op[f"tails{k}"] for k in range(n)]
    dark = [str(k) for k, tail in enumerate(tails) if not tail > 0]
    if dark:
        raise BenchError(f"no tail current in channel {', '.join(dark)}")

    # a source that sinks current is counted as much as one that feeds the array, so the figure can never fall below
    # the array's own draw from vdd
    drawn = idd + sum(abs(op[name]) for name in sources)
    channels = sum(tails) + op["followers"]
    fed = abs(op[TRIM_PART]) if TRIM_PART in sources else 0.0
    parts = channels + op["ladder"] + op["bias"] + fed
    error = 100 * abs(parts - drawn) / drawn
    if error > PARTS_TOLERANCE_PCT:
        trim = " and trim" if TRIM_PART in sources else ""
        raise BenchError(
            f"the channels, ladder, bias cell{trim} draw {parts * 1e6:.4f} uA, {error:.2f}% off the "
            f"{drawn * 1e6:.4f} uA drawn, more than {PARTS_TOLERANCE_PCT}%"
        )
    figures = [("idd_per_channel_ua", drawn / n * 1e6)]
    if sources:
        figures += [("drawn_ua", drawn * 1e6)]
    figures += [
        ("idd_ua", idd * 1e6),
        ("channels_ua", channels * 1e6),
        ("followers_ua", op["followers"] * 1e6),
        ("ladder_ua", op["ladder"] * 1e6),
        ("bias_ua", op["bias"] * 1e6),
    ]
    if TRIM_PART in sources:
        figures += [("i_trim_na", op[TRIM_PART] * 1e9)]
    figures += [
        ("parts_error_pct", error),
        ("i_bottom_na", tails[0] / TAIL_UNITS * 1e9),
        ("i_top_na", tails[-1] / TAIL_UNITS * 1e9),
        ("top_to_bottom", tails[-1] / tails[0]),
    ]
    return figures


def suffixed(figures, suffix):
    """The figures with suffix put before the unit of each name, so that idd_ua becomes idd_bias_ua."""
    renamed = []
    for name, value in figures:
        stem, unit = re.fullmatch(r"(.*?)((?:_(?:ua|na|pct|hz|v))?)", name).groups()
        renamed.append((f"{stem}_{suffix}{unit}", value))
    return renamed


def top_slope(op, voltages, n):
    """d ln I / dV of the top channel's tail units, from the top two taps, as the first slope of log fc per volt."""
    upper, lower = tap_net(n - 1, n), tap_net(n - 2, n)
    step = voltages[upper] - voltages[lower]
    slope = math.log(op[f"tails{n - 1}"] / op[f"tails{n - 2}"]) / step if step else math.nan
    if not (math.isfinite(slope) and slope > 0):
        raise BenchError(f"the top two taps ({step * 1e3:.3g} mV apart) give no rising tail current")
    return slope


def search_trim(measure_fc, start, slope, first_guess, vdd, target=TOP_SETTING, calls=SEARCH_CALLS):
    """The trim voltage at which the top channel's fc reaches target, by secant steps on log fc against the voltage.

    measure_fc(voltage, guess) returns the resonance of the top output with the trim source at voltage, guess being
    the expected fc. Returns the voltage, its resonance and the searches spent.
    """
    if not (math.isfinite(slope) and slope > 0):
        raise BenchError(f"the first slope of log fc is {slope:g} per volt, not a positive number")
    voltage, guess = start, first_guess
    history = []
    for call in range(1, calls + 1):
        if not 0 < voltage < vdd:
            raise BenchError(f"search {call} puts the top tap at {voltage:g} V, outside the supply")
        result = measure_fc(voltage, guess)
        if not (math.isfinite(result.fc) and result.fc > 0):
            raise BenchError(f"search {call} measured an fc of {result.fc} Hz at {voltage:g} V")
        history.append((voltage, math.log(result.fc)))
        if abs(result.fc / target - 1) <= SEARCH_TOLERANCE:
            return voltage, result, call
        step_slope = slope
        if len(history) > 1:
            (v0, y0), (v1, y1) = history[-2:]
            if v1 != v0 and 1 / SLOPE_TRUST < (y1 - y0) / (v1 - v0) / slope < SLOPE_TRUST:
                step_slope = (y1 - y0) / (v1 - v0)
        voltage += (math.log(target) - history[-1][1]) / step_slope
        guess = target
    raise BenchError(
        f"no trim voltage within {SEARCH_TOLERANCE:.1%} of {target / 1e3:g} kHz after {calls} searches "
        f"(last {math.exp(history[-1][1]) / 1e3:.4g} kHz at {history[-1][0]:.6g} V)"
    )


def ac_density(start, stop):
    """Points a decade of one .ac, as the channel's searches choose them."""
    return max(10, math.ceil(200 / math.log10(stop / start)))


class Bench(SignoffBench):
    def __init__(self, cell):
        super().__init__()
        self.cell = cell
        self.ports, self.n = array_ports(self.cells, cell)
        self.seeded = seeded_nets(self.cells, cell)
        # the taps as well, whose voltages set the first step of the trim search
        self.nets = sorted({*self.seeded, *(tap_net(k, self.n) for k in range(self.n))})

    def probe(self, net):
        """The testbench's name of a net of the array."""
        return f"v({net})" if net in self.ports else f"v(xdut.{net})"

    def deck(self, name, sources, control, nodesets=None):
        # every port on a net of its own name; vb, the outputs and an undriven trim are left to the array
        lines = [
            f"array {self.cell} {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            ".option klu",
            f"vdd vdd 0 dc {self.vdd}",
            "vss vss 0 0",
            f"vcm vcm 0 dc {VCM}",
            *sources,
            f"xdut {' '.join(self.ports)} {self.cell}",
            *(f".nodeset {self.probe(net)}={value:.9e}" for net, value in (nodesets or {}).items()),
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            *control,
            ".endc",
            ".end",
            "",
        ]
        run_deck(self.folder, name, lines)

    def supply_control(self, name, sources=()):
        """The .op and the lines that write the current from vdd, of each group of devices and of the other sources."""
        groups = supply_groups(transistors(self.cells, self.cell), self.n)
        lets = [
            f"let {group} = " + " + ".join(f"abs(@n.xdut.{device[0]}.n{device[1]}[ids])" for device in devices)
            for group, devices in groups.items()
        ]
        lets += [f"let {vector} = -i({source})" for vector, source in sources]
        vectors = ["idd", *groups, *(vector for vector, _ in sources)]
        return ["op", "let idd = -i(vdd)", *lets, f"wrdata {name}.txt {' '.join(vectors)}"], vectors

    def idd(self):
        op, voltages = self.bias_case()
        trim = self.trim_case(op, voltages)
        return trim + suffixed(idd_figures(op, self.n), "bias") + [("v_top_bias_v", voltages["trim_top"])]

    def bias_case(self):
        """The .op with the array on its own bias cell and the trims open, and every net's voltage."""
        control, vectors = self.supply_control("idd_op")
        probes = [self.probe(net) for net in self.nets]
        # as in the bias bench: gmin stepping from the start, past the extracted ladder's singular first step
        control = ["option noopiter", *control, f"wrdata idd_nets.txt {' '.join(probes)}"]
        self.deck("idd", [f"vin vin 0 dc {VCM}"], control)
        op = op_values(self.folder / "idd_op.txt", vectors)
        voltages = op_values(self.folder / "idd_nets.txt", probes)
        return op, {net: voltages[probe] for net, probe in zip(self.nets, probes)}

    def trim_case(self, op, voltages):
        """The .op with the top tap driven through trim_top at the voltage that puts the top channel at 100 kHz."""
        # each deck starts from the bias case's voltages, which spares the extracted array8 some 16 s of gmin
        # stepping in every .op; trim_top is driven, so it takes none
        nodesets = {net: voltages[net] for net in self.seeded if net != "trim_top"}
        top = f"out{self.n - 1}"
        calls = 0

        def sources(voltage):
            return [f"vin vin 0 dc {VCM} ac 1", f"vtrim trim_top 0 dc {voltage:.9e}"]

        def response(name, voltage, start, stop):
            control = [
                f"ac dec {ac_density(start, stop)} {start:.6e} {stop:.6e}",
                f"let mag = abs(v({top}))",
                f"wrdata {name}.txt mag",
            ]
            self.deck(name, sources(voltage), control, nodesets)
            data = measure.read_wrdata(self.folder / f"{name}.txt", ["frequency", "mag"])
            return data["frequency"], data["mag"]

        def measure_fc(voltage, guess):
            nonlocal calls
            calls += 1
            coarse = response(f"idd_trim_{calls}_coarse", voltage, guess / COARSE_SPAN, guess * COARSE_SPAN)
            grid = measure.next_grid(*coarse)
            return measure.resonance(*response(f"idd_trim_{calls}_fine", voltage, grid[0], grid[-1]))

        # the first .ac is centred where the first-cut sizing puts the top channel's tail current
        slope = top_slope(op, voltages, self.n)
        first_guess = op[f"tails{self.n - 1}"] / TAIL_UNITS / AMPS_PER_HZ
        voltage, found, searches = search_trim(measure_fc, voltages["trim_top"], slope, first_guess, self.vdd)

        # the .op of the figures steps gmin from the start as the bias case does; started from the nodesets, it read
        # the current from vdd 0.07% low at tt, while every device current agreed to five digits
        control, vectors = self.supply_control("idd_trim_op", list(zip(TRIM_SOURCES, ("vtrim", "vcm", "vin"))))
        self.deck("idd_trim", sources(voltage), ["option noopiter", *control])
        trim = op_values(self.folder / "idd_trim_op.txt", vectors)
        return idd_figures(trim, self.n, TRIM_SOURCES) + [
            ("fc_top_hz", found.fc),
            ("v_trim_v", voltage),
            ("searches", float(searches)),
        ]


BENCHES = ("idd",)


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in BENCHES or not re.fullmatch(r"array\d+", arguments[1]):
        sys.exit(f"usage: filterbank.py {'|'.join(BENCHES)} arrayN")
    bench_name, cell = arguments
    report(f"array {bench_name}", lambda: getattr(Bench(cell), bench_name)())


if __name__ == "__main__":
    main(sys.argv[1:])
