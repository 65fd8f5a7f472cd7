import math
import re
import subprocess
from pathlib import Path

import pytest

from kit_sim import MODELS, OutputError, read_values, run_deck

ROOT = Path(__file__).resolve().parents[2]
OLOBANK = ROOT / "target/release/olobank"
VDD = 3.3
VCM = 2.0
SINK_CURRENT = 200e-9
LOAD_CAPACITANCE = 1e-12
LOAD_RESISTANCE = 10e6
TOLERANCE = 0.2
DEVICES = {"follower": "xfollower_m", "sink": "xsink_out"}
NETS = {"vdd", "v1", "out", "vb", "vss"}
PROBES = [("follower", "gm"), ("follower", "gmb"), ("follower", "gds"), ("follower", "cgs"), ("follower", "csb"), ("sink", "gds")]
OPERATING = [f"{role}_{quantity}" for role, quantity in PROBES]


def device_lines(text):
    """The follower's and the sink's lines in the channel subcircuit, each found exactly once."""
    body = re.search(r"(?ims)^\.subckt\s+channel\s.*?$(.*?)^\.ends", text)
    if not body:
        raise OutputError("the netlist has no channel subcircuit")
    lines = {}
    for role, name in DEVICES.items():
        found = [line.strip() for line in body.group(1).splitlines() if line.lower().split()[:1] == [name]]
        if len(found) != 1:
            raise OutputError(f"expected one {name} line in the channel, found {len(found)}")
        words = found[0].split()
        if len(words) < 6 or words[5].lower() != "sg13_hv_nmos":
            raise OutputError(f"{name} is not an sg13_hv_nmos: {found[0]}")
        if not set(words[1:5]) <= NETS:
            raise OutputError(f"{name} reaches a net the bench does not drive: {found[0]}")
        lines[role] = found[0]
    return lines


def deck(devices, replica, loaded):
    load = [f"cload out vss {LOAD_CAPACITANCE:g}", f"rload out vss {LOAD_RESISTANCE:g}"] if loaded else []
    probes = [f"let {role}_{quantity} = @n.{DEVICES[role]}.nsg13_hv_nmos[{quantity}]" for role, quantity in PROBES]
    pole = [
        "let target = low_gain / sqrt(2)",
        "meas ac crossing when gain=$&target fall=1",
        "let pole_frequency = crossing",
        "print pole_frequency",
    ]
    return [
        f"output follower at tt, {'loaded' if loaded else 'open'}",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".include {replica}",
        ".temp 27",
        devices["follower"],
        devices["sink"],
        "xrep vb vss replica",
        f"iset vdd vb dc {SINK_CURRENT:g}",
        f"vdd vdd 0 dc {VDD}",
        "vss vss 0 dc 0",
        f"vtank v1 0 dc {VCM} ac 1",
        *load,
        ".control",
        "set num_threads=1",
        "op",
        *probes,
        "print " + " ".join(OPERATING),
        "ac dec 100 1k 1g",
        "let gain = mag(v(out))",
        "let low_gain = gain[0]",
        "print low_gain",
        *(pole if loaded else []),
        ".endc",
        ".end",
    ]


def read_figures(text, loaded):
    return read_values(text, OPERATING + ["low_gain"] + (["pole_frequency"] if loaded else []))


def source_conductance(op, load):
    return op["follower_gm"] + op["follower_gmb"] + op["follower_gds"] + op["sink_gds"] + load


def hand_gain(op, load):
    return op["follower_gm"] / source_conductance(op, load)


def hand_pole(op, load, capacitance):
    # cgs counts as load although its far end is the driven gate; beside 1 pF it moves the pole under 2%
    return source_conductance(op, load) / (2 * math.pi * (capacitance + op["follower_cgs"] + op["follower_csb"]))


def agrees(simulated, hand):
    return abs(simulated - hand) <= TOLERANCE * abs(hand)


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    if not OLOBANK.is_file():
        pytest.fail(f"{OLOBANK} is missing; run make views first")
    folder = tmp_path_factory.mktemp("follower_views")
    result = subprocess.run([OLOBANK, "views", "--out", folder, "channel", "replica"], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"olobank views exited with {result.returncode}:\n{result.stderr}")
    replica = folder / "spice/replica.spice"
    ports = re.search(r"(?im)^\.subckt\s+replica\s+(.*)$", replica.read_text())
    if not ports or ports.group(1).split() != ["vf", "vss"]:
        raise OutputError("the replica must be a subcircuit with ports vf vss")
    return device_lines((folder / "spice/channel.spice").read_text()), replica


def simulate(tmp_path_factory, views, loaded):
    devices, replica = views
    folder = tmp_path_factory.mktemp("follower")
    return read_figures(run_deck(folder, "follower", deck(devices, replica, loaded)), loaded)


@pytest.fixture(scope="module")
def loaded(tmp_path_factory, views):
    return simulate(tmp_path_factory, views, True)


@pytest.fixture(scope="module")
def open_output(tmp_path_factory, views):
    return simulate(tmp_path_factory, views, False)


