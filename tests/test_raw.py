import numpy as np
import pytest

from noar.raw import RawError, find_plot, parse_raw, read_raw, require_stop
from support import run_deck, write_raw


@pytest.fixture(scope="module")
def noise_raw(tmp_path_factory):
    folder = run_deck("pad_27.sp", tmp_path_factory.mktemp("pad"))
    return (folder / "noise.raw").read_bytes()


def test_noise_file_holds_both_plots(noise_raw):
    plots = parse_raw(noise_raw)
    assert [plot.name for plot in plots] == ["Noise Spectral Density Curves", "Integrated Noise"]
    spectrum = plots[0]
    assert spectrum.flags == "real"
    assert spectrum.scale == "frequency"
    assert len(spectrum.vector("INOISE_SPECTRUM")) == 11
    assert spectrum.scale_vector[0] == pytest.approx(2.39e9)
    assert spectrum.scale_vector[-1] == pytest.approx(2.49e9)
    assert len(plots[1].vector("inoise_total")) == 1


def test_round_trip_complex(tmp_path):
    frequency = np.linspace(1e9, 2e9, 5)
    gain = (1 + 2j) * np.arange(5)
    path = write_raw(tmp_path / "ac.raw", [("AC Analysis", "complex", {"frequency": frequency, "v(out)": gain})])
    (plot,) = read_raw(path)
    assert plot.flags == "complex"
    assert np.isrealobj(plot.scale_vector)
    np.testing.assert_array_equal(plot.scale_vector, frequency)
    np.testing.assert_array_equal(plot.vector("out"), gain)


def test_bare_name_finds_current_and_voltage(tmp_path):
    time = np.array([0.0, 1.0])
    vectors = {"time": time, "i(istack)": time * 2, "v(VDD)": time * 3, "en": time * 4}
    (plot,) = read_raw(write_raw(tmp_path / "t.raw", [("Transient Analysis", "real", vectors)]))
    np.testing.assert_array_equal(plot.vector("istack"), time * 2)
    np.testing.assert_array_equal(plot.vector("vdd"), time * 3)
    np.testing.assert_array_equal(plot.vector("EN"), time * 4)
    with pytest.raises(RawError, match="no vector"):
        plot.vector("isupply")


def test_find_plot_needs_exactly_one(noise_raw):
    plots = parse_raw(noise_raw)
    assert find_plot(plots, "onoise_spectrum").name == "Noise Spectral Density Curves"
    with pytest.raises(RawError, match="no plot"):
        find_plot(plots, "s_2_1")
    with pytest.raises(RawError, match="2 plots"):
        find_plot(plots + plots, "inoise_spectrum")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut", [1, 8, 100])
def test_truncated_noise_file(noise_raw, cut):
    with pytest.raises(RawError, match="truncated"):
        parse_raw(noise_raw[:-cut])


def test_truncated_first_plot(noise_raw):
    marker = noise_raw.index(b"Binary:\n") + len(b"Binary:\n")
    with pytest.raises(RawError, match="truncated"):
        parse_raw(noise_raw[: marker + 3 * 8 * 5])


def test_truncated_header(noise_raw):
    with pytest.raises(RawError, match="truncated header"):
        parse_raw(noise_raw[:60])


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Points: 11", b"No. Points: 1x", "garbled"),
        (b"Flags: real", b"Flags: rael", "unknown flags"),
        (b"Plotname:", b"Plot name:", "unparsed"),
        (b"\t1\tinoise_spectrum", b"\t7\tinoise_spectrum", "unparsed variable"),
        (b"Title:", b"Tilte:", "garbled"),
    ],
)
def test_garbled_noise_file(noise_raw, old, new, message):
    assert old in noise_raw
    with pytest.raises(RawError, match=message):
        parse_raw(noise_raw.replace(old, new, 1))


def test_trailing_bytes(noise_raw):
    with pytest.raises(RawError, match="garbled"):
        parse_raw(noise_raw + b"\0" * 16)


def test_cleanly_closed_short_record(tmp_path):
    folder = run_deck("short_tran.sp", tmp_path)
    (plot,) = read_raw(folder / "tran.raw")
    time = plot.scale_vector
    assert 400e-9 < time[-1] < 1e-6
    require_stop(time, 400e-9)
    with pytest.raises(RawError, match="short of the requested stop"):
        require_stop(time, 1e-6)


def test_require_stop_tolerance():
    scale = np.array([0.0, 1e-6 * (1 - 1e-7)])
    require_stop(scale, 1e-6)
    with pytest.raises(RawError):
        require_stop(scale, 1.01e-6)
    with pytest.raises(RawError, match="no points"):
        require_stop(np.array([]), 1e-6)
