import numpy as np
import pytest

from noar import noise
from noar.raw import RawError, read_raw
from support import run_deck


def pad_nf_db(celsius):
    # a matched pad of loss L at temperature T has F = 1 + (L - 1) T / T0
    return 10 * np.log10(1 + (2 - 1) * (celsius + 273.15) / 290)


@pytest.mark.parametrize("deck, celsius, expected", [("pad_27.sp", 27, 3.09), ("pad_85.sp", 85, 3.49)])
def test_matched_pad(tmp_path, deck, celsius, expected):
    folder = run_deck(deck, tmp_path)
    frequency, inoise = noise.noise_spectrum(read_raw(folder / "noise.raw"))
    nf = noise.nf_db(frequency, inoise)
    assert nf == pytest.approx(expected, abs=0.01)
    assert nf == pytest.approx(pad_nf_db(celsius), abs=1e-3)


def test_nearest_point_must_be_close():
    frequency = np.array([2.40e9, 2.4389e9, 2.48e9])
    inoise = np.array([1e-9, 2e-9, 3e-9])
    with pytest.raises(RawError, match="within"):
        noise.nf_db(frequency, inoise)
    frequency[1] = 2.4405e9
    expected = 10 * np.log10(1 + 4e-18 / (4 * 1.380649e-23 * 290 * 50))
    assert noise.nf_db(frequency, inoise) == pytest.approx(expected, abs=1e-9)


def test_empty_noise_record():
    with pytest.raises(RawError):
        noise.nf_db(np.array([]), np.array([]))
