import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import solver_study  # noqa: E402


def spec(root, runs):
    """A spec folder with one command.log for each 'bench/corner' of runs, holding its figures."""
    for run, values in runs.items():
        folder = root / run
        folder.mkdir(parents=True)
        lines = ["channel ac: searching", *(f"{name} = {value}" for name, value in values.items())]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    return root


def pair(tmp_path, reference, other):
    return spec(tmp_path / "a", reference), spec(tmp_path / "b", other)


def test_a_figure_just_inside_the_tolerance_passes_and_just_past_it_fails(tmp_path, capsys):
    inside = pair(tmp_path / "inside", {"ac/tt": {"q": 10.0}}, {"ac/tt": {"q": 10.0099}})
    assert solver_study.main(*inside) == 0
    past = pair(tmp_path / "past", {"ac/tt": {"q": 10.0}}, {"ac/tt": {"q": 10.0101}})
    assert solver_study.main(*past) == 1
    assert "worst_difference_pct = 0.100898" in capsys.readouterr().out


@pytest.mark.parametrize("order", [("q", "fc_hz"), ("fc_hz", "q")])
def test_the_worst_figure_of_a_run_is_picked_in_either_order(tmp_path, order):
    moved = {"q": (10.0, 10.05), "fc_hz": (50e3, 50.01e3)}
    reference = {"ac/tt": {name: moved[name][0] for name in order}}
    other = {"ac/tt": {name: moved[name][1] for name in order}}
    [(run, name, a, b, pct)] = solver_study.compare(*pair(tmp_path, reference, other))
    assert (run, name, a, b) == ("ac/tt", "q", 10.0, 10.05)
    assert pct == pytest.approx(0.05 / 10.05 * 100)


@pytest.mark.parametrize("order", [("ac/tt", "dr/tt"), ("dr/tt", "ac/tt")])
def test_the_worst_run_sets_the_verdict_in_either_order(tmp_path, order, capsys):
    moved = {"ac/tt": (1.0, 1.0005), "dr/tt": (1.0, 1.002)}
    reference = {run: {"x": moved[run][0]} for run in order}
    other = {run: {"x": moved[run][1]} for run in order}
    assert solver_study.main(*pair(tmp_path, reference, other)) == 1
    assert "worst_difference_pct = 0.1996" in capsys.readouterr().out


def test_a_sign_change_counts_as_the_whole_difference(tmp_path):
    [row] = solver_study.compare(*pair(tmp_path, {"ac/tt": {"x": 1e-3}}, {"ac/tt": {"x": -1e-3}}))
    assert row[4] == pytest.approx(200)


def test_a_missing_run_or_figure_fails(tmp_path):
    with pytest.raises(solver_study.StudyError, match="differ in their bench runs: dr/tt"):
        solver_study.compare(*pair(tmp_path / "run", {"ac/tt": {"q": 1}, "dr/tt": {"q": 1}}, {"ac/tt": {"q": 1}}))
    with pytest.raises(solver_study.StudyError, match="different figures: fc_hz"):
        solver_study.compare(*pair(tmp_path / "figure", {"ac/tt": {"q": 1, "fc_hz": 2}}, {"ac/tt": {"q": 1}}))
    with pytest.raises(solver_study.StudyError, match="holds no bench run"):
        solver_study.compare(tmp_path / "nothing", tmp_path / "nothing")


def test_a_garbled_or_empty_log_fails(tmp_path):
    for value in ("1.0e", "nan", "inf"):
        folder = pair(tmp_path / value.replace(".", "_"), {"ac/tt": {"q": value}}, {"ac/tt": {"q": 1}})
        with pytest.raises(solver_study.StudyError, match="q is"):
            solver_study.compare(*folder)
    empty = tmp_path / "empty" / "ac" / "tt"
    empty.mkdir(parents=True)
    (empty / "command.log").write_text("channel ac: searching\n")
    with pytest.raises(solver_study.StudyError, match="holds no figure"):
        solver_study.figures(empty / "command.log")
    with pytest.raises(solver_study.StudyError, match="does not exist"):
        solver_study.figures(tmp_path / "none.log")


def test_a_residual_is_held_to_its_bound_and_not_to_its_own_value(tmp_path):
    # parts_error_pct is bounded at 2%, so it may move by 0.002 percentage points
    inside = pair(tmp_path / "inside", {"idd/tt": {"parts_error_pct": 0.008}}, {"idd/tt": {"parts_error_pct": 0.0099}})
    assert solver_study.main(*inside) == 0
    past = pair(tmp_path / "past", {"idd/tt": {"parts_error_pct": 0.008}}, {"idd/tt": {"parts_error_pct": 0.0101}})
    assert solver_study.main(*past) == 1
    [row] = solver_study.compare(*pair(tmp_path / "own", {"idd/tt": {"idd_ua": 0.008}}, {"idd/tt": {"idd_ua": 0.0081}}))
    assert row[4] == pytest.approx(0.0001 / 0.0081 * 100)
