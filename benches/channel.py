import copy
import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

VCM = 2.0
VB_CURRENT = 200e-9
SETTINGS = (20e3, 50e3, 100e3)
# first guess of I_set from the first-cut sizing, 10 nA at 50 kHz
AMPS_PER_HZ = 10e-9 / 50e3
SEARCH_CALLS = 10
SEARCH_TOLERANCE = 0.002
# ten points a decade of I_set, each coarse .ac a factor of TUNE_SPAN either side of its first-cut fc; the window
# is followed on every TUNE_STRIDE-th point and each of its ends is then found on the whole grid
TUNE_CURRENTS = np.geomspace(0.5e-9, 1e-6, 34)
TUNE_STRIDE = 3
TUNE_SPAN = 30.0
TUNE_PER_DECADE = 23
LAW_SETTINGS = (20e3, 30e3, 50e3, 70e3, 100e3)
LAW_Q = 10.0
THD_TARGET = 0.01
SMALL_AMPLITUDE = 1.4e-3
FEED_AMPLITUDES = (0.03, 0.05, 0.07, 0.1)
SETTLE_PERIODS = 20
THD_PERIODS = 10
STEPS_PER_PERIOD = 200
THD_RANGE = (0.01, 0.5)
# the first two points hold the 1% THD input of every corner, 55 to 65 mV at e20b0a1
THD_FIRST = (0.05, 0.07)
THD_TOLERANCE = 0.01
THD_FIT_CALLS = 4
BOLTZMANN = 1.380649e-23
MC_TARGET = 50e3
MC_SPAN = (30e3, 80e3)
# the hold path's resistance while I_set feeds vf; it leaks a femtoamp at 1 V
HOLD_OPEN = 1e15
# a step of 0.1% puts about ten samples inside the 1% band of a Q of 100
MC_PER_DECADE = 2400
SCHEMATIC = ("build/lvs/channel.spice", "build/lvs/replica.spice")

LOADS = {
    "open": [],
    "load": ["cload out vss 1p", "rload out vss 10meg"],
}

# the sense of each locked figure's row, which picks the worse of the two loads
WORSE = {
    "fc_low_hz": "max",
    "fc_high_hz": "min",
    "q_min": "min",
    "q_max": "max",
    "wc_error_pct": "max",
    "dr_db": "min",
    "thd_1m4_pct": "max",
}

# lines of ngspice output that void a run
FAILURE = re.compile(r"(?i)\berror\b|no such (device|vector)|could not|singular matrix|timestep too small|aborted|fatal")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    pass


def run_deck(folder, name, lines):
    """Writes a deck into folder and runs ngspice on it; any error line or exit code fails."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    environ = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environ)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}): {bad[0] if bad else 'see ' + str(log)}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff, or set it as signoff does")
    return value


def subcircuit(text, name):
    """The lines of one .subckt, with its port list."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return match.group(1).split(), match.group(2).splitlines()


def elements(lines):
    """The words of each element line, with continuation lines joined and comments and cards left out."""
    joined = []
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and stripped[0] not in "*.":
            joined.append(stripped)
    return [line.split() for line in joined]


def nodes(words):
    """The nodes of one element: those before the model of a subcircuit call, the first two of a two-terminal one."""
    if words[0][0] in "Xx":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    if words[0][0] in "Mm":
        return words[1:5]
    return words[1:3]


def base(node):
    """The net that an extracted piece such as v1__label3xt0 belongs to."""
    return node.lower().split("__")[0]


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    if not match:
        raise BenchError(f"'{word}' is not a number")
    return float(match.group(1)) * SCALES[match.group(2)]


def law_netlist(text):
    """The channel with the gm4 tail unit's gate taken out to its own port vq, as subcircuit channel_law."""
    ports, lines = subcircuit(text, "channel")
    moved = []
    body = []
    for line in lines:
        words = line.split()
        # an extracted device may name its drain and source either way round
        channel_nets = {base(words[1]), base(words[3])} if len(words) >= 6 else set()
        if channel_nets == {"t4", "vss"} and words[0][0] in "Xx" and base(words[2]) == "vf" and "nmos" in words[5]:
            words[2] = "vq"
            moved.append(words[0])
            line = " ".join(words)
        body.append(line)
    if len(moved) != 1:
        raise BenchError(f"the gm4 tail must be one device on t4 with its gate on vf, found {len(moved)}")
    return "\n".join([f".subckt channel_law {' '.join(ports + ['vq'])}", *body, ".ends channel_law", ""])


def capacitor_units(text):
    """Names of the cap_cmim units of C1 (on v1) and C2 (on v2) in the channel."""
    _, lines = subcircuit(text, "channel")
    units = {"v1": [], "v2": []}
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[3].lower() == "cap_cmim":
            if words[1] in units and words[2] == "vss":
                units[words[1]].append(words[0].lower())
    for net, names in units.items():
        if not names:
            raise BenchError(f"the channel has no cap_cmim from {net} to vss")
    return units["v1"], units["v2"]


