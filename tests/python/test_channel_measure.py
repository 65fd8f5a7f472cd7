import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

FC = 50e3
COARSE = np.logspace(3, 6, 121)
# half a coarse step above 50 kHz, the worst place for a sample
OFF_GRID = FC * 10 ** (1 / 80)


def bandpass(frequency, fc, q):
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * fc
    return np.abs((w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0))


# resonance

@pytest.mark.parametrize("fc", [FC, OFF_GRID])
@pytest.mark.parametrize("q", [2, 10, 100])
def test_refined_grid_recovers_centre_and_q(fc, q):
    coarse = measure.resonance(COARSE, bandpass(COARSE, fc, q))
    fine = measure.refined_grid(coarse)
    found = measure.resonance(fine, bandpass(fine, fc, q))
    assert found.fc == pytest.approx(fc, rel=0.01)
    assert found.q == pytest.approx(q, rel=0.01)
    assert found.peak == pytest.approx(1, rel=0.01)
    assert fine[0] < found.f_low < found.f_high < fine[-1]


# the ac bench's first grid (a quarter to four times the guess at 167 points per decade) and the
# tune bench's (1 Hz to 1 GHz at 23 per decade), each with the centre half a step off the samples
BENCH_GRIDS = [
    (np.geomspace(FC / 4, FC * 4, 201), [10, 100, 300]),
    (np.geomspace(1.0, 1e9, 208), [7.5, 10, 12.5]),
]


@pytest.mark.parametrize("grid, qs", BENCH_GRIDS)
def test_next_grid_keeps_a_peak_narrower_than_the_first_step(grid, qs):
    step = grid[1] / grid[0]
    fc = grid[np.searchsorted(grid, FC)] * math.sqrt(step)
    for q in qs:
        fine = measure.next_grid(grid, bandpass(grid, fc, q))
        found = measure.resonance(fine, bandpass(fine, fc, q))
        assert found.fc == pytest.approx(fc, rel=0.01), q
        assert found.q == pytest.approx(q, rel=0.01), q


def test_next_grid_spans_the_top_samples_neighbours_when_the_peak_is_narrower_than_a_step():
    # a shoulder 0.5 dB down on one side and a 40 dB fall on the other put the parabola's top 4.8 dB
    # above the highest sample
    frequency = np.array([1e3, 2e3, 3e3, 4e3, 5e3, 6e3, 7e3])
    magnitude = 10 ** (np.array([-60, -50, -0.5, 0, -40, -50, -60]) / 20)
    with pytest.raises(measure.NarrowPeakError):
        measure.resonance(frequency, magnitude)
    grid = measure.next_grid(frequency, magnitude, points=41)
    assert (grid[0], grid[-1], len(grid)) == pytest.approx((3e3, 5e3, 41))


# only Q 2 is asked of the coarse grid alone, because at Q 10 the 6 % step is wider than half the
# bandwidth and the chord in dB puts both edges inside, which raises Q by about 5 %
@pytest.mark.parametrize("fc", [FC, OFF_GRID])
def test_coarse_grid_alone_recovers_a_low_q(fc):
    found = measure.resonance(COARSE, bandpass(COARSE, fc, 2))
    assert found.fc == pytest.approx(fc, rel=0.01)
    assert found.q == pytest.approx(2, rel=0.01)


def test_edges_beyond_the_grid_fail():
    short = np.geomspace(1e3, 51.5e3, 80)
    with pytest.raises(measure.MeasureError, match="upper -3 dB edge beyond the grid"):
        measure.resonance(short, bandpass(short, FC, 10))
    short = np.geomspace(48.5e3, 1e6, 80)
    with pytest.raises(measure.MeasureError, match="lower -3 dB edge beyond the grid"):
        measure.resonance(short, bandpass(short, FC, 10))


