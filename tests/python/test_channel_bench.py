import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import channel  # noqa: E402
import measure  # noqa: E402

REPLICA = """\
.subckt replica vf vss
Xrep_f0 vf vf vss vss sg13_hv_nmos w=4u l=4u
.ends replica
"""

CHANNEL = """\
.subckt channel vin out vcm vf vdd vss
Xgm2_pair_in_p_f0 x2 vcm sp2 vss sg13_hv_nmos w=4u l=2u
Xgm2_pair_in_p_f1 x2 vcm sp2 vss sg13_hv_nmos w=4u l=2u
Xgm2_pair_in_p2_f0 x2 vcm sp2 vss sg13_hv_nmos w=4u l=2u
Xgm12_pair_in_p_f0 x2 vcm sp2 vss sg13_hv_nmos w=4u l=2u
Xgm4_pair_deg_p_f0 sp4 sp4 t4 vss sg13_hv_nmos w=4u l=2u
Xtail_0_3_t3_f0 t3 vf vss vss sg13_hv_nmos w=4u l=4u
Xtail_0_12_t4_f0 t4 vf vss vss sg13_hv_nmos w=4u l=4u
XC1_0 out vss cap_cmim w=9.075u l=9.075u
Xc1_1 out vss cap_cmim w=9.075u l=9.075u
Xc2_0 v2 vss cap_cmim w=9.075u l=9.075u
Xc2_shield v2 vdd cap_cmim w=9.075u l=9.075u
.ends channel
"""

NETLIST = REPLICA + "\n" + CHANNEL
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
    assert lines[0] == ".subckt channel_law vin out vcm vf vdd vss vq"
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


def test_bench_needs_the_replica(signoff):
    (signoff / "cells.spice").write_text(CHANNEL)
    with pytest.raises(channel.BenchError, match="no subcircuit replica"):
        channel.Bench()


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
    assert str(stop.value.code).startswith("usage: channel.py tune|ac|idd|dr|law")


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
    def responses(self, name, points, law=False):
        curves = []
        for current, _, start, stop in points:
            frequency = log_grid(start, stop)
            curves.append((frequency, bandpass(frequency, HZ_PER_AMP * current, q_of_current(current))))
        return curves
    return responses


def window_q(current):
    if current < 0.2e-9:
        return 5.0
    return 10.0 if current <= 200e-9 else 6.0


def tune_figures(tmp_path, monkeypatch, q_of_current):
    monkeypatch.setattr(channel.Bench, "responses", fake_responses(q_of_current))
    return dict(bare_bench(tmp_path).tune())


def test_tune_finds_the_window_ends(tmp_path, monkeypatch):
    figures = tune_figures(tmp_path, monkeypatch, window_q)
    currents = channel.TUNE_CURRENTS
    low = currents[currents >= 0.2e-9][0]
    high = currents[currents <= 200e-9][-1]
    assert figures["fc_low_hz"] == pytest.approx(HZ_PER_AMP * low, rel=1e-3)
    assert figures["fc_high_hz"] == pytest.approx(HZ_PER_AMP * high, rel=1e-3)
    assert figures["iset_low_na"] == pytest.approx(low * 1e9)
    assert figures["iset_high_na"] == pytest.approx(high * 1e9)
    assert figures["q_at_fc_low"] == pytest.approx(10, rel=0.01)
    assert figures["q_at_fc_high"] == pytest.approx(10, rel=0.01)
    assert len((tmp_path / "tune_sweep.txt").read_text().splitlines()) == len(currents) + 1


def test_tune_fails_when_the_window_covers_the_sweep(tmp_path, monkeypatch):
    with pytest.raises(channel.BenchError, match=r"start of the sweep.*sweep ends: Q 10 .* 5e-11 A, Q 10 .* 1e-06 A"):
        tune_figures(tmp_path, monkeypatch, lambda current: 10.0)


def test_tune_ignores_an_island_above_the_window(tmp_path, monkeypatch):
    def island_q(current):
        if 400e-9 <= current <= 600e-9:
            return 10.0
        return window_q(current)

    reference = tune_figures(tmp_path, monkeypatch, window_q)
    figures = tune_figures(tmp_path, monkeypatch, island_q)
    assert figures["fc_high_hz"] == reference["fc_high_hz"]
    assert figures["iset_high_na"] < 200


# find_settings on a fake law

def test_find_settings_converges(tmp_path, monkeypatch):
    measured = []

    def resonances(self, name, currents, q_currents=None, guesses=None, span=4.0):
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

    def resonances(self, name, currents, q_currents=None, guesses=None, span=4.0):
        calls.append(name)
        return [measure.Resonance(35e3, 1.0, 33e3, 37e3, 10.0) for _ in currents]

    monkeypatch.setattr(channel.Bench, "resonances", resonances)
    with pytest.raises(channel.BenchError, match="of 20 kHz, 50 kHz, 100 kHz after 10 searches"):
        bare_bench(tmp_path).find_settings("ac", (20e3, 50e3, 100e3))
    assert len(calls) == channel.SEARCH_CALLS
