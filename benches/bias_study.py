import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import measure

USAGE = "usage: bias_study.py OUT_FOLDER STUDY CORNER ... (studies: kappa, op, supply, startup, step, temp)"
ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "benches/bias_study.spice"
LIMITS = ROOT / "signoff/array.limits.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# the design: core area ratio, R_ptat in ladder units, I_L and I_ref against the core current
AREA_RATIO = 8
PTAT_UNITS = 14
LADDER_GAIN = 2
REFERENCE_DIVIDER = 40
SEGMENTS = 7
DESIGN_RATIO = (100e3 / 20e3) ** (1 / SEGMENTS)
SEGMENT = {"w": 0.8e-6, "l": 77e-6}

# tail units at the eight channel settings from 20 kHz at tt, and the 100 kHz setting
KAPPA_CURRENTS = [3.9e-9 * DESIGN_RATIO**k for k in range(SEGMENTS + 1)] + [21e-9]
KAPPA_STEP = 0.01
# drain of the probe tail units on the taps, near a channel's tail node
PROBE_DRAIN = 0.3

STEP_CURRENT = 10e-9
STEP_START = 5e-6
STEP_WIDTH = 30e-6
STEP_STOP = 65e-6
STEP_MAX = 2e-9
TAP_LOAD = 4e-12
# settled when the tap stays within this fraction of the first peak's excursion
SETTLE_BAND = 0.02

RAMP = 10e-6
RAMP_STOP = 150e-6
FAST_RAMP = 100e-9
LONG_STOP = 100e-3
LONG_STEP = 1e-6
STARTUP_BAND = 0.01
TEMPERATURES = (0, 10, 20, 27, 40, 55, 70, 85)
SUPPLIES = (3.0, 3.3, 3.6)

# each variant removes devices, moves device nodes and resizes devices of the bias subcircuit
VARIANTS = {
    "drawn": {},
    "no_cascode": {
        "remove": ["xmc", "xmc1", "xpc", "xvc"],
        "nodes": {"xm1": ("nac", "na"), "xm2": ("nbc", "pb")},
    },
    "ptat_13": {"remove": ["xr13"], "nodes": {"xr12": ("r13", "vss")}},
    "no_injector": {"remove": ["xsi"]},
    "injector_to_vss": {"nodes": {"xsi": ("na", "vss")}},
    "no_cc": {"remove": ["xcc"]},
    "cc_1p2": {"sizes": {"xcc": {"w": "28.28u", "l": "28.28u"}}},
    "cc_2p4": {"sizes": {"xcc": {"w": "40u", "l": "40u"}}},
    "cc_4p8": {"sizes": {"xcc": {"w": "56.57u", "l": "56.57u"}}},
}

# trapezoidal integration rings from point to point on the ladder's top, where only a current source and the
# rppd meet, and moved i(vil) by 3% at 100 us after a 100 ns ramp at slow_cold
GEAR = ".option method=gear"
TRAPEZOIDAL = ".option method=trap"

FAILURE = re.compile(r"(?i)\berror\b|no such (device|vector)|could not|singular matrix|timestep too small|aborted|fatal")


class StudyError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner, temp=None):
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
    return [
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp'] if temp is None else temp}",
    ]


# netlist variants

def variant(text, name):
    """The study netlist with one variant's edits, each checked to hit exactly one device and node."""
    edits = VARIANTS[name]
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt bias "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    devices = {}
    for index in range(start + 1, end):
        words = lines[index].split()
        if words:
            devices.setdefault(words[0].lower(), []).append(index)
    named = set(edits.get("remove", [])) | set(edits.get("nodes", {})) | set(edits.get("sizes", {}))
    for device in named:
        if len(devices.get(device, [])) != 1:
            raise StudyError(f"variant {name}: the bias subcircuit holds {len(devices.get(device, []))} lines of {device}")

    for device, (old, new) in edits.get("nodes", {}).items():
        words = lines[devices[device][0]].split()
        ports = [index for index in (1, 2, 3, 4) if words[index] == old]
        if len(ports) != 1:
            raise StudyError(f"variant {name}: {device} has {len(ports)} nodes named {old}")
        words[ports[0]] = new
        lines[devices[device][0]] = " ".join(words)

    for device, sizes in edits.get("sizes", {}).items():
        words = lines[devices[device][0]].split()
        for key, value in sizes.items():
            found = [index for index, word in enumerate(words) if word.lower().startswith(f"{key}=")]
            if len(found) != 1:
                raise StudyError(f"variant {name}: {device} has {len(found)} values of {key}")
            words[found[0]] = f"{key}={value}"
        lines[devices[device][0]] = " ".join(words)

    removed = {devices[device][0] for device in edits.get("remove", [])}
    kept = [line for index, line in enumerate(lines[:end]) if index not in removed]
    return "\n".join(kept + edits.get("add", []) + lines[end:]) + "\n"