def test_peak_at_the_grid_end_fails():
    below = np.geomspace(1e3, 40e3, 60)
    with pytest.raises(measure.MeasureError, match="upper end of the grid"):
        measure.resonance(below, bandpass(below, FC, 10))
    above = np.geomspace(60e3, 1e6, 60)
    with pytest.raises(measure.MeasureError, match="lower end of the grid"):
        measure.resonance(above, bandpass(above, FC, 10))


@pytest.mark.parametrize("higher, lower", [(80e3, 20e3), (20e3, 80e3)])
def test_resonance_takes_the_higher_of_two_peaks(higher, lower):
    frequency = np.geomspace(2e3, 1e6, 400)
    found = measure.resonance(frequency, bandpass(frequency, higher, 10) + 0.5 * bandpass(frequency, lower, 10))
    assert found.fc == pytest.approx(higher, rel=0.01)
    assert found.q == pytest.approx(10, rel=0.05)


@pytest.mark.parametrize("levels, top", [
    ([-60, -20, -50, -0.5, 0, -40, -60], 4),
    ([-70, -60, 0, -0.5, -50, -20, -60], 2),
])
def test_next_grid_spans_the_neighbours_of_the_highest_sample_past_a_lower_hump(levels, top):
    frequency = np.array([1e3, 2e3, 3e3, 4e3, 5e3, 6e3, 7e3])
    magnitude = 10 ** (np.array(levels) / 20)
    with pytest.raises(measure.NarrowPeakError):
        measure.resonance(frequency, magnitude)
    grid = measure.next_grid(frequency, magnitude, points=41)
    assert (grid[0], grid[-1]) == pytest.approx((frequency[top - 1], frequency[top + 1]))


def test_resonance_rejects_bad_input():
    response = bandpass(COARSE, FC, 2)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.resonance(COARSE[:4], response[:4])
    with pytest.raises(measure.MeasureError, match="strictly increasing"):
        measure.resonance(COARSE[::-1], response)
    with pytest.raises(measure.MeasureError, match="one length"):
        measure.resonance(COARSE, response[1:])
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.resonance(COARSE, -response)


def test_refined_grid_rejects_bad_settings():
    found = measure.resonance(COARSE, bandpass(COARSE, FC, 10))
    with pytest.raises(measure.MeasureError, match="21 points"):
        measure.refined_grid(found, points=20)
    with pytest.raises(measure.MeasureError, match="exceed 1"):
        measure.refined_grid(found, span=1.0)


def test_refined_grid_stays_positive_at_low_q():
    found = measure.resonance(COARSE, bandpass(COARSE, FC, 0.5))
    grid = measure.refined_grid(found, span=3)
    assert 0 < grid[0] < found.f_low and grid[-1] > found.f_high


# Q window

SWEEP = [31e3, 36e3, 41e3, 46e3, 51e3, 56e3, 61e3, 66e3, 71e3]


@pytest.mark.parametrize("qs, expected", [
    ([5, 8, 9, 10, 11, 12, 13, 14, 14], (36e3, 56e3, 1, 5, False, False)),
    ([8, 8, 9, 10, 11, 13, 14, 14, 14], (31e3, 51e3, 0, 4, True, False)),
    ([5, 8, 9, 10, 11, 12, 12, 12, 12], (36e3, 71e3, 1, 8, False, True)),
    ([10, 10, 10, 10, 10, 10, 10, 10, 10], (31e3, 71e3, 0, 8, True, True)),
])
def test_run_reaching_a_sweep_end_gives_a_bound(qs, expected):
    assert measure.in_window_run(SWEEP, qs) == expected


def test_run_ends_are_its_least_and_greatest_fc_not_its_first_and_last():
    sweep = [31e3, 38e3, 36e3, 46e3, 51e3, 56e3, 62e3, 60e3, 71e3]
    run = measure.in_window_run(sweep, [5, 10, 10, 10, 10, 10, 10, 10, 14])
    assert (run.fc_low, run.fc_high, run.first, run.last) == (36e3, 62e3, 1, 7)


