import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq


class MeasureError(Exception):
    pass


class NarrowPeakError(MeasureError):
    pass


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    lines = text.splitlines()

    # header
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}, line 1: the header holds no vector names")
    # without wr_vecnames the first line is already data
    if all(_is_number(token) for token in header):
        raise MeasureError(f"{path}, line 1: the header holds numbers, not vector names (set wr_vecnames)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}, line 1: repeated vector names {', '.join(repeated)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(tokens)} values where the header names {len(header)}")
        row = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path}, line {number}: '{token}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: non-finite value '{token}'")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} has a header and no data rows")

    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(header)}
    missing = [name for name in (names or []) if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)} (it holds {', '.join(header)})")
    return columns


def _curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError(f"x and y must be 1-D arrays of one length, not {x.shape} and {y.shape}")
    if len(x) < 4:
        raise MeasureError(f"a curve of {len(x)} points is too short to measure")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the curve holds non-finite values")
    return x, y


def harmonics(x, y, amplitude, count=9, points=1024):
    """Magnitudes of harmonics 1..count of y(x) driven by amplitude * sin(theta) about x = 0."""
    x, y = _curve(x, y)
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x must be strictly increasing")
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude} must be positive")
    if -amplitude < x[0] or amplitude > x[-1]:
        raise MeasureError(f"a swing of +-{amplitude:g} leaves the curve's range {x[0]:g} .. {x[-1]:g}")
    if count < 1 or 2 * count >= points:
        raise MeasureError(f"{points} phase points cannot resolve {count} harmonics")

    theta = 2 * np.pi * np.arange(points) / points
    drive = np.clip(amplitude * np.sin(theta), x[0], x[-1])
    response = CubicSpline(x, y)(drive)
    spectrum = np.fft.rfft(response)
    return 2 * np.abs(spectrum[1:count + 1]) / points


def thd(x, y, amplitude, count=9, points=1024):
    """Total harmonic distortion over harmonics 2..count, as a fraction of harmonic 1."""
    if count < 2:
        raise MeasureError(f"thd needs at least harmonic 2, not count {count}")
    magnitudes = harmonics(x, y, amplitude, count, points)
    # a flat curve leaves rounding noise in harmonic 1, so compare it with the curve's own scale
    scale = np.max(np.abs(np.asarray(y, dtype=float)))
    if not magnitudes[0] > 1e-12 * scale:
        raise MeasureError(f"harmonic 1 is zero at amplitude {amplitude:g}")
    return float(np.sqrt(np.sum(magnitudes[1:] ** 2)) / magnitudes[0])


def amplitude_for_thd(x, y, target=0.01, low=0.01, high=0.5, count=9, points=1024):
    """Drive amplitude at which thd() reaches target, searched between low and high."""
    x, y = _curve(x, y)
    if not 0 < low < high:
        raise MeasureError(f"the search bounds {low:g} .. {high:g} must satisfy 0 < low < high")
    reach = min(-x[0], x[-1])
    if high > reach:
        raise MeasureError(f"the search bound {high:g} exceeds the curve's range of +-{reach:g}")

    at_high = thd(x, y, high, count, points)
    if at_high < target:
        raise MeasureError(f"target not reached within the search bound: thd {at_high:.3g} at {high:g}")
    at_low = thd(x, y, low, count, points)
    if at_low > target:
        raise MeasureError(f"thd {at_low:.3g} at {low:g} is already above the target {target:g}")

    # thd may turn over beyond the crossing, so only the end signs are relied on
    return brentq(lambda amplitude: thd(x, y, amplitude, count, points) - target, low, high, xtol=1e-12, rtol=1e-6)


def slope_at(x, y, x0=0.0, half_width=0.01, degree=3):
    """dy/dx at x0 from a least-squares polynomial over the points within half_width of x0."""
    x, y = _curve(x, y)
    if not half_width > 0 or degree < 1:
        raise MeasureError(f"half width {half_width:g} and degree {degree} must both be positive")
    if not x.min() <= x0 <= x.max():
        raise MeasureError(f"x0 = {x0:g} lies outside the curve's range {x.min():g} .. {x.max():g}")
    window = np.abs(x - x0) <= half_width
    found = int(np.count_nonzero(window))
    if found < degree + 2:
        raise MeasureError(f"{found} points within {half_width:g} of {x0:g}, a degree {degree} fit needs {degree + 2}")

    # fit in a normalised offset to keep the system well conditioned
    offset = (x[window] - x0) / half_width
    coefficients = np.polynomial.polynomial.polyfit(offset, y[window], degree)
    return float(coefficients[1] / half_width)


