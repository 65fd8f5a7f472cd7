import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq


class MeasureError(Exception):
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
