import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))
import sim_figures  # noqa: E402
import transconductor  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
NAMES = transconductor.figure_names()
RUNS = "build/signoff/channel.sim.transconductor/spec"

# trimmed from make transconductor, which prints 30 figures a corner and then "and 24 more"
PRINTED = """\
transconductor tt: ib_1n=1.0091e-09, gm_1n=7.1257e-09, gm_per_ib_1n=7.0617, kappa_eff_1n=0.81404, vd_thd1_1n=0.049018, tail_1n=0.75991 and 48 more
transconductor slow_cold: ib_1n=1.0042e-09, gm_1n=7.6976e-09, gm_per_ib_1n=7.6655, kappa_eff_1n=0.80766, vd_thd1_1n=0.045733, tail_1n=0.62863 and 48 more
transconductor fast_hot: ib_1n=1.0149e-09, gm_1n=6.0591e-09, gm_per_ib_1n=5.9699, kappa_eff_1n=0.81864, vd_thd1_1n=0.058517, tail_1n=0.96909 and 48 more
Not a sign-off. Extracted netlists; runs in build/signoff/channel.sim.transconductor/spec
"""

POST_FAILED = (
    "transconductor slow_cold: the post of bench transconductor exited with 1: transconductor: tail current at "
    "the 1nA setting is -1e-12 A; see build/signoff/channel.sim.transconductor/spec/transconductor/slow_cold/post.log"
)
RUN_FAILED = (
    "transconductor tt: ngspice: foo: no such command available in ngspice; "
    "see build/signoff/channel.sim.transconductor/spec/transconductor/tt/run.log"
)

LIMITS = BENCHES.parent / "signoff/channel.limits.toml"


def write_logs(root, change=None):
    for corner in CORNERS:
        lines = [f"{name} = {1e-9 * (index + 1):.6g}" for index, name in enumerate(NAMES)]
        if change:
            lines = change(corner, lines)
        folder = root / RUNS / "transconductor" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "post.log").write_text("".join(line + "\n" for line in lines))


def check(root, printed=PRINTED):
    return sim_figures.check(printed, "transconductor", CORNERS, NAMES, root)


def test_all_present_passes(tmp_path):
    write_logs(tmp_path)
    figures, problems = check(tmp_path)
    assert problems == []
    assert [len(figures[corner]) for corner in CORNERS] == [54, 54, 54]
    assert figures["fast_hot"]["tail_300n"] == pytest.approx(54e-9)


def test_missing_figure_fails(tmp_path):
    write_logs(tmp_path, lambda corner, lines: [line for line in lines if corner != "fast_hot" or "vd_thd1_200n" not in line])
    _, problems = check(tmp_path)
    assert problems == ["transconductor fast_hot: 1 of 54 figures missing: vd_thd1_200n"]


@pytest.mark.parametrize("value", ["3.1e-07x", "none", "", "1,5"])
def test_garbled_figure_fails(tmp_path, value):
    write_logs(tmp_path, lambda corner, lines: lines + [f"gm_50n = {value}"] if corner == "tt" else lines)
    _, problems = check(tmp_path)
    assert len(problems) == 1
    assert problems[0].startswith("transconductor tt: garbled figure 'gm_50n =")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN"])
def test_non_finite_figure_fails(tmp_path, value):
    write_logs(tmp_path, lambda corner, lines: [f"kappa_eff_5n = {value}" if line.startswith("kappa_eff_5n ") else line for line in lines])
    _, problems = check(tmp_path)
    assert len(problems) == 3
    assert all("garbled figure 'kappa_eff_5n" in problem for problem in problems)


def test_failed_post_fails(tmp_path):
    write_logs(tmp_path)
    lines = PRINTED.splitlines()
    lines[1] = POST_FAILED
    _, problems = check(tmp_path, "\n".join(lines))
    assert problems == [POST_FAILED]


def test_failed_run_fails(tmp_path):
    write_logs(tmp_path)
    lines = PRINTED.splitlines()
    lines[0] = RUN_FAILED
    _, problems = check(tmp_path, "\n".join(lines))
    assert problems == [RUN_FAILED]


def test_silent_post_fails(tmp_path):
    write_logs(tmp_path)
    printed = PRINTED.replace(PRINTED.splitlines()[2], "transconductor fast_hot: no line 'name = number' was printed")
    _, problems = check(tmp_path, printed)
    assert problems == ["transconductor fast_hot: no line 'name = number' was printed"]


def test_missing_corner_fails(tmp_path):
    write_logs(tmp_path)
    printed = "".join(line + "\n" for line in PRINTED.splitlines() if not line.startswith("transconductor fast_hot"))
    _, problems = check(tmp_path, printed)
    assert problems == ["transconductor fast_hot: no run was printed"]


def test_missing_post_log_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / RUNS / "transconductor" / "tt" / "post.log").unlink()
    _, problems = check(tmp_path)
    assert len(problems) == 1
    assert problems[0].startswith("transconductor tt: ") and "post.log" in problems[0]


def test_missing_run_folder_fails(tmp_path):
    write_logs(tmp_path)
    _, problems = check(tmp_path, "".join(line + "\n" for line in PRINTED.splitlines()[:3]))
    assert problems == ["transconductor: no run folder was printed"]


@pytest.mark.parametrize("printed", ["", "\n \n"])
def test_empty_input_fails(tmp_path, printed):
    _, problems = check(tmp_path, printed)
    assert problems == ["transconductor: signoff sim printed nothing"]


def test_corners_come_from_the_limits():
    assert sim_figures.read_corners(LIMITS) == CORNERS


def run_script(tmp_path, printed, *options):
    command = [sys.executable, str(BENCHES / "sim_figures.py"), "transconductor", "-",
               "--root", str(tmp_path), "--limits", str(LIMITS), *options]
    return subprocess.run(command, input=printed, capture_output=True, text=True)


def test_script_prints_a_summary_and_table(tmp_path):
    write_logs(tmp_path)
    result = run_script(tmp_path, PRINTED, "--csv", str(tmp_path / "figures.csv"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"transconductor {corner}: 54 of 54 figures" for corner in CORNERS]
    table = (tmp_path / "figures.csv").read_text().splitlines()
    assert table[0] == "figure,tt,slow_cold,fast_hot"
    assert len(table) == 55


@pytest.mark.parametrize("printed", ["", POST_FAILED + "\n"])
def test_script_exits_non_zero(tmp_path, printed):
    write_logs(tmp_path)
    result = run_script(tmp_path, printed)
    assert result.returncode != 0
    assert result.stderr.startswith("transconductor")