# ngspice

class Runner:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not kit.is_file():
            raise StudyError(f"{kit} is missing; set PDK_ROOT")
        shutil.copy(kit, self.folder / ".spiceinit")
        self.text = NETLIST.read_text()

    def netlist(self, name):
        path = self.folder / f"bias_{name}.spice"
        path.write_text(variant(self.text, name))
        return path

    def run(self, name, lines, control):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([f"bias study {name}", *lines, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]))
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines() if FAILURE.search(line)]
        if result.returncode != 0 or bad:
            raise StudyError(f"ngspice failed on {deck} (exit {result.returncode}): {bad[0] if bad else 'see ' + str(log)}")
        return text


def printed(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise StudyError(f"expected one value of {name}, found {len(found)}")
        value = float(found[0])
        if not math.isfinite(value):
            raise StudyError(f"{name} is not finite")
        values[name] = value
    return values


def device(instance):
    return f"@n.xbias.{instance}.nsg13_hv_nmos[ids]"


# bias cell, ladder and probes

TAPS = ["bottom", *(f"t{k}" for k in range(1, SEGMENTS)), "top"]
CURRENTS = {"i_core": device("xm2"), "i_m1": device("xm1"), "i_ref": device("xrep"), "i_vb": device("xnv")}


def testbench(netlist, supply, tap_load=None, probes=False):
    lines = [
        f".include {netlist}",
        supply,
        "vss vss 0 0",
        "xbias cell_top bottom vref vb vdd vss bias",
        "vil cell_top top 0",
        *(f"xl{k} {TAPS[k + 1]} {TAPS[k]} vss ladder_segment" for k in range(SEGMENTS)),
    ]
    if tap_load:
        lines.append(f"cload bottom vss {tap_load:.6e}")
    if probes:
        lines.append(f"vprobe probe 0 {PROBE_DRAIN}")
        lines += [f"xu{k} probe {tap} vss vss sg13_hv_nmos w=10u l=4u ng=1" for k, tap in enumerate(TAPS)]
    return lines


def drain(netlist, instance):
    """The drain node of one device of the bias subcircuit in a variant's netlist."""
    found = [line.split()[1] for line in Path(netlist).read_text().splitlines() if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise StudyError(f"{netlist} holds {len(found)} devices {instance}")
    return found[0]


def op_control(drains, inner=(), probes=False):
    lets = [f"let {name} = {vector}" for name, vector in CURRENTS.items()]
    lets += ["let i_l = i(vil)", "let supply = -i(vdd)", "let tap_error = v(bottom) - v(vref)"]
    lets += [f"let dv_{k + 1} = v({TAPS[k + 1]}) - v({TAPS[k]})" for k in range(SEGMENTS)]
    names = [*CURRENTS, "i_l", "supply", "tap_error", *(f"dv_{k + 1}" for k in range(SEGMENTS))]
    names += [f"v(xbias.{node})" for node in ("ns", "na", *drains, *inner, "st", "g")]
    names += ["v(vref)", "v(vb)", "v(bottom)"]
    if probes:
        lets += [f"let i_unit_{k} = @n.xu{k}.nsg13_hv_nmos[ids]" for k in range(SEGMENTS + 1)]
        names += [f"i_unit_{k}" for k in range(SEGMENTS + 1)]
    names = list(dict.fromkeys(names))
    return ["op", *lets, *(f"print {name}" for name in names)], names


def hand_segment(corner, celsius):
    """rppd segment from the kit's sheet, widening, heads and temperature coefficients."""
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
    section = re.search(rf"(?ims)^\s*\.lib\s+res_{corner.get('res', 'typ')}\s*$(.*?)^\s*\.endl", (models / "cornerRES.lib").read_text())
    model = re.search(r"(?is)\.subckt\s+rppd\b(.*?)\.ends\s+rppd", (models / "resistors_mod.lib").read_text())
    if not section or not model:
        raise StudyError("cannot find rppd in the kit's models")

    def number(text, key):
        found = re.search(rf"(?im)(?:^|\s|\+){key}\s*=\s*([-+0-9.e]+)", text)
        if not found:
            raise StudyError(f"cannot find {key} of rppd in the kit's models")
        return float(found.group(1))

    sheet = number(section.group(1), "rsh_rppd")
    body = model.group(1)
    width = SEGMENT["w"] + 0.006e-6 + number(body, "xw") * 1e-6
    delta = celsius - 27
    body_ohms = sheet * SEGMENT["l"] / width * (1 + number(body, "tc1") * delta + number(body, "tc2") * delta**2)
    heads = 2 * number(body, "rzspec") / SEGMENT["w"] * (1 + number(body, "tc1rc") * delta)
    return body_ohms + heads


def operating_point(runner, corner, variant_name, name, probes=False, temp=None):
    netlist = runner.netlist(variant_name)
    drains = (drain(netlist, "xm1"), drain(netlist, "xm2"))
    lines = header(corner, temp) + testbench(netlist, f"vdd vdd 0 {corner['vdd']}", probes=probes)
    lines += ["xseg sa 0 vss ladder_segment", "vseg sa 0 0.01"]
    inner = ("vcas",) if "vcas" in netlist.read_text().split() else ()
    control, names = op_control(drains, inner, probes)
    control += ["let r_segment = 0.01 / (-i(vseg))", "print r_segment"]
    values = printed(runner.run(name, lines, control), names + ["r_segment"])
    values["m1_drain"], values["m2_drain"] = (values[f"v(xbias.{node})"] for node in drains)
    subcircuit = netlist.read_text().lower().split(".subckt ladder_segment")[0]
    values["ptat_units"] = sum(1 for line in subcircuit.splitlines() if line.split()[-3:-2] == ["rppd"])
    return values


def report(prefix, figures):
    for name, value in figures:
        print(f"{prefix} {name} = {value:.6g}")


def op_figures(values, corner, temp=None):
    celsius = corner["temp"] if temp is None else temp
    thermal = thermal_voltage(celsius)
    segment = hand_segment(corner, celsius)
    units = values.get("ptat_units", PTAT_UNITS)
    hand_core = thermal * math.log(AREA_RATIO) / (units * segment)
    steps = [values[f"dv_{k + 1}"] for k in range(SEGMENTS)]
    figures = [
        ("ptat_units", units),
        ("i_core_na", values["i_core"] * 1e9),
        ("i_core_hand_na", hand_core * 1e9),
        ("i_m1_na", values["i_m1"] * 1e9),
        ("i_l_na", values["i_l"] * 1e9),
        ("i_l_hand_na", LADDER_GAIN * hand_core * 1e9),
        ("i_ref_na", values["i_ref"] * 1e9),
        ("i_ref_hand_na", hand_core / REFERENCE_DIVIDER * 1e9),
        ("i_vb_na", values["i_vb"] * 1e9),
        ("v_ptat_mv", values["v(xbias.ns)"] * 1e3),
        ("v_ptat_hand_mv", thermal * math.log(AREA_RATIO) * 1e3),
        ("dv_mean_mv", sum(steps) / SEGMENTS * 1e3),
        ("dv_min_mv", min(steps) * 1e3),
        ("dv_max_mv", max(steps) * 1e3),
        ("dv_hand_mv", LADDER_GAIN * thermal * math.log(AREA_RATIO) / units * 1e3),
        ("r_segment_ohm", values["r_segment"]),
        ("r_segment_hand_ohm", segment),
        ("tap_error_mv", values["tap_error"] * 1e3),
        ("v_vref", values["v(vref)"]),
        ("v_vb", values["v(vb)"]),
        ("v_g", values["v(xbias.g)"]),
        ("v_st", values["v(xbias.st)"]),
        ("v_na", values["v(xbias.na)"]),
        *((("v_vcas", values["v(xbias.vcas)"]),) if "v(xbias.vcas)" in values else ()),
        ("v_m1_drain", values["m1_drain"]),
        ("v_m2_drain", values["m2_drain"]),
        ("supply_ua", values["supply"] * 1e6),
    ]
    if "i_unit_0" in values:
        ratios = [values[f"i_unit_{k + 1}"] / values[f"i_unit_{k}"] for k in range(SEGMENTS)]
        errors = [(ratio / DESIGN_RATIO - 1) * 100 for ratio in ratios]
        figures += [("i_unit_bottom_na", values["i_unit_0"] * 1e9), ("i_unit_top_na", values[f"i_unit_{SEGMENTS}"] * 1e9)]
        figures += [("unit_ratio_min", min(ratios)), ("unit_ratio_max", max(ratios)), ("unit_ratio_mean", sum(ratios) / SEGMENTS)]
        figures += [("unit_ratio_error_pct", max(errors, key=abs))]
    return figures


# studies

def study_kappa(runner, corner_name, corner):
    lines = header(corner)
    pairs = []
    for index, current in enumerate(KAPPA_CURRENTS):
        for side, amps in (("a", current), ("b", current * (1 + KAPPA_STEP))):
            node = f"d{index}{side}"
            lines += [f"i{node} 0 {node} {amps:.9e}", f"x{node} {node} {node} 0 0 sg13_hv_nmos w=10u l=4u ng=1"]
        pairs.append((f"v(d{index}a)", f"v(d{index}b)"))
    names = [name for pair in pairs for name in pair]
    values = printed(runner.run(f"kappa_{corner_name}", lines, ["op", *(f"print {name}" for name in names)]), names)
    thermal = thermal_voltage(corner["temp"])

    figures = []
    for current, (low, high) in zip(KAPPA_CURRENTS, pairs):
        kappa = thermal * math.log(1 + KAPPA_STEP) / (values[high] - values[low])
        figures.append((f"kappa_{current * 1e9:.2f}na", kappa))

    # chords between adjacent channel settings, which set each ratio
    chords = []
    for k in range(SEGMENTS):
        step = values[pairs[k + 1][0]] - values[pairs[k][0]]
        chords.append(thermal * math.log(DESIGN_RATIO) / step)
    mean = sum(chords) / SEGMENTS
    hand_log = LADDER_GAIN * math.log(AREA_RATIO) / PTAT_UNITS
    figures += [("chord_kappa_min", min(chords)), ("chord_kappa_max", max(chords)), ("chord_kappa_mean", mean)]
    figures += [("kappa_needed", math.log(DESIGN_RATIO) / hand_log), ("ratio_hand", math.exp(mean * hand_log))]
    figures += [("ratio_error_hand_pct", (math.exp(mean * hand_log) / DESIGN_RATIO - 1) * 100)]
    figures += [("v_gate_bottom", values[pairs[0][0]]), ("v_gate_top", values[pairs[SEGMENTS][0]])]
    report(corner_name, figures)


def study_op(runner, corner_name, corner):
    for name in ("drawn", "no_cascode", "ptat_13"):
        values = operating_point(runner, corner, name, f"op_{name}_{corner_name}", probes=True)
        report(f"{corner_name} {name}", op_figures(values, corner))


def study_supply(runner, corner_name, corner):
    for name in ("drawn", "no_cascode"):
        for vdd in SUPPLIES:
            values = operating_point(runner, dict(corner, vdd=vdd), name, f"supply_{name}_{vdd}_{corner_name}")
            figures = dict(op_figures(values, corner))
            report(f"{corner_name} {name} {vdd}V", [(key, figures[key]) for key in ("i_core_na", "i_l_na", "i_ref_na", "dv_mean_mv", "v_ptat_mv")])


def study_temp(runner, corner_name, corner):
    rows = {}
    for celsius in TEMPERATURES:
        values = operating_point(runner, corner, "drawn", f"temp_{corner_name}_{celsius}", temp=celsius)
        figures = dict(op_figures(values, corner, celsius))
        rows[celsius] = figures
        report(f"{corner_name} {celsius}C", [(key, figures[key]) for key in ("i_core_na", "i_ref_na", "i_ref_hand_na", "dv_mean_mv", "dv_hand_mv", "r_segment_ohm", "r_segment_hand_ohm", "tap_error_mv", "v_vref")])

    cold, hot = rows[TEMPERATURES[0]], rows[TEMPERATURES[-1]]
    report(
        corner_name,
        [
            ("i_ref_85_over_0", hot["i_ref_na"] / cold["i_ref_na"]),
            ("i_ref_85_over_0_hand", hot["i_ref_hand_na"] / cold["i_ref_hand_na"]),
            ("dv_85_over_0", hot["dv_mean_mv"] / cold["dv_mean_mv"]),
            ("dv_85_over_0_hand", hot["dv_hand_mv"] / cold["dv_hand_mv"]),
        ],
    )


def zero_state(corner, card):
    levels = {"xbias.na": 0, "xbias.pb": corner["vdd"], "xbias.ns": 0, "vref": 0, "vb": 0, "top": 0, "bottom": 0}
    return f"{card} " + " ".join(f"v({node})={value}" for node, value in levels.items())


def transient(runner, name, lines, stop, step, extra="", method=GEAR):
    data = runner.folder / f"{name}.txt"
    control = [f"tran 20n {stop:.3e} 0 {step:.3e}{extra}", f"let i_ref = {CURRENTS['i_ref']}", f"wrdata {data.name} i(vil) i_ref v(xbias.st)"]
    runner.run(name, lines + [method, f".save i(vil) {CURRENTS['i_ref']} v(xbias.st)"], control)
    return measure.read_wrdata(data, ["time", "i(vil)", "i_ref", "v(xbias.st)"])


def start_time(wave, steady):
    """The time after which I_L stays above half its steady value, infinite when it never does."""
    below = np.nonzero(wave["i(vil)"] <= 0.5 * steady["i_l"])[0]
    if not len(below):
        return wave["time"][0]
    if below[-1] + 1 < len(wave["time"]):
        return wave["time"][below[-1] + 1]
    return math.inf


def startup_figures(label, wave, steady):
    """Deviation at 100 us and at the end, and the time after which both currents stay inside 1%."""
    time = wave["time"]
    worst = np.maximum(np.abs(wave["i(vil)"] / steady["i_l"] - 1), np.abs(wave["i_ref"] / steady["i_ref"] - 1))
    outside = np.nonzero(worst > STARTUP_BAND)[0]
    if not len(outside):
        settle = time[0]
    elif outside[-1] + 1 < len(time):
        settle = time[outside[-1] + 1]
    else:
        settle = math.inf
    return [
        (f"{label}_start_us", start_time(wave, steady) * 1e6),
        (f"{label}_error_100us_pct", np.interp(100e-6, time, worst) * 100),
        (f"{label}_error_end_pct", worst[-1] * 100),
        (f"{label}_settle_us", settle * 1e6),
        (f"{label}_v_st_end", wave["v(xbias.st)"][-1]),
    ]


def full_nodeset(runner, corner_name, ramp_lines, steady_lines, control, names, steady):
    """An .op from a nodeset of every node at the state that the ramp without injector reaches at 150 us."""
    data = runner.folder / f"nodes_{corner_name}.txt"
    runner.run(f"nodes_{corner_name}", ramp_lines + [GEAR], [f"tran 20n {RAMP_STOP:.3e} 0 50n", f"wrdata {data.name} all"])
    lines = data.read_text().splitlines()
    last = dict(zip(lines[0].split(), lines[-1].split()))
    nodes = [name for name in last if name != "time" and "#" not in name and not name.startswith("i(") and name not in ("vdd", "vss")]
    # the rppd thermal nodes stay at 0 with self-heating off
    nodes = [name for name in nodes if not name.endswith(".dt")]
    nodeset = ".nodeset " + " ".join(f"v({name})={float(last[name]):.6g}" for name in nodes)

    figures = [("full_nodeset_nodes", len(nodes))]
    # the default reltol leaves I_ref up to 0.35% off the steady .op when Newton starts this far away
    for label, options in (("full_nodeset", []), ("full_nodeset_tight", [".option reltol=1e-5"])):
        text = runner.run(f"{label}_{corner_name}", steady_lines + [nodeset, *options], control)
        held = printed(text, names)
        error = max(abs(held["i_l"] / steady["i_l"] - 1), abs(held["i_ref"] / steady["i_ref"] - 1)) * 100
        figures += [(f"{label}_i_l_na", held["i_l"] * 1e9), (f"{label}_supply_ua", held["supply"] * 1e6), (f"{label}_error_pct", error)]
        # ngspice falls back to a pseudo-transient when gmin and source stepping fail, and prints its end as the .op
        figures += [(f"{label}_gmin_stepping", int("gmin stepping" in text)), (f"{label}_transient_op", int("Transient op started" in text))]
    return figures


def study_startup(runner, corner_name, corner):
    for name in ("drawn", "no_injector", "injector_to_vss"):
        netlist = runner.netlist(name)
        drains = (drain(netlist, "xm1"), drain(netlist, "xm2"))
        steady_lines = header(corner) + testbench(netlist, f"vdd vdd 0 {corner['vdd']}")
        control, names = op_control(drains)
        steady = printed(runner.run(f"steady_{name}_{corner_name}", steady_lines, control), names)
        zero_text = runner.run(f"zero_{name}_{corner_name}", steady_lines + [zero_state(corner, ".nodeset")], control)
        zero = printed(zero_text, names)

        figures = [("steady_i_l_na", steady["i_l"] * 1e9), ("steady_i_ref_na", steady["i_ref"] * 1e9)]
        figures += [("zero_op_i_l_na", zero["i_l"] * 1e9), ("zero_op_i_ref_na", zero["i_ref"] * 1e9)]
        zero_error = max(abs(zero["i_l"] / steady["i_l"] - 1), abs(zero["i_ref"] / steady["i_ref"] - 1)) * 100
        figures += [("zero_op_error_pct", zero_error), ("zero_op_gmin_stepping", int("gmin stepping" in zero_text))]

        ramp_lines = header(corner) + testbench(netlist, f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {corner['vdd']})")
        figures += startup_figures("ramp", transient(runner, f"ramp_{name}_{corner_name}", ramp_lines, RAMP_STOP, 50e-9), steady)

        # the zero state held by .ic with vdd already up, the transient counterpart of the .nodeset case
        held_lines = steady_lines + [zero_state(corner, ".ic")]
        figures += startup_figures("held", transient(runner, f"held_{name}_{corner_name}", held_lines, RAMP_STOP, 50e-9, " uic"), steady)

        if name == "drawn":
            fast_lines = header(corner) + testbench(netlist, f"vdd vdd 0 pwl(0 0 {FAST_RAMP:.3e} {corner['vdd']})")
            for label, method in (("fast_ramp_gear", GEAR), ("fast_ramp_trap", TRAPEZOIDAL)):
                wave = transient(runner, f"{label}_{corner_name}", fast_lines, RAMP_STOP, 50e-9, method=method)
                late = wave["time"] >= 90e-6
                swing = np.ptp(wave["i(vil)"][late]) / steady["i_l"] * 100
                figures += startup_figures(label, wave, steady)[1:2] + [(f"{label}_swing_after_90us_pct", swing)]

        if name == "no_injector":
            figures += full_nodeset(runner, corner_name, ramp_lines, steady_lines, control, names, steady)

        if name != "injector_to_vss":
            long_lines = held_lines if name == "drawn" else ramp_lines
            extra = " uic" if name == "drawn" else ""
            wave = transient(runner, f"long_{name}_{corner_name}", long_lines, LONG_STOP, LONG_STEP, extra)
            figures.append(("long_start_ms", start_time(wave, steady) * 1e3))
            figures.append(("long_i_l_end_na", wave["i(vil)"][-1] * 1e9))
        report(f"{corner_name} {name}", figures)


def step_response(time, deviation):
    """Peak excursion, overshoot past the final value and settling time of one edge, the final value taken as the
    mean of the last fifth of the window; an edge whose last fifth spans more than the band has not settled."""
    tail = time >= time[0] + 0.8 * (time[-1] - time[0])
    final = float(deviation[tail].mean())
    excursion = deviation - final
    first = int(np.argmax(np.abs(excursion)))
    peak = excursion[first]
    band = SETTLE_BAND * abs(peak)
    overshoot = max(0.0, float((-excursion[first:] * math.copysign(1, peak)).max())) / abs(peak) * 100
    if np.abs(excursion[tail]).max() > band:
        return final, peak, overshoot, math.inf
    outside = np.nonzero(np.abs(excursion) > band)[0]
    return final, peak, overshoot, time[outside[-1] + 1] - time[0]


def step_figures(wave):
    time, tap = wave["time"], wave["tap"]
    before = np.interp(STEP_START, time, tap)
    on = (time >= STEP_START) & (time <= STEP_START + STEP_WIDTH)
    off = time >= STEP_START + STEP_WIDTH
    figures = [("tap_error_before_mv", before * 1e3)]
    for edge, window in (("on", on), ("off", off)):
        final, peak, overshoot, settle = step_response(time[window], tap[window] - before)
        figures += [(f"{edge}_shift_uv", final * 1e6), (f"{edge}_peak_uv", peak * 1e6)]
        figures += [(f"{edge}_overshoot_pct", overshoot), (f"{edge}_settle_us", settle * 1e6)]
    return figures


def study_step(runner, corner_name, corner):
    for name in ("no_cc", "drawn", "cc_1p2", "cc_2p4", "cc_4p8"):
        netlist = runner.netlist(name)
        for load_name, load in (("ladder", None), ("4pf", TAP_LOAD)):
            case = f"step_{name}_{load_name}_{corner_name}"
            lines = header(corner) + testbench(netlist, f"vdd vdd 0 {corner['vdd']}", tap_load=load)
            lines.append(f"istep 0 bottom pulse(0 {STEP_CURRENT:.3e} {STEP_START:.3e} 1n 1n {STEP_WIDTH:.3e} 1)")
            methods = [("", GEAR)] + ([("trap_", TRAPEZOIDAL)] if (name, load_name) == ("drawn", "4pf") else [])
            figures = []
            for prefix, method in methods:
                data = runner.folder / f"{prefix}{case}.txt"
                control = [f"tran 1n {STEP_STOP:.3e} 0 {STEP_MAX:.3e}", "let tap = v(bottom) - v(vref)", f"wrdata {data.name} tap"]
                runner.run(f"{prefix}{case}", lines + [method, ".save v(bottom) v(vref)"], control)
                figures += [(prefix + figure, value) for figure, value in step_figures(measure.read_wrdata(data, ["time", "tap"]))]
            report(f"{corner_name} {name} {load_name}", figures)


STUDIES = {"kappa": study_kappa, "op": study_op, "supply": study_supply, "startup": study_startup, "step": study_step, "temp": study_temp}


def main(arguments):
    if len(arguments) < 3 or arguments[1] not in STUDIES:
        sys.exit(USAGE)
    out, study = Path(arguments[0]), arguments[1]
    known = corners()
    try:
        for corner_name in arguments[2:]:
            if corner_name not in known:
                raise StudyError(f"no corner {corner_name} in {LIMITS}; it has {', '.join(known)}")
            runner = Runner(out / study / corner_name)
            STUDIES[study](runner, corner_name, known[corner_name])
    except (StudyError, measure.MeasureError, OSError) as error:
        sys.exit(f"bias study {study}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
