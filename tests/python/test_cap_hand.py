import os
import re
from pathlib import Path

import pytest

from kit_sim import MODELS, NUMBER, OutputError, kit_number, read_values, run_deck, size

ROOT = Path(__file__).resolve().parents[2]
NETLIST = Path(os.environ.get("CAP_SPICE", ROOT / "build/spice/cap_array.spice"))
FREQUENCY = 100e3


def units(text, net):
    """(w, l) in metres of every cap_cmim with its top plate on net."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[3].lower() == "cap_cmim" and words[1] == net:
            values = dict(word.split("=", 1) for word in words[4:])
            found.append((size(values["w"]), size(values["l"])))
    return found


def hand_capacitance(plates):
    """cap_cmim at cap_typ from the kit's files: area times cap_carea and perimeter times CJSW."""
    area = kit_number((MODELS / "cornerCAP.lib").read_text(), rf"(?is)\.lib\s+cap_typ\s.*?cap_carea\s*=\s*({NUMBER})", "cap_carea")
    fringe = kit_number((MODELS / "capacitors_mod.lib").read_text(), rf"(?i)\.model\s+cmim_core\b.*?CJSW\s*=\s*({NUMBER})", "CJSW")
    return sum(area * w * l * 1e12 + fringe * 2 * (w + l) * 1e6 for w, l in plates)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make views first or set CAP_SPICE")
    text = NETLIST.read_text()
    ports = re.search(r"(?im)^\.subckt\s+cap_array\s+(.*)$", text)
    if not ports:
        raise OutputError("the netlist holds no cap_array subcircuit")
    folder = tmp_path_factory.mktemp("cap")
    output = run_deck(
        folder,
        "cap",
        [
            "cap_array capacitance at tt",
            f".lib {MODELS}/cornerCAP.lib cap_typ",
            f".include {NETLIST}",
            ".temp 27",
            f"xdut {ports.group(1)} cap_array",
            "v1 c1 0 dc 0 ac 1",
            "v2 c2 0 dc 0 ac 1",
            "vss vss 0 dc 0",
            ".control",
            "set num_threads=1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let c1_f = mag(i(v1)) / (2 * pi * {FREQUENCY:g})",
            f"let c2_f = mag(i(v2)) / (2 * pi * {FREQUENCY:g})",
            "print c1_f c2_f",
            ".endc",
            ".end",
        ],
    )
    return read_values(output, ["c1_f", "c2_f"]), text


def test_each_capacitor_against_the_hand_value(simulated):
    values, text = simulated
    for net in ["c1", "c2"]:
        plates = units(text, net)
        assert plates, f"no unit on {net}"
        hand = hand_capacitance(plates)
        unit = hand_capacitance(plates[:1])
        print(f"{net}: {len(plates)} units of {unit * 1e15:.2f} fF, {values[net + '_f'] * 1e15:.1f} fF in ngspice, {hand * 1e15:.1f} fF by hand")
        assert values[net + "_f"] == pytest.approx(hand, rel=0.05)


def test_hand_value_of_a_known_unit():
    # 10 by 10 um: 150 fF of area and 40 um of perimeter at 40 aF/um
    assert hand_capacitance([(10e-6, 10e-6)]) == pytest.approx(151.6e-15, rel=1e-6)


@pytest.mark.parametrize(
    "output",
    [
        "Error: no such device cap_cmim\nc1_f = 2.0e-12\nc2_f = 2.0e-12\n",
        "c1_f = 2.0e-12\n",
        "c1_f = \nc2_f = 2.0e-12\n",
        "c1_f = garbled\nc2_f = 2.0e-12\n",
        "c1_f = nan\nc2_f = 2.0e-12\n",
        "c1_f = 0\nc2_f = 2.0e-12\n",
        "c1_f = 2.0e-12\nc1_f = 2.0e-12\nc2_f = 2.0e-12\n",
    ],
)
def test_the_reader_refuses_errors_and_missing_values(output):
    with pytest.raises(OutputError):
        read_values(output, ["c1_f", "c2_f"])


def test_the_reader_takes_clean_values():
    assert read_values("c1_f = 1.9998e-12\nc2_f = 2.0e-12\n", ["c1_f", "c2_f"]) == {"c1_f": 1.9998e-12, "c2_f": 2.0e-12}
