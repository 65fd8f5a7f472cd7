import math
import re
import sys
from pathlib import Path

import pytest

from kit_sim import signoff_environment, tt_header

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import filterbank as array_bench  # noqa: E402
import measure  # noqa: E402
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


def of_case(figures, name, case):
    """A figure of the trim case, or of the case named, whose figures carry its name before the unit."""
    return figures[array_bench.suffixed([(name, 0.0)], case)[0][0]] if case else figures[name]


def test_the_supply_per_channel_is_the_sum_of_its_parts(figures):
    # the same .op gives the current from vdd and, device by device, the channels, the ladder and the bias cell
    parts = figures["channels_ua"] + figures["ladder_ua"] + figures["bias_ua"] + abs(figures["i_trim_na"]) / 1e3
    assert abs(parts / figures["drawn_ua"] - 1) < 0.02
    assert figures["drawn_ua"] >= figures["idd_ua"] + abs(figures["i_trim_na"]) / 1e3
    assert figures["idd_per_channel_ua"] == pytest.approx(figures["drawn_ua"] / CHANNELS, rel=1e-9)
    parts = figures["channels_bias_ua"] + figures["ladder_bias_ua"] + figures["bias_bias_ua"]
    assert abs(parts / figures["idd_bias_ua"] - 1) < 0.02
    assert figures["idd_per_channel_bias_ua"] == pytest.approx(figures["idd_bias_ua"] / CHANNELS, rel=1e-9)


def test_the_trim_case_puts_the_top_channel_at_100_khz(figures):
    assert abs(figures["fc_top_hz"] / 100e3 - 1) <= array_bench.SEARCH_TOLERANCE
    assert 1 <= figures["searches"] <= array_bench.SEARCH_CALLS
    # the trim raises the top tap above the bias cell's own voltage only by feeding the ladder, and lowers it by sinking
    shift = figures["v_trim_v"] - figures["v_top_bias_v"]
    assert shift * figures["i_trim_na"] > 0
    assert (figures["i_top_na"] - figures["i_top_bias_na"]) * shift > 0


@pytest.mark.parametrize("case", ["", "bias"])
def test_the_tails_against_a_geometric_ladder_by_hand(figures, case):
    # each step of the ladder multiplies the tail current by one ratio, so the 22 units of the four channels carry
    # 22 * I_bottom * (q^4 - 1) / (q - 1) with q the cube root of the top-to-bottom ratio
    q = of_case(figures, "top_to_bottom", case) ** (1 / (CHANNELS - 1))
    hand = array_bench.TAIL_UNITS * of_case(figures, "i_bottom_na", case) * (q**CHANNELS - 1) / (q - 1) / 1e3
    tails = of_case(figures, "channels_ua", case) - of_case(figures, "followers_ua", case)
    assert abs(tails / hand - 1) < 0.01
    # the ladder carries twice the core current and I_ref is a fortieth of it, so I_L is 80 I_ref
    ladder = of_case(figures, "ladder_ua", case) * 1e3
    assert ladder / of_case(figures, "i_bottom_na", case) == pytest.approx(80, rel=0.05)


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


def trim_op(n, idd=1e-6, parts=1e-6, trim=0.1e-6):
    """An .op of the trim case whose devices on vdd add up to parts, with the trim source feeding trim."""
    return op(n, idd, parts) | {"i_trim": trim, "i_vcm": 0.0, "i_vin": 0.0}


def trim_figures(values, n=4):
    return dict(array_bench.idd_figures(values, n, array_bench.TRIM_SOURCES))


@pytest.mark.parametrize("share", [1.0201, 0.9799])
def test_trim_case_parts_just_past_two_percent_above_or_below_fail(share):
    # the trim source's 0.1 uA is one of the parts and is in the supply, so the parts are share of 1.1 uA
    with pytest.raises(BenchError, match="more than 2.0%"):
        trim_figures(trim_op(4, parts=share * 1.1e-6 - 0.1e-6))


