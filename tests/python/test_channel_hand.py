import math
import re
import sys
from pathlib import Path

import pytest

from kit_sim import signoff_environment, tt_header

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import measure  # noqa: E402

CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
CELLS = [ROOT / "build/lvs/replica.spice", ROOT / "build/lvs/channel.spice"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The channel benches at tt on the schematic netlists that make views writes."""
    for path in CELLS:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make views first")
    folder = tmp_path_factory.mktemp("hand")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in CELLS))
    run = folder / "run"
    run.mkdir()
    environment = {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": tt_header(folder), "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": 3.3, "SIGNOFF_TEMP": 27}
    with signoff_environment(environment):
        yield channel.Bench()


def test_supply_current_is_the_sum_of_the_tails_and_the_follower(bench):
    figures = dict(bench.idd())
    # every current from vdd reaches vss through the tails or through the follower and its sink
    assert figures["idd_channel_ua"] == pytest.approx(figures["idd_tails_ua"] + figures["idd_follower_ua"], rel=0.01)
    # 22 units, each mirroring the replica's I_set one to one, and a sink mirroring the 200 nA on vb
    assert figures["idd_tails_ua"] == pytest.approx(22 * figures["iset_100k_na"] * 1e-3, rel=0.05)
    assert figures["idd_follower_ua"] == pytest.approx(figures["ivb_na"] * 1e-3, rel=0.05)
    shares = figures["iset_100k_na"] + figures["ivb_na"]
    assert figures["idd_ua"] == pytest.approx(figures["idd_channel_ua"] + shares * 1e-3, rel=1e-4)


def operating_point(bench, current):
    """Branch current and small-signal values of each transconductor's input device and diode."""
    devices = {}
    for gm in ("gm1", "gm2", "gm3", "gm4"):
        for half in ("p", "n"):
            devices[f"{gm}_in_{half}"] = channel.device_fingers(bench.cells, f"{gm}_pair_in_{half}")
            devices[f"{gm}_deg_{half}"] = channel.device_fingers(bench.cells, f"{gm}_pair_deg_{half}")
    control = [f"alter iset dc = {current:.6e}", "op"]
    vectors = []
    for key, names in devices.items():
        for quantity in ("ids", "gm", "gmb", "gds"):
            control.append(f"let {key}_{quantity} = " + " + ".join(f"@n.xdut.{n}.nsg13_hv_nmos[{quantity}]" for n in names))
            vectors.append(f"{key}_{quantity}")
    control.append("wrdata hand_op.txt " + " ".join(vectors))
    folder = bench.simulate("hand_op", bench.channel_circuit(), control)
    data = measure.read_wrdata(folder / "hand_op.txt", vectors)
    return {key: abs(float(column[0])) for key, column in data.items()}


def hand_band_noise(op, capacitance, temp_c):
    """Output noise in the -3 dB band from shot noise in every branch and the tank integral 1/(4 gm4 C).

    Each branch carries 2 q I from its input device and its diode, divided at the source node, and the
    PMOS mirror adds 2 q I from each of its two devices. Half of the tank's noise falls in the -3 dB band.
    """
    current_noise = 0.0
    gm = {}
    for k in ("gm1", "gm2", "gm3", "gm4"):
        halves = []
        for half in ("p", "n"):
            gm_in = op[f"{k}_in_{half}_gm"]
            gms_in = gm_in + op[f"{k}_in_{half}_gmb"] + op[f"{k}_in_{half}_gds"]
            gm_d = op[f"{k}_deg_{half}_gm"] + op[f"{k}_deg_{half}_gds"]
            split = gm_d / (gm_d + gms_in)
            branch = op[f"{k}_in_{half}_ids"]
            current_noise += 2 * CHARGE * branch * (split ** 2 + (1 - split) ** 2)
            current_noise += 2 * CHARGE * branch
            halves.append(gm_in * gm_d / (gms_in + gm_d))
        gm[k] = sum(halves) / 2
    total = current_noise / (4 * gm["gm4"] * capacitance)
    kt_over_c = BOLTZMANN * (temp_c + 273.15) / capacitance
    return math.sqrt(total / 2), total / kt_over_c


def test_band_noise_against_the_tank_integral(bench):
    currents, found = bench.find_settings("hand_noise", (50e3,))
    # the tank node itself, ahead of the follower's gain and noise
    simulated = bench.band_noise(currents[0], found[0], node="xdut.v1")
    c1_units, _ = channel.capacitor_units(bench.cells)
    capacitance = len(c1_units) * 124.9854e-15
    hand, tank_factor = hand_band_noise(operating_point(bench, currents[0]), capacitance, 27.0)
    print(f"band noise {simulated * 1e6:.1f} uV rms simulated, {hand * 1e6:.1f} uV rms by hand, {tank_factor:.1f} kT/C in all")
    # a factor of 2 in noise power is 41% in rms, so 20% in power catches it either way
    assert simulated ** 2 == pytest.approx(hand ** 2, rel=0.2), f"tank factor {tank_factor:.1f} kT/C"
    # the architecture's budget gives about 140 kT/C in all, with kappa_eff 0.29
    assert 50 < tank_factor < 200


def fourier_fundamental(text, count):
    """Magnitude of harmonic 1 in each of count Fourier tables that ngspice printed for v(out)."""
    tables = re.findall(r"(?ims)^Fourier analysis for v\(out\):.*?^\s*1\s+\S+\s+(\S+)\s", text)
    if len(tables) != count:
        raise AssertionError(f"expected {count} Fourier tables of v(out), found {len(tables)}")
    return [float(value) for value in tables]


def test_gain_compression_against_the_fourier_of_ngspice_and_the_ac_gain(bench):
    currents, found = bench.find_settings("hand_compression", (50e3,))
    current, resonance = currents[0], found[0]
    amplitudes = (channel.SMALL_AMPLITUDE, 0.056)
    runs = bench.transient_runs(current, resonance.fc, list(amplitudes))

    # the same transients again, each measured over its last period by ngspice's fourier
    period = 1 / resonance.fc
    step = period / channel.STEPS_PER_PERIOD
    stop = (channel.SETTLE_PERIODS + channel.THD_PERIODS) * period + 2 * step
    control = [f"alter iset dc = {current:.6e}"]
    for amplitude in amplitudes:
        control += [
            f"alter @vin[sin] = [ {channel.VCM} {amplitude:.6e} {resonance.fc:.6e} ]",
            f"tran {step:.9e} {stop:.9e} 0 {step:.9e}",
            f"fourier {resonance.fc:.6e} v(out)",
        ]
    source = f"vin vin 0 dc {channel.VCM} sin({channel.VCM} {amplitudes[0]:.6e} {resonance.fc:.6e})"
    folder = bench.simulate("hand_fourier", bench.channel_circuit(source), control)
    small, large = fourier_fundamental((folder / "hand_fourier.log").read_text(), 2)

    compression = 20 * math.log10(runs[0][0] / amplitudes[0] / (runs[1][0] / amplitudes[1]))
    by_fourier = 20 * math.log10(small / amplitudes[0] / (large / amplitudes[1]))
    small_signal = 20 * math.log10(runs[0][0] / amplitudes[0] / resonance.peak)
    print(f"compression at {amplitudes[1] * 1e3:g} mV {compression:.3f} dB, {by_fourier:.3f} dB by ngspice's fourier; "
          f"gain at 1.4 mV {small_signal:+.3f} dB from the .ac peak of {resonance.peak:.4f}")
    assert compression == pytest.approx(by_fourier, abs=0.05)
    # a compression of 0.9 dB near the 1% input, as an outside probe found, and no gain at 1.4 mV
    assert 0.3 < compression < 2.0
    assert small_signal == pytest.approx(0.0, abs=0.05)
