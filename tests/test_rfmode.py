import csv

import pytest

from noar import rfmode
from support import CASES, run_module

CORE = (CASES / "rfmode_core.spice").read_text()


def test_rewrite_marks_only_the_rf_fingers():
    text, counts = rfmode.rewrite(CORE)
    assert counts == {"xinput_g1": 2, "g2": 1}
    lines = text.splitlines()
    assert lines[2].endswith("pre_layout=0 rfmode=1")
    assert lines[4].startswith("X2") and "rfmode" not in lines[4]
    assert lines[5] == "+ w=5u l=0.13u pre_layout=0 rfmode=1"
    assert lines[6].endswith(" rfmode=1")
    for number in (3, 7, 8, 9):
        assert "rfmode" not in lines[number]
    assert len(lines) == len(CORE.splitlines())


def test_rewrite_fails_without_fingers():
    with pytest.raises(ValueError, match="g2"):
        rfmode.rewrite(CORE.replace("g2", "xgain_gate"))
    with pytest.raises(ValueError, match="already"):
        rfmode.rewrite(CORE.replace("X0 L1A xinput_g1 RFIN VSS sg13_lv_nmos", "X0 L1A xinput_g1 RFIN VSS sg13_lv_nmos rfmode=0"))


def test_rewrite_command(tmp_path):
    result = run_module("noar.rfmode", "rewrite", CASES / "rfmode_core.spice", "--out", tmp_path / "core.spice")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "core.spice").read_text().count("rfmode=1") == 3
    result = run_module("noar.rfmode", "rewrite", tmp_path / "absent.spice", "--out", tmp_path / "other.spice")
    assert result.returncode != 0


def write_run(spec, corners, scale):
    for corner in corners:
        (spec / "sp" / corner).mkdir(parents=True)
        (spec / "noise" / corner).mkdir(parents=True)
        (spec / "sp" / corner / "post.log").write_text(
            f"s21_min_db = {14 * scale}\ns11_max_db = -11.0\nk_min = 1.5\ndelta_max = 0.85\n"
            f"s21_peak_ghz = 2.4\ns21_below_peak_db = {scale}\n")
        (spec / "noise" / corner / "post.log").write_text(f"nf_db = {3 * scale}\n")
        (spec / "lowgain" / corner).mkdir(parents=True)
        (spec / "lowgain_noise" / corner).mkdir(parents=True)
        (spec / "lowgain" / corner / "post.log").write_text(
            f"s11_max_db = -18.0\nk_min = 20.0\nstep_db = {10 * scale}\n")
        (spec / "lowgain_noise" / corner / "post.log").write_text(f"nf_db = {8 * scale}\n")


def write_samples(spec, values):
    for number, value in enumerate(values, 1):
        folder = spec / "sp" / f"ss_cold_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"s21_min_db = {value}\n")


def test_compare(tmp_path):
    default, rf = tmp_path / "default", tmp_path / "rf"
    write_run(default, rfmode.CORNERS, 1.0)
    write_run(rf, rfmode.CORNERS, 1.1)
    write_samples(tmp_path / "default_mismatch", [12.5, 11.9, 12.2])
    write_samples(tmp_path / "rf_mismatch", [12.0, 12.4])
    out = tmp_path / "rfmode.csv"
    result = run_module("noar.rfmode", "compare", default, rf, "--samples", tmp_path / "default_mismatch",
                        tmp_path / "rf_mismatch", "--out", out)
    assert result.returncode == 0, result.stderr
    assert "judges nothing" in result.stdout
    first, *rest = out.read_text().splitlines()
    assert first.startswith("# written by make rfmode. Design run")
    rows = list(csv.DictReader(rest))
    assert len(rows) == 4 * len(rfmode.FIGURES) + 1
    nf = [row for row in rows if row["corner"] == "ss_hot" and row["figure"] == "nf_db"][0]
    assert float(nf["default"]) == 3.0 and float(nf["rfmode"]) == pytest.approx(3.3)

    # the low-gain figures keep their own columns where the two posts print the same names
    low = {row["figure"]: row for row in rows if row["corner"] == "tt"}
    assert float(low["lowgain_nf_db"]["rfmode"]) == pytest.approx(8.8)
    assert float(low["lowgain_s11_max_db"]["default"]) == -18.0 and float(low["s11_max_db"]["default"]) == -11.0
    assert float(low["lowgain_step_db"]["rfmode"]) == pytest.approx(11.0)
    assert rows[-1] == {"corner": "ss_cold_mismatch", "figure": "s21_min_db", "default": "11.9", "rfmode": "12"}


def test_compare_fails_on_a_missing_or_unparsed_figure(tmp_path):
    default, rf = tmp_path / "default", tmp_path / "rf"
    write_run(default, rfmode.CORNERS, 1.0)
    write_run(rf, rfmode.CORNERS[:3], 1.1)
    result = run_module("noar.rfmode", "compare", default, rf, "--out", tmp_path / "out.csv")
    assert result.returncode != 0 and "ff_cold" in result.stderr

    write_run(tmp_path / "rf2", rfmode.CORNERS, 1.1)
    (tmp_path / "rf2" / "noise" / "tt" / "post.log").write_text("nf_db = 3.3\nwarning: something\n")
    result = run_module("noar.rfmode", "compare", default, tmp_path / "rf2", "--out", tmp_path / "out.csv")
    assert result.returncode != 0 and "unparsed" in result.stderr

    (tmp_path / "rf2" / "noise" / "tt" / "post.log").write_text("\n")
    result = run_module("noar.rfmode", "compare", default, tmp_path / "rf2", "--out", tmp_path / "out.csv")
    assert result.returncode != 0