def test_run_fields_by_name():
    run = measure.in_window_run(SWEEP, [8, 8, 9, 10, 11, 13, 14, 14, 14])
    assert (run.fc_low, run.fc_high, run.first, run.last) == (31e3, 51e3, 0, 4)
    assert run.low_is_bound and not run.high_is_bound


@pytest.mark.parametrize("qs, expected", [
    ([5, 8, 9, 10, 11, 13, 10, 11, 14], (36e3, 51e3, 1, 4, False, False)),
    ([5, 8, 9, 10, 11, 13, 10, 11, 12], (36e3, 51e3, 1, 4, False, False)),
])
def test_island_above_an_out_of_window_stretch_is_not_counted(qs, expected):
    assert measure.in_window_run(SWEEP, qs) == expected


@pytest.mark.parametrize("qs, expected", [
    ([5, 10, 3, 9, 10, 11, 12, 13, 14], (46e3, 61e3, 3, 6, False, False)),
    ([10, 3, 9, 10, 11, 12, 13, 14, 14], (41e3, 56e3, 2, 5, False, False)),
])
def test_island_below_an_out_of_window_stretch_is_not_counted(qs, expected):
    assert measure.in_window_run(SWEEP, qs) == expected


@pytest.mark.parametrize("qs", [
    [5, 8, 9, 10, 13, 12, 11, 14, 14],
    [5, 8, 9, 7, 10, 11, 12, 14, 14],
    [5, 8, 9, math.nan, 10, 11, 12, 14, 14],
    [10, 10, 10, 10, 13, 10, 10, 10, 10],
    [10, 10, 10, 7.49, 10, 10, 10, 10, 10],
    [10, 10, 10, 10, 12.51, 10, 10, 10, 10],
])
def test_target_setting_outside_the_window_fails(qs):
    with pytest.raises(measure.MeasureError, match="50 kHz setting is outside the Q window"):
        measure.in_window_run(SWEEP, qs)


def test_nan_q_breaks_a_run():
    qs = [5, 8, math.nan, 10, 11, 12, 13, 14, 14]
    assert measure.in_window_run(SWEEP, qs) == (46e3, 56e3, 3, 5, False, False)


@pytest.mark.parametrize("target", [20e3, 80e3])
def test_target_not_bracketed_fails(target):
    with pytest.raises(measure.MeasureError, match="bracket the target"):
        measure.in_window_run(SWEEP, [5, 8, 9, 10, 11, 12, 13, 14, 14], target=target)


def test_target_on_a_sweep_point_is_one_crossing():
    sweep = [31e3, 36e3, 41e3, 46e3, 50e3, 56e3, 61e3, 66e3, 71e3]
    assert measure.in_window_run(sweep, [5, 8, 9, 10, 11, 12, 13, 14, 14]) == (36e3, 56e3, 1, 5, False, False)


def test_sweep_crossing_the_target_twice_fails():
    sweep = [31e3, 41e3, 51e3, 45e3, 55e3, 61e3]
    with pytest.raises(measure.MeasureError, match="more than once"):
        measure.in_window_run(sweep, [5, 10, 10, 10, 10, 14])


@pytest.mark.parametrize("fcs, qs, says", [
    (SWEEP, [10] * 8, "one length"),
    (SWEEP[:-1], [10] * 9, "one length"),
    ([SWEEP, SWEEP], [[10] * 9] * 2, "one length"),
    ([50e3], [10], "cannot bracket"),
    (SWEEP[:4] + [math.nan] + SWEEP[5:], [10] * 9, "not all finite"),
    (SWEEP[:8] + [math.inf], [10] * 9, "not all finite"),
    (SWEEP, [10, 10, 10, 10, "ten", 10, 10, 10, 10], "not a number"),
    (SWEEP[:3] + ["46 kHz"] + SWEEP[4:], [10] * 9, "not a number"),
    (SWEEP, [10, 10, 10, [10, 11], 10, 10, 10, 10, 10], "not a number"),
])
def test_garbled_sweep_fails(fcs, qs, says):
    with pytest.raises(measure.MeasureError, match=says):
        measure.in_window_run(fcs, qs)


