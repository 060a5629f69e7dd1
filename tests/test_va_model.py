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


# model and plain nodes of each gain mode
MODES = {"full": ("1", ""), "low": ("3", "4")}


@pytest.mark.parametrize("mode", MODES)
def test_model_gain_matches_its_equations(folder, mode):
    model, plain = MODES[mode]
    plot = find_plot(read_raw(folder / "va_ac.raw"), f"rfout{model}", f"rfout{plain}", scale="frequency")
    output = plot.vector(f"rfout{plain}")
    assert np.all(np.abs(output) > (2 if mode == "full" else 0.5))
    np.testing.assert_allclose(plot.vector(f"rfout{model}"), output, rtol=1e-6)
    np.testing.assert_allclose(plot.vector(f"rfin{model}"), plot.vector(f"rfin{plain}"), rtol=1e-6)


def test_low_gain_steps_down(folder):
    plot = find_plot(read_raw(folder / "va_ac.raw"), "rfout1", "rfout3", scale="frequency")
    step = 20 * np.log10(np.abs(plot.vector("rfout1") / plot.vector("rfout3")))
    assert np.all(step > 5)


@pytest.mark.parametrize("suffix", ["", "_low"])
def test_model_noise_matches_its_resistors(folder, suffix):
    _, model = noise_spectrum(read_raw(folder / f"va_noise_model{suffix}.raw"))
    _, plain = noise_spectrum(read_raw(folder / f"va_noise_plain{suffix}.raw"))
    assert plain[0] > 0
    np.testing.assert_allclose(model, plain, rtol=1e-4)


# model, plain elements and the model without its polynomial terms in each gain mode
TRANSIENT = {"full": ("v(rfout1)", "v(rfout)", "v(rfout5)"), "low": ("v(rfout3)", "v(rfout4)", "v(rfout6)")}


@pytest.mark.parametrize("mode", TRANSIENT)
def test_model_distortion_matches_its_equations(folder, mode):
    model, plain, linear = TRANSIENT[mode]
    plot = find_plot(read_raw(folder / "va_tran.raw"), model, plain, linear, scale="time")
    output, distortion = np.real(plot.vector(model)), np.real(plot.vector(model) - plot.vector(linear))
    assert np.max(np.abs(distortion)) > 0.02 * np.max(np.abs(output))
    assert np.max(np.abs(output - np.real(plot.vector(plain)))) < 1e-3 * np.max(np.abs(distortion))
