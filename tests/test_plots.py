import shutil

import numpy as np
import pytest

from noar.plots import BAND_COLUMNS, CORNERS
from support import run_module, settled, startup_record, write_raw

IMAGES = ["s_parameters.png", "noise_figure.png", "model_s21.png", "startup.png", "iip3.png"]
SIGNATURE = b"\x89PNG\r\n\x1a\n"


def write_sp(path, gain):
    frequency = np.linspace(2.0e9, 2.8e9, 81)
    detuning = (frequency - 2.4e9) / 0.3e9
    s21 = gain / (1 + 1j * detuning)
    s11 = 0.1 + 0.3 * detuning / (1 + 1j * detuning)
    vectors = {"frequency": frequency, "s_1_1": s11, "s_1_2": np.full(frequency.size, 0.01 + 0j), "s_2_1": s21, "s_2_2": 0.5 * s11}
    write_raw(path, [("AC Analysis", "complex", vectors)])


def write_startup(path, tau):
    time, istack, isupply, vdd, en = startup_record(settled(tau), settled(tau), step=5e-9)
    vectors = {"time": time, "i(istack)": istack, "i(isupply)": isupply, "v(vdd)": vdd, "v(en)": en}
    write_raw(path, [("Transient Analysis", "real", vectors)])


def write_band(path, columns=BAND_COLUMNS):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    lines = [",".join(["corner"] + columns)]
    for offset, corner in enumerate(CORNERS):
        for value in frequency:
            detuning = (value - 2.4e9) / 0.3e9
            row = {
                "frequency_hz": value,
                "s21_transistors_db": 16 + offset - 3 * detuning**2,
                "s21_model_db": 16.05 + offset - 3 * detuning**2,
                "s11_transistors_db": -10 - 2 * detuning,
                "s11_model_db": -9.8 - 2 * detuning,
                "nf_transistors_db": 3 + 0.1 * offset + 0.5 * detuning**2,
                "nf_model_db": 2.98 + 0.1 * offset + 0.5 * detuning**2,
            }
            lines.append(",".join([corner] + [f"{row[column]:.6g}" for column in columns]))
    path.write_text("\n".join(lines) + "\n")


def write_tones(path):
    lines = ["view,pin_dbm,pfund_dbm,pim3_dbm,iip3_dbm"]
    for view, levels, iip3 in (("transistors", range(-50, -35, 5), -12.2), ("model", range(-60, -15, 5), -12.0)):
        for pin in levels:
            fundamental = pin + 17
            im3 = 3 * pin + 17 - 2 * iip3
            lines.append(f"{view},{pin},{fundamental},{im3},{pin + (fundamental - im3) / 2}")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    folders = {name: tmp_path / name for name in ("sp", "startup", "records")}
    for index, corner in enumerate(CORNERS):
        for name in ("sp", "startup"):
            (folders[name] / corner).mkdir(parents=True)
        write_sp(folders["sp"] / corner / "sp_peak.raw", 7 - 0.5 * index)
        write_startup(folders["startup"] / corner / "startup.raw", 0.1e-6 * (index + 1))
    folders["records"].mkdir()
    write_band(folders["records"] / "band.csv")
    write_tones(folders["records"] / "iip3.csv")
    return folders


def plots(folders, out):
    arguments = ["--sp-run", folders["sp"], "--startup-run", folders["startup"], "--records", folders["records"]]
    return run_module("noar.plots", *arguments, "--out", out, "--note", "synthetic run")


def test_all_plots(run, tmp_path):
    out = tmp_path / "out"
    result = plots(run, out)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(IMAGES)
    for name in IMAGES:
        image = (out / name).read_bytes()
        assert image.startswith(SIGNATURE)
        assert len(image) < 150e3


def test_missing_column(run, tmp_path):
    write_band(run["records"] / "band.csv", [column for column in BAND_COLUMNS if column != "nf_model_db"])
    out = tmp_path / "out"
    result = plots(run, out)
    assert result.returncode == 1
    assert result.stderr.startswith("error:")
    assert "nf_model_db" in result.stderr
    assert not list(tmp_path.glob("out/*.png"))


def test_missing_typical_corner(run, tmp_path):
    shutil.rmtree(run["sp"] / "tt")
    out = tmp_path / "out"
    result = plots(run, out)
    assert result.returncode == 1
    assert result.stderr.startswith("error:")
    assert "tt" in result.stderr
    assert not list(tmp_path.glob("out/*.png"))
