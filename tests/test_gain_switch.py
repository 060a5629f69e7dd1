import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from noar.raw import RawError
from noar.transient import gain_switch_figures
from support import uneven_time, write_raw

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
FREQ = 2.44e9
EMF = 6.3246e-3
EDGE = 30e-9
TONE = EDGE - 20e-9
STOP = EDGE + 1.12e-6
FULL, LOW = 20e-3, 4e-3
CURRENT = 1e-3
STEP = 10e-12


def step(before, after, tau):
    return lambda t: np.where(t < 0, before, after + (before - after) * np.exp(-np.clip(t, 0, None) / tau))


def flat(level):
    return lambda t: np.full_like(t, level)


def dip(level, depth, length):
    return lambda t: np.where((t >= 0) & (t < length), level * (1 - depth), level)


def gain_record(level, current=flat(CURRENT), falling=True, time=None, stop=STOP, tone=TONE):
    """GAIN crosses vdd/2 at EDGE; level and current are given against the time since that crossing."""
    if time is None:
        time = np.arange(0, stop + STEP / 2, STEP)
    since = time - EDGE
    carrier = np.where(time > tone, np.sin(2 * np.pi * FREQ * (time - tone)), 0.0)
    high, low = (VDD, 0.0) if falling else (0.0, VDD)
    gain = np.interp(time, [EDGE - 0.5e-9, EDGE + 0.5e-9], [high, low])
    return time, EMF * carrier, level(since) * carrier, current(since), gain


def settle_of_step(amplitude, band, tau):
    return tau * np.log(amplitude / band) * 1e6


# clean steps

def test_full_to_low():
    figures = gain_switch_figures(*gain_record(step(FULL, LOW, 20e-9)), VDD)
    expected = settle_of_step(FULL - LOW, 0.05 * LOW, 20e-9)
    assert figures["output_settle_us"] == pytest.approx(expected, abs=1e-3)
    assert figures["current_settle_us"] == 0
    assert figures["settle_us"] == figures["output_settle_us"]
    assert figures["step_db"] == pytest.approx(20 * np.log10(FULL / LOW), abs=0.02)
    assert figures["istack_before_ma"] == pytest.approx(1.0, rel=1e-6)
    assert figures["istack_after_ma"] == pytest.approx(1.0, rel=1e-6)


def test_low_to_full():
    figures = gain_switch_figures(*gain_record(step(LOW, FULL, 20e-9), falling=False), VDD)
    expected = settle_of_step(FULL - LOW, 0.05 * FULL, 20e-9)
    assert figures["settle_us"] == pytest.approx(expected, abs=1e-3)
    assert figures["step_db"] == pytest.approx(-20 * np.log10(FULL / LOW), abs=0.02)


def test_uneven_steps_agree():
    even = gain_switch_figures(*gain_record(step(FULL, LOW, 20e-9)), VDD)
    uneven = gain_switch_figures(*gain_record(step(FULL, LOW, 20e-9), time=uneven_time(STOP)), VDD)
    assert uneven["settle_us"] == pytest.approx(even["settle_us"], abs=1e-3)
    assert uneven["step_db"] == pytest.approx(even["step_db"], abs=0.02)
    assert uneven["istack_after_ma"] == pytest.approx(even["istack_after_ma"], rel=1e-6)


# slow and disturbed records

@pytest.mark.parametrize(
    "level, current",
    [
        (step(LOW, FULL, 0.4e-6), flat(CURRENT)),
        (flat(FULL), step(0.7 * CURRENT, CURRENT, 0.6e-6)),
    ],
    ids=["output", "current"],
)
def test_slow_recovery_reads_the_whole_record(level, current):
    figures = gain_switch_figures(*gain_record(level, current, falling=False), VDD)
    assert figures["settle_us"] == pytest.approx((STOP - EDGE) * 1e6)
    assert figures["settle_us"] > 1


def test_current_glitch():
    record = gain_record(dip(LOW, 0.1, 200e-9), dip(CURRENT, 0.2, 200e-9))
    figures = gain_switch_figures(*record, VDD)
    assert figures["current_settle_us"] == pytest.approx(0.2, abs=1e-3)
    assert figures["output_settle_us"] == pytest.approx(0.2, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(0.2, abs=1e-3)
    assert figures["istack_after_ma"] == pytest.approx(1.0, rel=1e-6)


def test_record_under_1_1_us_reads_its_length():
    stop = EDGE + 0.8e-6
    figures = gain_switch_figures(*gain_record(step(FULL, LOW, 5e-9), stop=stop), VDD)
    assert figures["settle_us"] == pytest.approx((stop - EDGE) * 1e6)


# records that cannot be judged

def test_record_ending_at_the_edge():
    with pytest.raises(RawError, match="too short"):
        gain_switch_figures(*gain_record(step(FULL, LOW, 5e-9), stop=EDGE + 2e-9), VDD)


def test_tone_too_late():
    with pytest.raises(RawError, match="too late"):
        gain_switch_figures(*gain_record(step(FULL, LOW, 5e-9), tone=EDGE - 10e-9), VDD)


def test_no_edge():
    time, vsrc, vout, istack, _ = gain_record(flat(FULL))
    with pytest.raises(RawError, match="never crosses"):
        gain_switch_figures(time, vsrc, vout, istack, np.full_like(time, VDD), VDD)


def test_no_tone():
    time, _, vout, istack, gain = gain_record(flat(FULL))
    with pytest.raises(RawError, match="no tone"):
        gain_switch_figures(time, np.zeros_like(time), vout, istack, gain, VDD)


def test_single_point():
    with pytest.raises(RawError):
        gain_switch_figures([0.0], [0.0], [0.0], [0.0], [0.0], VDD)


# through the post

def post(folder, *arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run(
        [sys.executable, "-m", "noar.post", "gain_switch", "--file", "gain_switch.raw", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def write_record(folder, names=("vsrc", "vout", "istack", "gain")):
    time, *vectors = gain_record(step(FULL, LOW, 20e-9))
    columns = {"time": time}
    columns.update((f"v({name})", vector) for name, vector in zip(("vsrc", "vout", "istack", "gain"), vectors) if name in names)
    write_raw(folder / "gain_switch.raw", [("Transient Analysis", "real", columns)])


def test_post_prints_figures(tmp_path):
    write_record(tmp_path)
    result = post(tmp_path, "--stop", str(STOP))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["settle_us", "output_settle_us", "current_settle_us", "step_db", "istack_before_ma", "istack_after_ma"]
    assert float(printed["settle_us"]) == pytest.approx(settle_of_step(FULL - LOW, 0.05 * LOW, 20e-9), abs=1e-3)


def test_post_missing_vector(tmp_path):
    write_record(tmp_path, names=("vsrc", "vout", "istack"))
    result = post(tmp_path, "--stop", str(STOP))
    assert result.returncode == 1
    assert "gain" in result.stderr


def test_post_short_of_stop(tmp_path):
    write_record(tmp_path)
    result = post(tmp_path, "--stop", str(STOP + 1e-6))
    assert result.returncode == 1
    assert "short of the requested stop" in result.stderr
