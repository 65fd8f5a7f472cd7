"""Envelope peaks of the 4-channel array under the downward hyperbolic sweep of benches/sweep.sp."""

import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.signal import hilbert

import measure
from channel import BenchError, report

CHANNELS = 4
OUTPUTS = [f"v(out{k})" for k in range(CHANNELS)]
MAGNITUDES = [f"mag{k}" for k in range(CHANNELS)]
# an envelope that never reaches this share of the input amplitude carries no signal
SIGNAL_FLOOR = 0.05
# share of a step by which any step may differ from the first, because wrdata prints nine digits
GRID_TOLERANCE = 1e-3


class Peak(NamedTuple):
    time: float
    height: float
    resolution: float


class Sweep(NamedTuple):
    time: np.ndarray
    step: float
    amplitude: float
    frequency: np.ndarray
    envelopes: list


def uniform_step(time):
    """The step of a uniform time grid, which the analytic signal needs."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise measure.MeasureError(f"a transient of {len(time)} points is too short to measure")
    steps = np.diff(time)
    step = float(steps[0])
    if not step > 0 or np.any(np.abs(steps - step) > GRID_TOLERANCE * step):
        raise measure.MeasureError("the transient is not on a uniform time grid (linearize it in the deck)")
    return step


def envelope(signal):
    """Magnitude of the analytic signal, after the value at t = 0 (the .op) is taken off."""
    signal = np.asarray(signal, dtype=float)
    return np.abs(hilbert(signal - signal[0]))


def resolution(step, fc):
    """The time resolution of a peak: one period of its channel, or the grid step where that is longer."""
    return max(step, 1 / fc)


def envelope_peak(time, values, step, fc, floor):
    """Time and height of an envelope's peak; an envelope without signal or highest at the end of the run fails."""
    top = int(np.argmax(values))
    height = float(values[top])
    if not height >= floor:
        raise BenchError(f"no signal, the envelope stays below {floor * 1e3:.3g} mV")
    span = resolution(step, fc)
    if time[-1] - time[top] < span:
        raise BenchError(f"the envelope is highest at the end of the run ({time[top] * 1e6:.1f} us), so it never peaks")

    # vertex of the parabola through the top three samples
    peak = float(time[top])
    if 0 < top < len(values) - 1:
        left, middle, right = values[top - 1:top + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            peak += step * (left - right) / (2 * curvature)
    return Peak(peak, height, span)


def read_sweep(folder):
    """The input amplitude, sweep frequency and output envelopes of the transient that the deck wrote."""
    data = measure.read_wrdata(Path(folder) / "sweep_tran.txt", ["time", "v(vin)", *OUTPUTS, "fsweep"])
    time = data["time"]
    step = uniform_step(time)
    vin = data["v(vin)"]
    amplitude = float(np.max(np.abs(vin - vin[0])))
    if not amplitude > 0:
        raise BenchError("the input carries no sweep")
    frequency = data["fsweep"]
    if not np.all(frequency > 0):
        raise BenchError("the sweep frequency is not positive throughout")
    return Sweep(time, step, amplitude, frequency, [envelope(data[name]) for name in OUTPUTS])


def read_centres(folder):
    """Each channel's centre frequency from the deck's .ac at the permitted load."""
    data = measure.read_wrdata(Path(folder) / "sweep_ac.txt", ["frequency", *MAGNITUDES])
    return [measure.resonance(data["frequency"], data[name]).fc for name in MAGNITUDES]


def peaks(sweep, centres):
    """The peak of each channel's envelope."""
    if len(centres) != len(sweep.envelopes):
        raise BenchError(f"{len(centres)} centre frequencies for {len(sweep.envelopes)} outputs")
    floor = SIGNAL_FLOOR * sweep.amplitude
    found = []
    for k, (values, fc) in enumerate(zip(sweep.envelopes, centres)):
        try:
            found.append(envelope_peak(sweep.time, values, sweep.step, fc, floor))
        except BenchError as error:
            raise BenchError(f"channel {k}: {error}") from None
    return found


def sweep_figures(sweep, centres):
    """Figures of one run: each channel's peak time, centre and sweep frequency, the order and the worst error."""
    found = peaks(sweep, centres)
    frequencies = [float(np.interp(peak.time, sweep.time, sweep.frequency)) for peak in found]

    # order of falling fc, each peak more than its resolution after the one before
    order = sorted(range(len(centres)), key=lambda k: -centres[k])
    gaps = [found[lower].time - found[upper].time for upper, lower in zip(order, order[1:])]
    spans = [found[lower].resolution for lower in order[1:]]
    in_order = all(gap > span for gap, span in zip(gaps, spans))

    errors = [100 * abs(frequency / fc - 1) for frequency, fc in zip(frequencies, centres)]
    worst = max(range(len(errors)), key=lambda k: errors[k])

    # a channel whose fc lies outside the sweep still peaks, on the sweep's start or end, so it is counted apart
    crossed = sum(sweep.frequency.min() < fc < sweep.frequency.max() for fc in centres)

    figures = []
    for k, (peak, fc, frequency) in enumerate(zip(found, centres, frequencies)):
        figures += [
            (f"peak{k}_us", peak.time * 1e6),
            (f"fc{k}_hz", fc),
            (f"sweep{k}_hz", frequency),
            (f"envelope{k}_mv", peak.height * 1e3),
        ]
    figures += [
        ("order_ok", float(in_order)),
        ("min_gap_us", min(gaps) * 1e6),
        ("sweep_error_pct", errors[worst]),
        ("worst_channel", float(worst)),
        ("channels_crossed", float(crossed)),
    ]
    return figures


def measure_run(folder):
    return sweep_figures(read_sweep(folder), read_centres(folder))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("array sweep: SIGNOFF_DIR is not set")
    report("array sweep", lambda: measure_run(folder))


if __name__ == "__main__":
    main()