def parasitic_capacitance(text, net, *, schematic=False):
    """Sum of the channel's capacitor elements with one terminal on net or one of its pieces and the other off it.
    Only the schematic, which carries no wiring, may give zero."""
    _, lines = subcircuit(text, "channel")
    found = False
    total = 0.0
    for words in elements(lines):
        on = [base(node) == net for node in nodes(words)]
        found = found or any(on)
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise BenchError(f"the capacitor {words[0]} has no value")
            if on[0] != on[1]:
                total += spice_number(words[3].split("=")[-1])
    if not found:
        raise BenchError(f"the channel netlist has no net {net}")
    if not schematic and not total > 0:
        raise BenchError(f"the extracted channel holds no capacitance on {net}, so wc would leave out its wiring; the extraction must keep its C lines")
    return total


def device_fingers(text, device):
    """Instance names of one schematic device, one per finger in the LVS form."""
    _, lines = subcircuit(text, "channel")
    names = [line.split()[0].lower() for line in lines if re.match(rf"(?i)x{device}(_f\d+)?\s", line)]
    if not names:
        raise BenchError(f"the channel netlist has no device {device}; the wc figure needs the schematic's device names")
    return names


def transistors_on(text, drain, gate, source, cell="channel", model="mos"):
    """Names of a cell's transistors whose drain, gate and source nets match the patterns, pieces included."""
    _, lines = subcircuit(text, cell)
    names = []
    for words in elements(lines):
        if words[0][0] in "Xx" and len(words) >= 6 and model in words[5].lower():
            terminals = [base(node) for node in words[1:4]]
            # an extracted device may name its drain and source either way round
            for order in (terminals, terminals[::-1]):
                if all(re.fullmatch(pattern, net) for pattern, net in zip((drain, gate, source), order)):
                    names.append(words[0].lower())
                    break
    return names


def nominal_header(text):
    """The header with each _mismatch model section replaced by its nominal one, and the indices of the lines changed."""
    old = text.splitlines()
    new = []
    for line in old:
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].lower().endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2][:-len('_mismatch')]}"
        new.append(line)
    changed = [index for index, (before, after) in enumerate(zip(old, new)) if before != after]
    if not changed:
        raise BenchError("the header loads no _mismatch model section, so it holds no mismatch sample")
    left = [line for line in new if "_mismatch" in line.lower()]
    if left:
        raise BenchError(f"the header still names _mismatch once its sections are replaced: {left[0]}")
    return "\n".join(new) + "\n", changed


def setting_key(netlist, header):
    """A hash of the cells and the nominal header that every sample of one run shares."""
    # the title and the seed name the sample, and neither acts once the mismatch sections are gone
    lines = [line for line in header.splitlines() if not line.startswith("*")]
    lines = [re.sub(r"(?i)\s+seed\s*=\s*\S+", "", line) for line in lines]
    return hashlib.sha256("\n".join([netlist, *lines]).encode()).hexdigest()


def read_setting(path, key):
    """I_set and the tap voltage vf at it from a cache file, which must hold exactly its key and positive values."""
    words = [line.split() for line in path.read_text().splitlines()]
    try:
        if len(words) != 4 or [line[0] for line in words] != ["key", "iset_a", "fc_hz", "vf_v"] or any(len(line) != 2 for line in words):
            raise ValueError("not the four lines key, iset_a, fc_hz and vf_v")
        if words[0][1] != key:
            raise ValueError("another netlist or header")
        current, fc, vf = (float(line[1]) for line in words[1:])
        if not all(math.isfinite(value) and value > 0 for value in (current, fc, vf)):
            raise ValueError("a value that is not a positive number")
    except ValueError as error:
        raise BenchError(f"{path} is garbled ({error}); it is not used, delete it to search again") from None
    return current, vf


