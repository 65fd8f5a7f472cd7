import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
import lef_read  # noqa: E402

CASE = ROOT / "tests/cases/lef/hv_nmos_macro_semicolon.lef"
PROBE = Path("build/lef/probe.lef")
EXPECTED = {PROBE: [("probe", 2, 3)]}


def log(*lines, tech=19, macro="probe 2 3"):
    head = ["[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 19 layers, 70 vias", f"lef_read tech {tech}",
            f"lef_read start {PROBE}", f"[INFO ODB-0227] LEF file: {PROBE}, created 1 library cells"]
    body = [f"lef_read macro {macro} {PROBE}", f"lef_read read {PROBE}"] if macro else []
    return "\n".join(head + list(lines) + body + ["lef_read done"]) + "\n"


def refusal():
    return "\n".join(["lef_read tech 19", f"lef_read start {PROBE}",
                      f"[WARNING ODB-0219] Error: ERROR (LEFPARS-1): Lef parser has encountered an error in file {PROBE} at line 2, on token ;.",
                      f"[ERROR ODB-0292] LEF data from {PROBE} is discarded due to errors",
                      f"lef_read refused {PROBE}", "lef_read done"]) + "\n"


def write(tmp_path, text, name="probe.lef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def mended(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    fixed = [line.replace("MACRO hv_nmos ; \n", "MACRO hv_nmos\n") for line in lines]
    assert sum(a != b for a, b in zip(lines, fixed)) == 1
    return write(tmp_path, "".join(fixed), "hv_nmos.lef")


def test_a_clean_read_passes():
    assert lef_read.judge(0, log(), EXPECTED) == []


@pytest.mark.parametrize("named", ["probe.lef", str(PROBE), "macro probe", "probe/a"])
def test_a_warning_naming_the_file_or_the_macro_fails(named):
    text = log().replace("lef_read done", f"[WARNING ODB-0001] something about {named}\nlef_read done")
    assert lef_read.judge(0, text, EXPECTED) != []


def test_a_warning_while_the_file_is_read_fails():
    assert lef_read.judge(0, log("[WARNING ODB-0176] error: undefined layer (Metal9) referenced"), EXPECTED) != []


@pytest.mark.parametrize("named", ["probes", "probe_2", "aprobe.lef", "build/lef/probe2.lef"])
def test_a_warning_after_the_read_naming_another_cell_or_file_passes(named):
    text = log().replace("lef_read done", f"[WARNING ODB-0001] something about {named}\nlef_read done")
    assert lef_read.judge(0, text, EXPECTED) == []
    assert lef_read.judge(0, log().replace("lef_read done", "[WARNING ODB-0001] probe\nlef_read done"), EXPECTED) != []


def test_a_warning_of_the_technology_lef_passes_and_an_error_of_it_fails():
    text = "[WARNING ODB-0002] layer probe has no pitch\n" + log()
    assert lef_read.judge(0, text, EXPECTED) == []
    assert lef_read.judge(0, "[ERROR ODB-0003] layer probe\n" + log(), EXPECTED) != []


def test_an_error_naming_nothing_fails():
    assert lef_read.judge(0, log("[ERROR ODB-0004] out of memory"), EXPECTED) != []


@pytest.mark.parametrize("macro", ["probe 1 3", "probe 3 3", "probe 2 2", "probe 2 4", "other 2 3"])
def test_one_pin_or_obstruction_off_either_way_or_another_macro_fails(macro):
    assert lef_read.judge(0, log(macro=macro), EXPECTED) != []


def test_a_refused_or_unread_file_fails():
    assert lef_read.judge(0, refusal(), EXPECTED) != []
    assert lef_read.judge(0, log(macro=None), EXPECTED) != []


@pytest.mark.parametrize("text", [log().replace("lef_read done\n", ""), log(tech=0), log().replace("lef_read tech 19\n", ""),
                                  log().replace("lef_read macro probe 2 3", "lef_read macro probe two 3"), ""])
def test_a_run_that_stops_early_reads_no_technology_or_is_garbled_fails(text):
    with pytest.raises(lef_read.CheckError):
        lef_read.judge(0, text, EXPECTED)


def test_a_nonzero_exit_fails_even_after_the_end():
    with pytest.raises(lef_read.CheckError):
        lef_read.judge(1, log(), EXPECTED)


def test_the_refused_mode_passes_only_a_refusal():
    assert lef_read.judge(0, refusal(), EXPECTED, refused=True) == []
    assert lef_read.judge(0, log(), EXPECTED, refused=True) != []
    with pytest.raises(lef_read.CheckError):
        lef_read.judge(0, refusal().replace("lef_read tech 19\n", ""), EXPECTED, refused=True)


def test_contents_counts_pins_and_obstruction_rectangles(tmp_path):
    assert lef_read.contents(CASE) == [("hv_nmos", 4, 13)]
    path = write(tmp_path, "MACRO a\nPIN x\nPORT\nLAYER Metal1 ;\nRECT 0 0 1 1 ;\nEND\nEND x\nEND a\nMACRO b\nOBS\nLAYER Metal1 ;\n"
                           "RECT 0 0 1 1 ;\nRECT 1 1 2 2 ;\nEND\nDENSITY\nLAYER Metal1 ;\nRECT 0 0 2 2 50 ;\nEND\nEND b\n")
    assert lef_read.contents(path) == [("a", 1, 0), ("b", 0, 2)]


@pytest.mark.parametrize("text", ["", "VERSION 5.8 ;\nEND LIBRARY\n", "MACRO\nEND\n", "MACRO ;\n"])
def test_a_file_without_a_named_macro_fails(tmp_path, text):
    with pytest.raises(lef_read.CheckError):
        lef_read.contents(write(tmp_path, text))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(lef_read.CheckError):
        lef_read.contents(tmp_path / "probe.lef")
    assert lef_read.main([str(tmp_path / "probe.lef")]) == 1


def test_a_missing_openroad_or_kit_fails(tmp_path, monkeypatch):
    path = mended(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert lef_read.main([str(path)]) == 1
    monkeypatch.delenv("PDK_ROOT")
    assert lef_read.main([str(path)]) == 1
    monkeypatch.undo()
    monkeypatch.setenv("PATH", str(tmp_path))
    assert lef_read.main([str(path)]) == 1
    assert lef_read.main(["--refused", str(CASE)]) == 1


def test_openroad_refuses_the_old_macro_line_and_reads_the_mended_one(tmp_path):
    path = mended(tmp_path)
    assert lef_read.main([str(path)]) == 0
    assert lef_read.main(["--refused", str(CASE)]) == 0
    assert lef_read.main([str(CASE)]) == 1
    assert lef_read.main(["--refused", str(path)]) == 1
    assert lef_read.main([str(path), str(CASE)]) == 1
    assert lef_read.main(["--refused", str(CASE), str(path)]) == 1


def test_openroad_reads_a_pin_on_an_undefined_layer_with_a_warning_that_fails(tmp_path):
    path = mended(tmp_path)
    path.write_text(path.read_text().replace("LAYER Metal3 ;", "LAYER Metal9 ;", 1))
    assert lef_read.main([str(path)]) == 1


def test_no_file_is_a_usage_error():
    assert lef_read.main([]) == 2
    assert lef_read.main(["--refused"]) == 2