def test_loaded_gain_against_the_hand_value(loaded):
    hand = hand_gain(loaded, 1 / LOAD_RESISTANCE)
    print(f"loaded gain {loaded['low_gain']:.4f} simulated, {hand:.4f} by hand, ratio {loaded['low_gain'] / hand:.3f}; gmb/gm {loaded['follower_gmb'] / loaded['follower_gm']:.3f}")
    assert agrees(loaded["low_gain"], hand)


def test_loaded_pole_against_the_hand_value(loaded):
    hand = hand_pole(loaded, 1 / LOAD_RESISTANCE, LOAD_CAPACITANCE)
    device = loaded["follower_cgs"] + loaded["follower_csb"]
    print(f"loaded pole {loaded['pole_frequency'] / 1e6:.3f} MHz simulated, {hand / 1e6:.3f} MHz by hand, ratio {loaded['pole_frequency'] / hand:.3f}; cgs + csb {device * 1e15:.1f} fF")
    assert agrees(loaded["pole_frequency"], hand)
    assert loaded["pole_frequency"] > 1e6


def test_open_output_gain_against_the_hand_value(open_output):
    # without the load, cgs against csb holds the gain within 3 dB up to 1 GHz, so only the gain is checked
    hand = hand_gain(open_output, 0.0)
    print(f"open gain {open_output['low_gain']:.4f} simulated, {hand:.4f} by hand, ratio {open_output['low_gain'] / hand:.3f}")
    assert agrees(open_output["low_gain"], hand)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_hand_value_off_by_two_fails(factor):
    assert agrees(0.81, 0.81 * 1.15)
    assert not agrees(0.81, 0.81 * factor)
    assert not agrees(1.52e6, 1.52e6 * factor)


def test_hand_values_of_a_known_point():
    op = {"follower_gm": 8e-6, "follower_gmb": 1.8e-6, "follower_gds": 0.03e-6, "sink_gds": 0.07e-6, "follower_cgs": 15e-15, "follower_csb": 5e-15}
    assert hand_gain(op, 0.1e-6) == pytest.approx(0.8)
    assert hand_pole(op, 0.1e-6, 0.98e-12) == pytest.approx(10e-6 / (2 * math.pi * 1e-12))


# readers on written text

CHANNEL = """\
* channel for ngspice
.subckt channel vin out vcm vf vb vdd vss
Xgm1_pair_in_p x1 vin s1 vss sg13_hv_nmos w=8u l=2u ng=2
Xfollower_m vdd v1 out vss sg13_hv_nmos w=8u l=2u ng=2
Xsink_dummy_left vss vss vss vss sg13_hv_nmos w=4u l=4u ng=1
Xsink_out out vb vss vss sg13_hv_nmos w=4u l=4u ng=1
.ends
"""


def test_the_device_lines_are_found():
    assert device_lines(CHANNEL) == {
        "follower": "Xfollower_m vdd v1 out vss sg13_hv_nmos w=8u l=2u ng=2",
        "sink": "Xsink_out out vb vss vss sg13_hv_nmos w=4u l=4u ng=1",
    }


@pytest.mark.parametrize(
    "text",
    [
        CHANNEL.replace("Xfollower_m vdd", "Xfollower_m_f0 vdd"),
        CHANNEL.replace("Xsink_out out vb vss vss sg13_hv_nmos w=4u l=4u ng=1\n", ""),
        CHANNEL.replace(".ends", "Xsink_out out vb vss vss sg13_hv_nmos w=4u l=4u ng=1\n.ends"),
        CHANNEL.replace(".ends", "Xfollower_m vdd v1 out vss sg13_hv_nmos w=8u l=2u ng=2\n.ends"),
        CHANNEL.replace("Xfollower_m vdd v1 out vss sg13_hv_nmos", "Xfollower_m vdd v1 out vss sg13_hv_pmos"),
        CHANNEL.replace("Xsink_out out vb", "Xsink_out out vf"),
        CHANNEL.replace(".subckt channel", ".subckt replica"),
    ],
)
def test_a_missing_or_repeated_device_line_fails(text):
    with pytest.raises(OutputError):
        device_lines(text)


FIGURES = "".join(f"{name} = 1.0e-06\n" for name in OPERATING) + "low_gain = 8.1e-01\npole_frequency = 1.52e+06\n"


@pytest.mark.parametrize(
    "output",
    [
        FIGURES.replace("follower_gmb = 1.0e-06\n", ""),
        FIGURES.replace("sink_gds = 1.0e-06", "sink_gds = "),
        FIGURES.replace("low_gain = 8.1e-01", "low_gain = 8.1e-01x"),
        FIGURES.replace("pole_frequency = 1.52e+06", "pole_frequency = nan"),
        FIGURES.replace("pole_frequency = 1.52e+06\n", ""),
        FIGURES + "low_gain = 8.1e-01\n",
        "Error: no such vector crossing\n" + FIGURES,
        FIGURES.replace("follower_gm = 1.0e-06", "follower_gm = 0.0e+00"),
    ],
)
def test_a_garbled_or_missing_value_fails(output):
    with pytest.raises(OutputError):
        read_figures(output, True)


def test_clean_figures_are_read():
    assert read_figures(FIGURES, True)["pole_frequency"] == pytest.approx(1.52e6)
    assert "pole_frequency" not in read_figures(FIGURES, False)
