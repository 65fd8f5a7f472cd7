"""The sweep bench on the schematic array4 at tt for several sweep durations, beside an ideal resonator's envelope."""

import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

import sweep
from channel import BenchError, environment
from study import header

USAGE = "usage: sweep_study.py NETLIST_FOLDER OUT_FOLDER JOBS DURATION_MS ..."
DECK = Path("benches/sweep.sp")
DURATION_LINE = ".param duration = 2m"
PERIOD_START = 10e-6
PERIOD_STOP = 250e-6
IDEAL_Q = 10.0


def study_deck(netlist, corner_header, vdd, duration_ms):
    """The bench's deck with the corner and the schematic array4 included and its one duration line changed."""
    lines = DECK.read_text().splitlines()
    if lines.count(DURATION_LINE) != 1:
        raise BenchError(f"{DECK} must hold the line '{DURATION_LINE}' exactly once")
    lines[lines.index(DURATION_LINE)] = f".param duration = {duration_ms:g}m"
    return [lines[0], *corner_header.splitlines(), f".param vdd = {vdd}", f".include {netlist}", *lines[1:], ""]


def run(netlist, corner_header, vdd, folder, duration_ms):
    """One sweep of duration_ms on one ngspice thread, its figures and its wall time."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "sweep.sp").write_text("\n".join(study_deck(netlist, corner_header, vdd, duration_ms)))
    start = time.monotonic()
    with open(folder / "sweep.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
            env={**os.environ, "PDK": "ihp-sg13g2"})
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {folder / 'sweep.sp'} (exit {result.returncode})")
    return sweep.measure_run(folder), seconds


def resonator_lag(mu):
    """Envelope peak of an ideal resonator swept through its centre, in units of its envelope time constant
    tau = Q/(pi fc), and the peak height against the steady gain.

    Near fc the complex envelope follows dA/dx = -A + exp(-i mu x^2 / 2), with x the time from the crossing over tau
    and mu = 2 pi |df/dt| tau^2, so one number sets the lag of every channel.
    """
    start = -max(12.0, 40 / math.sqrt(mu))
    stop = 8.0

    def derivative(x, y):
        drive = np.exp(-0.5j * mu * x * x)
        return [drive.real - y[0], drive.imag - y[1]]

    grid = np.linspace(start, stop, 200001)
    solution = solve_ivp(derivative, (start, stop), [0.0, 0.0], t_eval=grid, rtol=1e-9, atol=1e-12, max_step=0.01)
    magnitude = np.hypot(*solution.y)
    top = int(np.argmax(magnitude))
    return float(grid[top]), float(magnitude[top])


def ideal_error(duration_ms, q=IDEAL_Q):
    """|f_sweep/fc - 1| x 100 at the envelope peak of an ideal resonator of quality q, the same in every channel."""
    rate = (PERIOD_STOP - PERIOD_START) / (duration_ms * 1e-3)
    # df/dt = -rate f^2 for the hyperbolic sweep, and tau = q/(pi fc)
    mu = 2 * rate * q * q / math.pi
    lag, height = resonator_lag(mu)
    ratio = 1 / (1 + rate * q * lag / math.pi)
    return 100 * (1 - ratio), lag, height, mu


def main(arguments):
    if len(arguments) < 4:
        sys.exit(USAGE)
    netlist = (Path(arguments[0]) / "array4.spice").resolve()
    out = Path(arguments[1])
    try:
        jobs = int(arguments[2])
        durations = [float(value) for value in arguments[3:]]
    except ValueError:
        sys.exit(USAGE)
    try:
        if not netlist.is_file():
            raise BenchError(f"{netlist} does not exist")
        corner_header, corner = header("signoff/array.limits.toml", "tt")

        def one(duration_ms):
            return run(netlist, corner_header, corner["vdd"], out / f"sweep_{duration_ms:g}ms", duration_ms)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(one, durations))
    except (BenchError, sweep.measure.MeasureError, OSError) as error:
        sys.exit(f"sweep study: {error}")

    for duration_ms, (figures, seconds) in zip(durations, results):
        values = dict(figures)
        ideal, lag, height, mu = ideal_error(duration_ms)
        ratios = [values[f"sweep{k}_hz"] / values[f"fc{k}_hz"] for k in range(sweep.CHANNELS)]
        print(
            f"{duration_ms:g} ms: order_ok {values['order_ok']:g}, sweep_error_pct {values['sweep_error_pct']:.2f} "
            f"(sweep/fc {min(ratios):.3f} to {max(ratios):.3f}), envelope {values['envelope0_mv']:.2f} to "
            f"{values['envelope3_mv']:.2f} mV, {seconds:.0f} s; ideal Q {IDEAL_Q:g}: mu {mu:.3f}, lag {lag:.3f} tau, "
            f"height {height:.3f}, error {ideal:.2f}%"
        )
        for name, value in figures:
            print(f"  {name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
