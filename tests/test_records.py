import csv

import pytest

from noar.model import BAND_COLUMNS, TONE_COLUMNS
from noar.records import CORNERS
from support import run_module

CARD = ".model noar_model noar_lna\n+ gm1=0.022\n+ r_on=31.1\n"


def band_text(modes=("full", "low")):
    lines = [",".join(["mode"] + BAND_COLUMNS)]
    for mode in modes:
        gain = 14.0 if mode == "full" else 4.0
        for frequency in (2.43e9, 2.44e9, 2.45e9):
            lines.append(f"{mode},{frequency:g},{gain},{gain + 0.1},-14,-14.2,3.4,3.41")
    return "\n".join(lines) + "\n"


def tone_text(pin, intercepts=None):
    """Two-tone rows of both views in both modes; intercepts maps (mode, view) to an IIP3 in place of pin + 3."""
    lines = ["mode,view," + ",".join(TONE_COLUMNS)]
    for mode, offset in (("full", 0), ("low", 10)):
        for view in ("transistors", "model"):
            iip3 = (intercepts or {}).get((mode, view), pin + offset + 3)
            lines.append(f"{mode},{view},{pin + offset},{pin + offset + 14},{3 * (pin + offset) + 20},{iip3}")
    return "\n".join(lines) + "\n"


# both views' IIP3 at each corner, full gain then low gain
INTERCEPTS = {
    "tt": {("full", "transistors"): -6.96, ("full", "model"): -7.03, ("low", "transistors"): -2.87, ("low", "model"): -2.6},
    "ss_hot": {("full", "transistors"): -6.93, ("full", "model"): -7.32, ("low", "transistors"): -2.97, ("low", "model"): -2.73},
    "ss_cold": {("full", "transistors"): -10.79, ("full", "model"): -11.0, ("low", "transistors"): -6.01, ("low", "model"): -5.91},
    "ff_cold": {("full", "transistors"): -9.64, ("full", "model"): -8.82, ("low", "transistors"): -2.96, ("low", "model"): -2.88},
}


@pytest.fixture
def runs(tmp_path):
    corners, tones = tmp_path / "corners", tmp_path / "tones"
    for corner in CORNERS:
        folder = corners / corner
        folder.mkdir(parents=True)
        (folder / "model_band.csv").write_text(band_text())
        (folder / "model_parameters.txt").write_text(CARD)
        (folder / "model_tones.csv").write_text(tone_text(-45.0, INTERCEPTS[corner]))
    for level, pin in (("2m", -50.0), ("20m", -30.0)):
        folder = tones / f"tt_tone_{level}"
        folder.mkdir(parents=True)
        (folder / "model_tones.csv").write_text(tone_text(pin))
    return {"corners": corners, "tones": tones, "out": tmp_path / "records"}


def records(runs):
    return run_module("noar.records", "--corners", runs["corners"], "--tones", runs["tones"], "--out", runs["out"])


def rows(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def test_both_modes_recorded(runs):
    result = records(runs)
    assert result.returncode == 0, result.stderr

    band = rows(runs["out"] / "band.csv")
    assert list(band[0])[:2] == ["mode", "corner"]
    assert {(row["mode"], row["corner"]) for row in band} == {(mode, corner) for mode in ("full", "low") for corner in CORNERS}

    gain = {(row["mode"], row["corner"]): row for row in rows(runs["out"] / "gain_noise.csv")}
    assert float(gain[("low", "tt")]["s21_db"]) == pytest.approx(4.1)
    assert float(gain[("full", "ff_cold")]["s21_transistors_db"]) == pytest.approx(14.0)

    tones = rows(runs["out"] / "iip3.csv")
    assert [row["mode"] for row in tones] == ["full"] * 4 + ["low"] * 4
    assert [float(row["pin_dbm"]) for row in tones if row["mode"] == "low" and row["view"] == "model"] == [-40, -20]
    assert (runs["out"] / "failures.txt").read_text() == "every run wrote its record\n"


def test_missing_corner_listed(runs):
    (runs["corners"] / "ss_hot" / "model_band.csv").unlink()
    (runs["corners"] / "ss_hot" / "command.log").write_text("error: ngspice exited 1 on transistors_low.sp\n")
    result = records(runs)
    assert result.returncode == 0, result.stderr
    assert "model at ss_hot: error: ngspice exited 1 on transistors_low.sp" in (runs["out"] / "failures.txt").read_text()
    assert "ss_hot" not in {row["corner"] for row in rows(runs["out"] / "band.csv")}


def test_missing_typical_corner_fails(runs):
    (runs["corners"] / "tt" / "model_band.csv").unlink()
    result = records(runs)
    assert result.returncode != 0
    assert "no model record at tt" in result.stderr


@pytest.mark.parametrize("text, message", [(band_text(modes=("full",)), "no low gain rows"), ("frequency_hz\n2.44e9\n", "no column mode")])
def test_band_without_both_modes_fails(runs, text, message):
    (runs["corners"] / "ss_cold" / "model_band.csv").write_text(text)
    result = records(runs)
    assert result.returncode != 0
    assert message in result.stderr


def test_intercepts_at_every_corner(runs):
    result = records(runs)
    assert result.returncode == 0, result.stderr
    table = rows(runs["out"] / "iip3_corners.csv")
    assert list(table[0]) == ["mode", "corner", "pin_dbm", "iip3_transistors_dbm", "iip3_model_dbm", "difference_db"]
    assert [(row["mode"], row["corner"]) for row in table] == [(mode, corner) for mode in ("full", "low") for corner in CORNERS]
    found = {(row["mode"], row["corner"]): row for row in table}
    assert float(found[("full", "ff_cold")]["difference_db"]) == pytest.approx(0.82)
    assert float(found[("low", "tt")]["iip3_model_dbm"]) == pytest.approx(-2.6)
    assert float(found[("low", "ss_hot")]["pin_dbm"]) == pytest.approx(-35.0)
    assert float(found[("full", "ss_cold")]["difference_db"]) == pytest.approx(-0.21)


def test_corner_without_two_tones_listed(runs):
    (runs["corners"] / "ff_cold" / "model_tones.csv").unlink()
    result = records(runs)
    assert result.returncode == 0, result.stderr
    assert "two tones at ff_cold: no command log" in (runs["out"] / "failures.txt").read_text()
    assert "ff_cold" not in {row["corner"] for row in rows(runs["out"] / "iip3_corners.csv")}


def test_typical_corner_without_two_tones_fails(runs):
    (runs["corners"] / "tt" / "model_tones.csv").unlink()
    result = records(runs)
    assert result.returncode != 0
    assert "no two-tone record at tt" in result.stderr


def test_two_tones_without_a_view_fails(runs):
    text = "\n".join(line for line in tone_text(-45.0).splitlines() if not line.startswith("low,model")) + "\n"
    (runs["corners"] / "ss_cold" / "model_tones.csv").write_text(text)
    result = records(runs)
    assert result.returncode != 0
    assert "no model two-tone row in low gain" in result.stderr
