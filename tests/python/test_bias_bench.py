import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import bias  # noqa: E402
import channel  # noqa: E402
import measure  # noqa: E402

SCHEMATIC = """\
.subckt bias top bottom vref vb vdd vss
xm1 nac na vss vss sg13_hv_nmos w=40u l=2u ng=4
xm2 nbc na ns vss sg13_hv_nmos w=320u l=2u ng=32
xr0 ns vss vss rppd w=0.8u l=77u
xp2 pb pb vdd vdd sg13_hv_pmos w=8u l=4u ng=4
xpa g vref ft vdd sg13_hv_pmos w=2u l=2u ng=1
xrep vref vref vss vss sg13_hv_nmos w=10u l=4u ng=1
xns bottom g vss vss sg13_hv_nmos w=80u l=4u ng=8
.ends
.subckt ladder_segment a b vss
Xr a b vss rppd w=0.8u l=77u
.ends
"""

# flat and renumbered, with the nets split into pieces and drain and source swapped as Magic's rc extraction may leave them
EXTRACTED = """\
.subckt bias vdd vss top bottom vb vref
X0 na__a_10_20t0 na vss__label6xt1 vss sg13_hv_nmos w=10u l=2u
X1 ns__a_30_20t1 na__a_10_20t0 nbc vss sg13_hv_nmos w=10u l=2u
X2 nbc na ns vss sg13_hv_nmos w=10u l=2u
X3 vref__label3xt0 vref vss vss sg13_hv_nmos w=10u l=4u
X4 vss vss vss vss sg13_hv_nmos w=10u l=4u
X5 pb pb__label2xt0 vdd vdd sg13_hv_pmos w=2u l=4u
X6 g vref ft vdd sg13_hv_pmos w=2u l=2u
Rw0 pb pb__label2xt0 3.5
Rw1 ns ns__a_30_20t1 1.5
Cw0 vb__label4xt0 vss 1e-15
.ends bias
.subckt ladder_segment vss b a
X0 a b vss rppd w=0.8u l=77u
.ends ladder_segment
"""

STEADY = {"il": 320e-9, "iref": 4e-9}


def op_row(**changes):
    values = {"iref": 4e-9, "il": 320e-9, "icore": 160e-9, "idd": 0.9e-6, "v_vref": 0.4, "v_vb": 0.54}
    for index, tap in enumerate(bias.TAPS):
        values[f"v_{tap}"] = 0.4 + 0.008 * (len(bias.TAPS) - 1 - index)
    values["v_bottom"] = 0.4
    values.update(changes)
    return values


def write_op(path, values):
    path.write_text(" ".join(values) + "\n" + " ".join(f"{value:.9e}" for value in values.values()) + "\n")


def settling(settled_at, time):
    """A current that rises after the ramp and comes within 1% of its steady value at settled_at."""
    end_of_ramp = bias.RAMP
    tau = (settled_at - end_of_ramp) / math.log(100)
    share = 1 - np.exp(-np.clip(time - end_of_ramp, 0, None) / tau)
    return {name: steady * share for name, steady in STEADY.items()}


def write_ramp(path, time, currents):
    lines = ["time il iref"] + [f"{t:.9e} {il:.9e} {iref:.9e}" for t, il, iref in zip(time, currents["il"], currents["iref"])]
    path.write_text("\n".join(lines) + "\n")


def bench_grid():
    return np.arange(round(bias.STOP / bias.STEP) + 1) * bias.STEP


# .op readers

def test_op_values_reads_the_one_row(tmp_path):
    write_op(tmp_path / "op.txt", op_row())
    values = bias.op_values(tmp_path / "op.txt", bias.OP_VECTORS)
    assert values["il"] == pytest.approx(320e-9)
    assert set(values) == set(bias.OP_VECTORS)


def test_a_missing_figure_fails(tmp_path):
    values = op_row()
    del values["v_vb"]
    write_op(tmp_path / "op.txt", values)
    with pytest.raises(measure.MeasureError, match="lacks v_vb"):
        bias.op_values(tmp_path / "op.txt", bias.OP_VECTORS)


@pytest.mark.parametrize("word", ["garbled", "nan", "inf", "3.2e-07e"])
def test_a_garbled_figure_fails(tmp_path, word):
    write_op(tmp_path / "op.txt", op_row())
    text = (tmp_path / "op.txt").read_text().splitlines()
    values = text[1].split()
    values[1] = word
    (tmp_path / "op.txt").write_text(text[0] + "\n" + " ".join(values) + "\n")
    with pytest.raises(measure.MeasureError):
        bias.op_values(tmp_path / "op.txt", bias.OP_VECTORS)


