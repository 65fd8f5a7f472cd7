import math
import multiprocessing
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import measure  # noqa: E402

REPLICA = """\
.subckt replica vf vss
Xrep_f0 vf vf vss vss sg13_hv_nmos w=4u l=4u
.ends replica
"""

CHANNEL = """\
.subckt channel vin out vcm vf vb vdd vss
Xgm2_pair_in_p_f0 x2 vcm sp2 vss sg13_hv_nmos w=4u l=2u
Xgm2_pair_in_p_f1 x2 vcm sp2 vss sg13_hv_nmos w=4u l=2u
Xgm2_pair_in_p2_f0 x2 vcm sp2 vss sg13_hv_nmos w=4u l=2u
Xgm12_pair_in_p_f0 x2 vcm sp2 vss sg13_hv_nmos w=4u l=2u
Xgm4_pair_deg_p_f0 sp4 sp4 t4 vss sg13_hv_nmos w=4u l=2u
Xtail_0_3_t3_f0 t3 vf vss vss sg13_hv_nmos w=4u l=4u
Xtail_0_12_t4_f0 t4 vf vss vss sg13_hv_nmos w=4u l=4u
Xfollower_m_f0 vdd v1 out vss sg13_hv_nmos w=4u l=2u
Xfollower_m_f1 vdd v1 out vss sg13_hv_nmos w=4u l=2u
Xsink_out_f0 out vb vss vss sg13_hv_nmos w=4u l=4u
XC1_0 v1 vss cap_cmim w=9.075u l=9.075u
Xc1_1 v1 vss cap_cmim w=9.075u l=9.075u
Xc2_0 v2 vss cap_cmim w=9.075u l=9.075u
Xc2_shield v2 vdd cap_cmim w=9.075u l=9.075u
.ends channel
"""

NETLIST = REPLICA + "\n" + CHANNEL

# flat and renumbered, with the nets split into pieces as Magic's rc extraction leaves them
EXTRACTED = """\
* channel, extracted by Magic
.subckt channel vin out vcm vf vb vdd vss
X0 v1__label3xt0 v2 sn2__a_1358_2646t0 vss__label6xt1 sg13_hv_nmos ad=0.76p pd=4.38u w=4u l=2u pre_layout=0
X1 t4__a_1758_452t1 vf__label3xt0 vss vss__label6xt2 sg13_hv_nmos ad=1.36p pd=8.68u w=4u l=4u pre_layout=0
X2 t2 vf vss__label6xt4 vss sg13_hv_nmos ad=1.36p pd=8.68u w=4u l=4u pre_layout=0
X3 vdd__label4xt0 v1 out__label1xt0 vss sg13_hv_nmos ad=1.36p pd=8.68u w=4u l=2u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1.36p pd=8.68u w=4u l=4u pre_layout=0
X5 v1 vss cap_cmim l=9.075u w=9.075u
X6 v2__label8xt1 vss cap_cmim l=9.075u w=9.075u
Rw0 v1 v1__label3xt0 12.5
Rw1 v2 v2__label8xt1 8.25
Cw0 v1__label3xt0 vss 1.5e-15
Cw1 v1 v1__a_1358_2646t0 4e-16
Cw2 v1__a_1358_2646t0 v2 2e-16
Cw3 v2__label8xt1 vss__label6xt1 3f
Cw4 out__label1xt0 vss 7e-16
Cw5 v10 vss 9e-15
Cw6 vdd v2
+ 1e-16
.ends channel
"""
NO_CAPACITORS = "".join(line for line in EXTRACTED.splitlines(keepends=True) if not line.startswith(("C", "+")))
TAIL = "Xtail_0_12_t4_f0 t4 vf vss vss sg13_hv_nmos w=4u l=4u"
HZ_PER_AMP = 5e3 / 1e-9


def bandpass(frequency, fc, q):
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * fc
    return np.abs((w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0))


def log_grid(start, stop):
    per_decade = max(10, math.ceil(200 / math.log10(stop / start)))
    count = math.floor(per_decade * math.log10(stop / start) + 1e-9) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def bare_bench(tmp_path):
    bench = channel.Bench.__new__(channel.Bench)
    bench.folder = tmp_path
    bench.cells = NETLIST
    bench.runs = 0
    return bench


def script(path, body):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return path


# law_netlist