def cached_setting(path, key, search):
    """(I_set, vf) from the cache file at path, or from search() once under an exclusive lock; also tells whether it searched."""
    with open(path.with_name(path.name + ".lock"), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            return read_setting(path, key), False
        current, fc, vf = search()
        # a sample killed while writing leaves no half file behind
        partial = path.with_name(f"{path.name}.{os.getpid()}")
        partial.write_text(f"key {key}\niset_a {current:.9e}\nfc_hz {fc:.9e}\nvf_v {vf:.9e}\n")
        os.replace(partial, path)
        return read_setting(path, key), True


def worse_of_loads(figures):
    """The locked figures as the worse of the loads, then every load's own figures with its name as a suffix."""
    values = {load: dict(pairs) for load, pairs in figures.items()}
    names = dict.fromkeys(name for pairs in figures.values() for name, _ in pairs)
    combined = []
    for name in names:
        if name in WORSE:
            combined.append((name, measure.worse_of([values[load].get(name) for load in figures], WORSE[name])))
    for load, pairs in figures.items():
        combined += [(f"{name}_{load}", value) for name, value in pairs]
    return combined


class SignoffBench:
    """The run folder, header, cells and supply that signoff hands a bench, with the kit's .spiceinit in the folder."""

    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR")).resolve()
        self.header = Path(environment("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        self.vdd = float(environment("SIGNOFF_VDD"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.cells = self.netlist.read_text()
        spiceinit = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        shutil.copy(spiceinit, self.folder / ".spiceinit")


class Bench(SignoffBench):
    def __init__(self):
        super().__init__()
        self.temp = float(environment("SIGNOFF_TEMP"))
        subcircuit(self.cells, "channel")
        subcircuit(self.cells, "replica")
        self.runs = 0
        self.klu = True

    # ngspice

    def simulate(self, name, circuit, control, law=False, netlists=None, klu=None):
        """Runs one deck in the bench's folder and fails on any error line or exit code."""
        self.runs += 1
        cells = self.folder / "channel_law.spice"
        if law and not cells.exists():
            cells.write_text(law_netlist(self.cells))
        lines = [
            f"channel {name}",
            f".include {self.header}",
            *(f".include {path}" for path in netlists or [self.netlist]),
            *([f".include {cells}"] if law else []),
            *([".option klu"] if (self.klu if klu is None else klu) else []),
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            f"vbias bias 0 {self.vdd}",
            f"vcm vcm 0 {VCM}",
            *circuit,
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
        return self.folder

    def channel_circuit(self, source="vin vin 0 dc {vcm} ac 1", load="open", held=None):
        """The channel with vf fed by I_set through the replica, or also held at the voltage held through 1 ohm."""
        return [
            "xrep vf vss replica",
            "xrepb vb vss replica",
            "xdut vin out vcm vf vb vdd vss channel",
            "iset bias vf dc 10n",
            f"ivb bias vb dc {VB_CURRENT:.6e}",
            *LOADS[load],
            source.format(vcm=VCM),
            *([] if held is None else ["rhold vf vhold 1", f"vhold vhold 0 dc {held:.9e}"]),
        ]

    # .ac

    def responses(self, name, points, law=False, load="open", per_decade=None):
        """One .ac per (I_set, I_q, f_start, f_stop) point; returns (frequency, |out|) for each."""
        if law:
            circuit = [
                "xrep vf vss replica",
                "xrepq vq vss replica",
                "xrepb vb vss replica",
                "xdut vin out vcm vf vb vdd vss vq channel_law",
                "iset bias vf dc 10n",
                "iq bias vq dc 1n",
                f"ivb bias vb dc {VB_CURRENT:.6e}",
                *LOADS[load],
                f"vin vin 0 dc {VCM} ac 1",
            ]
        else:
            circuit = self.channel_circuit(load=load)
        control = []
        for index, (current, q_current, start, stop) in enumerate(points):
            density = per_decade or max(10, math.ceil(200 / math.log10(stop / start)))
            control += [f"alter iset dc = {current:.6e}"]
            if law:
                control += [f"alter iq dc = {q_current:.6e}"]
            control += [
                f"ac dec {density} {start:.6e} {stop:.6e}",
                "let mag = abs(v(out))",
                f"wrdata {name}_{index}.txt mag",
            ]
        folder = self.simulate(name, circuit, control, law)
        curves = []
        for index in range(len(points)):
            data = measure.read_wrdata(folder / f"{name}_{index}.txt", ["frequency", "mag"])
            curves.append((data["frequency"], data["mag"]))
        return curves

    def resonances(self, name, currents, q_currents=None, guesses=None, span=4.0, load="open"):
        """fc and Q at each I_set: an .ac over span either side of the guess, then one refined around its peak."""
        q_currents = q_currents or [0.0] * len(currents)
        guesses = guesses or [current / AMPS_PER_HZ for current in currents]
        law = any(q_currents)
        coarse_points = [(i, q, g / span, g * span) for i, q, g in zip(currents, q_currents, guesses)]
        coarse = self.responses(f"{name}_coarse", coarse_points, law, load)
        fine_points = []
        for (frequency, magnitude), current, q_current in zip(coarse, currents, q_currents):
            grid = measure.next_grid(frequency, magnitude)
            fine_points.append((current, q_current, grid[0], grid[-1]))
        fine = self.responses(f"{name}_fine", fine_points, law, load)
        return [measure.resonance(frequency, magnitude) for frequency, magnitude in fine]

    def find_settings(self, name, targets, load="open"):
        """I_set for each target fc, by secant steps on log I_set against log fc."""
        currents = [AMPS_PER_HZ * target for target in targets]
        history = [[] for _ in targets]
        guesses = list(targets)
        for call in range(SEARCH_CALLS):
            found = self.resonances(f"{name}_{call}", currents, guesses=guesses, load=load)
            done = True
            for index, (target, result) in enumerate(zip(targets, found)):
                history[index].append((math.log(currents[index]), math.log(result.fc)))
                if abs(result.fc / target - 1) > SEARCH_TOLERANCE:
                    done = False
                slope = 1.0
                if len(history[index]) > 1:
                    (x0, y0), (x1, y1) = history[index][-2:]
                    if x1 != x0 and 0.3 < (y1 - y0) / (x1 - x0) < 3:
                        slope = (y1 - y0) / (x1 - x0)
                currents[index] *= math.exp((math.log(target) - math.log(result.fc)) / slope)
                guesses[index] = target
            if done:
                # the last step moved the currents on, so keep the ones that were measured
                return [math.exp(h[-1][0]) for h in history], found
        misses = ", ".join(f"{t / 1e3:g} kHz" for t, r in zip(targets, found) if abs(r.fc / t - 1) > SEARCH_TOLERANCE)
        raise BenchError(f"no I_set within {SEARCH_TOLERANCE:.1%} of {misses} after {SEARCH_CALLS} searches")

    # benches

    def tune(self):
        # max keeps an upper bound of fc_low valid for the worse load, as min does a lower bound of fc_high
        return worse_of_loads({load: self.tune_at(load) for load in LOADS})

    def tune_at(self, load):
        currents = list(TUNE_CURRENTS)
        measured = {}
        stage = sorted({*range(0, len(currents), TUNE_STRIDE), len(currents) - 1})
        measured.update(self.tune_points(f"tune_{load}", stage, load))
        run, grid = self.tune_run(measured, load)
        # grid points between each end of the run and the next point out of it
        refine = []
        if not run.low_is_bound:
            refine += range(grid[run.first - 1] + 1, grid[run.first])
        if not run.high_is_bound:
            refine += range(grid[run.last] + 1, grid[run.last + 1])
        if refine:
            measured.update(self.tune_points(f"tune_{load}_ends", refine, load))
            run, grid = self.tune_run(measured, load)
        fcs = [measured[index][0] for index in grid]
        qs = [measured[index][1] for index in grid]
        first, last = grid[run.first], grid[run.last]

        with open(self.folder / f"tune_sweep_{load}.txt", "w") as table:
            table.write("iset fc q\n")
            for index, fc, q in zip(grid, fcs, qs):
                table.write(f"{currents[index]:.6e} {fc:.6e} {q:.6e}\n")

        # bounds
        edges = [("fc_low_hz", "an upper", "start", run.first, run.low_is_bound),
                 ("fc_high_hz", "a lower", "end", run.last, run.high_is_bound)]
        for name, sense, end, position, is_bound in edges:
            if is_bound:
                print(f"{name}_{load} is {sense} bound because the in-window run reaches the sweep {end} "
                      f"at {currents[grid[position]] * 1e9:.4g} nA (Q {qs[position]:.3g} at {fcs[position]:.0f} Hz)", flush=True)

        return [
            ("fc_low_hz", run.fc_low),
            ("fc_high_hz", run.fc_high),
            ("fc_low_is_bound", float(run.low_is_bound)),
            ("fc_high_is_bound", float(run.high_is_bound)),
            ("iset_low_na", currents[first] * 1e9),
            ("iset_high_na", currents[last] * 1e9),
            ("q_at_fc_low", measured[first][1]),
            ("q_at_fc_high", measured[last][1]),
            ("tune_points", float(len(measured))),
        ]

    def tune_points(self, name, indices, load):
        """fc and Q at the grid points of the tune sweep given by index, nan where a response has no measurable peak."""
        currents = [TUNE_CURRENTS[index] for index in indices]
        control_points = [(current, 0.0, current / AMPS_PER_HZ / TUNE_SPAN, current / AMPS_PER_HZ * TUNE_SPAN) for current in currents]
        coarse = self.responses(f"{name}_coarse", control_points, load=load, per_decade=TUNE_PER_DECADE)
        fine_points, kept = [], []
        for index, current, (frequency, magnitude) in zip(indices, currents, coarse):
            try:
                grid = measure.next_grid(frequency, magnitude)
            except measure.MeasureError:
                continue
            kept.append(index)
            fine_points.append((current, 0.0, grid[0], grid[-1]))
        fine = self.responses(f"{name}_fine", fine_points, load=load) if fine_points else []
        found = {index: (math.nan, math.nan) for index in indices}
        for index, (frequency, magnitude) in zip(kept, fine):
            try:
                result = measure.resonance(frequency, magnitude)
            except measure.MeasureError:
                continue
            found[index] = (result.fc, result.q)
        return found

    def tune_run(self, measured, load):
        """The in-window run over the grid points measured so far, and those points' grid indices in order."""
        grid = sorted(measured)
        currents = TUNE_CURRENTS[grid]
        fcs = np.array([measured[index][0] for index in grid])
        qs = [measured[index][1] for index in grid]
        # a point with no measurable peak counts as outside the window; fc is only used inside it
        if np.isnan(fcs).any():
            known = ~np.isnan(fcs)
            if not known.any():
                raise BenchError(f"no point of the tune sweep with the {load} output has a measurable peak")
            fcs = np.interp(np.log(currents), np.log(currents)[known], fcs[known])
        try:
            return measure.in_window_run(list(fcs), qs), grid
        except measure.MeasureError as error:
            ends = f"Q {qs[0]:.3g} at {fcs[0]:.4g} Hz and {currents[0]:.3g} A, Q {qs[-1]:.3g} at {fcs[-1]:.4g} Hz and {currents[-1]:.3g} A"
            raise BenchError(f"{error} (output {load}; sweep ends: {ends})") from None

    def ac(self):
        settings = {load: self.find_settings(f"ac_{load}", SETTINGS, load) for load in LOADS}
        sized = self.wc_from_op([current for currents, _ in settings.values() for current in currents])
        wcs = iter(sized["wc"])
        figures = {}
        for load, (currents, found) in settings.items():
            q_min, q_max = measure.least_and_greatest([r.q for r in found])
            figures[load] = [("q_min", q_min), ("q_max", q_max), ("q_50k", found[SETTINGS.index(50e3)].q)]
            errors = []
            for target, current, result in zip(SETTINGS, currents, found):
                tag = f"{target / 1e3:g}k"
                wc = next(wcs)
                errors.append(100 * abs(wc - result.fc) / result.fc)
                figures[load] += [(f"fc_{tag}_hz", result.fc), (f"iset_{tag}_na", current * 1e9), (f"gain_{tag}", result.peak),
                                  (f"wc_{tag}_hz", wc), (f"wc_error_{tag}_pct", errors[-1])]
            figures[load] += [("wc_error_pct", measure.worse_of(errors, "max"))]
        return worse_of_loads(figures) + [(name, sized[name]) for name in ("c1_f", "c2_f", "c1_parasitic_f", "c2_parasitic_f")]

    def schematic(self):
        """The netlists whose device names the operating point reads: the bench's own where it is the schematic."""
        _, lines = subcircuit(self.cells, "channel")
        if any(re.match(r"(?i)xgm2_pair_in_p(_f\d+)?\s", line) for line in lines):
            return [self.netlist], self.cells
        paths = [Path.cwd() / name for name in SCHEMATIC]
        for path in paths:
            if not path.is_file():
                raise BenchError(f"{path} is missing; the wc figure reads the schematic's device names from it")
        text = "\n".join(path.read_text() for path in paths)
        ports, _ = subcircuit(text, "channel")
        if ports != subcircuit(self.cells, "channel")[0]:
            raise BenchError(f"the schematic's channel ports {' '.join(ports)} differ from the simulated netlist's")
        return paths, text

    def wc_from_op(self, currents):
        """The damped wc at each I_set from the paper's weak-inversion gm of gm2, gm3 and gm4, with the kappa of each
        input device and diode and each tail current from an .op of the schematic, and C1 and C2 the cap_cmim units at
        that point plus the extracted capacitance on v1 and v2, none on the schematic."""
        netlists, text = self.schematic()
        on_schematic = netlists == [self.netlist]
        parasitic = {label: parasitic_capacitance(self.cells, net, schematic=on_schematic) for label, net in (("c1", "v1"), ("c2", "v2"))}
        c1_units, c2_units = capacitor_units(text)
        devices = {}
        for gm in ("gm2", "gm3", "gm4"):
            for half in ("p", "n"):
                devices[f"{gm}_in_{half}"] = device_fingers(text, f"{gm}_pair_in_{half}")
                devices[f"{gm}_deg_{half}"] = device_fingers(text, f"{gm}_pair_deg_{half}")
        vectors = []
        lets = []
        for key, names in devices.items():
            for quantity in ("gm", "gmb", "gds"):
                terms = " + ".join(f"@n.xdut.{n}.nsg13_hv_nmos[{quantity}]" for n in names)
                lets.append(f"let {key}_{quantity} = {terms}")
                vectors.append(f"{key}_{quantity}")
        for gm, tail in (("gm2", "t2"), ("gm3", "t3"), ("gm4", "t4")):
            units = transistors_on(text, tail, "vf", "vss")
            if not units:
                raise BenchError(f"the channel has no tail unit on {tail}, so {gm} has no Ib")
            lets.append(f"let {gm}_ib = " + " + ".join(f"abs(@n.xdut.{n}.nsg13_hv_nmos[ids])" for n in units))
            vectors.append(f"{gm}_ib")
        for label, units in (("c1", c1_units), ("c2", c2_units)):
            lets.append(f"let {label} = " + " + ".join(f"@c.xdut.{n}.c1[capacitance]" for n in units))
            vectors.append(label)
        # the follower's gate draws no current, so the load on out leaves every transconductor's bias alone
        control = []
        for index, current in enumerate(currents):
            control += [f"alter iset dc = {current:.6e}", "op", *lets, f"wrdata wc_op_{index}.txt " + " ".join(vectors)]
        # the default solver, because KLU finds the matrix singular at the noise node of a 16/1 um device on the
        # first iteration at sf and voids the run; both reach the same operating point to a part in 1e5
        folder = self.simulate("wc_op", self.channel_circuit(), control, netlists=netlists, klu=False)

        sized = {"wc": []}
        for index in range(len(currents)):
            op = measure.read_wrdata(folder / f"wc_op_{index}.txt", vectors)
            value = {key: float(column[0]) for key, column in op.items()}
            for label in ("c1", "c2"):
                sized[f"{label}_f"] = value[label] + parasitic[label]
                sized[f"{label}_parasitic_f"] = parasitic[label]
            arguments = ["--temp", f"{self.temp:g}", "--c1", f"{sized['c1_f']:.9e}", "--c2", f"{sized['c2_f']:.9e}"]
            for gm in ("gm2", "gm3", "gm4"):
                arguments += [f"--ib{gm[-1]}", f"{value[f'{gm}_ib']:.9e}"]
                for half in ("p", "n"):
                    kappas = []
                    for device in ("in", "deg"):
                        key = f"{gm}_{device}_{half}"
                        # kappa = gm / (gm + gmb + gds), the diode's as well as the input device's
                        gms = value[f"{key}_gm"] + value[f"{key}_gmb"] + value[f"{key}_gds"]
                        kappas.append(f"{value[f'{key}_gm']:.9e}:{gms:.9e}")
                    arguments += [f"--{gm}", ":".join(kappas)]
            sized["wc"].append(sizing_wc(arguments))
        return sized

    def idd(self):
        currents, _ = self.find_settings("idd", (100e3,))
        current = currents[0]
        tails = transistors_on(self.cells, "(?!vss$).*", "vf", "vss")
        if len(tails) < 4:
            raise BenchError(f"the channel has {len(tails)} tail units on vf, at least 4 are needed")
        followers = transistors_on(self.cells, "vdd", "v1", "out")
        if not followers:
            raise BenchError("the channel has no follower from vdd to out with its gate on v1")
        control = [
            f"alter iset dc = {current:.6e}",
            "op",
            "let idd = -i(vdd)",
            "let tails = " + " + ".join(f"@n.xdut.{n}.nsg13_hv_nmos[ids]" for n in tails),
            "let follower = " + " + ".join(f"@n.xdut.{n}.nsg13_hv_nmos[ids]" for n in followers),
            "wrdata idd_op.txt idd tails follower",
        ]
        folder = self.simulate("idd_op", self.channel_circuit(), control)
        op = measure.read_wrdata(folder / "idd_op.txt", ["idd", "tails", "follower"])
        channel, tail_sum, follower = float(op["idd"][0]), abs(float(op["tails"][0])), abs(float(op["follower"][0]))
        if not channel > 0:
            raise BenchError(f"the channel draws {channel:g} A from vdd")
        return [
            # the two replica currents stand in for the channel's share of the bias
            ("idd_ua", (channel + current + VB_CURRENT) * 1e6),
            ("idd_channel_ua", channel * 1e6),
            ("idd_tails_ua", tail_sum * 1e6),
            ("idd_follower_ua", follower * 1e6),
            ("iset_100k_na", current * 1e9),
            ("ivb_na", VB_CURRENT * 1e9),
        ]

    def dr(self):
        # the THD at 1.4 mV moved by up to 0.9% with only the .ac searches under KLU, so dr keeps the default solver
        self.klu = False
        figures = {}
        guess = slope = None
        for load in LOADS:
            figures[load], guess, slope = self.dr_at(load, guess, slope)
        return worse_of_loads(figures)

    def dr_at(self, load, guess=None, slope=None):
        """Dynamic range at one load, with the 1% THD input and the local slope of THD for the next load's search."""
        currents, found = self.find_settings(f"dr_{load}", (50e3,), load)
        current, resonance = currents[0], found[0]

        out_band = self.band_noise(current, resonance, load)
        in_band = out_band / resonance.peak

        # first points and the small-signal run in one ngspice process
        first = (guess,) if guess else THD_FIRST
        runs = dict(zip([*first, SMALL_AMPLITUDE], self.transient_runs(current, resonance.fc, [*first, SMALL_AMPLITUDE], load)))
        small = runs.pop(SMALL_AMPLITUDE)
        count = len(first) + 1

        def distortion(amplitude):
            nonlocal count
            count += 1
            runs[amplitude] = self.transient_runs(current, resonance.fc, [amplitude], load)[0]
            return harmonic_distortion(runs[amplitude])

        amplitude, slope = self.thd_amplitude(distortion, {a: harmonic_distortion(h) for a, h in runs.items()}, slope)
        compression = 20 * math.log10(small[0] / SMALL_AMPLITUDE / gain_at(runs, amplitude))
        capacitance = 2e-12
        kt_over_c = BOLTZMANN * (self.temp + 273.15) / capacitance
        figures = [
            ("dr_db", 20 * math.log10(amplitude / math.sqrt(2) / in_band)),
            ("thd_1m4_pct", 100 * harmonic_distortion(small)),
            ("vin_thd1_mv", amplitude * 1e3),
            ("gain_compression_db", compression),
            ("vn_in_band_uv", in_band * 1e6),
            ("vn_out_band_uv", out_band * 1e6),
            ("noise_band_per_ktc", out_band ** 2 / kt_over_c),
            ("fc_50k_hz", resonance.fc),
            ("thd_runs", count),
        ]
        return figures, amplitude, slope

    @staticmethod
    def thd_amplitude(distortion, points, slope=None):
        """Input amplitude for 1% THD and the local slope of log THD against log amplitude there.

        A fit from the points near the answer comes first; where it fails, a search over the whole range."""
        try:
            fit = measure.fit_amplitude(distortion, THD_TARGET, points, *THD_RANGE, slope=slope,
                                        tolerance=THD_TOLERANCE, max_calls=THD_FIT_CALLS)
            if fit.partner is not None:
                slope = math.log(fit.points[fit.partner] / fit.points[fit.nearest]) / math.log(fit.partner / fit.nearest)
            return fit.amplitude, slope
        except measure.MeasureError as error:
            print(f"the fit found no 1% THD input ({error}), so the whole range is searched", flush=True)
        amplitude, _, _ = measure.search_amplitude(distortion, THD_TARGET, *THD_RANGE)
        return amplitude, slope

    def band_noise(self, current, resonance, load="open", node="out"):
        """Output noise at node, integrated over the -3 dB band of a resonance, in V rms."""
        start, stop = resonance.f_low / 1.2, resonance.f_high * 1.2
        control = [
            f"alter iset dc = {current:.6e}",
            f"noise v({node}) vin dec {math.ceil(400 / math.log10(stop / start))} {start:.6e} {stop:.6e}",
            "setplot noise1",
            f"wrdata noise_{load}.txt onoise_spectrum",
        ]
        # ngspice 45 runs no .noise under KLU
        folder = self.simulate(f"noise_{load}", self.channel_circuit(load=load), control, klu=False)
        spectrum = measure.read_wrdata(folder / f"noise_{load}.txt", ["frequency", "onoise_spectrum"])
        return measure.band_noise(spectrum["frequency"], spectrum["onoise_spectrum"], resonance.f_low, resonance.f_high)

    def feed(self):
        """THD at 50 kHz at fixed input amplitudes, with vf fed through the replica and with vf held at its tap voltage."""
        currents, found = self.find_settings("feed", (MC_TARGET,))
        current, fc = currents[0], found[0].fc
        vf = self.tap_voltage(current)
        figures = []
        for amplitude in FEED_AMPLITUDES:
            for mode, held in (("fed", None), ("held", vf)):
                thd = self.transient_thd(current, fc, amplitude, held=held)
                figures.append((f"thd_{amplitude * 1e3:g}mv_{mode}_pct", 100 * thd))
        return [*figures, ("iset_50k_na", current * 1e9), ("vf_50k_v", vf)]

    def transient_thd(self, current, frequency, amplitude, load="open", held=None):
        return harmonic_distortion(self.transient_runs(current, frequency, [amplitude], load, held)[0])

    def transient_runs(self, current, frequency, amplitudes, load="open", held=None):
        """Harmonics of out for each input amplitude, one transient each in a single ngspice process."""
        period = 1 / frequency
        periods = SETTLE_PERIODS + THD_PERIODS
        step = period / STEPS_PER_PERIOD
        tag = f"tran_{load}_{self.runs}"
        source = f"vin vin 0 dc {VCM} sin({VCM} {amplitudes[0]:.6e} {frequency:.6e})"
        control = [f"alter iset dc = {current:.6e}"]
        for index, amplitude in enumerate(amplitudes):
            control += [
                f"alter @vin[sin] = [ {VCM} {amplitude:.6e} {frequency:.6e} ]",
                # two steps past the last whole period, so that rounding never cuts it short
                f"tran {step:.9e} {periods * period + 2 * step:.9e} 0 {step:.9e}",
                f"wrdata {tag}_{index}.txt v(out)",
                "destroy all",
            ]
        # the 1.4 mV THD moved by up to 9% under KLU, so transients keep the default solver
        folder = self.simulate(tag, self.channel_circuit(source, load, held), control, klu=False)
        runs = []
        for index in range(len(amplitudes)):
            data = measure.read_wrdata(folder / f"{tag}_{index}.txt", ["time", "v(out)"])
            runs.append(measure.transient_harmonics(data["time"], data["v(out)"], frequency, THD_PERIODS, SETTLE_PERIODS))
        return runs

    def law(self):
        targets = list(LAW_SETTINGS)
        currents = [AMPS_PER_HZ * t for t in targets]
        q_currents = [c for c in currents]
        for call in range(SEARCH_CALLS):
            found = self.resonances(f"law_{call}", currents, q_currents, guesses=targets)
            done = all(abs(r.fc / t - 1) <= SEARCH_TOLERANCE and abs(r.q / LAW_Q - 1) <= SEARCH_TOLERANCE for r, t in zip(found, targets))
            if done:
                break
            for index, (result, target) in enumerate(zip(found, targets)):
                currents[index] *= target / result.fc
                # Q follows 1/gm4, and gm4 follows its tail current
                q_currents[index] *= result.q / LAW_Q
        else:
            raise BenchError(f"no I_set and I_q hold Q at {LAW_Q:g} within {SEARCH_TOLERANCE:.1%} after {SEARCH_CALLS} searches")
        slope, _ = np.polyfit(np.log(currents), np.log(q_currents), 1)
        figures = [("q_exponent", float(slope))]
        for target, current, q_current in zip(targets, currents, q_currents):
            figures.append((f"iq_per_if_{target / 1e3:g}k", q_current / current))
        return figures

    def mc(self):
        """Q and fc of one mismatch sample at the nominal 50 kHz I_set, then fc and Q with vf held at the nominal tap voltage."""
        text, _ = nominal_header(self.header.read_text())
        nominal = copy.copy(self)
        nominal.header = self.folder / "nominal_header.spice"
        nominal.header.write_text(text)
        key = setting_key(self.cells, text)
        cache = self.folder.parent / f"mc_iset_{key[:16]}.txt"

        def search():
            currents, found = nominal.find_settings("nominal", (MC_TARGET,), "load")
            return currents[0], found[0].fc, nominal.tap_voltage(currents[0])

        (current, vf), _ = cached_setting(cache, key, search)
        fed, held = (measure.resonance(frequency, magnitude) for frequency, magnitude in self.mc_curves(current, vf))
        return [
            ("q_50k", fed.q),
            ("fc_50k_hz", fed.fc),
            ("iset_50k_na", current * 1e9),
            ("q_50k_held", held.q),
            ("fc_50k_held_hz", held.fc),
            ("vf_50k_v", vf),
        ]

    def tap_voltage(self, current):
        """vf of the replica at I_set, as the ladder tap that sets this fc would hold it."""
        control = [f"alter iset dc = {current:.6e}", "op", "let tap = v(vf)", "wrdata tap_op.txt tap"]
        folder = self.simulate("tap_op", self.channel_circuit(load="load"), control)
        vf = float(measure.read_wrdata(folder / "tap_op.txt", ["tap"])["tap"][0])
        if not 0 < vf < self.vdd:
            raise BenchError(f"vf at {current * 1e9:.3g} nA is {vf:g} V, outside the supply")
        return vf

    def mc_curves(self, current, vf):
        """|out| over the mc span fed by I_set through the replica, then with vf held at the tap voltage by a 1 ohm path."""
        circuit = [*self.channel_circuit(load="load"), f"rhold vf vhold {HOLD_OPEN:g}", f"vhold vhold 0 dc {vf:.9e}"]
        control = [f"alter iset dc = {current:.6e}"]
        for index, resistance in enumerate((HOLD_OPEN, 1.0)):
            control += [
                f"alter rhold = {resistance:g}",
                f"ac dec {MC_PER_DECADE} {MC_SPAN[0]:.6e} {MC_SPAN[1]:.6e}",
                "let mag = abs(v(out))",
                f"wrdata mc_{index}.txt mag",
            ]
        folder = self.simulate("mc", circuit, control)
        curves = []
        for index in range(2):
            data = measure.read_wrdata(folder / f"mc_{index}.txt", ["frequency", "mag"])
            curves.append((data["frequency"], data["mag"]))
        return curves


def harmonic_distortion(magnitudes):
    return float(np.sqrt(np.sum(magnitudes[1:] ** 2)) / magnitudes[0])


def gain_at(runs, amplitude):
    """Gain of harmonic 1 at an amplitude, interpolated in log gain and log amplitude between the two nearest runs."""
    if len(runs) < 2:
        raise BenchError(f"{len(runs)} transient runs cannot give the gain at {amplitude * 1e3:.4g} mV")
    # ties go to the lower amplitude, so the order of the runs never matters
    nearest = sorted(runs, key=lambda a: (abs(math.log(a / amplitude)), a))[:2]
    (a0, a1), (g0, g1) = nearest, [math.log(runs[a][0] / a) for a in nearest]
    return math.exp(g0 + (g1 - g0) * math.log(amplitude / a0) / math.log(a1 / a0))


def sizing_wc(arguments):
    olobank = Path.cwd() / "target/release/olobank"
    if not olobank.is_file():
        raise BenchError(f"{olobank} is missing; make views builds it")
    result = subprocess.run([str(olobank), "wc", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"olobank wc failed: {result.stderr.strip()}")
    match = re.search(r"(?m)^wc_hz = (\S+)$", result.stdout)
    if not match:
        raise BenchError(f"olobank wc printed no wc_hz: {result.stdout!r}")
    return float(match.group(1))


# feed is a study of the testbench and not a sign-off bench
BENCHES = ("tune", "ac", "idd", "dr", "law", "mc", "feed")


def report(label, run):
    """Runs a bench and prints its figures, or exits with the reason when it fails or a figure is not finite."""
    try:
        figures = run()
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"{label}: {error}")
    for name, value in figures:
        if not math.isfinite(value):
            sys.exit(f"{label}: {name} is {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit(f"usage: channel.py {'|'.join(BENCHES)}")
    report(f"channel {arguments[0]}", lambda: getattr(Bench(), arguments[0])())


if __name__ == "__main__":
    main(sys.argv[1:])
