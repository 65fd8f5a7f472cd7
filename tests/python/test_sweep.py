import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import sweep  # noqa: E402
from channel import BenchError  # noqa: E402

STEP = 0.25e-6
STOP = 800e-6
PERIOD_START = 10e-6
RATE = 0.12
AMPLITUDE = 0.02
LEVEL = 1.1
CENTRES = [20.8e3, 34.5e3, 56.4e3, 90.8e3]
PEAKS = [420e-6, 220e-6, 100e-6, 40e-6]


def sweep_time(frequency):
    """The time at which the sweep of the bench passes frequency."""
    return (1 / frequency - PERIOD_START) / RATE


def transient(peaks, centres, heights=None, steps=None):
    """Columns of a synthetic transient: a Gaussian burst at each channel's fc, centred on its peak time."""
    time = np.arange(round(STOP / STEP) + 1) * STEP if steps is None else steps
    columns = {
        "time": time,
        "v(vin)": 2.0 + AMPLITUDE * np.sin(2 * np.pi / RATE * np.log1p(RATE * time / PERIOD_START)),
    }
    for k, (peak, fc) in enumerate(zip(peaks, centres)):
        height = 0.01 if heights is None else heights[k]
        width = 2 / fc
        columns[f"v(out{k})"] = LEVEL + height * np.exp(-(((time - peak) / width) ** 2)) * np.sin(2 * np.pi * fc * time)
    columns["fsweep"] = 1 / (PERIOD_START + RATE * time)
    return columns


def response(centres, q=10.0):
    frequency = np.geomspace(5e3, 400e3, 381)
    columns = {"frequency": frequency}
    for k, fc in enumerate(centres):
        x = frequency / fc
        columns[f"mag{k}"] = 0.85 / np.sqrt(1 + q * q * (x - 1 / x) ** 2)
    return columns


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_folder(folder, peaks=PEAKS, centres=CENTRES, **options):
    write(folder / "sweep_tran.txt", transient(peaks, centres, **options))
    write(folder / "sweep_ac.txt", response(centres))
    return folder


def figures(folder):
    return dict(sweep.measure_run(folder))


