import math
import sys

import numpy as np

import measure
from channel import BenchError, SignoffBench, base, elements, nodes, report, run_deck, subcircuit, transistors_on

PORTS = {
    "bias": ("top", "bottom", "vref", "vb", "vdd", "vss"),
    "ladder_segment": ("a", "b", "vss"),
}
SEGMENTS = 7
# t0 sits below the measuring source, so every segment lies between two named taps
TAPS = ("t0", *(f"t{index}" for index in range(1, SEGMENTS)), "bottom")
TEMPERATURES = (0, 27, 85)

RAMP = 10e-6
SETTLED_AT = 100e-6
STOP = 105e-6
# the largest transient step; vdd's pwl also has a corner at SETTLED_AT, so ngspice lands a point on it
STEP = 0.1e-6

# the zero-current state of the .nodeset start: these nets at 0 V and pb at the supply
ZERO_NETS = ("na", "ns", "vref", "vb", "top", "bottom")
SUPPLY_NETS = ("pb",)

OP_VECTORS = ("iref", "il", "icore", "idd", *(f"v_{tap}" for tap in TAPS), "v_vref", "v_vb")
CURRENTS = ("il", "iref")
CASES = ("ramp", "nodeset")


# netlist

def ports_of(text, cell):
    """Ports of one subcircuit, which must be exactly those of the cell in any order."""
    ports, _ = subcircuit(text, cell)
    ports = [port.lower() for port in ports]
    if sorted(ports) != sorted(PORTS[cell]):
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(PORTS[cell])}")
    return ports


def instance(text, cell, name, nets):
    """An instance line of cell with each port tied to the net named for it."""
    return f"{name} {' '.join(nets[port] for port in ports_of(text, cell))} {cell}"


def nmos_on(text, drain, gate, source):
    """Names of the bias cell's NMOS whose drain, gate and source nets match the patterns, pieces included."""
    return transistors_on(text, drain, gate, source, cell="bias", model="nmos")


def zero_state(text, vdd):
    """The .nodeset voltage of every node of the zero-current state, each piece of an extracted net included."""
    ports = ports_of(text, "bias")
    _, lines = subcircuit(text, "bias")
    wanted = {net: 0.0 for net in ZERO_NETS} | {net: vdd for net in SUPPLY_NETS}
    state = {f"v({net})": volts for net, volts in wanted.items() if net in ports}
    found = {net for net in wanted if net in ports}
    for words in elements(lines):
        for node in map(str.lower, nodes(words)):
            if base(node) in wanted and node not in ports:
                state[f"v(xdut.{node})"] = wanted[base(node)]
                found.add(base(node))
    missing = [net for net in wanted if net not in found]
    if missing:
        raise BenchError(f"the bias cell has no net {', '.join(missing)}, so the zero-current state cannot be set")
    return state


# readers

def op_values(path, names):
    """The one row of a wrdata file written after an .op, by vector name."""
    columns = measure.read_wrdata(path, names)
    rows = {len(column) for column in columns.values()}
    if rows != {1}:
        raise measure.MeasureError(f"{path} holds {max(rows)} rows where an .op writes one")
    return {name: float(columns[name][0]) for name in names}


def bias_figures(op):
    """Figures of the bias bench from the values of one .op."""
    steps = [op[f"v_{upper}"] - op[f"v_{lower}"] for upper, lower in zip(TAPS, TAPS[1:])]
    figures = [
        ("iref_na", op["iref"] * 1e9),
        ("il_na", op["il"] * 1e9),
        ("icore_na", op["icore"] * 1e9),
        *((f"dv{index}_mv", step * 1e3) for index, step in enumerate(steps, start=1)),
        ("dv_mean_mv", sum(steps) / len(steps) * 1e3),
        ("tap_error_mv", abs(op["v_bottom"] - op["v_vref"]) * 1e3),
        ("v_bottom_v", op["v_bottom"]),
        ("v_vref_v", op["v_vref"]),
        ("v_vb_v", op["v_vb"]),
        ("idd_ua", op["idd"] * 1e6),
    ]
    return figures


