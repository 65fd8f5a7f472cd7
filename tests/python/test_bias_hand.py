import math
import re
import sys
from pathlib import Path

import pytest

from kit_sim import MODELS, NUMBER, OutputError, signoff_environment
from test_ladder_hand import hand_resistance, segment

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import bias  # noqa: E402

CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
DRAWN = ROOT / "build/lvs/bias.spice"
LADDER = ROOT / "build/lvs/ladder_segment.spice"

# core area ratio, mirror ratio I_L / I_core and the segments of R_ptat, by design
AREA_RATIO = 8
LADDER_RATIO = 2
PTAT_SEGMENTS = 14


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def rppd_card(text):
    """Parameters of the r3_cmc card res_rppd, by lower-case name."""
    match = re.search(r"(?ims)^\.model\s+res_rppd\s+r3_cmc\s*\n((?:\+.*\n)+)", text)
    if not match:
        raise OutputError("the kit's models have no r3_cmc card res_rppd")
    card = {}
    for line in match.group(1).splitlines():
        for name, value in re.findall(rf"(\w+)\s*=\s*({NUMBER})(?![\w.])", line.split(";")[0]):
            card[name.lower()] = float(value)
    return card


def rppd_factor(card, temp_c):
    """R(T) / R(tnom) of one segment: the body takes tc1 and tc2, the two heads tc1rc and tc2rc, each over T - tnom."""
    # r3_cmc's own defaults stand for a coefficient or tnom that the card leaves out
    delta = temp_c - card.get("tnom", 27.0)
    body_factor = 1 + delta * (card.get("tc1", 0.0) + delta * card.get("tc2", 0.0))
    head_factor = 1 + delta * (card.get("tc1rc", 0.0) + delta * card.get("tc2rc", 0.0))
    return body_factor, head_factor


def ptat_ratio(card, width, length, temp_c):
    """I(T) / I(27 C) of a PTAT core whose resistor is made of rppd segments of width by length."""
    total, sheet, squares = hand_resistance(width, length)
    body = sheet * squares
    heads = total - body

    def resistance(temp):
        body_factor, head_factor = rppd_factor(card, temp)
        return body * body_factor + heads * head_factor

    return (temp_c + KELVIN) / (27 + KELVIN) * resistance(27) / resistance(temp_c)


def run_benches(folder, cell, names):
    """The named benches at tt on one bias netlist, with the header that signoff writes for tt."""
    header = folder / "header.spice"
    header.write_text(
        "\n".join(
            [
                "* tt",
                f".lib {MODELS}/cornerMOSlv.lib mos_tt",
                f".lib {MODELS}/cornerMOShv.lib mos_tt",
                f".lib {MODELS}/cornerRES.lib res_typ",
                f".lib {MODELS}/cornerCAP.lib cap_typ",
                f".lib {MODELS}/cornerHBT.lib hbt_typ",
                f".lib {MODELS}/cornerDIO.lib dio_tt",
                f".include {MODELS}/sg13g2_bondpad.lib",
                ".option seed=1",
                ".temp 27",
                ".param vdd=3.3",
                "",
            ]
        )
    )
    netlist = folder / "cells.spice"
    netlist.write_text(cell + "\n" + LADDER.read_text())
    found = {}
    for name in names:
        run = folder / name
        run.mkdir()
        environment = {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": 3.3, "SIGNOFF_TEMP": 27}
        with signoff_environment(environment):
            found |= dict(getattr(bias.Bench(), name)())
    return found




def drawn():
    for path in (DRAWN, LADDER):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make views first")
    return DRAWN.read_text()


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The bias and temperature benches at tt on the schematic."""
    return run_benches(tmp_path_factory.mktemp("bias_hand"), drawn(), ("bias", "temperature"))


@pytest.fixture(scope="module")
def without_injector(tmp_path_factory):
    """The startup bench at tt on the schematic with the start-up's injector taken out."""
    lines = drawn().splitlines()
    kept = [line for line in lines if not line.lower().startswith("xn_inject")]
    assert len(kept) == len(lines) - 1, "the schematic has no single injector instance"
    return run_benches(tmp_path_factory.mktemp("bias_no_injector"), "\n".join(kept), ("startup",))


def test_the_ramp_finds_a_missing_injector(without_injector):
    assert without_injector["il_ramp_pct"] > 50


@pytest.mark.xfail(strict=True, reason="misses:startup_nodeset_blind .op from the zero state reaches the running state without the injector")
def test_the_zero_state_op_finds_a_missing_injector(without_injector):
    assert without_injector["il_nodeset_pct"] > 1


def test_segment_step_against_the_ptat_hand_value(figures):
    hand = thermal_voltage(27) * math.log(AREA_RATIO) * LADDER_RATIO / PTAT_SEGMENTS * 1e3
    steps = [figures[f"dv{index}_mv"] for index in range(1, bias.SEGMENTS + 1)]
    print(f"dV {', '.join(f'{step:.3f}' for step in steps)} mV against {hand:.3f} mV by hand; "
          f"I_L / I_core {figures['il_na'] / figures['icore_na']:.3f}")
    for step in steps:
        assert step == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("temp_c", [0, 85])
def test_reference_current_against_the_ptat_ratio(figures, temp_c):
    card = rppd_card((MODELS / "resistors_mod.lib").read_text())
    _, width, length = segment(LADDER.read_text())
    hand = ptat_ratio(card, width, length, temp_c)
    simulated = figures[f"iref_{temp_c}c_na"] / figures["iref_27c_na"]
    print(f"I_ref({temp_c} C) / I_ref(27 C) {simulated:.4f} simulated, {hand:.4f} by hand")
    assert simulated == pytest.approx(hand, rel=0.05)


def test_the_rppd_card_holds_the_coefficients_that_the_ratio_uses():
    card = rppd_card((MODELS / "resistors_mod.lib").read_text())
    assert card["tc1"] == pytest.approx(170e-6)
    assert card["tc2"] == pytest.approx(0.4e-6)
    assert card["tc1rc"] == pytest.approx(-950e-6)
    assert "tc2rc" not in card
    assert rppd_factor(card, 27) == (1.0, 1.0)
    # 58 K above tnom the body rises by 58 (170e-6 + 58 * 0.4e-6)
    assert rppd_factor(card, 85)[0] == pytest.approx(1.011206)
