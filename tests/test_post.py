import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from noar import sparam
from noar.raw import read_raw
from support import CASES, DESIGN, run_deck, settled, startup_record, write_raw, write_two_tone

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^(\w+) = (\S+)$")


def post(*arguments, folder=None, corner=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run(
        [sys.executable, "-m", "noar.post", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    parsed = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unexpected line '{line}'"
        parsed[match[1]] = float(match[2])
    return parsed


def failed(result, message=""):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
    assert message in result.stderr


def test_sp(tmp_path):
    folder = run_deck("rlc_series.sp", tmp_path)
    printed = figures(post("sp", "--file", "sp.raw", folder=folder))
    expected = sparam.band_figures(*sparam.s_parameters(read_raw(folder / "sp.raw")))
    assert list(printed) == ["s21_min_db", "s11_max_db", "k_min", "delta_max", "mu_min", "s21_db_2g44", "s11_db_2g44", "s21_peak_db", "s21_peak_ghz", "s21_below_peak_db"]
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-12)


def test_missing_file(tmp_path):
    failed(post("sp", "--file", "sp.raw", folder=tmp_path), "no such file")


def test_signoff_dir_unset(tmp_path):
    run_deck("rlc_series.sp", tmp_path)
    failed(post("sp", "--file", str(tmp_path / "sp.raw")))
    failed(post("sp", "--file", "sp.raw", folder=tmp_path / "absent"))


def test_sp_must_reach_10_ghz(tmp_path):
    frequency = np.linspace(0.1e9, 5e9, 491)
    ones = np.ones_like(frequency, dtype=complex)
    vectors = {"frequency": frequency, "s_1_1": 0.1 * ones, "s_1_2": 0.01 * ones, "s_2_1": 4 * ones, "s_2_2": 0.1 * ones}
    write_raw(tmp_path / "sp.raw", [("SP Analysis", "complex", vectors)])
    failed(post("sp", "--file", "sp.raw", folder=tmp_path))


def flat_sweep(path, frequency, s21):
    ones = np.ones_like(frequency, dtype=complex)
    vectors = {"frequency": frequency, "s_1_1": 0.1 * ones, "s_1_2": 0.01 * ones, "s_2_1": s21 * ones, "s_2_2": 0.1 * ones}
    write_raw(path, [("SP Analysis", "complex", vectors)])


def test_sp_band_file_joins_wide_sweep(tmp_path):
    flat_sweep(tmp_path / "wide.raw", np.linspace(0.1e9, 10e9, 100), 4.0)
    band = np.linspace(2.4e9, 2.4835e9, 34)
    flat_sweep(tmp_path / "band.raw", band, np.where(band > 2.48e9, 2.0, 4.0))
    printed = figures(post("sp", "--file", "wide.raw", "--band-file", "band.raw", folder=tmp_path))
    assert printed["s21_min_db"] == pytest.approx(20 * np.log10(2.0))

    # a band sweep cut short of the upper edge
    flat_sweep(tmp_path / "band.raw", band[:20], 4.0)
    failed(post("sp", "--file", "wide.raw", "--band-file", "band.raw", folder=tmp_path), "short")


def test_lowgain_step_across_band(tmp_path):
    band = np.linspace(2.4e9, 2.4835e9, 34)
    centre = np.array([2.44e9])
    flat_sweep(tmp_path / "wide.raw", np.linspace(0.1e9, 10e9, 100), 1.0)
    flat_sweep(tmp_path / "low_band.raw", band, 1.0)
    flat_sweep(tmp_path / "low_centre.raw", centre, 1.0)
    flat_sweep(tmp_path / "full_centre.raw", centre, 3.5)

    # the full-gain sweep falls toward the upper band edge, so the step does too
    flat_sweep(tmp_path / "full_band.raw", band, np.where(band > 2.48e9, 2.5, 4.0))
    arguments = ("lowgain", "--file", "wide.raw", "--band-file", "low_band.raw", "--centre-file", "low_centre.raw",
                 "--full-file", "full_centre.raw", "--low-band-file", "low_band.raw", "--full-band-file", "full_band.raw")
    printed = figures(post(*arguments, folder=tmp_path))
    assert printed["step_db"] == pytest.approx(20 * np.log10(3.5))
    assert printed["step_min_db"] == pytest.approx(20 * np.log10(2.5))
    assert printed["step_max_db"] == pytest.approx(20 * np.log10(4.0))

    # a full-gain sweep on other points, and one cut short of the upper edge
    flat_sweep(tmp_path / "full_band.raw", np.linspace(2.4e9, 2.4835e9, 30), 4.0)
    failed(post(*arguments, folder=tmp_path), "same band points")
    flat_sweep(tmp_path / "full_band.raw", band[:20], 4.0)
    failed(post(*arguments, folder=tmp_path), "short")


def test_bad_arguments(tmp_path):
    failed(post("sp", folder=tmp_path))
    failed(post("bogus", folder=tmp_path))
    failed(post("function", "--file", "x.raw", "--stop", "soon", folder=tmp_path))


def test_noise(tmp_path):
    folder = run_deck("pad_85.sp", tmp_path)
    printed = figures(post("noise", "--file", "noise.raw", folder=folder))
    assert printed["nf_db"] == pytest.approx(3.49, abs=0.01)


def write_startup(folder):
    time, istack, isupply, vdd, en = startup_record(settled(0.2e-6), settled(0.3e-6))
    vectors = {"time": time, "i(istack)": istack, "i(isupply)": isupply, "v(vdd)": vdd, "v(en)": en}
    write_raw(folder / "startup.raw", [("Transient Analysis", "real", vectors)])


def test_startup(tmp_path):
    write_startup(tmp_path)
    table = str(CASES / "design_current.csv")
    arguments = ("startup", "--file", "startup.raw", "--design-table", table)
    printed = figures(post(*arguments, "--stop", "8e-6", folder=tmp_path, corner="tt"))
    assert list(printed) == ["settle_us", "settle1_us", "settle2_us", "power_mw", "istack_ma", "off_ua", "rises", "rises1", "rises2"]
    assert printed["settle_us"] == pytest.approx(0.3 * np.log(100), abs=0.005)
    assert printed["istack_ma"] == pytest.approx(DESIGN * 1e3, rel=1e-6)

    # ss_hot is designed for 0.9 mA, still within 20 % of the 1 mA record
    assert figures(post(*arguments, "--stop", "8e-6", folder=tmp_path, corner="ss_hot"))["settle_us"] < 2

    failed(post(*arguments, "--stop", "9e-6", folder=tmp_path, corner="tt"))
    failed(post(*arguments, "--stop", "8e-6", folder=tmp_path, corner="ff_cold"))
    failed(post(*arguments, "--stop", "8e-6", folder=tmp_path))
    missing = ("startup", "--file", "startup.raw", "--design-table", str(tmp_path / "absent.csv"))
    failed(post(*missing, "--stop", "8e-6", folder=tmp_path, corner="tt"))


def test_current(tmp_path):
    vectors = {"v(vdd)": np.array([1.2]), "i(istack)": np.array([1.05e-3]), "i(isupply)": np.array([1.12e-3])}
    write_raw(tmp_path / "current.raw", [("Operating Point", "real", vectors)])
    printed = figures(post("current", "--file", "current.raw", folder=tmp_path))
    assert printed == {"stack_ma": pytest.approx(1.05), "supply_ma": pytest.approx(1.12)}

    vectors = {"time": np.array([0.0, 1e-9]), "i(istack)": np.array([1e-3, 1e-3]), "i(isupply)": np.array([1e-3, 1e-3])}
    write_raw(tmp_path / "current.raw", [("Transient Analysis", "real", vectors)])
    failed(post("current", "--file", "current.raw", folder=tmp_path))


def test_function(tmp_path):
    time = np.linspace(0, 120e-9, 60001)
    vectors = {"time": time, "v(vsrc)": 0.02 * np.cos(2 * np.pi * 2.44e9 * time), "v(vout)": 0.1 * np.sin(2 * np.pi * 2.44e9 * time)}
    write_raw(tmp_path / "function.raw", [("Transient Analysis", "real", vectors)])
    printed = figures(post("function", "--file", "function.raw", "--stop", "120e-9", folder=tmp_path))
    assert printed == {"gain_db": pytest.approx(20.0, abs=1e-3)}
    failed(post("function", "--file", "function.raw", "--stop", "150e-9", folder=tmp_path))


def test_function_short_run(tmp_path):
    folder = run_deck("short_tran.sp", tmp_path)
    failed(post("function", "--file", "tran.raw", "--stop", "1e-6", folder=folder), "short of the requested stop")
    assert figures(post("function", "--file", "tran.raw", "--stop", "400e-9", folder=folder))


def test_twotone_labels_swapped(tmp_path):
    write_two_tone(tmp_path / "quiet.raw", 0.1 / 30, 5.0, 4 * 5.0 / (3 * 0.01))
    write_two_tone(tmp_path / "loud.raw", 0.1 / 10, 5.0, 4 * 5.0 / (3 * 0.01))
    right = figures(post("twotone", "--low", "quiet.raw", "--high", "loud.raw", "--stop", "120e-9", folder=tmp_path))
    swapped = figures(post("twotone", "--low", "loud.raw", "--high", "quiet.raw", "--stop", "120e-9", folder=tmp_path))
    assert right == swapped
    assert right["iip3_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert right["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert right["l1a_iip3_dbm"] == pytest.approx(0.0, abs=0.05)
    assert right["l1a_im3_slope"] == pytest.approx(3.0, abs=0.01)