@pytest.mark.parametrize("share", [1.0199, 0.9801])
def test_trim_case_parts_just_inside_two_percent_pass(share):
    figures = trim_figures(trim_op(4, parts=share * 1.1e-6 - 0.1e-6))
    assert figures["idd_per_channel_ua"] == pytest.approx(0.275)
    assert figures["i_trim_na"] == pytest.approx(100)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_sinking_source_is_counted_by_its_magnitude(sign):
    # a source that sinks 0.2 uA would take the signed sum below the 1 uA from vdd
    values = trim_op(4, trim=sign * 0.2e-6) | {"i_vcm": sign * 1e-9, "i_vin": -sign * 1e-9}
    figures = trim_figures(values)
    assert figures["drawn_ua"] == pytest.approx(1.202)
    assert figures["idd_per_channel_ua"] == pytest.approx(1.202 / 4)
    assert figures["idd_per_channel_ua"] > figures["idd_ua"] / 4
    assert figures["i_trim_na"] == pytest.approx(sign * 200)


def test_feeding_and_sinking_give_one_supply_figure():
    feeding, sinking = (trim_figures(trim_op(4, trim=sign * 0.3e-6)) for sign in (1, -1))
    assert feeding["idd_per_channel_ua"] == sinking["idd_per_channel_ua"] == pytest.approx(0.325)
    assert feeding["parts_error_pct"] == sinking["parts_error_pct"]


@pytest.mark.parametrize("name", ["i_trim", "i_vcm", "i_vin"])
def test_a_missing_source_current_fails(name):
    values = trim_op(4)
    del values[name]
    with pytest.raises(BenchError, match=name):
        trim_figures(values)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.0e-7", None])
def test_a_garbled_source_current_fails(value):
    with pytest.raises(BenchError, match="no number for i_trim"):
        trim_figures(trim_op(4) | {"i_trim": value})


@pytest.mark.parametrize("tail", [0.0, -22e-9])
def test_a_channel_without_tail_current_fails(tail):
    with pytest.raises(BenchError, match="no tail current in channel 2"):
        trim_figures(trim_op(4) | {"tails2": tail})


@pytest.mark.parametrize("idd", [0.0, -1e-6, float("nan"), "1e-6"])
def test_the_trim_case_fails_without_a_current_from_vdd(idd):
    with pytest.raises(BenchError, match="draws"):
        trim_figures(trim_op(4, idd=idd))


def test_the_bias_case_carries_its_name_before_each_unit():
    figures = array_bench.suffixed(array_bench.idd_figures(op(4), 4), "bias")
    names = [name for name, _ in figures]
    assert names[:3] == ["idd_per_channel_bias_ua", "idd_bias_ua", "channels_bias_ua"]
    assert {"parts_error_bias_pct", "i_top_bias_na", "top_to_bottom_bias"} <= set(names)


def resonance(fc):
    return measure.Resonance(fc, 1.0, 0.95 * fc, 1.05 * fc, 10.0)


def tap_model(slope=27.0, at_100k=0.461, bend=0.0, calls=None):
    """fc of the top channel rising exponentially with its tap voltage, bent by a square term."""
    def measure_fc(voltage, guess):
        if calls is not None:
            calls.append((voltage, guess))
        offset = voltage - at_100k
        return resonance(100e3 * math.exp(slope * offset + bend * offset**2))
    return measure_fc


def test_the_search_reaches_100_khz_from_the_bias_voltage():
    calls = []
    voltage, found, searches = array_bench.search_trim(tap_model(bend=300.0, calls=calls), 0.457, 24.0, 95e3, 3.3)
    assert abs(found.fc / 100e3 - 1) <= array_bench.SEARCH_TOLERANCE
    assert searches == len(calls) <= 4
    assert voltage == calls[-1][0]
    # the first .ac is centred on the guess from the tail current, every later one on the target
    assert [guess for _, guess in calls] == [95e3] + [100e3] * (len(calls) - 1)


@pytest.mark.parametrize("first_slope", [13.5, 54.0])
def test_a_first_slope_off_by_two_still_converges(first_slope):
    _, found, searches = array_bench.search_trim(tap_model(), 0.45, first_slope, 100e3, 3.3)
    assert abs(found.fc / 100e3 - 1) <= array_bench.SEARCH_TOLERANCE
    assert searches < array_bench.SEARCH_CALLS