@pytest.mark.parametrize("lower, upper, expected", [
    (7.5, 12.5, (36e3, 56e3, 1, 5, False, False)),
    (7.49, 12.51, (41e3, 51e3, 2, 4, False, False)),
])
def test_window_limits_are_inclusive(lower, upper, expected):
    qs = [5, lower, 10, 10, 10, upper, 14, 14, 14]
    assert measure.in_window_run(SWEEP, qs) == expected


@pytest.mark.parametrize("q, inside", [(7.5, True), (7.49, False), (12.5, True), (12.51, False)])
def test_window_limits_at_the_sweep_ends(q, inside):
    run = measure.in_window_run(SWEEP, [q, 10, 10, 10, 10, 10, 10, 10, q])
    assert (run.low_is_bound, run.high_is_bound) == (inside, inside)
    assert (run.fc_low, run.fc_high) == ((31e3, 71e3) if inside else (36e3, 66e3))


def test_least_and_greatest():
    assert measure.least_and_greatest([3.0, -1.5, 2.0]) == (-1.5, 3.0)
    assert measure.least_and_greatest([2.0, -1.5, 3.0]) == (-1.5, 3.0)
    with pytest.raises(measure.MeasureError, match="no values"):
        measure.least_and_greatest([])
    with pytest.raises(measure.MeasureError, match="not all finite"):
        measure.least_and_greatest([1.0, math.nan])


# transient distortion

def transient_record(third, periods, seed=3):
    period = 1 / FC
    stop = periods * period
    steps = np.random.default_rng(seed).uniform(0.2, 1.0, int(periods * 200)) * period / 60
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    phase = 2 * np.pi * FC * time
    settling = 0.5 * np.exp(-time / (2 * period)) * np.cos(1.3 * phase)
    return time, 0.3 + np.sin(phase) + third * np.sin(3 * phase + 0.4) + settling


@pytest.mark.parametrize("third", [0.010, 0.011])
def test_thd_of_a_known_third_harmonic(third):
    time, signal = transient_record(third, 30)
    assert measure.thd_transient(time, signal, FC, 10) == pytest.approx(third, abs=5e-4)
    # the settling term must be what the first 20 periods are skipped for
    assert abs(measure.thd_transient(time, signal, FC, 10, settle_periods=0) - third) > 5e-3


def test_thd_of_a_short_record_fails():
    time, signal = transient_record(0.01, 29)
    with pytest.raises(measure.MeasureError, match="record ends"):
        measure.thd_transient(time, signal, FC, 10)


def test_thd_transient_judges_harmonic_1_against_the_peak_of_the_window():
    # sin^40 holds only even harmonics and almost nothing at the window's ends
    period = 1 / FC
    time = np.arange(30 * 256 + 1) * period / 256
    with pytest.raises(measure.MeasureError, match="harmonic 1 .* is zero"):
        measure.thd_transient(time, np.sin(2 * np.pi * FC * time) ** 40, FC, 10)


def test_thd_transient_rejects_bad_settings():
    time, signal = transient_record(0.01, 30)
    with pytest.raises(measure.MeasureError, match="harmonic 2"):
        measure.thd_transient(time, signal, FC, 10, count=1)
    with pytest.raises(measure.MeasureError, match="cannot resolve"):
        measure.thd_transient(time, signal, FC, 10, count=9, samples_per_period=18)
    with pytest.raises(measure.MeasureError, match="harmonic 1 .* is zero"):
        measure.thd_transient(time, np.zeros_like(time), FC, 10)


# band noise

NOISE_GRID = np.logspace(1, 7, 121)


