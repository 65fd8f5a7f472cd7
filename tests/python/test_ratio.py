import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import ratio  # noqa: E402
import spacing  # noqa: E402
from channel import BenchError  # noqa: E402

GRID = np.geomspace(5e3, 400e3, 381)
DESIGN = spacing.design_ratio(8)


def bandpass(frequency, fc, q=10.0):
    s = 1j * frequency / fc
    return np.abs((s / q) / (s * s + s / q + 1))


def geometric(factors=None):
    """Eight centres from 20 kHz at the design ratio, pair k scaled by factors[k]."""
    factors = factors or {}
    centres = [20e3]
    for k in range(7):
        centres.append(centres[-1] * DESIGN * factors.get(k, 1.0))
    return centres


def write_run(folder, centres, magnitudes=None):
    columns = {f"mag{k}": bandpass(GRID, fc) for k, fc in enumerate(centres)}
    columns.update(magnitudes or {})
    names = list(columns)
    rows = [" ".join(["frequency", *names])]
    rows += [" ".join(f"{value:.10e}" for value in (f, *(columns[n][i] for n in names))) for i, f in enumerate(GRID)]
    (folder / "ratio_ac.txt").write_text("\n".join(rows) + "\n")
    return folder


def figures_of(folder):
    return dict(ratio.ratio(folder))


def test_a_geometric_array_has_no_ratio_error(tmp_path):
    figures = figures_of(write_run(tmp_path, geometric()))
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["fc_bottom_hz"] == pytest.approx(20e3, rel=1e-4)
    assert figures["fc_top_hz"] == pytest.approx(100e3, rel=1e-4)
    assert [figures[f"ratio{k}"] for k in range(7)] == pytest.approx([DESIGN] * 7, rel=1e-4)
    assert figures["peak_gain_min"] == pytest.approx(1.0, rel=1e-3)
    assert figures["peak_gain_max"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("low, high", [(2, 5), (5, 2)])
def test_the_least_and_greatest_peak_gain_are_picked_in_either_order(tmp_path, low, high):
    centres = geometric()
    magnitudes = {f"mag{low}": 0.8 * bandpass(GRID, centres[low]), f"mag{high}": 1.1 * bandpass(GRID, centres[high])}
    figures = figures_of(write_run(tmp_path, centres, magnitudes))
    assert figures["peak_gain_min"] == pytest.approx(0.8, rel=1e-3)
    assert figures["peak_gain_max"] == pytest.approx(1.1, rel=1e-3)


@pytest.mark.parametrize("factor", [1.0805, 0.9195])
def test_a_pair_just_past_8_percent_either_way_reads_past_it(tmp_path, factor):
    figures = figures_of(write_run(tmp_path, geometric({3: factor})))
    assert 8.0 < figures["ratio_error_pct"] < 8.1
    assert figures["worst_pair"] == 3


@pytest.mark.parametrize("factor", [1.0795, 0.9205])
def test_a_pair_just_inside_8_percent_either_way_reads_inside_it(tmp_path, factor):
    assert 7.9 < figures_of(write_run(tmp_path, geometric({3: factor})))["ratio_error_pct"] < 8.0


@pytest.mark.parametrize("low_pair, high_pair", [(1, 5), (5, 1)])
def test_the_worst_pair_is_picked_in_either_order(tmp_path, low_pair, high_pair):
    figures = figures_of(write_run(tmp_path, geometric({low_pair: 1.03, high_pair: 0.95})))
    assert figures["ratio_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["worst_pair"] == high_pair


def test_a_channel_with_no_peak_fails(tmp_path):
    flat = 1 / np.sqrt(1 + (GRID / 1e6) ** 2)
    with pytest.raises(BenchError, match="out4"):
        ratio.ratio(write_run(tmp_path, geometric(), {"mag4": flat}))


def test_a_missing_output_fails(tmp_path):
    write_run(tmp_path, geometric()[:7])
    with pytest.raises(Exception, match="mag7"):
        ratio.ratio(tmp_path)


@pytest.mark.parametrize("garble", ["nan", "1.0e-3x", ""])
def test_a_garbled_ac_file_fails(tmp_path, garble):
    write_run(tmp_path, geometric())
    path = tmp_path / "ratio_ac.txt"
    lines = path.read_text().splitlines()
    words = lines[100].split()
    words[3] = garble
    lines[100] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(Exception):
        ratio.ratio(tmp_path)


def test_an_empty_ac_file_fails(tmp_path):
    write_run(tmp_path, geometric())
    (tmp_path / "ratio_ac.txt").write_text("")
    with pytest.raises(Exception, match="empty"):
        ratio.ratio(tmp_path)


def test_the_post_script_exits_non_zero_without_its_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        ratio.main()
    assert exit_info.value.code not in (0, None)


def test_the_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, geometric({2: 1.05}))))
    ratio.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["ratio_error_pct"]), 5.0, abs_tol=0.01)