@pytest.mark.parametrize("text", ["", "iref il\n", "iref il\n1e-9 2e-9\n1e-9 2e-9\n", "iref il\n1e-9\n"])
def test_an_empty_short_or_doubled_op_fails(tmp_path, text):
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        bias.op_values(tmp_path / "op.txt", ["iref", "il"])


def test_a_missing_op_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        bias.op_values(tmp_path / "op.txt", ["iref"])


# bias figures

def test_bias_figures_in_their_units():
    figures = dict(bias.bias_figures(op_row()))
    assert figures["iref_na"] == pytest.approx(4.0)
    assert figures["il_na"] == pytest.approx(320.0)
    assert figures["icore_na"] == pytest.approx(160.0)
    assert figures["idd_ua"] == pytest.approx(0.9)
    assert [figures[f"dv{index}_mv"] for index in range(1, 8)] == pytest.approx([8.0] * 7)
    assert figures["dv_mean_mv"] == pytest.approx(8.0)
    assert figures["v_vb_v"] == pytest.approx(0.54)


def test_each_segment_has_its_own_step():
    values = op_row(v_t3=op_row()["v_t3"] + 0.001)
    figures = dict(bias.bias_figures(values))
    assert figures["dv3_mv"] == pytest.approx(7.0)
    assert figures["dv4_mv"] == pytest.approx(9.0)
    assert figures["dv_mean_mv"] == pytest.approx(8.0)


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_tap_error_is_a_magnitude(offset):
    figures = dict(bias.bias_figures(op_row(v_bottom=0.4 + offset, v_t6=0.408 + offset)))
    assert figures["tap_error_mv"] == pytest.approx(0.4)
    assert figures["v_bottom_v"] == pytest.approx(0.4 + offset)


def test_temperature_figures_name_each_temperature():
    ops = {0: op_row(iref=3.6e-9), 27: op_row(), 85: op_row(iref=4.8e-9)}
    figures = dict(bias.temperature_figures(ops))
    assert figures["iref_0c_na"] == pytest.approx(3.6)
    assert figures["iref_85c_na"] == pytest.approx(4.8)
    assert figures["dv_mean_27c_mv"] == pytest.approx(8.0)
    assert len(figures) == 6


# start-up readers

@pytest.mark.parametrize("settled_at, over", [(100.5e-6, True), (99.5e-6, False)])
def test_startup_settling_just_past_and_just_inside_100_us(tmp_path, settled_at, over):
    time = bench_grid()
    write_ramp(tmp_path / "ramp.txt", time, settling(settled_at, time))
    nodeset = dict(STEADY)
    figures = dict(bias.startup_figures(STEADY, {"ramp": bias.ramp_values(tmp_path / "ramp.txt"), "nodeset": nodeset}))
    assert (figures["current_error_pct"] > 1) == over
    assert figures["current_error_pct"] == pytest.approx(1, abs=0.05)
    assert figures["il_ramp_pct"] == pytest.approx(figures["iref_ramp_pct"])


def test_the_reading_is_at_100_us_off_the_grid(tmp_path):
    # points 0.04 us either side of 100 us, so the figure comes from a line between them
    grid = bench_grid()
    time = np.concatenate([grid[grid < 99.95e-6], [99.96e-6, 100.04e-6], grid[grid > 100.05e-6]])
    write_ramp(tmp_path / "ramp.txt", time, settling(100.5e-6, time))
    values = bias.ramp_values(tmp_path / "ramp.txt")
    exact = settling(100.5e-6, np.array([bias.SETTLED_AT]))
    assert values["il"] == pytest.approx(exact["il"][0], rel=1e-5)


def test_a_big_step_across_100_us_fails(tmp_path):
    time = np.array([0, 10e-6, 50e-6, 95e-6, 105e-6])
    write_ramp(tmp_path / "ramp.txt", time, settling(99.5e-6, time))
    with pytest.raises(measure.MeasureError, match="more than the step"):
        bias.ramp_values(tmp_path / "ramp.txt")


def test_a_transient_that_stops_short_of_100_us_fails(tmp_path):
    time = np.arange(0, 99.95e-6, bias.STEP)
    write_ramp(tmp_path / "ramp.txt", time, settling(50e-6, time))
    with pytest.raises(measure.MeasureError, match="never reaches"):
        bias.ramp_values(tmp_path / "ramp.txt")


