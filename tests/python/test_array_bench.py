import re
import sys
from pathlib import Path

import pytest

from kit_sim import signoff_environment, tt_header

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import filterbank as array_bench  # noqa: E402
from channel import BenchError  # noqa: E402

SCHEMATIC = ROOT / "build/spice/array4.spice"
CHANNELS = 4


def flatten(text, top):
    """The top subcircuit with every instance of a subcircuit of the file replaced by its elements, each inner
    net and element named after the instance and an underscore, as an extracted netlist names them."""
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\w+)\s+([^\n]*)\n(.*?)^\.ends", text):
        cells[match.group(1).lower()] = (match.group(2).split(), match.group(3).splitlines())
    ports, lines = cells[top]
    flat = [f".subckt {top} {' '.join(ports)}"]
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        cell = words[-1].lower()
        if cell not in cells:
            flat.append(line)
            continue
        inner_ports, inner_lines = cells[cell]
        instance = words[0].lower()
        outer = dict(zip(inner_ports, words[1:-1]))
        for inner in inner_lines:
            parts = inner.split()
            if not parts or parts[0].startswith("*"):
                continue
            plain = [word for word in parts[1:] if "=" not in word]
            nets = [outer.get(net, f"{instance}_{net}") for net in plain[:-1]]
            sizes = [word for word in parts[1:] if "=" in word]
            flat.append(" ".join([f"{instance}_{parts[0].lower()}", *nets, plain[-1], *sizes]))
    flat.append(".ends")
    return "\n".join(flat) + "\n"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The idd bench at tt and 3.3 V on the flat schematic of the 4-channel array."""
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make views first")
    folder = tmp_path_factory.mktemp("array_idd")
    netlist = folder / "cells.spice"
    netlist.write_text(flatten(SCHEMATIC.read_text(), "array4"))
    environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": tt_header(folder), "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": 3.3}
    with signoff_environment(environment):
        return dict(array_bench.Bench("array4").idd())


def test_the_supply_per_channel_is_the_sum_of_its_parts(figures):
    # the same .op gives the current from vdd and, device by device, the channels, the ladder and the bias cell
    parts = figures["channels_ua"] + figures["ladder_ua"] + figures["bias_ua"]
    assert abs(parts / figures["idd_ua"] - 1) < 0.02
    assert figures["idd_per_channel_ua"] == pytest.approx(figures["idd_ua"] / CHANNELS, rel=1e-9)


def test_the_tails_against_a_geometric_ladder_by_hand(figures):
    # each step of the ladder multiplies the tail current by one ratio, so the 22 units of the four channels carry
    # 22 * I_bottom * (q^4 - 1) / (q - 1) with q the cube root of the top-to-bottom ratio
    q = figures["top_to_bottom"] ** (1 / (CHANNELS - 1))
    hand = array_bench.TAIL_UNITS * figures["i_bottom_na"] * (q**CHANNELS - 1) / (q - 1) / 1e3
    tails = figures["channels_ua"] - figures["followers_ua"]
    assert abs(tails / hand - 1) < 0.01
    # the ladder carries twice the core current and I_ref is a fortieth of it, so I_L is 80 I_ref
    assert figures["ladder_ua"] * 1e3 / figures["i_bottom_na"] == pytest.approx(80, rel=0.05)


def op(n, idd=1e-6, parts=1e-6):
    """An .op whose channels, ladder and bias cell add up to parts."""
    values = {"idd": idd, "followers": 0.1 * parts, "ladder": 0.1 * parts, "bias": 0.2 * parts}
    values |= {f"tails{k}": 0.6 * parts / n for k in range(n)}
    return values


@pytest.mark.parametrize("share", [1.0201, 0.9799])
def test_parts_just_past_two_percent_above_or_below_fail(share):
    with pytest.raises(BenchError, match="more than 2.0%"):
        array_bench.idd_figures(op(4, parts=share * 1e-6), 4)


@pytest.mark.parametrize("share", [1.0199, 0.9801])
def test_parts_just_inside_two_percent_pass(share):
    figures = dict(array_bench.idd_figures(op(4, parts=share * 1e-6), 4))
    assert figures["idd_per_channel_ua"] == pytest.approx(0.25)


def test_top_and_bottom_follow_the_channel_order():
    values = op(3)
    values["tails0"], values["tails2"] = 22e-9, 44e-9
    values["tails1"] = 0.6e-6 - 66e-9
    figures = dict(array_bench.idd_figures(values, 3))
    assert (figures["i_bottom_na"], figures["i_top_na"], figures["top_to_bottom"]) == pytest.approx((1, 2, 2))


@pytest.mark.parametrize("idd", [0.0, -1e-6, float("nan")])
def test_no_current_or_a_reversed_one_fails(idd):
    with pytest.raises(BenchError, match="draws"):
        array_bench.idd_figures(op(4, idd=idd), 4)


def test_a_missing_part_fails():
    values = op(4)
    del values["tails3"]
    with pytest.raises(BenchError, match="tails3"):
        array_bench.idd_figures(values, 4)


def flat_netlist(n=2, tails=22, ladder=True, swapped=False):
    """A flat array netlist of n channels, each with the given tail units, the followers and the bias PMOS."""
    ports = ["vin", "vb", *(f"out{k}" for k in range(n)), "vcm", "vdd", "vss", "trim_top", "trim_bottom"]
    lines = [f".subckt array{n} {' '.join(ports)}"]
    for k in range(n):
        tap = array_bench.tap_net(k, n)
        for unit in range(tails):
            drain, source = (f"xc{k}_t1__a_1_2", "vss__label3") if not swapped else ("vss__label3", f"xc{k}_t1")
            lines.append(f"X{k}_{unit} {drain} {tap} {source} vss sg13_hv_nmos w=10u l=4u")
        lines.append(f"Xf{k} vdd xc{k}_v1 out{k} vss sg13_hv_nmos w=8u l=2u")
    if ladder:
        lines.append("Xl trim_top xbias_pb vdd vdd sg13_hv_pmos w=2u l=4u")
    lines.append("Xb xbias_na xbias_pb vdd vdd sg13_hv_pmos w=2u l=4u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_the_groups_find_each_part_with_drain_and_source_either_way():
    for swapped in (False, True):
        devices = array_bench.transistors(flat_netlist(swapped=swapped), "array2")
        groups = array_bench.supply_groups(devices, 2)
        assert [len(groups[name]) for name in ("tails0", "tails1", "followers", "ladder", "bias")] == [22, 22, 2, 1, 1]


def test_a_missing_tail_unit_or_ladder_mirror_fails():
    with pytest.raises(BenchError, match="21 tail units"):
        array_bench.supply_groups(array_bench.transistors(flat_netlist(tails=21), "array2"), 2)
    with pytest.raises(BenchError, match="top tap"):
        array_bench.supply_groups(array_bench.transistors(flat_netlist(ladder=False), "array2"), 2)


def test_garbled_ports_or_no_transistors_fail():
    text = flat_netlist().replace("trim_top trim_bottom", "trim_top")
    with pytest.raises(BenchError, match="ports"):
        array_bench.array_ports(text, "array2")
    with pytest.raises(BenchError, match="no sg13_hv transistor"):
        array_bench.transistors(".subckt array2 vin\nR1 vin 0 1k\n.ends\n", "array2")
    with pytest.raises(BenchError, match="no subcircuit"):
        array_bench.transistors(flat_netlist(), "array8")
