import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402
import mismatch_hand  # noqa: E402

TABLE = ROOT / "doc/mismatch.csv"
VARIANTS = ROOT / "benches/mismatch_variants.toml"
AGREEMENT = 0.30


def agrees(hand, study, tolerance=AGREEMENT):
    return abs(hand / study - 1) <= tolerance


def estimate(tmp_path, name):
    olobank = ROOT / "target/release/olobank"
    if not olobank.is_file():
        pytest.fail(f"{olobank} is missing; make views builds it")
    row = mismatch_hand.study_rows(TABLE)[name]
    variant = mismatch.read_variants(VARIANTS)[name]
    return mismatch_hand.estimate(tmp_path, olobank, variant, float(row["iset_50k_na"]) * 1e-9), float(row["q_sigma_pct"])


def test_the_tails_alone_give_the_spread_of_the_four_by_four_bank(tmp_path):
    found, study = estimate(tmp_path, "base")
    assert found["units"] == {"t1": 1, "t2": 10, "t3": 10, "t4": 1} and found["sizes"]["tail"] == (4.0, 4.0)
    # weak inversion: gm/Id near 1/(n VT) with n between 1.2 and 1.6
    assert 24 < found["tail_gm_id"] < 33
    hand = found["tails_pct"]
    assert agrees(hand, study), f"hand {hand:.2f}% against {study:.2f}%"
    assert not agrees(2 * hand, study) and not agrees(hand / 2, study)


@pytest.mark.parametrize("name", ["base", "unit_10_4_mirror_4_2"])
def test_tails_and_the_gm4_mirror_give_the_spread(tmp_path, name):
    found, study = estimate(tmp_path, name)
    assert 20 < found["mirror_gm_id"] < 33
    hand = found["both_pct"]
    assert agrees(hand, study), f"hand {hand:.2f}% against {study:.2f}%"
    assert not agrees(2 * hand, study) and not agrees(hand / 2, study)


def test_agreement_is_judged_in_both_directions():
    assert agrees(1.29, 1.0) and not agrees(1.31, 1.0)
    assert agrees(0.71, 1.0) and not agrees(0.69, 1.0)


def test_the_study_table_holds_forty_samples_of_every_variant():
    rows = mismatch_hand.study_rows(TABLE)
    for name in mismatch.read_variants(VARIANTS):
        assert int(rows[name]["samples"]) == 40, name


@pytest.mark.parametrize("text", ["", "# only a comment\n", "variant,samples\nbase,40\n"])
def test_a_garbled_study_table_fails(tmp_path, text):
    path = tmp_path / "mismatch.csv"
    path.write_text(text)
    with pytest.raises(mismatch.StudyError, match="not a mismatch study table"):
        mismatch_hand.study_rows(path)


def test_a_missing_study_table_fails(tmp_path):
    with pytest.raises(mismatch.StudyError, match="cannot read"):
        mismatch_hand.study_rows(tmp_path / "mismatch.csv")


@pytest.mark.parametrize("line", ["Xtail t4 vf vss vss sg13_hv_nmos l=4u", "Xtail t4 vf vss vss sg13_hv_nmos w=4 l=4u"])
def test_a_device_without_its_size_fails(line):
    with pytest.raises(mismatch.StudyError, match="no W and L"):
        mismatch_hand.device_size(line + "\n", "xtail")