def test_a_search_that_does_not_converge_fails_after_its_count():
    calls = []

    def stuck(voltage, guess):
        calls.append(voltage)
        return resonance(90e3)

    with pytest.raises(BenchError, match=f"after {array_bench.SEARCH_CALLS} searches"):
        array_bench.search_trim(stuck, 0.457, 27.0, 95e3, 3.3)
    assert len(calls) == array_bench.SEARCH_CALLS
    calls.clear()
    with pytest.raises(BenchError, match="after 3 searches"):
        array_bench.search_trim(stuck, 0.457, 27.0, 95e3, 3.3, calls=3)
    assert len(calls) == 3


@pytest.mark.parametrize("at_100k", [0.5, 0.42])
def test_a_search_that_leaves_the_supply_above_or_below_fails(at_100k):
    # a first slope a hundredth of the real one throws the second step out of the supply
    with pytest.raises(BenchError, match="search 2 puts the top tap at .* outside the supply"):
        array_bench.search_trim(tap_model(at_100k=at_100k), 0.457, 0.27, 95e3, 3.3)


@pytest.mark.parametrize("slope", [0.0, -27.0, float("nan")])
def test_a_search_without_a_rising_first_slope_fails(slope):
    with pytest.raises(BenchError, match="not a positive number"):
        array_bench.search_trim(tap_model(), 0.457, slope, 95e3, 3.3)


@pytest.mark.parametrize("fc", [0.0, float("nan")])
def test_a_search_that_measures_no_fc_fails(fc):
    with pytest.raises(BenchError, match="measured an fc"):
        array_bench.search_trim(lambda voltage, guess: resonance(fc), 0.457, 27.0, 95e3, 3.3)


def test_the_first_slope_comes_from_the_top_two_taps():
    values = op(3) | {"tails1": 20e-9, "tails2": 25e-9}
    voltages = {"trim_bottom": 0.40, "tap1": 0.45, "trim_top": 0.458}
    assert array_bench.top_slope(values, voltages, 3) == pytest.approx(math.log(1.25) / 0.008)
    with pytest.raises(BenchError, match="no rising tail current"):
        array_bench.top_slope(values, voltages | {"trim_top": 0.45}, 3)
    with pytest.raises(BenchError, match="no rising tail current"):
        array_bench.top_slope(values | {"tails1": 25e-9, "tails2": 20e-9}, voltages, 3)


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


def test_a_net_on_rppd_units_alone_takes_no_nodeset():
    # KLU finds no matrix element for a nodeset between two rppd units and aborts the run
    lines = ["Xr1 xbias_r1 xbias_r2 vss rppd w=0.8u l=77u", "Rw1 xbias_r2 xbias_r2__a_1 33.6", "Cw1 xbias_q1 vss 1f"]
    text = flat_netlist().replace(".ends", "\n".join(lines) + "\n.ends")
    nets = array_bench.seeded_nets(text, "array2")
    assert {"xc0_v1", "out0", "out1", "trim_top", "trim_bottom", "xbias_pb", "xbias_na"} <= set(nets)
    assert {"xbias_r2", "xbias_q1"} <= set(nets)
    # the tail drains are only reached through their pieces (xc0_t1__a_1_2), and vdd and vss are driven
    assert not {"xbias_r1", "xc0_t1", "vdd", "vss"} & set(nets)
    assert not [net for net in nets if "__" in net]


def test_garbled_ports_or_no_transistors_fail():
    text = flat_netlist().replace("trim_top trim_bottom", "trim_top")
    with pytest.raises(BenchError, match="ports"):
        array_bench.array_ports(text, "array2")
    with pytest.raises(BenchError, match="no sg13_hv transistor"):
        array_bench.transistors(".subckt array2 vin\nR1 vin 0 1k\n.ends\n", "array2")
    with pytest.raises(BenchError, match="no subcircuit"):
        array_bench.transistors(flat_netlist(), "array8")
