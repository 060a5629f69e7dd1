import numpy as np
import pytest

from noar import noise, sweep
from noar.raw import RawError
from support import write_raw

BAND = np.linspace(2.4e9, 2.4835e9, 35)


def point(folder, c1, ls, load, inoise):
    # a resistive input of `load` ohm behind the 50 ohm source
    port1 = np.full(BAND.size, load / (load + 50), dtype=complex)
    write_raw(folder / f"sweep_ac_c1_{c1}_ls_{ls}.raw", [("AC Analysis", "complex", {"frequency": BAND, "v(port1)": port1})])
    if inoise is not None:
        vectors = {"frequency": np.array([2.44e9]), "inoise_spectrum": np.array([inoise]), "onoise_spectrum": np.array([1e-9])}
        write_raw(folder / f"sweep_noise_c1_{c1}_ls_{ls}.raw", [("Noise", "real", vectors)])


def test_reflection_and_noise(tmp_path):
    inoise = np.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50)
    point(tmp_path, "1e-12", "2e-9", 100.0, inoise)
    point(tmp_path, "2e-12", "2e-9", 25.0, 2 * inoise)
    rows = {row["c1_pf"]: row for row in sweep.sweep_points(tmp_path)}
    assert rows[1.0]["s11_max_db"] == pytest.approx(20 * np.log10(1 / 3))
    assert rows[2.0]["s11_max_db"] == pytest.approx(20 * np.log10(1 / 3))
    assert rows[1.0]["nf_db"] == pytest.approx(10 * np.log10(2))
    assert rows[2.0]["nf_db"] == pytest.approx(10 * np.log10(5))
    assert rows[1.0]["ls_nh"] == pytest.approx(2.0)


def test_short_sweep(tmp_path):
    point(tmp_path, "1e-12", "2e-9", 60.0, 1e-9)
    with pytest.raises(RawError):
        sweep.sweep_points(tmp_path, expected=2)


def test_missing_noise_record(tmp_path):
    point(tmp_path, "1e-12", "2e-9", 50.0, None)
    with pytest.raises(RawError):
        sweep.sweep_points(tmp_path)


def test_empty_folder(tmp_path):
    with pytest.raises(RawError):
        sweep.sweep_points(tmp_path)
