import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import transconductor  # noqa: E402

VT_27 = 1.380649e-23 * 300.15 / 1.602176634e-19
# 1% THD of tanh(a sin(theta) / v) at a = 0.3517 v, from test_measure's reference
TANH_ONE_PERCENT = 0.3517


def write_run(folder, gm_per_ib=6.68, tail=0.54, ib_scale=1.0):
    grid = np.linspace(-0.6, 0.6, 601)
    for tag in transconductor.CURRENTS:
        ib = float(tag[:-1]) * 1e-9 * ib_scale
        scale = 1 / gm_per_ib
        (folder / f"op_{tag}.txt").write_text(f" vss ib tail vgate\n 0 {ib:.9e} {tail} 0.56\n")
        rows = "".join(f" {x:.6e} {ib * np.tanh(x / scale):.9e}\n" for x in grid)
        (folder / f"sweep_{tag}.txt").write_text(" v-sweep i(vout)\n" + rows)


def test_kappa_from_gm_by_hand():
    # kappa 0.7: gm / Ib = 0.49 / (1.7 * 2 VT)
    gm_per_ib = 0.49 / (1.7 * 2 * VT_27)
    assert transconductor.kappa_from_gm(gm_per_ib * 1e-7, 1e-7, VT_27) == pytest.approx(0.7, rel=1e-9)
    assert transconductor.kappa_from_gm(2 * gm_per_ib * 1e-7, 1e-7, VT_27) > 0.9


def test_tanh_run_is_measured(tmp_path):
    write_run(tmp_path)
    figures = dict(transconductor.measure_run(tmp_path, 27.0))
    assert len(figures) == 6 * len(transconductor.CURRENTS)
    assert sorted(figures) == sorted(transconductor.figure_names())
    assert figures["ib_100n"] == pytest.approx(1e-7)
    assert figures["gm_per_ib_100n"] == pytest.approx(6.68, rel=1e-3)
    assert figures["gm_1n"] == pytest.approx(6.68e-9, rel=1e-3)
    assert figures["vd_thd1_300n"] == pytest.approx(TANH_ONE_PERCENT / 6.68, rel=0.02)
    assert figures["tail_10n"] == 0.54


def test_missing_sweep_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "sweep_200n.txt").unlink()
    with pytest.raises(measure.MeasureError, match="sweep_200n"):
        transconductor.measure_run(tmp_path, 27.0)


def test_dead_tail_fails(tmp_path):
    write_run(tmp_path, ib_scale=-1.0)
    with pytest.raises(measure.MeasureError, match="tail current"):
        transconductor.measure_run(tmp_path, 27.0)


def test_script_fails_without_a_temperature(tmp_path):
    write_run(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(BENCHES / "transconductor.py")], env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_TEMP" in result.stderr
    environment["SIGNOFF_TEMP"] = "27"
    result = subprocess.run([sys.executable, str(BENCHES / "transconductor.py")], env=environment, capture_output=True, text=True)
    assert result.returncode == 0 and "gm_100n = " in result.stdout
