import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402
import spacing  # noqa: E402
from channel import BenchError  # noqa: E402


def geometric(n, ratio=None, bottom=20e3):
    ratio = ratio or spacing.design_ratio(n)
    return [bottom * ratio**k for k in range(n)]


def test_the_design_ratio_spans_the_band_by_hand():
    # 5^(1/7) = 1.2585, 5^(1/3) = 1.7100, 5^(1/9) = 1.1958
    assert spacing.design_ratio(8) == pytest.approx(1.25849, abs=1e-5)
    assert spacing.design_ratio(4) == pytest.approx(1.70998, abs=1e-5)
    assert spacing.design_ratio(10) == pytest.approx(1.19581, abs=1e-5)
    with pytest.raises(BenchError):
        spacing.design_ratio(1)


def test_a_geometric_array_over_the_band_has_no_error():
    figures = dict(spacing.spacing_figures(geometric(8)))
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["span"] == pytest.approx(5.0)
    assert figures["span_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["in_order"] == 1.0
    assert figures["fc7_hz"] == pytest.approx(100e3)


@pytest.mark.parametrize("low, high", [(1.0, 3.0), (3.0, 1.0)])
def test_the_worst_pair_is_picked_in_either_order(low, high):
    r = spacing.design_ratio(3)
    centres = [20e3, 20e3 * r * (1 + low / 100)]
    centres.append(centres[1] * r * (1 - high / 100))
    figures = dict(spacing.spacing_figures(centres))
    assert figures["ratio_error_pct"] == pytest.approx(max(low, high))
    assert figures["worst_pair"] == (0.0 if low > high else 1.0)


def test_a_compressed_array_is_reported_short_of_the_band():
    # every ratio 2% short over seven pairs leaves fc7/fc0 at 5 * 0.98^7
    figures = dict(spacing.spacing_figures(geometric(8, spacing.design_ratio(8) * 0.98)))
    assert figures["ratio_error_pct"] == pytest.approx(2.0)
    assert figures["span_error_pct"] == pytest.approx(100 * (0.98**7 - 1))


def test_channels_out_of_order_are_flagged():
    centres = geometric(4)
    centres[1], centres[2] = centres[2], centres[1]
    assert dict(spacing.spacing_figures(centres))["in_order"] == 0.0


@pytest.mark.parametrize("centres", [[], [20e3], [20e3, 0.0], [20e3, -40e3], [20e3, math.nan], [math.inf, 40e3]])
def test_missing_or_garbled_centres_fail(centres):
    with pytest.raises(BenchError):
        spacing.spacing_figures(centres)


def test_one_grid_of_the_bench_finds_a_resonance_as_a_refined_grid_does():
    # a second-order bandpass of Q 8 at 37 kHz, sampled on the bench's grid and on a refined one
    def response(frequency, fc=37e3, q=8.0):
        s = 1j * frequency / fc
        return np.abs((s / q) / (s * s + s / q + 1))

    points = int(round(math.log10(spacing.STOP / spacing.START) * spacing.PER_DECADE)) + 1
    grid = np.geomspace(spacing.START, spacing.STOP, points)
    coarse = measure.resonance(grid, response(grid))
    fine_grid = measure.refined_grid(coarse, points=2001)
    fine = measure.resonance(fine_grid, response(fine_grid))
    assert coarse.fc == pytest.approx(fine.fc, rel=2e-4)
    assert fine.fc == pytest.approx(37e3, rel=1e-5)