def test_a_ramp_without_iref_fails(tmp_path):
    (tmp_path / "ramp.txt").write_text("time il\n0 0\n1e-4 3.2e-7\n")
    with pytest.raises(measure.MeasureError, match="lacks iref"):
        bias.ramp_values(tmp_path / "ramp.txt")


@pytest.mark.parametrize("ramp_first", [True, False])
def test_the_worse_start_up_case_is_taken_in_either_order(ramp_first):
    mild = {"il": STEADY["il"] * 1.003, "iref": STEADY["iref"] * 0.998}
    severe = {"il": STEADY["il"] * 0.996, "iref": STEADY["iref"] * 0.993}
    cases = {"ramp": mild, "nodeset": severe} if ramp_first else {"ramp": severe, "nodeset": mild}
    figures = dict(bias.startup_figures(STEADY, cases))
    assert figures["current_error_pct"] == pytest.approx(0.7)
    assert figures[f"iref_{'nodeset' if ramp_first else 'ramp'}_pct"] == pytest.approx(0.7)
    assert figures[f"il_{'ramp' if ramp_first else 'nodeset'}_pct"] == pytest.approx(0.3)


@pytest.mark.parametrize("steady", [0.0, -1e-9, math.nan])
def test_no_steady_current_fails(steady):
    with pytest.raises(measure.MeasureError, match="steady current"):
        bias.startup_figures({"il": steady, "iref": 4e-9}, {"ramp": STEADY, "nodeset": STEADY})


def test_a_case_without_a_current_fails():
    with pytest.raises(KeyError):
        bias.startup_figures(STEADY, {"ramp": {"il": 3.2e-7}, "nodeset": STEADY})


# netlist

def test_instances_follow_the_port_order_of_the_netlist():
    nets = {"a": "t0", "b": "t1", "vss": "vss"}
    assert bias.instance(SCHEMATIC, "ladder_segment", "xseg1", nets) == "xseg1 t0 t1 vss ladder_segment"
    assert bias.instance(EXTRACTED, "ladder_segment", "xseg1", nets) == "xseg1 vss t1 t0 ladder_segment"
    ports = {port: port for port in bias.PORTS["bias"]}
    assert bias.instance(EXTRACTED, "bias", "xdut", ports) == "xdut vdd vss top bottom vb vref bias"


def test_a_cell_with_other_ports_fails():
    wrong = SCHEMATIC.replace(".subckt bias top bottom vref vb vdd vss", ".subckt bias top bottom vref vdd vss")
    with pytest.raises(channel.BenchError, match="not top bottom vref vb vdd vss"):
        bias.ports_of(wrong, "bias")


def test_replica_and_core_in_the_schematic():
    assert bias.nmos_on(SCHEMATIC, "vref", "vref", "vss") == ["xrep"]
    assert bias.nmos_on(SCHEMATIC, ".*", "na", "ns") == ["xm2"]


def test_replica_and_core_in_an_extracted_netlist():
    assert bias.nmos_on(EXTRACTED, "vref", "vref", "vss") == ["x3"]
    # one finger written source first, one drain first; the dummy and the reference device stay out
    assert bias.nmos_on(EXTRACTED, ".*", "na", "ns") == ["x1", "x2"]


def test_zero_state_of_the_schematic():
    state = bias.zero_state(SCHEMATIC, 3.3)
    assert state == {
        "v(vref)": 0.0, "v(vb)": 0.0, "v(top)": 0.0, "v(bottom)": 0.0,
        "v(xdut.na)": 0.0, "v(xdut.ns)": 0.0, "v(xdut.pb)": 3.3,
    }


def test_zero_state_sets_every_piece_of_an_extracted_net():
    state = bias.zero_state(EXTRACTED, 3.0)
    assert state["v(xdut.na__a_10_20t0)"] == 0.0
    assert state["v(xdut.ns__a_30_20t1)"] == 0.0
    assert state["v(xdut.vref__label3xt0)"] == 0.0
    assert state["v(xdut.vb__label4xt0)"] == 0.0
    assert state["v(xdut.pb)"] == state["v(xdut.pb__label2xt0)"] == 3.0
    assert not any("vss" in node or "vdd" in node for node in state)


def test_zero_state_needs_the_core_nets():
    with pytest.raises(channel.BenchError, match="no net pb"):
        bias.zero_state(SCHEMATIC.replace("pb", "pm"), 3.3)


