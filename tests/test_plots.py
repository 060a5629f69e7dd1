import shutil

import numpy as np
import pytest

from noar.plots import BAND_COLUMNS, CORNERS, step_curve
from support import run_module, settled, startup_record, write_raw

IMAGES = [
    "s_parameters.png",
    "gain_step.png",
    "noise_figure.png",
    "model_s21.png",
    "startup.png",
    "iip3.png",
    "gain_switch.png",
]
SIGNATURE = b"\x89PNG\r\n\x1a\n"

SWEEPS = {
    "sp": {"sp_wide.raw": (0.1e9, 10e9, 100), "sp_band.raw": (2.4e9, 2.4835e9, 34), "sp_peak.raw": (2.0e9, 2.8e9, 81)},
    "lowgain": {
        "lowgain_wide.raw": (0.1e9, 10e9, 100),
        "lowgain_band.raw": (2.4e9, 2.4835e9, 34),
        "lowgain_peak.raw": (2.0e9, 2.8e9, 81),
        "lowgain_centre.raw": (2.44e9, 2.44e9, 1),
    },
}
STEP = 4.0
SWITCH_EDGE, SWITCH_STOP = 100e-9, 300e-9


def sp_vectors(frequency, gain):
    detuning = (frequency - 2.4e9) / 0.3e9
    s21 = gain / (1 + 1j * detuning)
    s11 = 0.1 + 0.3 * detuning / (1 + 1j * detuning)
    return {"frequency": frequency, "s_1_1": s11, "s_1_2": np.full(frequency.size, 0.01 + 0j), "s_2_1": s21, "s_2_2": 0.5 * s11}


def write_sp(path, sweep, gain):
    write_raw(path, [("AC Analysis", "complex", sp_vectors(np.linspace(*sweep), gain))])


def write_startup(path, tau):
    time, istack, isupply, vdd, en = startup_record(settled(tau), settled(tau), step=5e-9)
    vectors = {"time": time, "i(istack)": istack, "i(isupply)": isupply, "v(vdd)": vdd, "v(en)": en}
    write_raw(path, [("Transient Analysis", "real", vectors)])


def write_switch(path, falling=True):
    time = np.arange(0, SWITCH_STOP + 5e-12, 10e-12)
    carrier = np.where(time > SWITCH_EDGE - 20e-9, np.sin(2 * np.pi * 2.44e9 * time), 0.0)
    after = time > SWITCH_EDGE
    level = np.where(after, 4e-3 + 10e-3 * np.exp(-(time - SWITCH_EDGE) / 1e-9), 14e-3)
    gain = np.interp(time, [SWITCH_EDGE - 0.5e-9, SWITCH_EDGE + 0.5e-9], [1.08, 0.0] if falling else [0.0, 1.08])
    vectors = {
        "time": time,
        "v(vsrc)": 6.3246e-3 * carrier,
        "v(vout)": level * carrier,
        "i(istack)": 0.67e-3 + 0.1e-3 * carrier * np.where(after, 0.5, 1.0),
        "v(gain)": gain,
    }
    write_raw(path, [("Transient Analysis", "real", vectors)])


def band_lines(modes=("full", "low"), columns=BAND_COLUMNS, mode_column=True):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    lines = [",".join((["mode"] if mode_column else []) + ["corner"] + columns)]
    for mode in modes:
        shift = 0.0 if mode == "full" else -12.0
        for offset, corner in enumerate(CORNERS):
            for value in frequency:
                detuning = (value - 2.4e9) / 0.3e9
                row = {
                    "frequency_hz": value,
                    "s21_transistors_db": 16 + shift + offset - 3 * detuning**2,
                    "s21_model_db": 16.05 + shift + offset - 3 * detuning**2,
                    "s11_transistors_db": -10 - 2 * detuning,
                    "s11_model_db": -9.8 - 2 * detuning,
                    "nf_transistors_db": 3 - shift / 2 + 0.1 * offset + 0.5 * detuning**2,
                    "nf_model_db": 2.98 - shift / 2 + 0.1 * offset + 0.5 * detuning**2,
                }
                fields = ([mode] if mode_column else []) + [corner] + [f"{row[column]:.6g}" for column in columns]
                lines.append(",".join(fields))
    return lines


