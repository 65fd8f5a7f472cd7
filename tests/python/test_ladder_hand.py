import os
import re
from pathlib import Path

import pytest

from kit_sim import MODELS, NUMBER, OutputError, kit_number, read_values, run_deck, size

ROOT = Path(__file__).resolve().parents[2]
NETLIST = Path(os.environ.get("LADDER_SPICE", ROOT / "build/spice/ladder_segment.spice"))
# small enough that the body's field and self-heating terms stay below 1e-5
PROBE_VOLTS = 0.01


def read_resistance(text):
    """The value of r_segment that the deck prints, refusing any error line or a missing or garbled value."""
    return read_values(text, ["r_segment"])["r_segment"]


def block(text, start, end, what):
    match = re.search(rf"(?ims)^{start}\s*$(.*?)^{end}", text)
    if not match:
        raise OutputError(f"the kit's models have no {what}")
    return match.group(1)


def hand_resistance(w, l):
    """rppd at res_typ from the kit's files: sheet times squares of the effective width, and two heads of rzspec / w."""
    typical = block((MODELS / "cornerRES.lib").read_text(), r"\.lib\s+res_typ", r"\.endl\s+res_typ", "section res_typ")
    sheet = kit_number(typical, rf"\.param\s+rsh_rppd\s*=\s*({NUMBER})", "rsh_rppd")
    rppd = block((MODELS / "resistors_mod.lib").read_text(), r"\.subckt\s+rppd\b.*?", r"\.ends\s+rppd", "subcircuit rppd")
    widening = kit_number(rppd, rf"weff\s*=\s*w\s*\+\s*({NUMBER})", "the weff offset")
    # xw of the r3_cmc card is given in um
    card_widening = kit_number(rppd, rf"(?m)^\+\s*xw\s*=\s*({NUMBER})", "xw of res_rppd") * 1e-6
    rzspec = kit_number(rppd, rf"rzspec\s*=\s*({NUMBER})", "rzspec")
    squares = l / (w + widening + card_widening)
    return sheet * squares + 2 * rzspec / w, sheet, squares


def segment(text):
    """Ports of the ladder_segment subcircuit and the w and l of its one rppd, in metres."""
    ports = re.search(r"(?im)^\.subckt\s+ladder_segment\s+(.*)$", text)
    devices = [line.split() for line in text.splitlines() if len(line.split()) > 4 and line.split()[4].lower() == "rppd"]
    if not ports or len(devices) != 1:
        raise OutputError("the netlist needs a ladder_segment subcircuit holding exactly one rppd")
    values = dict(word.split("=", 1) for word in devices[0][5:] if "=" in word)
    return ports.group(1).split(), size(values["w"]), size(values["l"])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make views first or set LADDER_SPICE")
    ports, w, l = segment(NETLIST.read_text())
    folder = tmp_path_factory.mktemp("ladder")
    nodes = {"a": "a", "b": "0", "vss": "0"}
    output = run_deck(
        folder,
        "segment",
        [
            "ladder_segment resistance at tt",
            f".lib {MODELS}/cornerRES.lib res_typ",
            f".include {NETLIST}",
            ".temp 27",
            f"xdut {' '.join(nodes[port] for port in ports)} ladder_segment",
            f"va a 0 dc {PROBE_VOLTS}",
            ".control",
            "set num_threads=1",
            "op",
            f"let r_segment = {PROBE_VOLTS} / (-i(va))",
            "print r_segment",
            ".endc",
            ".end",
        ],
    )
    return read_resistance(output), w, l


def test_segment_resistance_against_the_hand_value(simulated):
    resistance, w, l = simulated
    hand, sheet, squares = hand_resistance(w, l)
    print(f"segment {w * 1e6:g} by {l * 1e6:g} um: {resistance:.1f} ohm in ngspice, {hand:.1f} ohm by hand ({squares:.2f} squares of {sheet:g} ohm and two heads)")
    assert resistance == pytest.approx(hand, rel=0.05)


def test_hand_value_matches_the_kit_at_one_micron():
    # ngspice .op on one rppd at res_typ
    assert hand_resistance(1e-6, 10e-6)[0] == pytest.approx(2639.17, rel=1e-3)
    assert hand_resistance(1e-6, 20e-6)[0] == pytest.approx(5208.34, rel=1e-3)


@pytest.mark.parametrize(
    "output",
    [
        "Error: no such device rppd\nr_segment = 2.474267e+04\n",
        "Circuit: ladder_segment resistance at tt\n",
        "r_segment = \n",
        "r_segment = garbled\n",
        "r_segment = nan\n",
        "r_segment = -2.474267e+04\n",
        "r_segment = 2.474267e+04\nr_segment = 2.474267e+04\n",
        "could not find a valid modelname\nr_segment = 2.474267e+04\n",
    ],
)
def test_the_reader_refuses_errors_and_missing_values(output):
    with pytest.raises(OutputError):
        read_resistance(output)


def test_the_reader_takes_one_clean_value():
    assert read_resistance("No. of Data Rows : 1\nr_segment = 2.474267e+04\n") == pytest.approx(24742.67)