def value_at(time, values, at, step):
    """values at time at: the sample there, or a straight line between neighbours no more than step apart."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 2:
        raise measure.MeasureError(f"a waveform needs time and values of one length, not {time.shape} and {values.shape}")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must be strictly increasing")
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"the waveform runs from {time[0]:g} to {time[-1]:g} s and never reaches {at:g} s")
    index = int(np.searchsorted(time, at))
    if math.isclose(time[index], at, rel_tol=0, abs_tol=1e-6 * step):
        return float(values[index])
    gap = time[index] - time[index - 1]
    if gap > step * (1 + 1e-6):
        raise measure.MeasureError(f"the points either side of {at:g} s are {gap:g} s apart, more than the step of {step:g} s")
    share = (at - time[index - 1]) / gap
    return float(values[index - 1] + share * (values[index] - values[index - 1]))


def ramp_values(path):
    """I_L and I_ref at SETTLED_AT from the wrdata file of the ramp transient."""
    wave = measure.read_wrdata(path, ["time", *CURRENTS])
    return {current: value_at(wave["time"], wave[current], SETTLED_AT, STEP) for current in CURRENTS}


def deviation_pct(value, steady):
    if not (math.isfinite(steady) and steady > 0):
        raise measure.MeasureError(f"the steady current is {steady:g} A, so no deviation can be taken from it")
    if not math.isfinite(value):
        raise measure.MeasureError(f"the current is {value}")
    return abs(value / steady - 1) * 100


def startup_figures(steady, cases):
    """current_error_pct as the worst deviation of I_L and I_ref over the cases, then each deviation and the steady currents."""
    deviations = []
    for case in CASES:
        for current in CURRENTS:
            deviations.append((f"{current}_{case}_pct", deviation_pct(cases[case][current], steady[current])))
    return [
        ("current_error_pct", measure.worse_of([value for _, value in deviations], "max")),
        *deviations,
        *((f"{current}_steady_na", steady[current] * 1e9) for current in CURRENTS),
    ]


def temperature_figures(ops):
    """I_ref and the mean segment step at each temperature, from the .op values at that temperature."""
    figures = []
    for temp, op in ops.items():
        values = dict(bias_figures(op))
        figures += [(f"iref_{temp:g}c_na", values["iref_na"]), (f"dv_mean_{temp:g}c_mv", values["dv_mean_mv"])]
    return figures


class Bench(SignoffBench):
    def __init__(self):
        super().__init__()
        for cell in PORTS:
            ports_of(self.cells, cell)

        self.replica = nmos_on(self.cells, "vref", "vref", "vss")
        if not self.replica:
            raise BenchError("the bias cell has no NMOS with drain and gate on vref and source on vss")
        self.core = nmos_on(self.cells, ".*", "na", "ns")
        if not self.core:
            raise BenchError("the bias cell has no NMOS with gate on na and source on ns")


    def simulate(self, name, circuit, control):
        """Runs one deck in the bench's folder and fails on any error line or exit code."""
        lines = [
            f"bias {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            *circuit,
            # the kit's .spiceinit leaves KLU commented out, and KLU gives the default solver's figures in half the time
            ".option klu",
            ".control",
            "set num_threads=1",
            # the plain Newton start meets a singular matrix on the extracted ladder at fast_hot before gmin
            # stepping recovers, so gmin stepping runs from the start
            "option noopiter",
            "set wr_singlescale",
            "set wr_vecnames",
            *control,
            ".endc",
            ".end",
            "",
        ]
        run_deck(self.folder, name, lines)
        return self.folder

    def circuit(self, supply=None):
        """The bias cell driving seven ladder segments from top through the measuring source vil down to bottom."""
        nets = {port: port for port in PORTS["bias"]}
        lines = [
            f"vdd vdd 0 {supply or f'dc {self.vdd}'}",
            "vss vss 0 0",
            instance(self.cells, "bias", "xdut", nets),
            "vil top t0 dc 0",
        ]
        for index, (upper, lower) in enumerate(zip(TAPS, TAPS[1:]), start=1):
            lines.append(instance(self.cells, "ladder_segment", f"xseg{index}", {"a": upper, "b": lower, "vss": "vss"}))
        return lines

    def current(self, names):
        # drain and source may be named either way round in an extracted netlist, so each finger counts by magnitude
        return " + ".join(f"abs(@n.xdut.{name}.nsg13_hv_nmos[ids])" for name in names)

    def measure_op(self, file):
        """Control lines that write every OP_VECTORS value of the last .op to file."""
        return [
            f"let iref = {self.current(self.replica)}",
            "let il = i(vil)",
            f"let icore = {self.current(self.core)}",
            "let idd = -i(vdd)",
            *(f"let v_{net} = v({net})" for net in (*TAPS, "vref", "vb")),
            f"wrdata {file} {' '.join(OP_VECTORS)}",
        ]

    def bias(self):
        folder = self.simulate("bias", self.circuit(), ["op", *self.measure_op("bias_op.txt")])
        return bias_figures(op_values(folder / "bias_op.txt", OP_VECTORS))

    def startup(self):
        # .op takes the dc value and the transient starts from the pwl at 0 V
        ramp = f"dc {self.vdd} pwl(0 0 {RAMP:g} {self.vdd} {SETTLED_AT:g} {self.vdd} {STOP:g} {self.vdd})"
        saved = " ".join(f"@n.xdut.{name}.nsg13_hv_nmos[ids]" for name in self.replica)
        control = [
            "op",
            *self.measure_op("steady_op.txt"),
            f"save all {saved}",
            f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
            f"let iref = {self.current(self.replica)}",
            "let il = i(vil)",
            "wrdata ramp.txt il iref",
        ]
        # the trapezoidal rule rings on i(vil) at the current-fed top tap after a fast ramp, so Gear integrates
        folder = self.simulate("startup", [*self.circuit(ramp), ".option method=gear"], control)

        state = zero_state(self.cells, self.vdd)
        nodeset = [".nodeset " + " ".join(f"{node}={volts:g}" for node, volts in state.items())]
        self.simulate("startup_nodeset", [*self.circuit(), *nodeset], ["op", *self.measure_op("nodeset_op.txt")])

        steady = op_values(folder / "steady_op.txt", OP_VECTORS)
        cases = {"ramp": ramp_values(folder / "ramp.txt"), "nodeset": op_values(folder / "nodeset_op.txt", OP_VECTORS)}
        return startup_figures(steady, cases)

    def temperature(self):
        control = []
        for temp in TEMPERATURES:
            control += [f"option temp={temp}", "op", *self.measure_op(f"temperature_{temp}.txt")]
        folder = self.simulate("temperature", self.circuit(), control)
        return temperature_figures({temp: op_values(folder / f"temperature_{temp}.txt", OP_VECTORS) for temp in TEMPERATURES})


BENCHES = ("bias", "startup", "temperature")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit(f"usage: bias.py {'|'.join(BENCHES)}")
    report(f"bias {arguments[0]}", lambda: getattr(Bench(), arguments[0])())


if __name__ == "__main__":
    main(sys.argv[1:])
