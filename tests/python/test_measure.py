import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

# the transconductor bench sweeps -0.6 .. 0.6 V in 2 mV steps
GRID = np.linspace(-0.6, 0.6, 601)
HIGH = 0.5


def tanh_thd(ratio):
    """THD of tanh(ratio * sin(theta)) from its odd Fourier sine coefficients."""
    def coefficient(order):
        value, _ = quad(lambda theta: np.tanh(ratio * np.sin(theta)) * np.sin(order * theta), 0, np.pi, limit=200)
        return 2 / np.pi * value
    first = coefficient(1)
    return np.sqrt(sum(coefficient(order) ** 2 for order in (3, 5, 7, 9))) / first


# 1% point of tanh(a sin(theta) / v), as a / v
ONE_PERCENT = brentq(lambda ratio: tanh_thd(ratio) - 0.01, 0.05, 2.0, xtol=1e-12)


def test_the_reference_point_is_near_the_small_signal_estimate():
    assert ONE_PERCENT == pytest.approx(0.35, rel=0.03)


@pytest.mark.parametrize("point", [0.12, 0.3, 0.98 * HIGH])
def test_tanh_one_percent_point_is_recovered(point):
    scale = point / ONE_PERCENT
    found = measure.amplitude_for_thd(GRID, np.tanh(GRID / scale), 0.01, high=HIGH)
    assert found == pytest.approx(point, rel=0.02)


def test_tanh_just_past_the_search_bound_fails():
    scale = 1.02 * HIGH / ONE_PERCENT
    with pytest.raises(measure.MeasureError, match="not reached within the search bound"):
        measure.amplitude_for_thd(GRID, np.tanh(GRID / scale), 0.01, high=HIGH)


def test_search_bound_beyond_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="exceeds"):
        measure.amplitude_for_thd(GRID, np.tanh(GRID / 0.3), 0.01, high=0.7)


@pytest.mark.parametrize("grid", [np.linspace(-0.4, 0.6, 501), np.linspace(-0.6, 0.4, 501)])
def test_search_bound_beyond_the_shorter_side_of_the_sweep_fails(grid):
    with pytest.raises(measure.MeasureError, match=r"exceeds the curve's range of \+-0.4"):
        measure.amplitude_for_thd(grid, np.tanh(grid / 0.3), 0.01, high=0.5)


def test_distortion_already_above_target_at_low_fails():
    with pytest.raises(measure.MeasureError, match="already above"):
        measure.amplitude_for_thd(GRID, np.tanh(GRID / 0.01), 0.01)


def test_linear_transfer_has_no_distortion():
    assert measure.thd(GRID, 3e-5 * GRID, 0.4) < 1e-6


def test_cubic_transfer_matches_the_exact_harmonics():
    cubic, amplitude = 2.0, 0.1
    first = amplitude + 3 * cubic * amplitude ** 3 / 4
    third = cubic * amplitude ** 3 / 4
    assert measure.thd(GRID, GRID + cubic * GRID ** 3, amplitude) == pytest.approx(third / first, rel=0.01)


def test_harmonics_reject_bad_input():
    curve = np.tanh(GRID / 0.3)
    for amplitude in (0.0, -0.1, 0.61):
        with pytest.raises(measure.MeasureError):
            measure.harmonics(GRID, curve, amplitude)
    with pytest.raises(measure.MeasureError, match="strictly increasing"):
        measure.harmonics(GRID[::-1], curve, 0.1)
    with pytest.raises(measure.MeasureError, match="harmonic 1 is zero"):
        measure.thd(GRID, np.zeros_like(GRID), 0.1)


def test_thd_judges_harmonic_1_against_the_peak_of_the_curve():
    # an even curve has no harmonic 1, and this one is almost zero at both ends of the sweep
    with pytest.raises(measure.MeasureError, match="harmonic 1 is zero"):
        measure.thd(GRID, np.exp(-(GRID / 0.05) ** 2), 0.1)


def test_slope_at_zero():
    assert measure.slope_at(GRID, 2 * GRID + 5 * GRID ** 3) == pytest.approx(2, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="fit needs"):
        measure.slope_at(GRID, 2 * GRID, half_width=0.003)


@pytest.mark.parametrize("sweep", [GRID, GRID[::-1]])
def test_slope_at_takes_the_range_of_a_sweep_in_either_direction(sweep):
    assert measure.slope_at(sweep, 2 * sweep) == pytest.approx(2, rel=1e-9)
    for x0 in (-0.61, 0.61):
        with pytest.raises(measure.MeasureError, match="outside the curve's range -0.6 .. 0.6"):
            measure.slope_at(sweep, 2 * sweep, x0)


def test_read_wrdata_reads_a_good_file(tmp_path):
    path = tmp_path / "dc.data"
    path.write_text(" v-sweep          i(vout)\n -6.00000000e-01 -1.25000000e-05 \n\n 0.00000000e+00  2.00000000e-07 \n")
    columns = measure.read_wrdata(path, ["v-sweep", "i(vout)"])
    assert list(columns) == ["v-sweep", "i(vout)"]
    assert columns["v-sweep"].tolist() == [-0.6, 0.0]
    assert columns["i(vout)"].tolist() == [-1.25e-5, 2e-7]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n1 2\n", "line 1"),
    ("v-sweep i(vout)\n", "no data rows"),
    ("v-sweep i(vout)\n0 1\n0.002 1.0e-3x\n", "line 3.*1.0e-3x"),
    ("v-sweep i(vout)\n0 1\n0.002\n", "line 3"),
    ("v-sweep i(vout)\n0 nan\n", "line 2.*non-finite"),
    ("v-sweep i(vout)\n0 1\n", "lacks i\\(vin\\)"),
])
def test_read_wrdata_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message) as raised:
        measure.read_wrdata(path, ["v-sweep", "i(vin)"])
    assert "bad.data" in str(raised.value)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="absent.data"):
        measure.read_wrdata(tmp_path / "absent.data")