def test_flat_density_over_a_band():
    density = np.full_like(NOISE_GRID, 1e-8)
    expected = math.sqrt(1e-8 ** 2 * (97e3 - 1.3e3))
    assert measure.band_noise(NOISE_GRID, density, 1.3e3, 97e3) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_density_against_its_integral():
    density = np.sqrt(1e-14 / NOISE_GRID)
    expected = math.sqrt(1e-14 * math.log(97e3 / 1.3e3))
    assert measure.band_noise(NOISE_GRID, density, 1.3e3, 97e3) == pytest.approx(expected, rel=0.005)


def test_band_over_the_whole_grid_takes_the_end_densities_as_they_are():
    frequency = np.array([1e3, 2e3, 4e3, 8e3, 16e3])
    density = np.array([1.0, 1.0, 1.0, 1.0, 4.0]) * 1e-8
    expected = math.sqrt(np.sum((density[1:] ** 2 + density[:-1] ** 2) * np.diff(frequency)) / 2)
    assert measure.band_noise(frequency, density, 1e3, 16e3) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("low, high", [(5.0, 1e3), (1e3, 2e7), (2e3, 1e3)])
def test_band_outside_the_grid_fails(low, high):
    with pytest.raises(measure.MeasureError, match="band"):
        measure.band_noise(NOISE_GRID, np.full_like(NOISE_GRID, 1e-8), low, high)


def test_negative_density_fails():
    density = np.full_like(NOISE_GRID, 1e-8)
    density[40] = -1e-9
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.band_noise(NOISE_GRID, density, 1e3, 1e5)


# amplitude search

A0 = 0.137


class Counted:
    def __init__(self, function):
        self.function = function
        self.calls = 0

    def __call__(self, amplitude):
        self.calls += 1
        return self.function(amplitude)


def square_law(amplitude):
    return 0.01 * (amplitude / A0) ** 2


def bending_law(amplitude):
    return square_law(amplitude) * (1 + (amplitude / 0.3) ** 2) / (1 + (A0 / 0.3) ** 2)


@pytest.mark.parametrize("law", [square_law, bending_law])
def test_search_finds_the_one_percent_amplitude(law):
    evaluate = Counted(law)
    amplitude, value, calls = measure.search_amplitude(evaluate, 0.01, 0.01, 1.0)
    assert amplitude == pytest.approx(A0, rel=0.01)
    assert value == pytest.approx(law(amplitude))
    assert calls == evaluate.calls <= 14


def test_search_bounds_that_miss_the_target_fail():
    with pytest.raises(measure.MeasureError, match="not reached within the search bound"):
        measure.search_amplitude(square_law, 0.01, 0.01, 0.9 * A0)
    with pytest.raises(measure.MeasureError, match="already above the target at low"):
        measure.search_amplitude(square_law, 0.01, 1.1 * A0, 1.0)


def test_search_with_too_few_calls_fails():
    evaluate = Counted(square_law)
    with pytest.raises(measure.MeasureError, match="within 4 calls"):
        measure.search_amplitude(evaluate, 0.01, 0.01, 1.0, max_calls=4)
    assert evaluate.calls <= 4


def test_search_passes_on_a_failed_evaluation():
    def failing(amplitude):
        if amplitude > 0.5:
            raise measure.MeasureError("simulation did not converge")
        return square_law(amplitude)
    with pytest.raises(measure.MeasureError, match="did not converge"):
        measure.search_amplitude(failing, 0.01, 0.01, 1.0)


# amplitude fit

def bending_thd(amplitude):
    """A distortion that reaches 1% at 55.5 mV, rising as the input to the power 0.9 at 10 mV and 0.5 near 1%."""
    x = math.log(amplitude / 0.0555)
    return 0.01 * math.exp(0.5 * x - 0.1 * x * x)


