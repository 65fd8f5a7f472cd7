"""Centre frequencies of each array from one .ac, with the array on its own bias cell and ladder."""

import math
import re
import sys

import measure
from channel import VCM, BenchError, report
from filterbank import Bench

# the plan's band, which every array spans at tt
F_BOTTOM = 20e3
F_TOP = 100e3

# one log grid holds every channel's peak and both of its -3 dB edges
START = 5e3
STOP = 400e3
PER_DECADE = 200


def design_ratio(n):
    """The adjacent ratio r = (f_top/f_bottom)^(1/(n-1)) that spaces n channels over the band."""
    if n < 2:
        raise BenchError(f"{n} channels have no adjacent ratio")
    return (F_TOP / F_BOTTOM) ** (1 / (n - 1))


def spacing_figures(centres):
    """Figures of one array from the centre frequency of each channel, lowest first."""
    n = len(centres)
    if n < 2:
        raise BenchError(f"{n} centre frequencies, an array has at least two")
    if not all(math.isfinite(fc) and fc > 0 for fc in centres):
        raise BenchError(f"a centre frequency that is not a positive number: {centres}")
    r = design_ratio(n)
    ratios = [upper / lower for lower, upper in zip(centres, centres[1:])]
    errors = [100 * abs(ratio / r - 1) for ratio in ratios]
    span = centres[-1] / centres[0]
    figures = [(f"fc{k}_hz", fc) for k, fc in enumerate(centres)]
    figures += [(f"ratio{k}", ratio) for k, ratio in enumerate(ratios)]
    figures += [
        ("design_ratio", r),
        ("ratio_error_pct", max(errors)),
        ("worst_pair", float(errors.index(max(errors)))),
        ("span", span),
        ("span_error_pct", 100 * (span / (F_TOP / F_BOTTOM) - 1)),
        ("in_order", float(all(ratio > 1 for ratio in ratios))),
    ]
    return figures


def spacing(cell):
    """Figures of one array from one .ac, every output at the permitted load."""
    bench = Bench(cell)
    n = bench.n
    elements = [
        f"vin vin 0 dc {VCM} ac 1",
        *(f"cload{k} out{k} vss 1p" for k in range(n)),
        *(f"rload{k} out{k} vss 10meg" for k in range(n)),
    ]
    control = [
        # as in the idd bench: gmin stepping from the start, past the extracted ladder's singular first step
        "option noopiter",
        f"ac dec {PER_DECADE} {START:g} {STOP:g}",
        *(f"let mag{k} = abs(v(out{k}))" for k in range(n)),
        f"wrdata {cell}_ac.txt {' '.join(f'mag{k}' for k in range(n))}",
    ]
    bench.deck(f"{cell}_spacing", elements, control)
    names = [f"mag{k}" for k in range(n)]
    data = measure.read_wrdata(bench.folder / f"{cell}_ac.txt", ["frequency", *names])
    centres = [measure.resonance(data["frequency"], data[name]).fc for name in names]
    return spacing_figures(centres)


def arrays(cells):
    figures = []
    for cell in cells:
        figures += [(f"{cell}_{name}", value) for name, value in spacing(cell)]
    return figures


def main(arguments):
    if not arguments or not all(re.fullmatch(r"array\d+", cell) for cell in arguments):
        sys.exit("usage: spacing.py arrayN ...")
    report("array spacing", lambda: arrays(arguments))


if __name__ == "__main__":
    main(sys.argv[1:])
