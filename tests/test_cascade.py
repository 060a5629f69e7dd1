import csv

import pytest

from noar.cascade import cascade, friis
from support import run_module

TABLE = "mode,corner,s21_db,nf_db,s11_db\nfull,tt,16,3,-12\n full, ss_hot, 12, 1.5, -9\nlow,tt,5,8,-20\n"


def run(*arguments):
    return run_module("noar.cascade", *arguments)


def table(folder, text):
    path = folder / "corners.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "stages, gain_db, nf_db",
    [
        # G1 = 39.8107, F1 = 1.99526, F2 = 10: F = 1.99526 + 9/39.8107 = 2.22133
        ((16, 3, 0, 10), 16.0, 3.46613),
        # stages swapped, G1 = 1, F1 = 10: F = 10 + 0.99526/1 = 10.99526
        ((0, 10, 16, 3), 16.0, 10.41206),
        # G1 = 15.8489, F1 = 1.41254, F2 = 6.30957: F = 1.41254 + 5.30957/15.8489 = 1.74755
        ((12, 1.5, 6, 8), 18.0, 2.42429),
        # stages swapped, G1 = 3.98107, F1 = 6.30957: F = 6.30957 + 0.41254/3.98107 = 6.41320
        ((6, 8, 12, 1.5), 18.0, 8.07075),
        # default mixer behind the second LNA: F = 1.41254 + 9/15.8489 = 1.98040
        ((12, 1.5), 12.0, 2.96753),
    ],
)
def test_hand_worked(stages, gain_db, nf_db):
    result = cascade(*stages)
    assert result["gain_db"] == pytest.approx(gain_db, abs=1e-3)
    assert result["nf_db"] == pytest.approx(nf_db, abs=1e-3)


@pytest.mark.parametrize(
    "stages",
    [
        (float("nan"), 3, 0, 10),
        (16, float("inf"), 0, 10),
        (16, 3, float("-inf"), 10),
        (-4000, 3, 0, 10),
        (16, 3, 0, 4000),
    ],
)
def test_bad_stages(stages):
    with pytest.raises(ValueError):
        cascade(*stages)


@pytest.mark.parametrize("gain", [0.0, -1.0])
def test_non_positive_linear_gain(gain):
    with pytest.raises(ValueError):
        friis(gain, 2.0, 1.0, 10.0)
    with pytest.raises(ValueError):
        friis(10.0, 2.0, gain, 10.0)


def test_command_line(tmp_path):
    result = run(table(tmp_path, TABLE))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "full tt: lna gain 16.000 dB, nf 3.000 dB; cascade gain 16.000 dB, nf 3.466 dB",
        "full ss_hot: lna gain 12.000 dB, nf 1.500 dB; cascade gain 12.000 dB, nf 2.968 dB",
        # G1 = 3.16228, F1 = 6.30957, F2 = 10: F = 6.30957 + 9/3.16228 = 9.15561
        "low tt: lna gain 5.000 dB, nf 8.000 dB; cascade gain 5.000 dB, nf 9.617 dB",
    ]


def test_mixer_options_and_table(tmp_path):
    out = tmp_path / "build" / "cascade.csv"
    result = run(table(tmp_path, TABLE), "--mixer-gain", 6, "--mixer-nf", 8, "--out", out)
    assert result.returncode == 0, result.stderr
    with open(out, newline="") as stream:
        rows = {row["corner"]: row for row in csv.DictReader(stream) if row["mode"] == "full"}
    assert list(rows["ss_hot"]) == ["mode", "corner", "lna_gain_db", "lna_nf_db", "cascade_gain_db", "cascade_nf_db", "mixer_gain_db", "mixer_nf_db"]
    assert float(rows["ss_hot"]["cascade_gain_db"]) == pytest.approx(18.0, abs=1e-3)
    assert float(rows["ss_hot"]["cascade_nf_db"]) == pytest.approx(2.42429, abs=1e-3)
    # F = 1.99526 + 5.30957/39.8107 = 2.12863
    assert float(rows["tt"]["cascade_nf_db"]) == pytest.approx(3.28101, abs=1e-3)
    assert float(rows["tt"]["mixer_nf_db"]) == 8.0


@pytest.mark.parametrize(
    "text, message",
    [
        ("mode,corner,s21_db,nf_db\nfull,tt,16,3\nfull,ss_hot,1x2,1.5\n", "bad s21_db"),
        ("mode,corner,s21_db,nf_db\nfull,tt,16\n", "bad nf_db"),
        ("mode,corner,s21_db\nfull,tt,16\n", "no column nf_db"),
        ("corner,s21_db,nf_db\ntt,16,3\n", "no column mode"),
        ("mode,corner,s21_db,nf_db\n", "empty table"),
        ("", "empty table"),
        ("mode,corner,s21_db,nf_db\nfull,tt,16,3\nfull,tt,12,1.5\n", "appears twice"),
        ("mode,corner,s21_db,nf_db\n,tt,16,3\n", "no mode or corner"),
        ("mode,corner,s21_db,nf_db\nfull,tt,nan,3\n", "must be finite"),
    ],
)
def test_bad_table(tmp_path, text, message):
    out = tmp_path / "cascade.csv"
    result = run(table(tmp_path, text), "--out", out)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
    assert message in result.stderr
    assert not out.exists()


def test_missing_table(tmp_path):
    result = run(tmp_path / "absent.csv")
    assert result.returncode != 0
    assert "no such file" in result.stderr