def test_fit_from_two_points_confirms_the_answer_with_one_more():
    evaluate = Counted(bending_thd)
    fit = measure.fit_amplitude(evaluate, 0.01, {a: bending_thd(a) for a in (0.05, 0.07)}, 0.01, 0.5)
    assert fit.amplitude == pytest.approx(0.0555, rel=1e-3)
    assert evaluate.calls == len(fit.points) - 2 <= 2
    assert abs(fit.points[fit.nearest] / 0.01 - 1) <= 0.005
    assert (fit.points[fit.nearest] - 0.01) * (fit.points[fit.partner] - 0.01) < 0


@pytest.mark.parametrize("order", [(0.05, 0.07), (0.07, 0.05)])
def test_fit_does_not_depend_on_the_order_of_the_points(order):
    fits = [measure.fit_amplitude(bending_thd, 0.01, {a: bending_thd(a) for a in pair}, 0.01, 0.5)
            for pair in (order, order[::-1])]
    assert fits[0].amplitude == fits[1].amplitude


@pytest.mark.parametrize("amplitudes", [(0.05, 0.06), (0.06, 0.05)])
def test_fit_takes_the_lower_amplitude_of_two_points_at_the_same_distance(amplitudes):
    # half and twice the target lie at one distance in log value
    points = {amplitudes[0]: 0.5, amplitudes[1]: 2.0} if amplitudes[0] < amplitudes[1] else {amplitudes[1]: 0.5, amplitudes[0]: 2.0}
    fit = measure.fit_amplitude(lambda a: pytest.fail("no point was needed"), 1.0, points, 0.01, 0.5, tolerance=1.5)
    assert fit.nearest == 0.05 and fit.partner == 0.06


@pytest.mark.parametrize("points, nearest", [({0.05: 0.0098, 0.06: 0.0104, 0.07: 0.0108}, 0.05),
                                             ({0.05: 0.0092, 0.06: 0.0097, 0.07: 0.0102}, 0.07)])
def test_fit_interpolates_from_the_nearest_point_and_its_partner_across(points, nearest):
    fit = measure.fit_amplitude(lambda a: pytest.fail("no point was needed"), 0.01, points, 0.01, 0.5, tolerance=0.025)
    assert fit.nearest == nearest and fit.partner == 0.06


def test_fit_accepts_a_point_just_inside_the_tolerance_and_measures_past_it():
    def law(amplitude):
        return 0.01 * (amplitude / 0.06) ** 0.5

    inside = 0.06 * 1.0049 ** 2
    fit = measure.fit_amplitude(lambda a: pytest.fail("no point was needed"), 0.01, {inside: law(inside)}, 0.01, 0.5,
                                slope=0.5)
    assert fit.amplitude == pytest.approx(0.06)
    outside = 0.06 * 1.0051 ** 2
    evaluate = Counted(law)
    fit = measure.fit_amplitude(evaluate, 0.01, {outside: law(outside)}, 0.01, 0.5, slope=0.5)
    assert evaluate.calls == 1 and fit.amplitude == pytest.approx(0.06)


def test_fit_of_one_point_needs_a_slope():
    with pytest.raises(measure.MeasureError, match="no slope"):
        measure.fit_amplitude(bending_thd, 0.01, {0.05: bending_thd(0.05)}, 0.01, 0.5)
    fit = measure.fit_amplitude(bending_thd, 0.01, {0.05: bending_thd(0.05)}, 0.01, 0.5, slope=0.5)
    assert fit.amplitude == pytest.approx(0.0555, rel=1e-3)


def test_fit_of_points_that_do_not_rise_fails():
    with pytest.raises(measure.MeasureError, match="do not rise"):
        measure.fit_amplitude(bending_thd, 0.01, {0.05: 0.012, 0.07: 0.011}, 0.01, 0.5)


def test_fit_beyond_the_bounds_fails():
    with pytest.raises(measure.MeasureError, match="outside the search bounds"):
        measure.fit_amplitude(bending_thd, 0.01, {0.4: 0.004, 0.45: 0.0045}, 0.01, 0.5)


