"""Figures of the ratio bench from what benches/ratio.sp wrote in its run folder."""

import os
import sys
from pathlib import Path

import measure
from channel import BenchError, report
from spacing import spacing_figures

CHANNELS = 8
TAPS = ["v(trim_bottom)", *(f"v(xdut.tap{k})" for k in range(1, CHANNELS - 1)), "v(trim_top)"]


def centres(path, n=CHANNELS):
    """The centre frequency of each output, lowest channel first, from the .ac magnitudes."""
    names = [f"mag{k}" for k in range(n)]
    data = measure.read_wrdata(path, ["frequency", *names])
    found = []
    for k, name in enumerate(names):
        try:
            found.append(measure.resonance(data["frequency"], data[name]).fc)
        except measure.MeasureError as error:
            raise BenchError(f"out{k}: {error}") from None
    return found


def tap_steps(path):
    """The voltage across each segment, bottom first, from the taps at the operating point."""
    data = measure.read_wrdata(path, TAPS)
    if len(data[TAPS[0]]) != 1:
        raise BenchError(f"{path} holds {len(data[TAPS[0]])} operating points, not one")
    taps = [float(data[name][0]) for name in TAPS]
    return [upper - lower for lower, upper in zip(taps, taps[1:])]


def ratio_figures(fcs, steps):
    figures = spacing_figures(fcs)
    figures += [("fc_bottom_hz", fcs[0]), ("fc_top_hz", fcs[-1])]
    figures += [(f"dv{k}_mv", step * 1e3) for k, step in enumerate(steps)]
    return figures


def ratio(folder):
    return ratio_figures(centres(folder / "ratio_ac.txt"), tap_steps(folder / "ratio_taps.txt"))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("ratio: SIGNOFF_DIR is not set")
    report("array8 ratio", lambda: ratio(Path(folder)))


if __name__ == "__main__":
    main()
