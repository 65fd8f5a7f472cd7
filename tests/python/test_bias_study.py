import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import bias_study  # noqa: E402

TEXT = bias_study.NETLIST.read_text()


def devices(text):
    """Element lines of the bias subcircuit by instance name."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt bias "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return {line.split()[0]: line.split() for line in lines[start + 1 : end] if line.split()}


def changed(name):
    before, after = devices(TEXT), devices(bias_study.variant(TEXT, name))
    removed = sorted(set(before) - set(after))
    added = sorted(set(after) - set(before))
    edited = sorted(device for device in set(before) & set(after) if before[device] != after[device])
    return before, after, removed, added, edited


def test_the_drawn_variant_is_the_study_netlist():
    assert devices(bias_study.variant(TEXT, "drawn")) == devices(TEXT)


def test_without_cascodes_the_core_drains_move_and_nothing_else_changes():
    before, after, removed, added, edited = changed("no_cascode")
    assert removed == ["xmc", "xmc1", "xpc", "xvc"]
    assert added == [] and edited == ["xm1", "xm2"]
    assert after["xm1"][1] == "na" and after["xm2"][1] == "pb"
    assert after["xm1"][2:] == before["xm1"][2:] and after["xm2"][2:] == before["xm2"][2:]


def test_thirteen_units_of_r_ptat_end_on_vss():
    before, after, removed, added, edited = changed("ptat_13")
    assert (removed, added, edited) == (["xr13"], [], ["xr12"])
    assert after["xr12"][1:4] == ["r12", "vss", "vss"]
    assert sum(1 for words in after.values() if "rppd" in words) == 13


def test_the_injector_variants_touch_only_the_injector():
    assert changed("no_injector")[2:] == (["xsi"], [], [])
    before, after, removed, added, edited = changed("injector_to_vss")
    assert (removed, added, edited) == ([], [], ["xsi"])
    assert after["xsi"][1:5] == ["pb", "st", "vss", "vss"]


@pytest.mark.parametrize("name, side", [("cc_1p2", "28.28u"), ("cc_2p4", "40u"), ("cc_4p8", "56.57u")])
def test_each_cap_variant_resizes_only_the_cap(name, side):
    before, after, removed, added, edited = changed(name)
    assert (removed, added, edited) == ([], [], ["xcc"])
    assert f"w={side}" in after["xcc"] and f"l={side}" in after["xcc"]


def test_an_edit_that_misses_its_device_or_node_is_refused(monkeypatch):
    monkeypatch.setitem(bias_study.VARIANTS, "missing_device", {"remove": ["xgone"]})
    with pytest.raises(bias_study.StudyError):
        bias_study.variant(TEXT, "missing_device")
    monkeypatch.setitem(bias_study.VARIANTS, "missing_node", {"nodes": {"xm1": ("nowhere", "na")}})
    with pytest.raises(bias_study.StudyError):
        bias_study.variant(TEXT, "missing_node")


def test_the_step_reader_on_a_damped_response():
    time = np.linspace(0, 30e-6, 30001)
    # second order at 200 kHz with a damping ratio of 0.5 overshoots by 16.3%
    damping, natural = 0.5, 2 * math.pi * 200e3
    damped = natural * math.sqrt(1 - damping**2)
    response = 1e-3 * np.exp(-damping * natural * time) * (np.cos(damped * time) + damping / math.sqrt(1 - damping**2) * np.sin(damped * time))
    final, peak, overshoot, settle = bias_study.step_response(time, response + 2e-6)
    assert final == pytest.approx(2e-6, abs=1e-8)
    assert peak == pytest.approx(1e-3, rel=1e-3)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2)), rel=0.01)
    envelope = math.log(1 / (bias_study.SETTLE_BAND * math.sqrt(1 - damping**2))) / (damping * natural)
    assert 0.8 * envelope < settle <= envelope


def test_a_growing_oscillation_never_settles():
    time = np.linspace(0, 30e-6, 30001)
    response = 1e-3 * np.exp(time / 10e-6) * np.sin(2 * math.pi * 300e3 * time)
    assert bias_study.step_response(time, response)[3] == math.inf


@pytest.mark.parametrize(
    "output",
    ["i_l = 3.19e-07\n", "i_l = 3.19e-07\ni_ref = 4.0e-09\ni_ref = 4.0e-09\n", "i_l = 3.19e-07\ni_ref = nan\n"],
)
def test_the_reader_refuses_missing_repeated_and_non_finite_values(output):
    with pytest.raises(bias_study.StudyError):
        bias_study.printed(output, ["i_l", "i_ref"])


def test_the_hand_segment_matches_the_kit_at_tt():
    # ngspice .op of ladder_segment at res_typ and 27 C (the primitives reference)
    corner = bias_study.corners()["tt"]
    assert bias_study.hand_segment(corner, 27) == pytest.approx(24742.7, rel=1e-4)