def test_fit_trusts_an_extrapolated_line_over_a_factor_of_two():
    calls = []

    def evaluate(amplitude):
        calls.append(amplitude)
        return square_law(amplitude)

    fit = measure.fit_amplitude(evaluate, 0.01, {0.02: square_law(0.02), 0.021: square_law(0.021)}, 0.01, 1.0, max_calls=8)
    # the line reaches the target at A0, over three times the greater point
    assert calls[0] == pytest.approx(0.042)
    assert fit.amplitude == pytest.approx(A0, rel=1e-3)


def test_fit_past_its_call_count_fails():
    evaluate = Counted(bending_thd)
    with pytest.raises(measure.MeasureError, match="after 1 more points"):
        measure.fit_amplitude(evaluate, 0.01, {0.02: bending_thd(0.02), 0.03: bending_thd(0.03)}, 0.01, 0.5,
                              tolerance=1e-6, max_calls=1)
    assert evaluate.calls == 1


@pytest.mark.parametrize("points, says", [({}, "at least one"), ({0.05: math.nan}, "not a positive number"),
                                          ({0.05: 0.0}, "not a positive number"), ({-0.05: 0.01}, "not a positive number")])
def test_fit_of_garbled_points_fails(points, says):
    with pytest.raises(measure.MeasureError, match=says):
        measure.fit_amplitude(bending_thd, 0.01, points, 0.01, 0.5, slope=0.5)


def test_fit_of_a_garbled_evaluation_fails():
    with pytest.raises(measure.MeasureError, match="not a positive number"):
        measure.fit_amplitude(lambda a: math.nan, 0.01, {0.05: 0.009, 0.07: 0.0095}, 0.01, 0.5)


@pytest.mark.parametrize("settings, says", [(dict(target=0.0), "target"), (dict(low=0.5, high=0.01), "bounds"),
                                            (dict(tolerance=0.0), "tolerance"), (dict(slope=-0.5), "slope")])
def test_fit_rejects_bad_settings(settings, says):
    arguments = dict(target=0.01, low=0.01, high=0.5)
    arguments.update(settings)
    with pytest.raises(measure.MeasureError, match=says):
        measure.fit_amplitude(bending_thd, points={0.05: 0.009}, **arguments)


# transient harmonics

def test_transient_harmonics_give_the_fundamental_and_the_thd():
    time, signal = transient_record(0.01, 30)
    magnitudes = measure.transient_harmonics(time, signal, FC, 10)
    assert magnitudes[0] == pytest.approx(1.0, rel=1e-3)
    assert magnitudes[2] == pytest.approx(0.01, abs=5e-4)
    assert measure.thd_transient(time, signal, FC, 10) == pytest.approx(np.sqrt(np.sum(magnitudes[1:] ** 2)) / magnitudes[0])


# worse of two loads

@pytest.mark.parametrize("values", [[9.2, 10.4], [10.4, 9.2]])
def test_worse_of_a_max_row_is_the_greater(values):
    assert measure.worse_of(values, "max") == 10.4


@pytest.mark.parametrize("values", [[9.2, 10.4], [10.4, 9.2]])
def test_worse_of_a_min_row_is_the_lesser(values):
    assert measure.worse_of(values, "min") == 9.2


@pytest.mark.parametrize("values, says", [
    ([9.2, None], "missing"),
    ([math.nan, 9.2], "not finite"),
    ([9.2, math.inf], "not finite"),
    ([], "no values"),
])
@pytest.mark.parametrize("bound", ["max", "min"])
def test_worse_of_a_missing_or_non_finite_value_fails(values, says, bound):
    with pytest.raises(measure.MeasureError, match=says):
        measure.worse_of(values, bound)


def test_worse_of_needs_a_bound():
    with pytest.raises(measure.MeasureError, match="max or min"):
        measure.worse_of([1.0, 2.0], "greatest")
