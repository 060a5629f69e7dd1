import os
import subprocess
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
ROOT = CASES.parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

DESIGN = 1e-3
VDD = 1.2
HELPER = 0.2e-3
LEAKAGE = 50e-9
FALL, RISE, END = 4.0005e-6, 5.0005e-6, 8e-6


def settled(tau):
    return lambda t: DESIGN * (1 - np.exp(-t / tau))


def flat(level):
    return lambda t: np.full_like(t, level)


def rising(span):
    return lambda t: DESIGN * t / span


def startup_record(first, second, step=1e-9):
    """Supply ramp with EN high, EN low from FALL to RISE, EN high again to END."""
    # like ngspice breakpoints, the enable crossings fall on sample times
    time = np.union1d(np.arange(0, END + step / 2, step), [FALL, RISE])
    vdd = VDD * np.clip(time / 100e-9, 0, 1)
    enable = np.interp(time, [0, 4e-6, 4.001e-6, 5e-6, 5.001e-6, END], [1, 1, 0, 0, 1, 1])
    en = vdd * enable

    # at a crossing itself the block keeps its previous state
    istack = np.where(time <= FALL, first(time), 0.0)
    off = (time > FALL) & (time <= RISE)
    istack[off] = first(np.array([FALL]))[0] * np.exp(-(time[off] - FALL) / 20e-9)
    on = time > RISE
    istack[on] = second(time[on] - RISE)

    helper = HELPER * np.where(off, 0.0, 1.0)
    isupply = istack + helper + LEAKAGE
    return time, istack, isupply, vdd, en


def uneven_time(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int(stop / 1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_two_tone(path, amplitude, a1, a3, stop=120e-9):
    """A memoryless y = a1 x - a3 x^3 behind a matched 50 ohm input, so x is half the source EMF."""
    time = uneven_time(stop)
    x = sum(amplitude * np.cos(2 * np.pi * freq * time + 0.3 * index) for index, freq in enumerate((2.43e9, 2.45e9)))
    # the m1 drain is ten times as linear, so its input-referred intercept lies 10 dB higher
    vectors = {"time": time, "v(vsrc)": 2 * x, "v(vout)": a1 * x - a3 * x**3, "v(vl1a)": a1 * x / 2 - a3 * x**3 / 20}
    return write_raw(path, [("Transient Analysis", "real", vectors)])


def write_raw(path, plots, title="synthetic record"):
    """Write plots, each given as (name, flags, {vector: values}), as an ngspice binary raw file."""
    chunks = []
    for name, flags, vectors in plots:
        names = list(vectors)
        points = len(vectors[names[0]])
        lines = [
            f"Title: {title}",
            "Date: Thu Jan  1 00:00:00  1970",
            f"Plotname: {name}",
            f"Flags: {flags}",
            f"No. Variables: {len(names)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        lines += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(names)]
        lines.append("Binary:")
        chunks.append(("\n".join(lines) + "\n").encode())

        table = np.column_stack([np.asarray(vectors[vector]) for vector in names])
        if flags == "complex":
            table = np.stack([table.real, table.imag], axis=-1)
        chunks.append(np.ascontiguousarray(table, dtype="<f8").tobytes())
    Path(path).write_bytes(b"".join(chunks))
    return path


def run_deck(deck, folder):
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=60,
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return Path(folder)


def run_module(module, *arguments):
    """Run python3 -m MODULE from the project's root, as make does."""
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def kit_spiceinit(folder):
    """Let ngspice in FOLDER find the kit's model libraries and its r3_cmc resistor model."""
    assert KIT.is_dir(), f"{KIT} is missing"
    (Path(folder) / ".spiceinit").write_text(
        f"setcs sourcepath = ( $sourcepath {KIT / 'models'} )\nosdi '{KIT / 'osdi' / 'r3_cmc.osdi'}'\n"
    )
