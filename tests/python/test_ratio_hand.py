import math
import sys
from pathlib import Path

import pytest

from kit_sim import read_values, run_deck, tt_header
from test_array_bench import flatten

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import ratio  # noqa: E402

SCHEMATIC = ROOT / "build/spice/array8.spice"
DECK = ROOT / "benches/ratio.sp"
VT = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19

# the pair checked, and one gm2 tail unit of each of its channels
LOWER, UPPER = 3, 4
UNIT = "xtail_0_2_t2"
AGREEMENT = 0.02


def hand_ratio(kappa, step):
    """The tail-current ratio exp(kappa dV / VT) of two channels whose taps lie dV apart."""
    return math.exp(kappa * step / VT)


def agrees(hand, simulated):
    return abs(hand / simulated - 1) <= AGREEMENT


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """The ratio bench's own deck on the flat schematic of array8 at tt, then the step across the pair's segment and
    the kappa of its tail units from a .op of the same circuit."""
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make views first")
    folder = tmp_path_factory.mktemp("ratio_hand")
    header = tt_header(folder)
    header.write_text(header.read_text() + ".param vdd=3.3\n")
    netlist = folder / "cells.spice"
    netlist.write_text(flatten(SCHEMATIC.read_text(), "array8"))
    title, *body = DECK.read_text().splitlines()
    run_deck(folder, "ratio", [title, f".include {header}", f".include {netlist}", *body])

    units = {k: f"@n.xdut.xc{k}_{UNIT}.nsg13_hv_nmos" for k in (LOWER, UPPER)}
    lines = [
        "tail units of the checked pair",
        f".include {header}",
        f".include {netlist}",
    ]
    circuit = body[: body.index(".control")]
    control = ["option noopiter", "op", f"let step = v(xdut.tap{UPPER}) - v(xdut.tap{LOWER})", "print step"]
    for k, unit in units.items():
        control += [f"let kappa{k} = {VT:.9e} * {unit}[gm] / {unit}[ids]", f"print kappa{k}"]
    lines += [*circuit, ".control", "set num_threads=1", *control, ".endc", ".end"]
    output = run_deck(folder, "kappa", lines)
    values = read_values(output, ["step", *(f"kappa{k}" for k in units)])
    return dict(ratio.ratio(folder)), values


def test_the_pair_ratio_by_hand_from_the_operating_point(schematic_run):
    figures, values = schematic_run
    kappa = (values[f"kappa{LOWER}"] + values[f"kappa{UPPER}"]) / 2
    hand = hand_ratio(kappa, values["step"])
    simulated = figures[f"ratio{LOWER}"]
    assert 0.6 < kappa < 0.85
    assert agrees(hand, simulated), f"hand {hand:.5f} against .ac {simulated:.5f}"


def test_the_hand_check_catches_a_doubled_step_or_a_swapped_pair(schematic_run):
    figures, values = schematic_run
    kappa = (values[f"kappa{LOWER}"] + values[f"kappa{UPPER}"]) / 2
    step = values["step"]
    simulated = figures[f"ratio{LOWER}"]
    assert not agrees(hand_ratio(kappa, 2 * step), simulated)
    assert not agrees(hand_ratio(kappa, step / 2), simulated)
    assert not agrees(hand_ratio(kappa, step), 1 / simulated)
