import subprocess

import numpy as np
import pytest

from noar.noise import noise_spectrum
from noar.raw import find_plot, read_raw
from support import CASES

ROOT = CASES.parent.parent


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("va")
    subprocess.run(
        ["openvaf", str(ROOT / "model" / "noar_lna.va"), "-o", str(folder / "noar_lna.osdi")],
        check=True, capture_output=True, timeout=120,
    )
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / "va_equivalent.sp")], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    return folder


def test_model_gain_matches_its_equations(folder):
    plot = find_plot(read_raw(folder / "va_ac.raw"), "rfout1", "rfout", scale="frequency")
    model, plain = plot.vector("rfout1"), plot.vector("rfout")
    assert np.all(np.abs(plain) > 2)
    np.testing.assert_allclose(model, plain, rtol=1e-6)
    np.testing.assert_allclose(plot.vector("rfin1"), plot.vector("rfin"), rtol=1e-6)


def test_model_noise_matches_its_resistors(folder):
    _, model = noise_spectrum(read_raw(folder / "va_noise_model.raw"))
    _, plain = noise_spectrum(read_raw(folder / "va_noise_plain.raw"))
    assert plain[0] > 0
    np.testing.assert_allclose(model, plain, rtol=1e-4)