# the bench under a fake ngspice

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    kit = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("set ngbehavior=hsa\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text(".lib cornerMOShv.lib mos_tt\n")
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def fake_ngspice(folder, files):
    """An ngspice that writes the given files into its working folder."""
    lines = ["#!/bin/sh"]
    for name, text in files.items():
        lines += [f"cat > {name} <<'END'", text.rstrip("\n"), "END"]
    path = folder / "bin/ngspice"
    path.write_text("\n".join(lines) + "\n")
    path.chmod(0o755)


def op_text(values):
    return " ".join(values) + "\n" + " ".join(f"{value:.9e}" for value in values.values()) + "\n"


def test_the_bias_bench_prints_every_figure(signoff, capsys):
    fake_ngspice(signoff, {"bias_op.txt": op_text(op_row())})
    bias.main(["bias"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tap_error_mv"]) == pytest.approx(0.0)
    assert float(printed["dv7_mv"]) == pytest.approx(8.0)
    assert len(printed) == 16
    deck = (signoff / "run/bias.sp").read_text()
    assert "xdut top bottom vref vb vdd vss bias" in deck
    assert "vil top t0 dc 0" in deck
    assert "xseg7 t6 bottom vss ladder_segment" in deck
    assert "let iref = abs(@n.xdut.xrep.nsg13_hv_nmos[ids])" in deck
    assert deck.index(".option klu") < deck.index(".control")


@pytest.mark.parametrize("spoil", ["missing", "garbled"])
def test_the_bias_bench_exits_on_a_missing_or_garbled_figure(signoff, capsys, spoil):
    values = op_row()
    text = op_text(values)
    if spoil == "missing":
        del values["idd"]
        text = op_text(values)
    else:
        text = text.replace(f"{values['idd']:.9e}", "9.0e-07x")
    fake_ngspice(signoff, {"bias_op.txt": text})
    with pytest.raises(SystemExit) as exit:
        bias.main(["bias"])
    assert exit.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_the_bias_bench_exits_without_an_output_file(signoff, capsys):
    fake_ngspice(signoff, {})
    with pytest.raises(SystemExit) as exit:
        bias.main(["bias"])
    assert "cannot read" in str(exit.value.code)
    assert capsys.readouterr().out == ""


def test_the_startup_bench_reads_both_cases(signoff, capsys):
    time = bench_grid()
    ramp = signoff / "ramp.txt"
    write_ramp(ramp, time, settling(60e-6, time))
    nodeset = op_row(il=STEADY["il"] * 1.02)
    fake_ngspice(signoff, {"steady_op.txt": op_text(op_row()), "ramp.txt": ramp.read_text(), "nodeset_op.txt": op_text(nodeset)})
    bias.main(["startup"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["current_error_pct"]) == pytest.approx(2.0, rel=1e-4)
    assert float(printed["il_ramp_pct"]) < 0.1
    deck = (signoff / "run/startup_nodeset.sp").read_text()
    assert ".nodeset v(vref)=0 v(vb)=0 v(top)=0 v(bottom)=0 v(xdut.na)=0 v(xdut.ns)=0 v(xdut.pb)=3.3" in deck
    ramp_deck = (signoff / "run/startup.sp").read_text()
    assert "pwl(0 0 1e-05 3.3 0.0001 3.3" in ramp_deck
    assert f"tran {bias.STEP:g} {bias.STOP:g} 0 {bias.STEP:g}" in ramp_deck
    assert ".option klu" in deck and ".option klu" in ramp_deck


def test_the_temperature_bench_runs_each_temperature(signoff, capsys):
    files = {f"temperature_{temp}.txt": op_text(op_row(iref=(3.6 + temp / 100) * 1e-9)) for temp in bias.TEMPERATURES}
    fake_ngspice(signoff, files)
    bias.main(["temperature"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iref_85c_na"]) == pytest.approx(4.45)
    deck = (signoff / "run/temperature.sp").read_text()
    assert deck.index("option temp=0") < deck.index("option temp=27") < deck.index("option temp=85")
    assert ".option klu" in deck


def test_a_bench_without_a_replica_fails(signoff):
    (signoff / "cells.spice").write_text(SCHEMATIC.replace("xrep vref vref vss", "xrep vref vb vss"))
    with pytest.raises(SystemExit) as exit:
        bias.main(["bias"])
    assert "no NMOS with drain and gate on vref" in str(exit.value.code)


def test_an_unknown_bench_fails():
    with pytest.raises(SystemExit) as exit:
        bias.main(["ratio"])
    assert "usage" in str(exit.value.code)
