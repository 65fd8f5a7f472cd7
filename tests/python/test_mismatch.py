import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402

VARIANTS = """\
[[variant]]
name = "base"
about = "today's bank"
sizes = {}

[[variant]]
name = "wide"
about = "10/4 um units"
sizes = { tail_w = 10, tail_units = 1 }
"""

FIGURES = {"q_50k": 10.2, "fc_50k_hz": 50.3e3, "iset_50k_na": 9.57, "q_50k_held": 10.1, "fc_50k_held_hz": 49.9e3, "vf_50k_v": 0.467}


def write_sample(folder, seed, **changes):
    sample = folder / f"tt_sample_{seed}"
    sample.mkdir(parents=True)
    values = dict(FIGURES, **changes)
    (sample / "figures.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))
    return sample


def samples(folder, qs):
    for seed, q in enumerate(qs, 1):
        write_sample(folder, seed, q_50k=q)
    return folder


# the variants file

def test_variants_are_read(tmp_path):
    path = tmp_path / "variants.toml"
    path.write_text(VARIANTS)
    variants = mismatch.read_variants(path)
    assert list(variants) == ["base", "wide"]
    assert variants["wide"]["sizes"] == {"tail_w": 10, "tail_units": 1}


@pytest.mark.parametrize("text, says", [
    ("", "must hold"),
    ("[[variant]\nname = 'base'", "cannot read"),
    (VARIANTS.replace('about = "today\'s bank"\n', ""), "exactly name, about and sizes"),
    (VARIANTS.replace("tail_w = 10", "tail_wide = 10"), "no size of the generator"),
    (VARIANTS.replace("tail_w = 10", "tail_w = -10"), "not a positive number"),
    (VARIANTS.replace("tail_w = 10", 'tail_w = "ten"'), "not a positive number"),
    (VARIANTS.replace('"wide"', '"base"'), "given twice"),
    (VARIANTS.replace('"wide"', '"Wide bank"'), "not a lowercase word"),
    (VARIANTS + "\n[extra]\nkey = 1\n", "must hold"),
])
def test_garbled_variants_fail(tmp_path, text, says):
    path = tmp_path / "variants.toml"
    path.write_text(text)
    with pytest.raises(mismatch.StudyError, match=says):
        mismatch.read_variants(path)


def test_missing_variants_file_fails(tmp_path):
    with pytest.raises(mismatch.StudyError, match="cannot read"):
        mismatch.read_variants(tmp_path / "none.toml")


def test_an_unknown_variant_stops_the_study(tmp_path, monkeypatch, capsys):
    path = tmp_path / "variants.toml"
    path.write_text(VARIANTS)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        mismatch.main([str(path), str(tmp_path / "out"), "40", "2", "narrow"])
    assert "no variant narrow" in str(stop.value.code)


@pytest.mark.parametrize("arguments", [[], ["v.toml", "out", "forty", "2"], ["v.toml", "out", "40"]])
def test_main_gives_the_usage(arguments):
    with pytest.raises(SystemExit) as stop:
        mismatch.main(arguments)
    assert str(stop.value.code).startswith("usage: mismatch.py")


def fake_generator(tmp_path, body):
    olobank = tmp_path / "olobank"
    olobank.write_text(f"#!/bin/sh\n{body}\n")
    olobank.chmod(0o755)
    return olobank


def test_build_passes_the_sizes_to_the_generator(tmp_path):
    log = tmp_path / "arguments.txt"
    olobank = fake_generator(tmp_path, f'echo "$@" > {log}\nmkdir -p "$3/lvs"\nfor c in channel replica tail_bank; do touch "$3/lvs/$c.spice"; done')
    variant = {"name": "wide", "about": "", "sizes": {"tail_w": 10, "mirror_l": 2.5}}
    mismatch.build(olobank, variant, tmp_path / "wide")
    assert log.read_text().split() == ["views", "--out", str(tmp_path / "wide"), "--set", "tail_w=10", "--set", "mirror_l=2.5", "channel", "replica", "tail_bank"]


def test_build_fails_when_the_generator_refuses_the_variant(tmp_path):
    olobank = fake_generator(tmp_path, 'echo "a symmetric bank takes an even count" >&2\nexit 1')
    with pytest.raises(mismatch.StudyError, match="generator failed on odd: a symmetric bank"):
        mismatch.build(olobank, {"name": "odd", "about": "", "sizes": {"tail_units": 3}}, tmp_path / "odd")


def test_build_fails_without_a_netlist(tmp_path):
    olobank = fake_generator(tmp_path, 'mkdir -p "$3/lvs"\ntouch "$3/lvs/channel.spice"')
    with pytest.raises(mismatch.StudyError, match="no replica.spice"):
        mismatch.build(olobank, {"name": "base", "about": "", "sizes": {}}, tmp_path / "base")


# LEF sizes

def test_lef_size(tmp_path):
    path = tmp_path / "channel.lef"
    path.write_text("MACRO channel\n    SIZE 88.560 BY 130.090 ;\nEND channel\n")
    assert mismatch.lef_size(path) == (88.56, 130.09)


@pytest.mark.parametrize("text", ["MACRO channel\nEND channel\n", "SIZE 1 BY 2 ;\nSIZE 1 BY 2 ;\n", "SIZE 1x BY 2 ;\n", "SIZE 0 BY 2 ;\n"])
def test_garbled_lef_size_fails(tmp_path, text):
    path = tmp_path / "channel.lef"
    path.write_text(text)
    with pytest.raises(mismatch.StudyError):
        mismatch.lef_size(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(mismatch.StudyError, match="cannot read"):
        mismatch.lef_size(tmp_path / "channel.lef")


# the samples

def test_samples_are_read_in_seed_order(tmp_path):
    folder = samples(tmp_path, [10.0, 11.0, 9.0])
    assert [s["q_50k"] for s in mismatch.read_samples(folder, 3)] == [10.0, 11.0, 9.0]


def test_fewer_samples_than_asked_fail(tmp_path):
    folder = samples(tmp_path, [10.0] * 39)
    with pytest.raises(mismatch.StudyError, match="holds 39 of 40 samples; sample 40 is missing"):
        mismatch.read_samples(folder, 40)


def test_a_gap_in_the_seeds_fails(tmp_path):
    folder = samples(tmp_path, [10.0] * 4)
    (folder / "tt_sample_2/figures.txt").rename(folder / "figures_2.txt")
    (folder / "tt_sample_2").rmdir()
    write_sample(folder, 5)
    with pytest.raises(mismatch.StudyError, match="sample 2 is missing"):
        mismatch.read_samples(folder, 4)


def test_the_lowest_missing_seed_is_named(tmp_path):
    folder = samples(tmp_path, [10.0] * 6)
    for seed in (5, 3):
        shutil.rmtree(folder / f"tt_sample_{seed}")
    with pytest.raises(mismatch.StudyError, match="holds 4 of 6 samples; sample 3 is missing"):
        mismatch.read_samples(folder, 6)


def test_a_sample_without_its_figures_file_fails(tmp_path):
    folder = samples(tmp_path, [10.0] * 3)
    (folder / "tt_sample_3/figures.txt").unlink()
    with pytest.raises(mismatch.StudyError, match="figures.txt is missing"):
        mismatch.read_samples(folder, 3)


def test_a_failed_sample_fails_with_its_reason(tmp_path):
    folder = samples(tmp_path, [10.0] * 3)
    (folder / "tt_sample_2/figures.txt").unlink()
    (folder / "tt_sample_2/failed.txt").write_text("no peak: the response rises to the end of the sweep\n")
    with pytest.raises(mismatch.StudyError, match="tt_sample_2 failed: no peak"):
        mismatch.read_samples(folder, 3)


@pytest.mark.parametrize("figure", ["q_50k", "fc_50k_held_hz"])
def test_a_sample_with_no_peak_fails(tmp_path, figure):
    folder = samples(tmp_path, [10.0] * 2)
    write_sample(folder, 3, **{figure: 0.0})
    with pytest.raises(mismatch.StudyError, match=f"sample 3 gives {figure} = 0.0, so it found no peak"):
        mismatch.read_samples(folder, 3)


@pytest.mark.parametrize("text, says", [
    ("q_50k = 10.2\n", "lacks fc_50k_hz"),
    ("q_50k = ten\n", "not 'name = number'"),
    ("q_50k 10.2\n", "not 'name = number'"),
    ("q_50k = nan\n", "not 'name = number'"),
    ("q_50k = 10.2\nq_50k = 10.3\n", "twice"),
    ("", "lacks"),
])
def test_a_garbled_sample_fails(tmp_path, text, says):
    folder = samples(tmp_path, [10.0] * 2)
    (folder / "tt_sample_2/figures.txt").write_text(text)
    with pytest.raises(mismatch.StudyError, match=says):
        mismatch.read_samples(folder, 2)


def test_one_sample_gives_no_spread(tmp_path):
    with pytest.raises(mismatch.StudyError, match="at least two samples"):
        mismatch.read_samples(samples(tmp_path, [10.0]), 1)


# the window and the spread

@pytest.mark.parametrize("q, inside", [
    (7.5, True), (7.4999, False), (12.5, True), (12.5001, False), (10.0, True),
])
def test_q_at_each_window_edge(q, inside):
    assert mismatch.outside([10.0, q, 10.0]) == ([] if inside else [1])


def test_spread_in_both_orders():
    for values in ([9.0, 10.0, 11.5], [11.5, 10.0, 9.0]):
        found = mismatch.spread(values)
        assert (found["least"], found["greatest"]) == (9.0, 11.5)
        assert found["mean"] == pytest.approx(10.1666667)
        # sigma over n - 1: deviations -1.1667, -0.1667, 1.3333
        assert found["sigma"] == pytest.approx(1.2583057)


@pytest.mark.parametrize("qs", [[7.9, 10.0, 12.1, 9.5], [9.5, 12.1, 10.0, 7.9]])
def test_summary_takes_the_least_and_greatest_q_in_either_order(tmp_path, qs):
    folder = samples(tmp_path, qs)
    row = mismatch.summarise("base", mismatch.read_samples(folder, 4), {"idd_ua": 0.87}, (88.56, 119.06), (67.47, 16.6))
    assert (row["q_least"], row["q_greatest"]) == (7.9, 12.1)


def test_summary_counts_the_samples_outside_the_window(tmp_path):
    folder = samples(tmp_path, [7.4, 10.0, 12.6, 12.5])
    row = mismatch.summarise("base", mismatch.read_samples(folder, 4), {"idd_ua": 0.87}, (88.56, 119.06), (67.47, 16.6))
    assert row["q_outside"] == 2
    assert (row["q_least"], row["q_greatest"]) == (7.4, 12.6)
    assert row["channel_um2"] == pytest.approx(10543.95, abs=0.01)
    assert row["fc_held_sigma_pct"] == 0.0
