import numpy as np
import pytest
import skrf

from noar.raw import read_raw
from noar.sparam import s_parameters
from noar.touchstone import write_s2p
from support import run_deck, run_module, write_raw

R, L, C, Z0 = 10.0, 5e-9, 0.8e-12, 50.0


def series_rlc(frequency):
    omega = 2 * np.pi * frequency
    impedance = R + 1j * omega * L + 1 / (1j * omega * C)
    return impedance / (impedance + 2 * Z0), 2 * Z0 / (impedance + 2 * Z0)


def run(*arguments):
    return run_module("noar.touchstone", *arguments)


def assert_network(path, frequency, s11, s12, s21, s22):
    network = skrf.Network(str(path))
    assert np.array_equal(network.f, frequency)
    np.testing.assert_array_equal(network.z0, Z0)
    for (row, column), values in {(0, 0): s11, (0, 1): s12, (1, 0): s21, (1, 1): s22}.items():
        np.testing.assert_allclose(network.s[:, row, column], values, rtol=0, atol=1e-9)


@pytest.fixture(scope="module")
def rlc_raw(tmp_path_factory):
    return run_deck("rlc_series.sp", tmp_path_factory.mktemp("rlc")) / "sp.raw"


def test_round_trip(tmp_path):
    # an uneven grid, so the frequencies carry every digit
    frequency = np.sort(np.random.default_rng(3).uniform(0.1e9, 10e9, 200))
    s11, s21 = series_rlc(frequency)
    path = write_s2p(tmp_path / "rlc.s2p", frequency, s11, s21, s21, s11, comment_lines=["series RLC", "closed form"])

    lines = path.read_text().splitlines()
    assert lines[:3] == ["! series RLC", "! closed form", "# HZ S RI R 50"]
    assert len(lines) == 3 + frequency.size
    assert_network(path, frequency, s11, s21, s21, s11)


def test_forward_is_s21(tmp_path):
    frequency = np.array([1e9, 2.44e9, 5e9])
    ones = np.ones(frequency.size, dtype=complex)
    s11, s12, s21, s22 = 0.1 * ones, 0.01 * ones, 5 * ones, (0.2 - 0.3j) * ones
    path = write_s2p(tmp_path / "gain.s2p", frequency, s11, s12, s21, s22)

    network = skrf.Network(str(path))
    np.testing.assert_allclose(network.s[:, 1, 0], 5, rtol=0, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 0, 1], 0.01, rtol=0, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 1], 0.2 - 0.3j, rtol=0, atol=1e-12)
    assert [float(value) for value in path.read_text().splitlines()[1].split()[3:7]] == [5.0, 0.0, 0.01, 0.0]


@pytest.mark.parametrize(
    "frequency, values",
    [
        ([1e9, 3e9, 2e9], [0.1, 0.1, 0.1]),
        ([1e9, 2e9, 2e9], [0.1, 0.1, 0.1]),
        ([1e9, 2e9], [0.1, 0.1, 0.1]),
        ([1e9, 2e9, np.nan], [0.1, 0.1, 0.1]),
        ([1e9, 2e9, 3e9], [0.1, np.inf, 0.1]),
        ([], []),
    ],
)
def test_bad_input(tmp_path, frequency, values):
    path = tmp_path / "bad.s2p"
    with pytest.raises(ValueError):
        write_s2p(path, frequency, values, values, values, values)
    assert not path.exists()


def test_command_line(tmp_path, rlc_raw):
    out = tmp_path / "build" / "noar" / "rlc.s2p"
    result = run(rlc_raw, "--out", out, "--comment", "series RLC test deck")
    assert result.returncode == 0, result.stderr
    assert out.read_text().splitlines()[1] == "! series RLC test deck"

    frequency, s11, s12, s21, s22 = s_parameters(read_raw(rlc_raw))
    assert_network(out, frequency, s11, s12, s21, s22)
    expected_s11, expected_s21 = series_rlc(frequency)
    assert_network(out, frequency, expected_s11, expected_s21, expected_s21, expected_s11)


def sweep(path, frequency, offset=0.0):
    s11, s21 = series_rlc(frequency)
    vectors = {"frequency": frequency, "s_1_1": s11 + offset, "s_1_2": s21, "s_2_1": s21, "s_2_2": s11}
    return write_raw(path, [("SP Analysis", "complex", vectors)])


def test_joined_sweeps(tmp_path):
    wide = sweep(tmp_path / "wide.raw", np.array([1e9, 2e9, 3e9]))
    band = sweep(tmp_path / "band.raw", np.array([2e9, 2.5e9]))
    out = tmp_path / "joined.s2p"
    result = run(band, wide, "--out", out)
    assert result.returncode == 0, result.stderr

    frequency = np.array([1e9, 2e9, 2.5e9, 3e9])
    s11, s21 = series_rlc(frequency)
    assert_network(out, frequency, s11, s21, s21, s11)


def test_sweeps_disagree(tmp_path):
    wide = sweep(tmp_path / "wide.raw", np.array([1e9, 2e9, 3e9]))
    band = sweep(tmp_path / "band.raw", np.array([2e9, 2.5e9]), offset=1e-6)
    out = tmp_path / "joined.s2p"
    result = run(wide, band, "--out", out)
    assert result.returncode != 0
    assert "disagree at 2e+09 Hz" in result.stderr
    assert not out.exists()


def test_truncated_raw(tmp_path, rlc_raw):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(rlc_raw.read_bytes()[:-100])
    out = tmp_path / "cut.s2p"
    result = run(cut, "--out", out)
    assert result.returncode != 0
    assert result.stderr.startswith("error:") and "truncated" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("mode, state", [("full", "GAIN high (full gain)"), ("low", "GAIN low (low gain)")])
def test_corner_and_mode(tmp_path, rlc_raw, mode, state):
    out = tmp_path / f"rlc_{mode}.s2p"
    result = run(rlc_raw, "--out", out, "--comment", "series RLC test deck", "--corner", "ss_cold", "--mode", mode)
    assert result.returncode == 0, result.stderr
    assert out.read_text().splitlines()[1:4] == ["! series RLC test deck", f"! corner ss_cold, {state}", "# HZ S RI R 50"]

    frequency, s11, s12, s21, s22 = s_parameters(read_raw(rlc_raw))
    assert_network(out, frequency, s11, s12, s21, s22)


@pytest.mark.parametrize("arguments", [["--mode", "high"], ["--corner", " "]])
def test_bad_corner_or_mode(tmp_path, rlc_raw, arguments):
    out = tmp_path / "rlc.s2p"
    result = run(rlc_raw, "--out", out, *arguments)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert not out.exists()