def exits_non_zero(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as exit:
        sweep.main()
    return exit.value.code not in (0, None)


def test_channels_in_order_give_their_peaks_and_sweep_frequencies(tmp_path):
    values = figures(run_folder(tmp_path))
    assert values["order_ok"] == 1.0
    for k, (peak, fc) in enumerate(zip(PEAKS, CENTRES)):
        assert values[f"peak{k}_us"] == pytest.approx(peak * 1e6, abs=0.3)
        assert values[f"fc{k}_hz"] == pytest.approx(fc, rel=1e-3)
        assert values[f"sweep{k}_hz"] == pytest.approx(1 / (PERIOD_START + RATE * peak), rel=1e-3)
        assert values[f"envelope{k}_mv"] == pytest.approx(10.0, rel=0.01)
    assert values["min_gap_us"] == pytest.approx(60.0, abs=0.5)


def test_the_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    sweep.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {*(f"{kind}{k}_{unit}" for k in range(4) for kind, unit in
                              [("peak", "us"), ("fc", "hz"), ("sweep", "hz"), ("envelope", "mv")]),
                            "order_ok", "min_gap_us", "sweep_error_pct", "worst_channel", "channels_crossed"}
    assert float(printed["order_ok"]) == 1.0


@pytest.mark.parametrize("swapped", [(1, 2), (2, 3), (0, 3)])
def test_channels_peaking_out_of_order_fail_the_order(tmp_path, swapped):
    peaks = list(PEAKS)
    first, second = swapped
    peaks[first], peaks[second] = peaks[second], peaks[first]
    assert figures(run_folder(tmp_path, peaks))["order_ok"] == 0.0


@pytest.mark.parametrize("share, in_order", [(0.9, 0.0), (1.1, 1.0)])
def test_two_peaks_closer_than_the_resolution_fail_the_order(tmp_path, share, in_order):
    # the resolution of channels 2 and 3 is one period of channel 2, the slower of the two
    peaks = list(PEAKS)
    peaks[2] = peaks[3] + share / CENTRES[2]
    values = figures(run_folder(tmp_path, peaks))
    assert values["order_ok"] == in_order
    assert values["min_gap_us"] == pytest.approx(share / CENTRES[2] * 1e6, abs=0.3)


def test_the_resolution_is_the_step_where_that_is_longer_than_a_period():
    assert sweep.resolution(0.25e-6, 20e3) == pytest.approx(50e-6)
    assert sweep.resolution(1e-6, 2e6) == pytest.approx(1e-6)


@pytest.mark.parametrize("low, high", [(5.0, 12.0), (12.0, 5.0)])
def test_the_worst_frequency_error_is_picked_in_either_order(tmp_path, low, high):
    # channels 1 and 2 peak where the sweep lies low and high short of their fc, the others 1% short
    shares = [1.0, low, high, 1.0]
    peaks = [sweep_time(fc * (1 - share / 100)) for fc, share in zip(CENTRES, shares)]
    values = figures(run_folder(tmp_path, peaks))
    assert values["order_ok"] == 1.0
    assert values["sweep_error_pct"] == pytest.approx(max(low, high), abs=0.1)
    assert values["worst_channel"] == (1.0 if low > high else 2.0)


@pytest.mark.parametrize("top, crossed", [(99.5e3, 4.0), (100.5e3, 3.0)])
def test_a_channel_above_the_start_of_the_sweep_is_not_counted_as_crossed(tmp_path, top, crossed):
    # the synthetic sweep starts at 100 kHz
    centres = [*CENTRES[:3], top]
    values = figures(run_folder(tmp_path, centres=centres))
    assert values["channels_crossed"] == crossed
    assert values["order_ok"] == 1.0


def test_a_channel_that_never_peaks_fails(tmp_path, monkeypatch):
    peaks = list(PEAKS)
    peaks[0] = STOP + 20e-6
    folder = run_folder(tmp_path, peaks)
    with pytest.raises(BenchError, match="channel 0: .*never peaks"):
        sweep.measure_run(folder)
    assert exits_non_zero(folder, monkeypatch)


def test_a_channel_without_signal_fails(tmp_path, monkeypatch):
    heights = [0.01, 0.01, 0.0, 0.01]
    folder = run_folder(tmp_path, heights=heights)
    with pytest.raises(BenchError, match="channel 2: no signal"):
        sweep.measure_run(folder)
    assert exits_non_zero(folder, monkeypatch)


def test_an_envelope_just_above_the_floor_is_measured(tmp_path):
    # the floor is 5% of the 20 mV input, 1 mV
    heights = [0.01, 0.01, 1.02e-3, 0.01]
    assert figures(run_folder(tmp_path, heights=heights))["envelope2_mv"] == pytest.approx(1.02, rel=0.01)
    heights[2] = 0.98e-3
    with pytest.raises(BenchError, match="channel 2: no signal"):
        figures(run_folder(tmp_path, heights=heights))


@pytest.mark.parametrize("garble", ["word", "short row", "nan", "empty"])
def test_a_garbled_transient_file_fails(tmp_path, monkeypatch, garble):
    folder = run_folder(tmp_path)
    path = folder / "sweep_tran.txt"
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[500] = lines[500].replace(lines[500].split()[3], "abc")
    elif garble == "short row":
        lines[500] = " ".join(lines[500].split()[:-1])
    elif garble == "nan":
        lines[500] = lines[500].replace(lines[500].split()[2], "nan")
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    assert exits_non_zero(folder, monkeypatch)


def test_a_transient_off_a_uniform_grid_fails(tmp_path, monkeypatch):
    steps = np.arange(round(STOP / STEP) + 1) * STEP
    steps[1000:] += STEP / 2
    folder = run_folder(tmp_path, steps=steps)
    with pytest.raises(sweep.measure.MeasureError, match="uniform"):
        sweep.measure_run(folder)
    assert exits_non_zero(folder, monkeypatch)


@pytest.mark.parametrize("share, uniform", [(0.9e-3, True), (1.1e-3, False)])
def test_a_step_just_inside_and_past_the_grid_tolerance(share, uniform):
    steps = np.arange(100) * STEP
    steps[50] += share * STEP
    if uniform:
        assert sweep.uniform_step(steps) == pytest.approx(STEP)
    else:
        with pytest.raises(sweep.measure.MeasureError, match="uniform"):
            sweep.uniform_step(steps)


@pytest.mark.parametrize("missing", ["v(out2)", "fsweep", "v(vin)"])
def test_a_missing_output_fails(tmp_path, monkeypatch, missing):
    folder = run_folder(tmp_path)
    columns = transient(PEAKS, CENTRES)
    del columns[missing]
    write(folder / "sweep_tran.txt", columns)
    assert exits_non_zero(folder, monkeypatch)


@pytest.mark.parametrize("name", ["sweep_tran.txt", "sweep_ac.txt"])
def test_a_missing_file_fails(tmp_path, monkeypatch, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    assert exits_non_zero(folder, monkeypatch)


def test_a_centre_frequency_off_the_grid_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path)
    write(folder / "sweep_ac.txt", response([20.8e3, 34.5e3, 56.4e3, 500e3]))
    assert exits_non_zero(folder, monkeypatch)