def test_law_netlist_moves_the_gm4_tail_gate_to_vq():
    text = channel.law_netlist(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt channel_law vin out vcm vf vb vdd vss vq"
    assert lines[-1] == ".ends channel_law"
    assert "replica" not in text

    body = CHANNEL.splitlines()[1:-1]
    assert len(lines) == len(body) + 2
    for old, new in zip(body, lines[1:-1]):
        if old == TAIL:
            assert new == TAIL.replace(" vf ", " vq ")
        else:
            assert new == old


@pytest.mark.parametrize("count", [0, 2])
def test_law_netlist_needs_exactly_one_gm4_tail(count):
    tails = "\n".join(TAIL.replace("_f0", f"_f{finger}") for finger in range(count))
    text = CHANNEL.replace(TAIL + "\n", tails + "\n" if tails else "")
    with pytest.raises(channel.BenchError, match=f"found {count}"):
        channel.law_netlist(text)


def test_law_netlist_takes_an_extracted_tail_named_either_way_round():
    for nets in ("t4__a_1t0 vf__label2xt0 vss__label6xt3", "vss__label6xt3 vf__label2xt0 t4__a_1t0"):
        text = f".subckt channel vin out vcm vf vb vdd vss\nX7 {nets} vss sg13_hv_nmos w=4u l=4u\n.ends\n"
        moved = channel.law_netlist(text).splitlines()[1].split()
        assert moved[2] == "vq" and {moved[1], moved[3]} == set(nets.split()) - {"vf__label2xt0"}


def test_law_netlist_needs_a_channel():
    with pytest.raises(channel.BenchError, match="no subcircuit channel"):
        channel.law_netlist(REPLICA)


# capacitor_units

def test_capacitor_units_by_net():
    c1, c2 = channel.capacitor_units(NETLIST)
    assert c1 == ["xc1_0", "xc1_1"]
    assert c2 == ["xc2_0"]


def test_capacitor_units_need_c2():
    text = NETLIST.replace("Xc2_0 v2 vss", "Xc2_0 v2 vdd")
    with pytest.raises(channel.BenchError, match="v2 to vss"):
        channel.capacitor_units(text)


# parasitic_capacitance

def test_parasitic_capacitance_on_v1_and_v2():
    # the v1-v2 coupling counts in both, the cap between two pieces of v1 and those off both nets in neither
    assert channel.parasitic_capacitance(EXTRACTED, "v1") == pytest.approx(1.5e-15 + 2e-16, rel=1e-9, abs=0)
    assert channel.parasitic_capacitance(EXTRACTED, "v2") == pytest.approx(2e-16 + 3e-15 + 1e-16, rel=1e-9, abs=0)


def test_parasitic_capacitance_of_the_schematic_is_zero():
    assert channel.parasitic_capacitance(NETLIST, "v1", schematic=True) == 0.0
    assert channel.parasitic_capacitance(NETLIST, "v2", schematic=True) == 0.0


@pytest.mark.parametrize("net", ["v1", "v2"])
def test_parasitic_capacitance_of_an_extracted_channel_without_c_lines_fails(net):
    with pytest.raises(channel.BenchError, match=f"no capacitance on {net}"):
        channel.parasitic_capacitance(NO_CAPACITORS, net)


def test_parasitic_capacitance_with_a_capacitor_only_on_v2_fails_for_v1():
    # Cw1 joins two pieces of v1, so it is no capacitance on v1
    text = EXTRACTED.replace("Cw0 v1__label3xt0 vss 1.5e-15\n", "").replace("Cw2 v1__a_1358_2646t0 v2 2e-16\n", "")
    assert channel.parasitic_capacitance(text, "v2") == pytest.approx(3e-15 + 1e-16, rel=1e-9, abs=0)
    with pytest.raises(channel.BenchError, match="no capacitance on v1"):
        channel.parasitic_capacitance(text, "v1")


@pytest.mark.parametrize("net", ["v1", "v2"])
def test_parasitic_capacitance_without_the_net_fails(net):
    text = EXTRACTED.replace(net, "vx")
    with pytest.raises(channel.BenchError, match=f"no net {net}"):
        channel.parasitic_capacitance(text, net)


def test_parasitic_capacitance_needs_every_value():
    text = EXTRACTED.replace("Cw0 v1__label3xt0 vss 1.5e-15", "Cw0 v1__label3xt0 vss")
    with pytest.raises(channel.BenchError, match="Cw0 has no value"):
        channel.parasitic_capacitance(text, "v1")
    text = EXTRACTED.replace("1.5e-15", "1.5e-15x7")
    with pytest.raises(channel.BenchError, match="not a number"):
        channel.parasitic_capacitance(text, "v1")


# transistors_on

def test_transistors_on_named_nets_and_their_pieces():
    assert channel.transistors_on(NETLIST, "vdd", "v1", "out") == ["xfollower_m_f0", "xfollower_m_f1"]
    assert channel.transistors_on(EXTRACTED, "vdd", "v1", "out") == ["x3"]
    assert channel.transistors_on(EXTRACTED, "(?!vss$).*", "vf", "vss") == ["x1", "x2"]


def test_transistors_on_drain_and_source_in_either_order():
    text = ".subckt channel a b\nX0 out v1 vdd vss sg13_hv_nmos w=4u l=2u\nX1 vdd v1 out vss sg13_hv_nmos w=4u l=2u\nX2 vdd out v1 vss sg13_hv_nmos w=4u l=2u\n.ends\n"
    assert channel.transistors_on(text, "vdd", "v1", "out") == ["x0", "x1"]


# device_fingers

def test_device_fingers_take_only_the_named_device():
    assert channel.device_fingers(NETLIST, "gm2_pair_in_p") == ["xgm2_pair_in_p_f0", "xgm2_pair_in_p_f1"]


def test_device_fingers_of_a_missing_device():
    with pytest.raises(channel.BenchError, match="no device gm3_pair_in_p"):
        channel.device_fingers(NETLIST, "gm3_pair_in_p")


# subcircuit

def test_subcircuit_picks_the_named_one():
    text = ".SUBCKT channel_law a b vq\nR1 a b 1k\n.ENDS\n" + REPLICA + ".Subckt Channel a b\nR2 a b 2k\n.Ends Channel\n"
    assert channel.subcircuit(text, "channel") == (["a", "b"], ["R2 a b 2k"])
    assert channel.subcircuit(text, "replica") == (["vf", "vss"], ["Xrep_f0 vf vf vss vss sg13_hv_nmos w=4u l=4u"])
    with pytest.raises(channel.BenchError, match="no subcircuit ota"):
        channel.subcircuit(text, "ota")


# nominal_header

SAMPLE_HEADER = """\
* tt sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.lib /kit/models/cornerHBT.lib hbt_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=3 
.temp 27
.param vdd=3.3
"""


def test_nominal_header_changes_the_mismatch_sections_alone():
    text, changed = channel.nominal_header(SAMPLE_HEADER)
    old, new = SAMPLE_HEADER.splitlines(), text.splitlines()
    assert changed == [1, 2, 3, 4, 5]
    assert len(new) == len(old)
    assert new[2] == ".lib /kit/models/cornerMOShv.lib mos_tt"
    assert new[5] == ".lib /kit/models/cornerHBT.lib hbt_typ"
    assert [line for index, line in enumerate(new) if index not in changed] == [
        line for index, line in enumerate(old) if index not in changed]


def test_nominal_header_of_a_header_without_mismatch_fails():
    text, _ = channel.nominal_header(SAMPLE_HEADER)
    with pytest.raises(channel.BenchError, match="no _mismatch model section"):
        channel.nominal_header(text)


def test_nominal_header_with_mismatch_left_over_fails():
    text = SAMPLE_HEADER.replace("/kit/models/cornerCAP.lib", "/kit/models_mismatch/cornerCAP.lib")
    with pytest.raises(channel.BenchError, match="still names _mismatch"):
        channel.nominal_header(text)


def test_setting_key_is_shared_by_the_samples_of_one_run():
    first, _ = channel.nominal_header(SAMPLE_HEADER)
    second, _ = channel.nominal_header(SAMPLE_HEADER.replace("sample 3", "sample 17").replace("seed=3", "seed=17"))
    assert channel.setting_key(NETLIST, first) == channel.setting_key(NETLIST, second)
    assert channel.setting_key(NETLIST + "* changed\n", first) != channel.setting_key(NETLIST, first)
    assert channel.setting_key(NETLIST, first.replace(".temp 27", ".temp 0")) != channel.setting_key(NETLIST, first)


# the mc setting cache

def test_cached_setting_searches_once(tmp_path):
    calls = []

    def search():
        calls.append(1)
        return 1.05e-8, 50.02e3, 0.467

    cache = tmp_path / "mc_iset.txt"
    assert channel.cached_setting(cache, "k1", search) == ((1.05e-8, 0.467), True)
    assert channel.cached_setting(cache, "k1", search) == ((1.05e-8, 0.467), False)
    assert len(calls) == 1


@pytest.mark.parametrize("text", [
    "",
    "key k1\niset_a 1.05e-8\nfc_hz 5e4\n",
    "key k1\niset_a 1.05e-8\nfc_hz 5e4\nvf_v 0.47\nextra 1\n",
    "key k2\niset_a 1.05e-8\nfc_hz 5e4\nvf_v 0.47\n",
    "key k1\niset_a nan\nfc_hz 5e4\nvf_v 0.47\n",
    "key k1\niset_a -1e-8\nfc_hz 5e4\nvf_v 0.47\n",
    "key k1\niset_a 1.05e-8\nfc_hz 5e4\nvf_v -0.47\n",
    "key k1\niset_a 1.05e-8x\nfc_hz 5e4\nvf_v 0.47\n",
    "key k1\nfc_hz 5e4\niset_a 1.05e-8\nvf_v 0.47\n",
])
def test_garbled_cache_fails(tmp_path, text):
    cache = tmp_path / "mc_iset.txt"
    cache.write_text(text)

    def search():
        raise AssertionError("a garbled cache must not be searched over")

    with pytest.raises(channel.BenchError, match="garbled"):
        channel.cached_setting(cache, "k1", search)


def slow_sample(cache, log):
    def search():
        with open(log, "a") as calls:
            calls.write("search\n")
        time.sleep(0.5)
        return 1.05e-8, 50e3, 0.467
    (current, _), _ = channel.cached_setting(cache, "k1", search)
    with open(log, "a") as calls:
        calls.write(f"{current:.3e}\n")


def test_parallel_samples_search_once(tmp_path):
    cache, log = tmp_path / "mc_iset.txt", tmp_path / "calls.txt"
    context = multiprocessing.get_context("fork")
    samples = [context.Process(target=slow_sample, args=(cache, log)) for _ in range(3)]
    for sample in samples:
        sample.start()
    for sample in samples:
        sample.join(30)
    assert [sample.exitcode for sample in samples] == [0, 0, 0]
    lines = log.read_text().splitlines()
    assert lines.count("search") == 1
    assert lines.count("1.050e-08") == 3


# worse_of_loads

def test_worse_of_loads_picks_each_rows_worse_and_keeps_both():
    figures = {
        "open": [("q_min", 9.4), ("q_max", 10.2), ("gain_50k", 0.81)],
        "load": [("q_min", 9.1), ("q_max", 10.6), ("gain_50k", 0.79)],
    }
    assert channel.worse_of_loads(figures) == [
        ("q_min", 9.1), ("q_max", 10.6),
        ("q_min_open", 9.4), ("q_max_open", 10.2), ("gain_50k_open", 0.81),
        ("q_min_load", 9.1), ("q_max_load", 10.6), ("gain_50k_load", 0.79),
    ]


def test_worse_of_loads_with_a_figure_missing_at_one_load_fails():
    with pytest.raises(measure.MeasureError, match="missing"):
        channel.worse_of_loads({"open": [("dr_db", 48.0)], "load": [("thd_1m4_pct", 0.02)]})


@pytest.mark.parametrize("order", [("open", "load"), ("load", "open")])
@pytest.mark.parametrize("worse", ["open", "load"])
def test_worse_of_loads_takes_the_worse_load_in_either_order(order, worse):
    rows = {load: [("q_min", 9.4), ("q_max", 10.2)] for load in order}
    rows[worse] = [("q_min", 9.1), ("q_max", 10.6)]
    figures = dict(channel.worse_of_loads({load: rows[load] for load in order}))
    assert (figures["q_min"], figures["q_max"]) == (9.1, 10.6)
    assert (figures[f"q_min_{worse}"], figures[f"q_max_{worse}"]) == (9.1, 10.6)


def test_worse_senses_follow_the_limits():
    specs = tomllib.loads((ROOT / "signoff/channel.limits.toml").read_text())["spec"]
    bounds = {}
    for spec in specs:
        bench, figure = spec["figure"].split(".")
        if bench in ("tune", "ac", "dr") and ("min" in spec) != ("max" in spec):
            bounds[figure] = "min" if "min" in spec else "max"
    assert channel.WORSE == bounds


# Bench construction

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    kit = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("set ngbehavior=hsa\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text(".lib cornerMOShv.lib mos_tt\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def test_bench_reads_the_signoff_environment(signoff):
    bench = channel.Bench()
    assert bench.vdd == 3.3
    assert bench.temp == 27.0
    assert (signoff / "run/.spiceinit").read_text() == "set ngbehavior=hsa\n"


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"])
def test_bench_needs_every_variable(signoff, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(channel.BenchError, match=f"{name} is not set"):
        channel.Bench()


def test_bench_needs_the_header(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(signoff / "nokit.spice"))
    with pytest.raises(channel.BenchError, match="nokit.spice does not exist"):
        channel.Bench()


def test_decks_solve_with_klu_except_noise_transients_and_dr(signoff, monkeypatch):
    decks = {}
    monkeypatch.setattr(channel, "run_deck", lambda folder, name, lines: decks.update({name: lines}))
    bench = channel.Bench()
    bench.simulate("ac", ["r1 out 0 1"], ["op"])
    bench.simulate("noise", ["r1 out 0 1"], ["op"], klu=False)
    bench.klu = False
    bench.simulate("dr_ac", ["r1 out 0 1"], ["op"])
    assert decks["ac"].index(".option klu") < decks["ac"].index(".control")
    assert ".option klu" not in decks["noise"]
    assert ".option klu" not in decks["dr_ac"]


def test_dr_turns_klu_off_before_its_first_deck(signoff, monkeypatch):
    bench = channel.Bench()

    def first_deck(*args, **kwargs):
        raise RuntimeError(f"klu {bench.klu}")

    monkeypatch.setattr(bench, "find_settings", first_deck)
    with pytest.raises(RuntimeError, match="klu False"):
        bench.dr()


def test_bench_needs_the_replica(signoff):
    (signoff / "cells.spice").write_text(CHANNEL)
    with pytest.raises(channel.BenchError, match="no subcircuit replica"):
        channel.Bench()


# the schematic that the operating point reads

def test_schematic_is_the_bench_netlist_when_it_holds_the_device_names(signoff):
    bench = channel.Bench()
    assert bench.schematic() == ([signoff / "cells.spice"], NETLIST)


def test_schematic_of_an_extracted_netlist_comes_from_build(signoff, monkeypatch):
    (signoff / "cells.spice").write_text(REPLICA + EXTRACTED)
    lvs = signoff / "project/build/lvs"
    lvs.mkdir(parents=True)
    monkeypatch.chdir(signoff / "project")
    bench = channel.Bench()
    with pytest.raises(channel.BenchError, match="channel.spice is missing"):
        bench.schematic()
    (lvs / "channel.spice").write_text(CHANNEL)
    (lvs / "replica.spice").write_text(REPLICA)
    paths, text = bench.schematic()
    assert paths == [lvs / "channel.spice", lvs / "replica.spice"]
    assert channel.device_fingers(text, "gm2_pair_in_p") == ["xgm2_pair_in_p_f0", "xgm2_pair_in_p_f1"]
    (lvs / "channel.spice").write_text(CHANNEL.replace(" vf vb ", " vf "))
    with pytest.raises(channel.BenchError, match="ports vin out vcm vf vdd vss differ"):
        bench.schematic()


# wc_from_op with a fake operating point and sizing module

GM_DEVICES = [f"{gm}_pair_{role}_{half}" for gm in ("gm2", "gm3", "gm4") for role in ("in", "deg") for half in ("p", "n")]
# every transconductor device that the operating point reads
FULL_CHANNEL = CHANNEL.replace(".ends channel", "".join(
    f"X{device}_f0 d{index} vcm s{index} vss sg13_hv_nmos w=8u l=2u\n"
    for index, device in enumerate(GM_DEVICES) if f"X{device}_f0 " not in CHANNEL)
    + "Xtail_0_2_t2_f0 t2 vf vss vss sg13_hv_nmos w=4u l=4u\n.ends channel")


# operating-point values of the fake .op by the end of the vector's name; every other vector reads 1e-9
OP_VALUES = {"c1": "2e-12", "c2": "2e-12", "_gm": "8e-10", "_gmb": "1.5e-10", "_gds": "5e-11", "gm2_ib": "1.2e-7", "gm4_ib": "1.1e-8"}


def op_bench(signoff, monkeypatch, channel_text, schematic=FULL_CHANNEL):
    """A bench on channel_text whose operating point gives 2 pF on each capacitor, and the arguments it gives the sizing module."""
    (signoff / "cells.spice").write_text(REPLICA + channel_text)
    lvs = signoff / "project/build/lvs"
    lvs.mkdir(parents=True)
    (lvs / "channel.spice").write_text(schematic)
    (lvs / "replica.spice").write_text(REPLICA)
    monkeypatch.chdir(signoff / "project")
    passed = []

    def simulate(self, name, circuit, control, law=False, netlists=None, klu=None):
        passed.append(("klu", klu))
        for line in control:
            if line.startswith("wrdata"):
                _, file, *vectors = line.split()
                values = [next((v for k, v in OP_VALUES.items() if vector.endswith(k)), "1e-9") for vector in vectors]
                (self.folder / file).write_text(" ".join(vectors) + "\n" + " ".join(values) + "\n")
        return self.folder

    def sizing_wc(arguments):
        passed.append(arguments)
        return 50e3

    monkeypatch.setattr(channel.Bench, "simulate", simulate)
    monkeypatch.setattr(channel, "sizing_wc", sizing_wc)
    return channel.Bench(), passed


def options(arguments):
    """The sizing module's arguments as a dict of lists, one entry for each time an option is given."""
    given = {}
    for option, value in zip(arguments[0::2], arguments[1::2]):
        given.setdefault(option, []).append(value)
    return given


def test_wc_from_op_on_the_schematic_adds_no_parasitic(signoff, monkeypatch):
    bench, passed = op_bench(signoff, monkeypatch, FULL_CHANNEL)
    sized = bench.wc_from_op([1e-8])
    assert (sized["c1_parasitic_f"], sized["c2_parasitic_f"]) == (0.0, 0.0)
    assert float(options(passed[1])["--c1"][0]) == float(options(passed[1])["--c2"][0]) == 2e-12


def test_wc_from_op_adds_the_extracted_capacitance(signoff, monkeypatch):
    bench, passed = op_bench(signoff, monkeypatch, EXTRACTED)
    sized = bench.wc_from_op([1e-8])
    assert sized["c1_parasitic_f"] == pytest.approx(1.7e-15, rel=1e-9, abs=0)
    assert float(options(passed[1])["--c1"][0]) == pytest.approx(2e-12 + 1.7e-15, rel=1e-9)
    assert float(options(passed[1])["--c2"][0]) == pytest.approx(2e-12 + 3.3e-15, rel=1e-9)


def test_wc_from_op_gives_each_kappa_and_tail_current(signoff, monkeypatch):
    bench, passed = op_bench(signoff, monkeypatch, FULL_CHANNEL)
    bench.temp = 85.0
    bench.wc_from_op([1e-8, 2e-8])
    # one .op deck on the default solver, then the sizing module once for each current
    assert passed[0] == ("klu", False) and len(passed) == 3
    given = options(passed[2])
    assert given["--temp"] == ["85"]
    assert [float(given[f"--ib{n}"][0]) for n in (2, 3, 4)] == [1.2e-7, 1e-9, 1.1e-8]
    # gm and gm + gmb + gds of the input device, then of the diode, for each half
    for gm in ("--gm2", "--gm3", "--gm4"):
        assert len(given[gm]) == 2
        for value in given[gm]:
            assert [float(word) for word in value.split(":")] == pytest.approx([8e-10, 1e-9, 8e-10, 1e-9])


def test_wc_from_op_without_a_tail_unit_fails(signoff, monkeypatch):
    no_gm3_tail = FULL_CHANNEL.replace("Xtail_0_3_t3_f0 t3 vf", "Xtail_0_3_t3_f0 t3 vb")
    bench, passed = op_bench(signoff, monkeypatch, no_gm3_tail, no_gm3_tail)
    with pytest.raises(channel.BenchError, match="no tail unit on t3, so gm3 has no Ib"):
        bench.wc_from_op([1e-8])
    assert passed == []


def test_wc_from_op_on_an_extracted_channel_without_c_lines_fails(signoff, monkeypatch):
    bench, passed = op_bench(signoff, monkeypatch, NO_CAPACITORS)
    with pytest.raises(channel.BenchError, match="extracted channel holds no capacitance on v1"):
        bench.wc_from_op([1e-8])
    assert passed == []


# mc with a fake search and .ac

def test_mc_samples_share_one_nominal_search(signoff, monkeypatch):
    searched = []

    def find_settings(self, name, targets, load="open"):
        searched.append((self.header.read_text(), name, targets, load))
        return [1.05e-8], [measure.Resonance(50.01e3, 0.8, 47.6e3, 52.6e3, 10.0)]

    def tap_voltage(self, current):
        assert current == 1.05e-8 and "mos_tt_mismatch" not in self.header.read_text()
        return 0.467

    def mc_curves(self, current, vf):
        assert (current, vf) == (1.05e-8, 0.467)
        start, stop = channel.MC_SPAN
        per_decade = channel.MC_PER_DECADE
        frequency = start * 10 ** (np.arange(math.floor(per_decade * math.log10(stop / start)) + 1) / per_decade)
        # a Q of 100 must be measured, not lost between two samples
        return [(frequency, 0.8 * bandpass(frequency, 50.4e3, 100.0)), (frequency, 0.8 * bandpass(frequency, 49.9e3, 9.0))]

    monkeypatch.setattr(channel.Bench, "find_settings", find_settings)
    monkeypatch.setattr(channel.Bench, "tap_voltage", tap_voltage)
    monkeypatch.setattr(channel.Bench, "mc_curves", mc_curves)
    figures = []
    for seed in (1, 2):
        folder = signoff / "spec/mc" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        header = folder / "header.spice"
        header.write_text(SAMPLE_HEADER.replace("seed=3", f"seed={seed}"))
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        figures.append(dict(channel.Bench().mc()))
    assert len(searched) == 1
    nominal, name, targets, load = searched[0]
    assert "mos_tt_mismatch" not in nominal and ".lib /kit/models/cornerMOShv.lib mos_tt\n" in nominal
    assert (name, targets, load) == ("nominal", (50e3,), "load")
    for found in figures:
        assert found["q_50k"] == pytest.approx(100.0, rel=0.01)
        assert found["fc_50k_hz"] == pytest.approx(50.4e3, rel=1e-4)
        assert found["iset_50k_na"] == pytest.approx(10.5)
        # the held run is the second curve, not the first again
        assert found["q_50k_held"] == pytest.approx(9.0, rel=0.01)
        assert found["fc_50k_held_hz"] == pytest.approx(49.9e3, rel=1e-4)
        assert found["vf_50k_v"] == 0.467
    assert len(list((signoff / "spec/mc").glob("mc_iset_*.txt"))) == 1


def test_mc_deck_feeds_vf_then_holds_it(signoff, monkeypatch):
    decks = []

    def simulate(self, name, circuit, control, law=False, netlists=None):
        decks.append((name, circuit, control))
        frequency = np.geomspace(*channel.MC_SPAN, 500)
        for index, fc in enumerate((50e3, 51e3)):
            magnitude = bandpass(frequency, fc, 10.0)
            (self.folder / f"mc_{index}.txt").write_text("frequency mag\n" + "".join(f"{f:.9e} {m:.9e}\n" for f, m in zip(frequency, magnitude)))
        return self.folder

    monkeypatch.setattr(channel.Bench, "simulate", simulate)
    curves = channel.Bench().mc_curves(1.05e-8, 0.467)
    [(name, circuit, control)] = decks
    assert "iset bias vf dc 10n" in circuit and "vhold vhold 0 dc 4.670000000e-01" in circuit
    assert f"rhold vf vhold {channel.HOLD_OPEN:g}" in circuit
    alters = [line for line in control if line.startswith("alter")]
    assert alters == ["alter iset dc = 1.050000e-08", f"alter rhold = {channel.HOLD_OPEN:g}", "alter rhold = 1"]
    # the fed run comes before the held one
    assert control.index("wrdata mc_0.txt mag") < control.index("alter rhold = 1") < control.index("wrdata mc_1.txt mag")
    assert [measure.resonance(f, m).fc for f, m in curves] == pytest.approx([50e3, 51e3], rel=2e-3)


@pytest.mark.parametrize("vf", ["0", "3.4", "-0.1"])
def test_tap_voltage_outside_the_supply_fails(signoff, monkeypatch, vf):
    def simulate(self, name, circuit, control, law=False, netlists=None):
        (self.folder / "tap_op.txt").write_text(f"tap\n{vf}\n")
        return self.folder

    monkeypatch.setattr(channel.Bench, "simulate", simulate)
    with pytest.raises(channel.BenchError, match="outside the supply"):
        channel.Bench().tap_voltage(1e-8)


def test_mc_without_mismatch_fails(signoff):
    with pytest.raises(channel.BenchError, match="no _mismatch model section"):
        channel.Bench().mc()


# simulate with a fake ngspice

NORMAL = """\
echo "Note: No compatibility mode selected!"
echo "Circuit: channel probe"
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
echo "No. of Data Rows : 1"
"""


@pytest.mark.parametrize("body, says", [
    (NORMAL + 'echo "Error: no such device"\nexit 0', r"\(exit 0\): Error: no such device"),
    ("exit 1", r"\(exit 1\): see .*probe.log"),
])
def test_simulate_fails_on_an_error(signoff, monkeypatch, body, says):
    script(signoff / "bin/ngspice", body)
    monkeypatch.setenv("PATH", f"{signoff / 'bin'}{os.pathsep}{os.environ['PATH']}")
    bench = channel.Bench()
    with pytest.raises(channel.BenchError, match=says):
        bench.simulate("probe", ["r1 a 0 1k"], ["op"])


@pytest.mark.parametrize("extra", ["", 'echo "Warning: vdd: no DC value, transient time 0 value used"'])
def test_simulate_passes_a_clean_run(signoff, monkeypatch, extra):
    # the fake also checks that the kit is named for the run
    check = '[ "$PDK" = ihp-sg13g2 ] || exit 3\n[ -f "$2" ] || exit 4\n'
    script(signoff / "bin/ngspice", check + NORMAL + extra)
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("PATH", f"{signoff / 'bin'}{os.pathsep}{os.environ['PATH']}")
    bench = channel.Bench()
    assert bench.simulate("probe", ["r1 a 0 1k"], ["op"]) == signoff / "run"
    deck = (signoff / "run/probe.sp").read_text().splitlines()
    assert deck[0] == "channel probe"
    assert "set num_threads=1" in deck


def test_channel_circuit_feeds_vb_and_loads_out(tmp_path):
    bench = bare_bench(tmp_path)
    open_circuit = bench.channel_circuit()
    assert "xdut vin out vcm vf vb vdd vss channel" in open_circuit
    assert "xrepb vb vss replica" in open_circuit
    assert "ivb bias vb dc 2.000000e-07" in open_circuit
    assert not any(line.split()[0].startswith(("cload", "rload")) for line in open_circuit)
    loaded = bench.channel_circuit(load="load")
    assert loaded[:-1] == open_circuit[:-1] + ["cload out vss 1p", "rload out vss 10meg"]
    assert loaded[-1] == open_circuit[-1] == "vin vin 0 dc 2.0 ac 1"


def test_channel_circuit_holds_vf_only_when_asked(tmp_path):
    bench = bare_bench(tmp_path)
    fed = bench.channel_circuit()
    held = bench.channel_circuit(held=0.4325)
    assert held == fed + ["rhold vf vhold 1", "vhold vhold 0 dc 4.325000000e-01"]
    assert "iset bias vf dc 10n" in held


def test_responses_take_two_hundred_points_a_span_and_at_least_ten_a_decade(tmp_path, monkeypatch):
    controls = []

    def simulate(self, name, circuit, control, law=False, netlists=None):
        controls.extend(control)
        for index in range(2):
            (self.folder / f"{name}_{index}.txt").write_text("frequency mag\n1e3 1\n")
        return self.folder

    monkeypatch.setattr(channel.Bench, "simulate", simulate)
    # a span of 16 takes 200 / log10(16) = 166.1 a decade, one of 1e30 would take 6.7
    bare_bench(tmp_path).responses("probe", [(1e-8, 0.0, 12.5e3, 200e3), (1e-8, 0.0, 1e-10, 1e20)])
    assert [line.split()[2] for line in controls if line.startswith("ac ")] == ["167", "10"]


def test_feed_gives_thd_fed_and_held_at_each_amplitude(signoff, monkeypatch):
    runs = []

    def find_settings(self, name, targets, load="open"):
        return [9.56e-9], [measure.Resonance(50.01e3, 0.9, 47.6e3, 52.6e3, 10.0)]

    def transient_thd(self, current, frequency, amplitude, load="open", held=None):
        runs.append((current, frequency, amplitude, load, held))
        # the fed runs distort three times more, so a swap of the two would show
        return amplitude * (0.1 if held is None else 0.03)

    monkeypatch.setattr(channel.Bench, "find_settings", find_settings)
    monkeypatch.setattr(channel.Bench, "tap_voltage", lambda self, current: 0.4325)
    monkeypatch.setattr(channel.Bench, "transient_thd", transient_thd)
    figures = dict(channel.Bench().feed())
    assert [run[4] for run in runs] == [None, 0.4325] * len(channel.FEED_AMPLITUDES)
    assert all(run[:2] == (9.56e-9, 50.01e3) and run[3] == "open" for run in runs)
    assert figures["thd_30mv_fed_pct"] == pytest.approx(0.3)
    assert figures["thd_30mv_held_pct"] == pytest.approx(0.09)
    assert figures["thd_100mv_fed_pct"] == pytest.approx(1.0)
    assert figures["thd_100mv_held_pct"] == pytest.approx(0.3)
    assert (figures["iset_50k_na"], figures["vf_50k_v"]) == (pytest.approx(9.56), 0.4325)


# sizing_wc with a fake olobank

def test_sizing_wc_reads_the_figure(tmp_path, monkeypatch):
    script(tmp_path / "target/release/olobank", '[ "$1" = wc ] || exit 5\necho "c1 = 2e-12"\necho "wc_hz = 5.0e4"')
    monkeypatch.chdir(tmp_path)
    assert channel.sizing_wc(["--c1", "2e-12"]) == 50000.0


def test_sizing_wc_without_a_figure(tmp_path, monkeypatch):
    script(tmp_path / "target/release/olobank", 'echo "wc = unknown"')
    monkeypatch.chdir(tmp_path)
    with pytest.raises(channel.BenchError, match="printed no wc_hz"):
        channel.sizing_wc([])


def test_sizing_wc_reports_the_failure(tmp_path, monkeypatch):
    script(tmp_path / "target/release/olobank", 'echo "no --gm4 given" >&2\nexit 2')
    monkeypatch.chdir(tmp_path)
    with pytest.raises(channel.BenchError, match="no --gm4 given"):
        channel.sizing_wc([])


def test_sizing_wc_without_the_binary(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(channel.BenchError, match="olobank is missing"):
        channel.sizing_wc([])


# main

@pytest.mark.parametrize("arguments", [[], ["nokit"], ["tune", "ac"]])
def test_main_gives_the_usage(arguments):
    with pytest.raises(SystemExit) as stop:
        channel.main(arguments)
    assert str(stop.value.code).startswith("usage: channel.py tune|ac|idd|dr|law|mc|feed")


def test_main_fails_on_a_nan_figure(monkeypatch, capsys):
    monkeypatch.setattr(channel.Bench, "__init__", lambda self: None)
    monkeypatch.setattr(channel.Bench, "idd", lambda self: [("x", float("nan"))])
    with pytest.raises(SystemExit) as stop:
        channel.main(["idd"])
    assert stop.value.code not in (0, None)
    assert "x is nan" in str(stop.value.code)
    assert capsys.readouterr().out == ""


# tune on synthetic curves

def fake_responses(q_of_current):
    def responses(self, name, points, law=False, load="open", per_decade=None):
        curves = []
        for current, _, start, stop in points:
            frequency = log_grid(start, stop)
            curves.append((frequency, bandpass(frequency, HZ_PER_AMP * current, q_of_current(current))))
        return curves
    return responses


def window_q(current):
    if current < 2e-9:
        return 5.0
    return 10.0 if current <= 200e-9 else 6.0


def tune_figures(tmp_path, monkeypatch, q_of_current):
    monkeypatch.setattr(channel.Bench, "responses", fake_responses(q_of_current))
    return dict(bare_bench(tmp_path).tune())


def test_tune_finds_the_window_ends(tmp_path, monkeypatch, capsys):
    figures = tune_figures(tmp_path, monkeypatch, window_q)
    assert capsys.readouterr().out == ""
    currents = channel.TUNE_CURRENTS
    low = currents[currents >= 2e-9][0]
    high = currents[currents <= 200e-9][-1]
    assert figures["fc_low_hz"] == pytest.approx(HZ_PER_AMP * low, rel=1e-3)
    assert figures["fc_high_hz"] == pytest.approx(HZ_PER_AMP * high, rel=1e-3)
    assert figures["iset_low_na_open"] == pytest.approx(low * 1e9)
    assert figures["iset_high_na_open"] == pytest.approx(high * 1e9)
    assert figures["q_at_fc_low_load"] == pytest.approx(10, rel=0.01)
    assert figures["q_at_fc_high_load"] == pytest.approx(10, rel=0.01)
    for load in channel.LOADS:
        rows = (tmp_path / f"tune_sweep_{load}.txt").read_text().splitlines()
        assert len(rows) == figures[f"tune_points_{load}"] + 1 < len(currents) + 1
    assert figures["fc_low_hz_open"] == figures["fc_low_hz_load"] == figures["fc_low_hz"]
    for load in channel.LOADS:
        assert figures[f"fc_low_is_bound_{load}"] == figures[f"fc_high_is_bound_{load}"] == 0


def test_tune_gives_bounds_when_the_window_covers_the_sweep(tmp_path, monkeypatch, capsys):
    figures = tune_figures(tmp_path, monkeypatch, lambda current: 10.0)
    currents = channel.TUNE_CURRENTS
    assert figures["fc_low_hz"] == pytest.approx(HZ_PER_AMP * currents[0], rel=1e-3)
    assert figures["fc_high_hz"] == pytest.approx(HZ_PER_AMP * currents[-1], rel=1e-3)
    for load in channel.LOADS:
        assert figures[f"fc_low_is_bound_{load}"] == figures[f"fc_high_is_bound_{load}"] == 1
        assert figures[f"iset_low_na_{load}"] == pytest.approx(0.5)
        assert figures[f"iset_high_na_{load}"] == pytest.approx(1000)
    assert capsys.readouterr().out.splitlines() == [
        "fc_low_hz_open is an upper bound because the in-window run reaches the sweep start at 0.5 nA (Q 10 at 2500 Hz)",
        "fc_high_hz_open is a lower bound because the in-window run reaches the sweep end at 1000 nA (Q 10 at 5000000 Hz)",
        "fc_low_hz_load is an upper bound because the in-window run reaches the sweep start at 0.5 nA (Q 10 at 2500 Hz)",
        "fc_high_hz_load is a lower bound because the in-window run reaches the sweep end at 1000 nA (Q 10 at 5000000 Hz)",
    ]


def test_tune_bounds_only_the_end_that_the_run_reaches(tmp_path, monkeypatch, capsys):
    figures = tune_figures(tmp_path, monkeypatch, lambda current: 10.0 if current <= 200e-9 else 6.0)
    high = channel.TUNE_CURRENTS[channel.TUNE_CURRENTS <= 200e-9][-1]
    assert figures["fc_low_hz"] == pytest.approx(HZ_PER_AMP * channel.TUNE_CURRENTS[0], rel=1e-3)
    assert figures["fc_high_hz"] == pytest.approx(HZ_PER_AMP * high, rel=1e-3)
    assert (figures["fc_low_is_bound_open"], figures["fc_high_is_bound_open"]) == (1, 0)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert all(line.startswith("fc_low_hz_") and "upper bound" in line for line in lines)


def test_tune_takes_the_worse_load_past_a_bound(tmp_path, monkeypatch, capsys):
    def responses(self, name, points, law=False, load="open", per_decade=None):
        q_of_current = (lambda current: 10.0) if load == "open" else window_q
        return fake_responses(q_of_current)(self, name, points, law, load, per_decade)

    monkeypatch.setattr(channel.Bench, "responses", responses)
    figures = dict(bare_bench(tmp_path).tune())
    assert figures["fc_low_hz"] == figures["fc_low_hz_load"] > figures["fc_low_hz_open"]
    assert figures["fc_high_hz"] == figures["fc_high_hz_load"] < figures["fc_high_hz_open"]
    assert (figures["fc_low_is_bound_open"], figures["fc_low_is_bound_load"]) == (1, 0)
    assert [line.split()[0] for line in capsys.readouterr().out.splitlines()] == ["fc_low_hz_open", "fc_high_hz_open"]


def test_tune_fails_when_the_target_setting_is_outside_the_window(tmp_path, monkeypatch):
    with pytest.raises(channel.BenchError, match=r"50 kHz setting is outside .*output open; sweep ends: Q 10 .* 5e-10 A, Q 10 .* 1e-06 A"):
        tune_figures(tmp_path, monkeypatch, lambda current: 14.0 if 5e-9 <= current <= 20e-9 else 10.0)


def test_tune_ignores_an_island_above_the_window(tmp_path, monkeypatch):
    def island_q(current):
        if 400e-9 <= current <= 600e-9:
            return 10.0
        return window_q(current)

    reference = tune_figures(tmp_path, monkeypatch, window_q)
    figures = tune_figures(tmp_path, monkeypatch, island_q)
    assert figures["fc_high_hz"] == reference["fc_high_hz"]
    assert figures["iset_high_na_open"] < 200


def measured_currents(tmp_path, load="open"):
    rows = (tmp_path / f"tune_sweep_{load}.txt").read_text().splitlines()[1:]
    return [float(row.split()[0]) for row in rows]


@pytest.mark.parametrize("edge", [0, 1, 2])
def test_tune_finds_each_end_on_the_whole_grid(tmp_path, monkeypatch, edge):
    # the upper end at each of the three grid points from one followed point to the next
    currents = channel.TUNE_CURRENTS
    last = 21 + edge
    figures = tune_figures(tmp_path, monkeypatch, lambda current: 10.0 if current <= currents[last] * 1.001 else 6.0)
    assert figures["iset_high_na_open"] == pytest.approx(currents[last] * 1e9)
    measured = measured_currents(tmp_path)
    assert all(any(math.isclose(current, m, rel_tol=1e-5) for m in measured) for current in currents[21:25])


def test_tune_refines_the_lower_end_where_the_run_does_not_reach_the_start(tmp_path, monkeypatch):
    currents = channel.TUNE_CURRENTS
    figures = tune_figures(tmp_path, monkeypatch, lambda current: 6.0 if current < currents[5] * 0.999 else 10.0)
    assert figures["iset_low_na_open"] == pytest.approx(currents[5] * 1e9)
    assert figures["fc_low_is_bound_open"] == 0


def test_tune_measures_only_the_followed_points_and_one_gap_an_end():
    assert channel.TUNE_STRIDE == 3
    followed = sorted({*range(0, len(channel.TUNE_CURRENTS), channel.TUNE_STRIDE), len(channel.TUNE_CURRENTS) - 1})
    assert followed[0] == 0 and followed[-1] == len(channel.TUNE_CURRENTS) - 1
    assert max(b - a for a, b in zip(followed, followed[1:])) <= channel.TUNE_STRIDE


@pytest.mark.xfail(strict=True, reason="misses:tune_dip_inside_window in signoff/pending")
def test_tune_sees_a_dip_out_of_the_window_between_followed_points(tmp_path, monkeypatch):
    currents = channel.TUNE_CURRENTS
    figures = tune_figures(tmp_path, monkeypatch, lambda current: 6.0 if math.isclose(current, currents[10]) else 10.0)
    assert figures["iset_high_na_open"] == pytest.approx(currents[9] * 1e9)


def test_main_prints_the_bound_lines_ahead_of_the_figures(tmp_path, monkeypatch, capsys):
    def construct(self):
        self.folder, self.cells, self.runs = tmp_path, NETLIST, 0

    monkeypatch.setattr(channel.Bench, "__init__", construct)
    monkeypatch.setattr(channel.Bench, "responses", fake_responses(lambda current: 10.0))
    channel.main(["tune"])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:3] for line in lines[:4]] == [
        [f"fc_{end}_hz_{load}", "is", "an" if end == "low" else "a"] for load in channel.LOADS for end in ("low", "high")]
    assert all("=" not in line for line in lines[:4])
    figures = dict(line.split(" = ") for line in lines[4:])
    assert float(figures["fc_low_hz"]) == pytest.approx(2500, rel=1e-3)
    assert figures["fc_high_is_bound_load"] == "1"


# ac on fake settings

def test_ac_takes_the_least_and_greatest_q_over_the_settings_and_the_loads(tmp_path, monkeypatch):
    qs = {"open": [10.4, 9.3, 10.9], "load": [9.6, 11.2, 9.8]}

    def find_settings(self, name, targets, load="open"):
        found = [measure.Resonance(target, 0.9, 0.95 * target, 1.05 * target, q) for target, q in zip(targets, qs[load])]
        return [channel.AMPS_PER_HZ * target for target in targets], found

    sized = {"wc": [20.2e3, 52e3, 100e3, 20e3, 50.5e3, 106e3], "c1_f": 2e-12, "c2_f": 2e-12, "c1_parasitic_f": 1.7e-15, "c2_parasitic_f": 3.3e-15}
    monkeypatch.setattr(channel.Bench, "find_settings", find_settings)
    monkeypatch.setattr(channel.Bench, "wc_from_op", lambda self, currents: sized)
    figures = dict(bare_bench(tmp_path).ac())
    assert (figures["q_min_open"], figures["q_max_open"]) == (9.3, 10.9)
    assert (figures["q_min_load"], figures["q_max_load"]) == (9.6, 11.2)
    assert (figures["q_min"], figures["q_max"]) == (9.3, 11.2)
    # the worst setting is 50 kHz with the open output and 100 kHz at the load
    assert figures["wc_error_pct_open"] == pytest.approx(4.0)
    assert figures["wc_error_100k_pct_open"] == pytest.approx(0.0)
    assert figures["wc_error_pct"] == figures["wc_error_pct_load"] == pytest.approx(6.0)
    assert figures["wc_error_20k_pct_load"] == pytest.approx(0.0)
    assert figures["wc_100k_hz_load"] == 106e3


def test_ac_takes_the_worst_wc_error_in_either_order(tmp_path, monkeypatch):
    def find_settings(self, name, targets, load="open"):
        found = [measure.Resonance(target, 0.9, 0.95 * target, 1.05 * target, 10.0) for target in targets]
        return [channel.AMPS_PER_HZ * target for target in targets], found

    monkeypatch.setattr(channel.Bench, "find_settings", find_settings)
    worst = {}
    for order in ([23e3, 50e3, 101e3], [20.2e3, 50e3, 115e3]):
        sized = {"wc": order * 2, "c1_f": 2e-12, "c2_f": 2e-12, "c1_parasitic_f": 0.0, "c2_parasitic_f": 0.0}
        monkeypatch.setattr(channel.Bench, "wc_from_op", lambda self, currents, sized=sized: sized)
        worst[order[0]] = dict(bare_bench(tmp_path).ac())["wc_error_pct"]
    assert worst == {23e3: pytest.approx(15.0), 20.2e3: pytest.approx(15.0)}


# find_settings on a fake law

def test_find_settings_converges(tmp_path, monkeypatch):
    measured = []

    def resonances(self, name, currents, q_currents=None, guesses=None, span=4.0, load="open"):
        measured.append(list(currents))
        fcs = [5e3 * (current / 1e-9) ** 0.9 for current in currents]
        return [measure.Resonance(fc, 1.0, 0.95 * fc, 1.05 * fc, 10.0) for fc in fcs]

    monkeypatch.setattr(channel.Bench, "resonances", resonances)
    targets = (20e3, 50e3, 100e3)
    currents, found = bare_bench(tmp_path).find_settings("ac", targets)
    assert 1 < len(measured) <= channel.SEARCH_CALLS
    assert currents == pytest.approx(measured[-1], rel=1e-12)
    for target, result in zip(targets, found):
        assert abs(result.fc / target - 1) <= 0.002


def test_find_settings_gives_up_after_the_count(tmp_path, monkeypatch):
    calls = []

    def resonances(self, name, currents, q_currents=None, guesses=None, span=4.0, load="open"):
        calls.append(name)
        return [measure.Resonance(35e3, 1.0, 33e3, 37e3, 10.0) for _ in currents]

    monkeypatch.setattr(channel.Bench, "resonances", resonances)
    with pytest.raises(channel.BenchError, match="of 20 kHz, 50 kHz, 100 kHz after 10 searches"):
        bare_bench(tmp_path).find_settings("ac", (20e3, 50e3, 100e3))
    assert len(calls) == channel.SEARCH_CALLS


# thd_amplitude

def square_law_thd(corner):
    """A distortion that reaches 1% at the amplitude corner, rising as the square of the input."""
    calls = []

    def distortion(amplitude):
        calls.append(amplitude)
        return 0.01 * (amplitude / corner) ** 2

    return distortion, calls


def first_points(distortion, amplitudes=channel.THD_FIRST):
    return {a: distortion(a) for a in amplitudes}


def test_thd_amplitude_from_the_first_points(capsys):
    distortion, calls = square_law_thd(0.058)
    amplitude, slope = channel.Bench.thd_amplitude(distortion, first_points(distortion))
    assert amplitude == pytest.approx(0.058, rel=1e-3)
    assert slope == pytest.approx(2.0, rel=1e-6)
    assert len(calls) - len(channel.THD_FIRST) <= 2
    assert capsys.readouterr().out == ""


def test_thd_amplitude_from_a_guess_at_the_slope_of_the_last_load():
    distortion, calls = square_law_thd(0.06)
    amplitude, slope = channel.Bench.thd_amplitude(distortion, first_points(distortion, (0.058,)), slope=2.0)
    assert amplitude == pytest.approx(0.06, rel=1e-3)
    assert len(calls) == 2 and slope == pytest.approx(2.0)


def test_thd_amplitude_falls_back_to_the_whole_range(capsys):
    distortion, calls = square_law_thd(0.3)
    # points that fall with amplitude give the fit no line, so the whole range is searched
    amplitude, _ = channel.Bench.thd_amplitude(distortion, {0.05: 0.004, 0.07: 0.003})
    assert amplitude == pytest.approx(0.3, rel=0.01)
    assert min(calls) == channel.THD_RANGE[0] and max(calls) == channel.THD_RANGE[1]
    assert "the whole range is searched" in capsys.readouterr().out


@pytest.mark.parametrize("corner", [0.009, 0.6])
def test_thd_amplitude_outside_the_range_fails(corner):
    distortion, _ = square_law_thd(corner)
    with pytest.raises(measure.BracketError):
        channel.Bench.thd_amplitude(distortion, first_points(distortion))


@pytest.mark.parametrize("corner", [0.0105, 0.105, 0.48])
def test_thd_amplitude_asks_for_no_amplitude_outside_the_range(corner):
    distortion, calls = square_law_thd(corner)
    first = min(corner * 1.3, channel.THD_RANGE[1])
    amplitude, _ = channel.Bench.thd_amplitude(distortion, first_points(distortion, (first,)), slope=2.0)
    assert amplitude == pytest.approx(corner, rel=0.01)
    assert channel.THD_RANGE[0] <= min(calls) and max(calls) <= channel.THD_RANGE[1]


# gain at the 1% THD input

def harmonics_of(gain, thd=0.01):
    return np.array([gain, thd * gain, 0.0])


@pytest.mark.parametrize("order", [(0.04, 0.05, 0.08), (0.08, 0.05, 0.04)])
def test_gain_at_interpolates_between_the_two_nearest_runs(order):
    # gain falls as the log of the amplitude, so the interpolation in log amplitude is exact
    gains = {0.04: 0.80, 0.05: 0.78, 0.08: 0.50}
    runs = {a: harmonics_of(a * gains[a]) for a in order}
    expected = math.exp(math.log(0.80) + (math.log(0.78) - math.log(0.80)) * math.log(0.045 / 0.04) / math.log(0.05 / 0.04))
    assert channel.gain_at(runs, 0.045) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", [(0.05, 0.06), (0.06, 0.05)])
def test_gain_at_extrapolates_past_both_runs(order):
    runs = {0.05: harmonics_of(0.05 * 0.8), 0.06: harmonics_of(0.06 * 0.7)}
    runs = {a: runs[a] for a in order}
    assert channel.gain_at(runs, 0.07) < 0.7 < channel.gain_at(runs, 0.055) < 0.8 < channel.gain_at(runs, 0.045)


def test_gain_at_of_one_run_fails():
    with pytest.raises(channel.BenchError, match="1 transient runs"):
        channel.gain_at({0.05: harmonics_of(0.04)}, 0.05)


# dr at two loads on synthetic transients

def fake_dr(monkeypatch, corners):
    """A channel whose THD reaches 1% at corners[load] with a slope of 0.5, and whose gain falls by 1 dB there."""
    batches = []

    def find_settings(self, name, targets, load="open"):
        return [10e-9], [measure.Resonance(50e3, 0.85, 47.5e3, 52.5e3, 10.0)]

    def transient_runs(self, current, frequency, amplitudes, load="open", held=None):
        batches.append((load, list(amplitudes)))
        corner = corners[load]
        return [harmonics_of(0.85 * a * 10 ** (-a / corner / 20), 0.01 * (a / corner) ** 0.5) for a in amplitudes]

    monkeypatch.setattr(channel.Bench, "find_settings", find_settings)
    monkeypatch.setattr(channel.Bench, "band_noise", lambda self, current, resonance, load="open": 250e-6)
    monkeypatch.setattr(channel.Bench, "transient_runs", transient_runs)
    return batches


def test_dr_runs_the_first_points_with_the_small_signal_and_hands_its_answer_to_the_load(tmp_path, monkeypatch):
    batches = fake_dr(monkeypatch, {"open": 0.0555, "load": 0.0575})
    bench = bare_bench(tmp_path)
    bench.temp = 27.0
    figures = dict(bench.dr())
    assert batches[0] == ("open", [*channel.THD_FIRST, channel.SMALL_AMPLITUDE])
    assert figures["vin_thd1_mv_open"] == pytest.approx(55.5, rel=1e-3)
    assert figures["vin_thd1_mv_load"] == pytest.approx(57.5, rel=1e-3)
    load_batches = [amplitudes for load, amplitudes in batches if load == "load"]
    assert load_batches[0] == [pytest.approx(figures["vin_thd1_mv_open"] * 1e-3), channel.SMALL_AMPLITUDE]
    # a slope of 0.5 carried over from the open output lands the loaded search in one more run
    assert figures["thd_runs_load"] == 3
    assert figures["gain_compression_db_open"] == pytest.approx(1.0 - 1.4e-3 / 0.0555, abs=1e-3)
    assert figures["dr_db"] == figures["dr_db_open"] < figures["dr_db_load"]
    assert figures["thd_runs_open"] == len(channel.THD_FIRST) + 1 + sum(1 for load, _ in batches[1:] if load == "open")
