"""Figures of the ratio bench from what benches/ratio.sp wrote in its run folder."""

import os
import sys
from pathlib import Path

import measure
from channel import BenchError, report
from spacing import spacing_figures

CHANNELS = 8


def resonances(path, n=CHANNELS):
    """The resonance of each output, lowest channel first, from the .ac magnitudes."""
    names = [f"mag{k}" for k in range(n)]
    data = measure.read_wrdata(path, ["frequency", *names])
    found = []
    for k, name in enumerate(names):
        try:
            found.append(measure.resonance(data["frequency"], data[name]))
        except measure.MeasureError as error:
            raise BenchError(f"out{k}: {error}") from None
    return found


def ratio(folder):
    found = resonances(folder / "ratio_ac.txt")
    fcs = [resonance.fc for resonance in found]
    gains = [resonance.peak for resonance in found]
    return spacing_figures(fcs) + [
        ("fc_bottom_hz", fcs[0]),
        ("fc_top_hz", fcs[-1]),
        ("peak_gain_min", min(gains)),
        ("peak_gain_max", max(gains)),
    ]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("ratio: SIGNOFF_DIR is not set")
    report("array8 ratio", lambda: ratio(Path(folder)))


if __name__ == "__main__":
    main()
