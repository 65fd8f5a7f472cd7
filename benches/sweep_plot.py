"""Envelopes of a run of the sweep bench against time, with each peak and the time the sweep passes each fc."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import sweep  # noqa: E402
from channel import BenchError  # noqa: E402

USAGE = "usage: sweep_plot.py RUN_FOLDER OUT.png COMMAND REVISION"


def plot(folder, out, command, revision):
    run = sweep.read_sweep(folder)
    centres = sweep.read_centres(folder)
    found = sweep.peaks(run, centres)
    time_us = run.time * 1e6
    # the sweep frequency falls with time, so reverse both to interpolate the time it passes fc
    passes = [float(np.interp(fc, run.frequency[::-1], run.time[::-1])) for fc in centres]

    figure, axes = plt.subplots(figsize=(9, 4.8), dpi=120)
    for k, (values, fc, peak, passed) in enumerate(zip(run.envelopes, centres, found, passes)):
        line, = axes.plot(time_us, values * 1e3, linewidth=1.2, label=f"out{k}, fc {fc / 1e3:.1f} kHz")
        colour = line.get_color()
        axes.axvline(passed * 1e6, color=colour, linestyle="--", linewidth=0.9)
        axes.plot(peak.time * 1e6, peak.height * 1e3, "o", color=colour)
        sweep_khz = np.interp(peak.time, run.time, run.frequency) / 1e3
        axes.annotate(f"{sweep_khz:.1f} kHz", (peak.time * 1e6, peak.height * 1e3), textcoords="offset points",
                      xytext=(4, 6), fontsize=8, color=colour)

    axes.set_xlim(0, 1.5 * max(peak.time for peak in found) * 1e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("envelope (mV)")
    axes.legend(loc="upper right", fontsize=8, title="dashed: sweep at fc, dot: peak", title_fontsize=8)
    axes.grid(alpha=0.3)
    duration_ms = (run.time[-1] - run.time[0]) * 1e3
    axes.set_title(f"array4 envelopes under the {duration_ms:g} ms sweep, {run.amplitude * 1e3:.3g} mV\n"
                   f"{command} at {revision}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(arguments):
    if len(arguments) != 4:
        sys.exit(USAGE)
    folder, out, command, revision = arguments
    try:
        plot(Path(folder), Path(out), command, revision)
    except (BenchError, sweep.measure.MeasureError, OSError) as error:
        sys.exit(f"sweep plot: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