def tone_lines(modes=("full", "low")):
    lines = ["# synthetic two-tone records", "mode,view,pin_dbm,pfund_dbm,pim3_dbm,iip3_dbm"]
    for mode in modes:
        shift, gain = (0, 17) if mode == "full" else (10, 5)
        for view, levels, iip3 in (("transistors", range(-50, -35, 5), -12.2), ("model", range(-60, -15, 5), -12.0)):
            for pin in levels:
                pin += shift
                fundamental = pin + gain
                im3 = 3 * pin + gain - 2 * (iip3 + shift)
                lines.append(f"{mode},{view},{pin},{fundamental},{im3},{pin + (fundamental - im3) / 2}")
    return lines


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    folders = {name: tmp_path / name for name in ("sp", "lowgain", "startup", "switch", "records")}
    for index, corner in enumerate(CORNERS):
        gain = 5 - 0.5 * index
        for name in ("sp", "lowgain", "startup"):
            (folders[name] / corner).mkdir(parents=True)
        for name, sweep in SWEEPS["sp"].items():
            write_sp(folders["sp"] / corner / name, sweep, gain)
        for name, sweep in SWEEPS["lowgain"].items():
            write_sp(folders["lowgain"] / corner / name, sweep, gain / STEP)
        write_sp(folders["lowgain"] / corner / "fullgain_centre.raw", SWEEPS["lowgain"]["lowgain_centre.raw"], gain)
        write_startup(folders["startup"] / corner / "startup.raw", 0.1e-6 * (index + 1))
    (folders["switch"] / "ss_cold").mkdir(parents=True)
    write_switch(folders["switch"] / "ss_cold" / "gain_switch.raw")

    folders["records"].mkdir()
    write_lines(folders["records"] / "band.csv", band_lines())
    write_lines(folders["records"] / "iip3.csv", tone_lines())
    folders["spec"] = tmp_path / "noar.toml"
    write_lines(folders["spec"], ['[[spec]]', 'name = "gain_step"', 'figure = "lowgain.step_db"', "min = 9", "max = 15"])
    return folders


def plots(folders, out):
    arguments = [
        "--sp-run", folders["sp"],
        "--lowgain-run", folders["lowgain"],
        "--startup-run", folders["startup"],
        "--switch-run", folders["switch"],
        "--switch-corner", "ss_cold",
        "--records", folders["records"],
        "--spec", folders["spec"],
    ]
    return run_module("noar.plots", *arguments, "--out", out, "--note", "synthetic run")


def assert_refused(result, out, *words):
    assert result.returncode == 1
    assert result.stderr.startswith("error:")
    for word in words:
        assert word in result.stderr
    assert not out.exists() or not list(out.glob("*.png"))


def test_all_plots(run, tmp_path):
    out = tmp_path / "out"
    result = plots(run, out)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(IMAGES)
    for name in IMAGES:
        image = (out / name).read_bytes()
        assert image.startswith(SIGNATURE)
        assert (int.from_bytes(image[16:20], "big"), int.from_bytes(image[20:24], "big")) == (640, 420)
        assert len(image) < 150e3


def test_step_curve():
    sweeps = []
    for sweep, gain in ((SWEEPS["sp"]["sp_peak.raw"], 5.0), (SWEEPS["lowgain"]["lowgain_band.raw"], 5.0 / STEP)):
        vectors = sp_vectors(np.linspace(*sweep), gain)
        sweeps.append([vectors[name] for name in ("frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2")])

    # only 2.40 GHz lies on both grids
    frequency, step = step_curve(*sweeps)
    np.testing.assert_allclose(frequency, [2.4e9])
    np.testing.assert_allclose(step, 20 * np.log10(STEP), atol=1e-9)


def test_missing_column(run, tmp_path):
    columns = [column for column in BAND_COLUMNS if column != "nf_model_db"]
    write_lines(run["records"] / "band.csv", band_lines(columns=columns))
    out = tmp_path / "out"
    assert_refused(plots(run, out), out, "nf_model_db")


def test_no_mode_column(run, tmp_path):
    write_lines(run["records"] / "band.csv", band_lines(modes=("full",), mode_column=False))
    out = tmp_path / "out"
    assert_refused(plots(run, out), out, "band.csv", "mode")


@pytest.mark.parametrize("table", ["band.csv", "iip3.csv"])
def test_one_mode_only(run, tmp_path, table):
    lines = band_lines(modes=("full",)) if table == "band.csv" else tone_lines(modes=("full",))
    write_lines(run["records"] / table, lines)
    out = tmp_path / "out"
    assert_refused(plots(run, out), out, table, "no rows for mode low")


def test_unknown_mode(run, tmp_path):
    write_lines(run["records"] / "iip3.csv", [line.replace("low,", "half,") for line in tone_lines()])
    out = tmp_path / "out"
    assert_refused(plots(run, out), out, "unknown mode 'half'")


def test_missing_typical_corner(run, tmp_path):
    shutil.rmtree(run["sp"] / "tt")
    out = tmp_path / "out"
    assert_refused(plots(run, out), out, "tt")


@pytest.mark.parametrize(
    "folder, path",
    [
        ("sp", "ss_hot/sp_wide.raw"),
        ("lowgain", "ff_cold/lowgain_band.raw"),
        ("lowgain", "tt/fullgain_centre.raw"),
        ("switch", "ss_cold/gain_switch.raw"),
    ],
)
def test_missing_raw(run, tmp_path, folder, path):
    (run[folder] / path).unlink()
    out = tmp_path / "out"
    assert_refused(plots(run, out), out, path, "No such file")


def test_rising_edge(run, tmp_path):
    write_switch(run["switch"] / "ss_cold" / "gain_switch.raw", falling=False)
    out = tmp_path / "out"
    assert_refused(plots(run, out), out, "GAIN edge rises")


def test_no_step_row(run, tmp_path):
    write_lines(run["spec"], ['[[spec]]', 'name = "lowgain_s11"', "max = -8"])
    out = tmp_path / "out"
    assert_refused(plots(run, out), out, "gain_step")