@dataclass(frozen=True)
class Resonance:
    fc: float
    peak: float
    f_low: float
    f_high: float
    q: float


def _spectrum(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise MeasureError(
            f"frequency and {name} must be 1-D arrays of one length, not {frequency.shape} and {values.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError(f"the frequency or {name} values are not all finite")
    if len(frequency) >= 1 and not frequency[0] > 0:
        raise MeasureError(f"frequency must be positive, not {frequency[0]:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be strictly increasing")
    return frequency, values


def _crossing(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def resonance(frequency, magnitude):
    """Centre, peak and -3 dB edges of a bandpass response given as linear |H| against frequency."""
    frequency, magnitude = _spectrum(frequency, magnitude, "magnitude")
    if len(frequency) < 5:
        raise MeasureError(f"a response of {len(frequency)} points is too short, at least 5 are needed")
    if np.any(magnitude <= 0):
        raise MeasureError("the magnitude must be positive at every frequency")
    x = np.log(frequency)
    y = 20 * np.log10(magnitude)

    # peak
    top = int(np.argmax(magnitude))
    if top == 0 or top == len(frequency) - 1:
        end = "lower" if top == 0 else "upper"
        raise MeasureError(f"the peak lies at the {end} end of the grid ({frequency[top]:g} Hz)")
    # argmax takes the first maximum, so the left point lies strictly lower and the parabola is concave
    a, b, c = np.polyfit(x[top - 1:top + 2] - x[top], y[top - 1:top + 2], 2)
    vertex = -b / (2 * a)
    fc = float(np.exp(x[top] + vertex))
    peak_db = c - b * b / (4 * a)
    level = peak_db - 10 * math.log10(2)
    if y[top] < level:
        raise NarrowPeakError(
            f"the peak near {fc:g} Hz is narrower than the grid step (its highest sample lies below the -3 dB level)")

    # -3 dB edges
    below = np.flatnonzero(y[:top] < level)
    if len(below) == 0:
        raise MeasureError(f"lower -3 dB edge beyond the grid (the response at {frequency[0]:g} Hz is still above it)")
    index = below[-1]
    f_low = float(np.exp(_crossing(x[index], y[index], x[index + 1], y[index + 1], level)))
    above = np.flatnonzero(y[top + 1:] < level)
    if len(above) == 0:
        raise MeasureError(f"upper -3 dB edge beyond the grid (the response at {frequency[-1]:g} Hz is still above it)")
    index = top + 1 + above[0]
    f_high = float(np.exp(_crossing(x[index - 1], y[index - 1], x[index], y[index], level)))

    return Resonance(fc, float(10 ** (peak_db / 20)), f_low, f_high, fc / (f_high - f_low))


def refined_grid(resonance, points=201, span=1.5):
    """Log-spaced frequencies for a second .ac run that holds both -3 dB edges of a resonance with margin."""
    if int(points) != points or points < 21:
        raise MeasureError(f"a refined grid needs at least 21 points, not {points}")
    if not (math.isfinite(span) and span > 1):
        raise MeasureError(f"the span factor must exceed 1, not {span:g}")
    fc, f_low, f_high = float(resonance.fc), float(resonance.f_low), float(resonance.f_high)
    if not (math.isfinite(f_high) and 0 < f_low < fc < f_high):
        raise MeasureError(f"the edges {f_low:g} .. {f_high:g} Hz do not enclose the centre {fc:g} Hz")

    start = fc - span * (fc - f_low)
    # a low Q pushes the stretched edge below zero, so scale the edge down instead
    if start <= 0:
        start = f_low / span
    stop = fc + span * (f_high - fc)
    return np.geomspace(start, stop, int(points))


def next_grid(frequency, magnitude, points=201, span=1.5):
    """Frequencies for a second .ac run: around both -3 dB edges of the first, or between the
    neighbours of its highest sample where the peak is narrower than the first grid's step."""
    try:
        return refined_grid(resonance(frequency, magnitude), points, span)
    except NarrowPeakError:
        top = int(np.argmax(magnitude))
        return np.geomspace(frequency[top - 1], frequency[top + 1], int(points))


class Run(NamedTuple):
    fc_low: float
    fc_high: float
    first: int
    last: int
    low_is_bound: bool
    high_is_bound: bool


def in_window_run(fcs, qs, target=50e3, low=7.5, high=12.5):
    """Centre frequency range of the run of in-window Q points in a tuning sweep that holds the target setting.

    The window may go on past either end of the sweep. Where the run reaches the start, fc_low is an upper
    bound of the window's lower end and low_is_bound is set. Where it reaches the end, fc_high is a lower
    bound of its upper end and high_is_bound is set.
    """
    try:
        fcs = np.asarray(fcs, dtype=float)
        qs = np.asarray(qs, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the sweep holds a value that is not a number ({error})") from None
    if fcs.ndim != 1 or qs.shape != fcs.shape:
        raise MeasureError(f"fcs and qs must be 1-D sequences of one length, not {fcs.shape} and {qs.shape}")
    if len(fcs) < 2:
        raise MeasureError(f"a sweep of {len(fcs)} points cannot bracket the target")
    if not np.all(np.isfinite(fcs)):
        raise MeasureError("the sweep's centre frequencies are not all finite")
    if not low <= high:
        raise MeasureError(f"the Q window {low:g} .. {high:g} is empty")

    # target setting
    pairs = [index for index in range(len(fcs) - 1) if fcs[index] <= target <= fcs[index + 1]]
    if not pairs:
        raise MeasureError(
            f"no two consecutive points bracket the target {target:g} Hz ({fcs.min():g} .. {fcs.max():g} Hz)")
    # a point exactly on the target makes two pairs from one crossing
    crossings = [index for index in pairs if index - 1 not in pairs or fcs[index] != target]
    if len(crossings) > 1:
        raise MeasureError(f"the sweep reaches the target {target:g} Hz more than once")
    first = pairs[0]

    # nan fails both comparisons, so an unmeasured Q counts as outside
    inside = (qs >= low) & (qs <= high)
    if not (inside[first] and inside[first + 1]):
        raise MeasureError(
            f"the {target / 1e3:g} kHz setting is outside the Q window {low:g} .. {high:g} "
            f"(Q {qs[first]:g} and {qs[first + 1]:g})")

    # grow the run
    last = first + 1
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < len(fcs) - 1 and inside[last + 1]:
        last += 1

    run = fcs[first:last + 1]
    return Run(float(run.min()), float(run.max()), first, last, first == 0, last == len(fcs) - 1)


def least_and_greatest(values):
    """Smallest and largest of a non-empty sequence of finite numbers."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take the least and greatest of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the values are not all finite")
    return float(values.min()), float(values.max())


def worse_of(values, bound):
    """The value of one figure that lies nearer its row's bound: the greatest for a max row, the least for a min row."""
    if bound not in ("max", "min"):
        raise MeasureError(f"the bound is max or min, not {bound!r}")
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worse of")
    for value in values:
        if value is None:
            raise MeasureError("a value is missing")
        if not math.isfinite(value):
            raise MeasureError(f"the value {value} is not finite")
    return float(max(values) if bound == "max" else min(values))


def transient_harmonics(time, signal, frequency, periods, settle_periods=20, count=9, samples_per_period=256):
    """Magnitudes of harmonics 1..count of whole periods of a transient record, after settle_periods periods."""
    time, signal = _curve(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be strictly increasing")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"the frequency must be positive, not {frequency:g}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, not {periods}")
    if not settle_periods >= 0:
        raise MeasureError(f"settle_periods must not be negative, not {settle_periods}")
    if count < 2:
        raise MeasureError(f"thd needs at least harmonic 2, not count {count}")
    if samples_per_period <= 2 * count:
        raise MeasureError(f"{samples_per_period} samples per period cannot resolve {count} harmonics")
    periods = int(periods)

    # window
    period = 1 / frequency
    stop = time[0] + (settle_periods + periods) * period
    start = stop - periods * period
    # the simulator's last step may land a rounding error short of tstop
    if time[-1] < stop - 1e-9 * period:
        raise MeasureError(
            f"the record ends at {time[-1]:g} s, {settle_periods:g} + {periods} periods need it to reach {stop:g} s")
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = min(int(np.searchsorted(time, stop)) + 3, len(time))
    if last - first < 4:
        raise MeasureError("the record holds too few samples in the analysis window")

    # resample and transform
    points = samples_per_period * periods
    uniform = start + np.arange(points) * (periods * period / points)
    resampled = CubicSpline(time[first:last], signal[first:last])(np.minimum(uniform, time[-1]))
    spectrum = np.fft.rfft(resampled)
    magnitudes = 2 * np.abs(spectrum[periods * np.arange(1, count + 1)]) / points
    scale = np.max(np.abs(signal[first:last]))
    if not magnitudes[0] > 1e-12 * scale:
        raise MeasureError(f"harmonic 1 at {frequency:g} Hz is zero")
    return magnitudes


def thd_transient(time, signal, frequency, periods, settle_periods=20, count=9, samples_per_period=256):
    """THD over harmonics 2..count of whole periods of a transient record, after settle_periods periods."""
    magnitudes = transient_harmonics(time, signal, frequency, periods, settle_periods, count, samples_per_period)
    return float(np.sqrt(np.sum(magnitudes[1:] ** 2)) / magnitudes[0])


def _density_at(frequency, density, point):
    index = min(max(int(np.searchsorted(frequency, point)), 1), len(frequency) - 1)
    f0, f1 = frequency[index - 1], frequency[index]
    d0, d1 = density[index - 1], density[index]
    # a zero has no logarithm, so fall back to linear interpolation there
    if d0 <= 0 or d1 <= 0:
        return d0 + (d1 - d0) * (point - f0) / (f1 - f0)
    weight = math.log(point / f0) / math.log(f1 / f0)
    return math.exp(math.log(d0) + weight * math.log(d1 / d0))


def band_noise(frequency, density, f_low, f_high):
    """Rms over f_low .. f_high of a spectral density such as ngspice's onoise_spectrum."""
    frequency, density = _spectrum(frequency, density, "density")
    if len(frequency) < 2:
        raise MeasureError(f"a spectrum of {len(frequency)} points cannot be integrated")
    if np.any(density < 0):
        raise MeasureError("the density is negative somewhere")
    if not f_low < f_high:
        raise MeasureError(f"the band {f_low:g} .. {f_high:g} Hz is empty")
    if f_low < frequency[0] or f_high > frequency[-1]:
        raise MeasureError(
            f"the band {f_low:g} .. {f_high:g} Hz leaves the grid {frequency[0]:g} .. {frequency[-1]:g} Hz")

    inner = (frequency > f_low) & (frequency < f_high)
    band = np.concatenate(([f_low], frequency[inner], [f_high]))
    values = np.concatenate((
        [_density_at(frequency, density, f_low)], density[inner], [_density_at(frequency, density, f_high)]))
    power = values ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(band)) / 2))


class BracketError(MeasureError):
    """The target lies outside the search bounds; calls says how many evaluations were spent."""

    def __init__(self, message, calls):
        super().__init__(message)
        self.calls = calls


def _check_target(target, low, high):
    if not (math.isfinite(target) and target > 0):
        raise MeasureError(f"the target must be positive, not {target:g}")
    if not (math.isfinite(high) and 0 < low < high):
        raise MeasureError(f"the search bounds {low:g} .. {high:g} must satisfy 0 < low < high")


def search_amplitude(evaluate, target, low, high, rel_tol=0.01, max_calls=14):
    """Amplitude at which evaluate(amplitude), a distortion rising with amplitude, reaches target.

    Returns the amplitude, evaluate() measured there and the number of calls made.
    """
    _check_target(target, low, high)
    if not rel_tol > 0:
        raise MeasureError(f"the relative tolerance must be positive, not {rel_tol:g}")
    if max_calls < 3:
        raise MeasureError(f"{max_calls} calls leave no room for a search, at least 3 are needed")
    calls = 0

    def measured(amplitude):
        nonlocal calls
        calls += 1
        value = float(evaluate(amplitude))
        if not math.isfinite(value):
            raise MeasureError(f"the evaluation at amplitude {amplitude:g} is not finite ({value})")
        return value

    def offset(value):
        return math.log(value / target) if value > 0 else -math.inf

    # ends
    at_low = measured(low)
    if not at_low < target:
        raise BracketError(f"already above the target at low: {at_low:.4g} at {low:g}, target {target:g}", calls)
    at_high = measured(high)
    if not at_high >= target:
        raise BracketError(f"target not reached within the search bound: {at_high:.4g} at {high:g}, target {target:g}", calls)

    # regula falsi in (log a, log value) with the Illinois halving
    x_low, x_high = math.log(low), math.log(high)
    y_low, y_high = offset(at_low), offset(at_high)
    weight_low, weight_high = y_low, y_high
    side = 0
    while math.expm1(x_high - x_low) >= rel_tol:
        # the closing measurement at the answer needs one call of its own
        if calls >= max_calls - 1:
            raise MeasureError(
                f"no convergence to {rel_tol:g} within {max_calls} calls "
                f"(bracket {math.exp(x_low):.4g} .. {math.exp(x_high):.4g})")
        width = x_high - x_low
        # a zero value has no logarithm, so halve the bracket instead
        if math.isinf(y_low):
            x = x_low + width / 2
        else:
            x = _crossing(x_low, weight_low, x_high, weight_high, 0.0)
            x = min(max(x, x_low + 1e-3 * width), x_high - 1e-3 * width)
        y = offset(measured(math.exp(x)))
        if y >= 0:
            x_high, y_high, weight_high = x, y, y
            if side > 0:
                weight_low /= 2
            side = 1
        else:
            x_low, y_low, weight_low = x, y, y
            if side < 0:
                weight_high /= 2
            side = -1

    # answer
    if math.isinf(y_low):
        x = (x_low + x_high) / 2
    else:
        x = _crossing(x_low, y_low, x_high, y_high, 0.0)
    amplitude = math.exp(x)
    value = measured(amplitude)
    return amplitude, value, calls


class Fit(NamedTuple):
    amplitude: float
    points: dict
    nearest: float
    partner: float


def _log_crossing(first, second, points, target):
    """Amplitude where the line through two points in log amplitude and log value reaches target."""
    x0, x1 = math.log(first), math.log(second)
    y0, y1 = math.log(points[first] / target), math.log(points[second] / target)
    return math.exp(_crossing(x0, y0, x1, y1, 0.0))


def _slope(first, second, points):
    return math.log(points[second] / points[first]) / math.log(second / first)


def fit_amplitude(evaluate, target, points, low, high, slope=None, tolerance=0.005, max_calls=4):
    """Amplitude at which a distortion rising with amplitude reaches target, fitted from points near the answer.

    points maps the amplitudes already measured to their values. A line in log amplitude and log value through
    the bracketing pair, or else through the two points nearest the target, or through a single point at the
    given slope, predicts the answer, and evaluate(amplitude) measures it there. The fit ends when a measured
    value lies within tolerance of the target, and the answer is interpolated between that point and its
    partner (the nearest point across the target, else the next nearest). At most max_calls new points are
    measured; a search that needs more, or whose line does not rise, fails.
    """
    _check_target(target, low, high)
    if not tolerance > 0:
        raise MeasureError(f"the tolerance must be positive, not {tolerance:g}")
    if slope is not None and not (math.isfinite(slope) and slope > 0):
        raise MeasureError(f"the slope must be positive, not {slope:g}")
    points = dict(points)
    if not points:
        raise MeasureError("the fit needs at least one measured point")
    for amplitude, value in points.items():
        if not (math.isfinite(amplitude) and amplitude > 0):
            raise MeasureError(f"the amplitude {amplitude} is not a positive number")
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"the value {value} at amplitude {amplitude:g} is not a positive number")
    calls = 0

    def distance(amplitude):
        return abs(math.log(points[amplitude] / target))

    def ranked():
        # ties go to the lower amplitude, so the order of the points never matters
        return sorted(points, key=lambda amplitude: (distance(amplitude), amplitude))

    def partner_of(nearest):
        side = points[nearest] >= target
        across = [amplitude for amplitude in ranked() if (points[amplitude] >= target) != side]
        if across:
            return across[0]
        others = [amplitude for amplitude in ranked() if amplitude != nearest]
        return others[0] if others else None

    while True:
        nearest = ranked()[0]
        partner = partner_of(nearest)
        if partner is None:
            if slope is None:
                raise MeasureError("one point and no slope cannot predict the answer")
            line = slope
        else:
            line = _slope(nearest, partner, points)
            if not (math.isfinite(line) and line > 0):
                raise MeasureError(
                    f"the points at {nearest:g} and {partner:g} do not rise with amplitude "
                    f"({points[nearest]:.4g} and {points[partner]:.4g})")

        # answer
        if distance(nearest) <= math.log1p(tolerance):
            if partner is None:
                answer = nearest * (target / points[nearest]) ** (1 / line)
            else:
                answer = _log_crossing(nearest, partner, points, target)
            return Fit(answer, points, nearest, partner)

        # next point
        if calls >= max_calls:
            raise MeasureError(
                f"no point within {tolerance:.1%} of the target after {calls} more points "
                f"(nearest {points[nearest]:.4g} at {nearest:g})")
        guess = nearest * (target / points[nearest]) ** (1 / line)
        # an extrapolated line is trusted over a factor of two at most
        span = (min(points) / 2, max(points) * 2)
        guess = min(max(guess, span[0]), span[1])
        if not low <= guess <= high:
            raise MeasureError(f"the fit puts the target at {guess:g}, outside the search bounds {low:g} .. {high:g}")
        if any(abs(math.log(guess / amplitude)) < 1e-4 for amplitude in points):
            raise MeasureError(f"the fit repeats the point at {guess:g}")
        calls += 1
        value = float(evaluate(guess))
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"the value {value} at amplitude {guess:g} is not a positive number")
        points[guess] = value
