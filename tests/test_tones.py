import numpy as np
import pytest

from noar.raw import RawError, read_raw
from noar.transient import gain_db, iip3_figures, tone_amplitudes, two_tone_levels
from support import uneven_time, write_two_tone

A1 = 5.0
IIP3_AMPLITUDE = 0.1
A3 = 4 * A1 / (3 * IIP3_AMPLITUDE**2)
IIP3_DBM = 10 * np.log10(IIP3_AMPLITUDE**2 / (2 * 50) / 1e-3)


def test_amplitudes_on_uneven_steps():
    time = uneven_time(130e-9)
    signal = 0.7 + 0.5 * np.cos(2 * np.pi * 2.43e9 * time + 1) + 0.02 * np.sin(2 * np.pi * 2.47e9 * time)
    found = tone_amplitudes(time, signal, [2.41e9, 2.43e9, 2.44e9, 2.45e9, 2.47e9], 100e-9)
    np.testing.assert_allclose(found, [0, 0.5, 0, 0, 0.02], rtol=1e-4, atol=1e-6)


def test_record_shorter_than_window():
    time = uneven_time(90e-9)
    with pytest.raises(RawError, match="shorter"):
        tone_amplitudes(time, np.cos(2 * np.pi * 2.44e9 * time), [2.44e9], 100e-9)


def test_gain():
    time = uneven_time(120e-9)
    vsrc = 0.02 * np.cos(2 * np.pi * 2.44e9 * time)
    vout = 0.1 * np.cos(2 * np.pi * 2.44e9 * time + 2.0) + 0.3
    assert gain_db(time, vsrc, vout) == pytest.approx(20.0, abs=1e-3)


def two_tone_record(path, amplitude):
    write_two_tone(path, amplitude, A1, A3)
    (plot,) = read_raw(path)
    return two_tone_levels(plot.scale_vector, plot.vector("vsrc"), plot.vector("vout"))


def exact_iip3(amplitude):
    fundamental = A1 * amplitude - 9 / 4 * A3 * amplitude**3
    im3 = 3 / 4 * A3 * amplitude**3
    return 10 * np.log10(amplitude**2 / (2 * 50) / 1e-3) + 20 * np.log10(fundamental / im3) / 2


@pytest.fixture(scope="module")
def two_tone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twotone")
    low = two_tone_record(folder / "twotone_low.raw", IIP3_AMPLITUDE / 30)
    high = two_tone_record(folder / "twotone_high.raw", IIP3_AMPLITUDE / 10)
    return low, high


def test_two_tone_levels(two_tone):
    low, high = two_tone
    amplitude = IIP3_AMPLITUDE / 30
    assert low["pin_dbm"] == pytest.approx(10 * np.log10(amplitude**2 / 100 / 1e-3), abs=1e-3)
    assert low["pim3_dbm"] == pytest.approx(10 * np.log10((0.75 * A3 * amplitude**3) ** 2 / 100 / 1e-3), abs=0.01)
    assert high["pin_dbm"] - low["pin_dbm"] == pytest.approx(20 * np.log10(3), abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_iip3_in_both_orders(two_tone, order):
    figures = iip3_figures(*(two_tone[index] for index in order))
    assert figures["iip3_dbm"] == pytest.approx(exact_iip3(IIP3_AMPLITUDE / 30), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)
    assert figures["iip3_high_dbm"] == pytest.approx(exact_iip3(IIP3_AMPLITUDE / 10), abs=0.01)
    assert figures["iip3_high_dbm"] < figures["iip3_dbm"] - 0.05
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_iip3_needs_two_levels(two_tone):
    low, _ = two_tone
    with pytest.raises(RawError, match="differ"):
        iip3_figures(low, dict(low))
