import argparse
import sys
from pathlib import Path

import numpy as np

from .raw import RawError, read_raw
from .sparam import s_parameters

# points of two sweeps closer than this relative distance are taken as one frequency
SHARED_POINT = 1e-9
AGREEMENT = 1e-9

MODES = {"full": "GAIN high (full gain)", "low": "GAIN low (low gain)"}


def _check(frequency_hz, parameters, z0):
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise ValueError("frequency must be a non-empty list of points")
    parameters = [np.asarray(values, dtype=complex) for values in parameters]
    for name, values in zip(("s11", "s12", "s21", "s22"), parameters):
        if values.shape != frequency.shape:
            raise ValueError(f"{name} holds {values.size} points against {frequency.size} frequencies")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds values that are not finite")
    if not np.all(np.isfinite(frequency)) or frequency[0] < 0:
        raise ValueError("frequencies must be finite and not negative")

    # a v1 two-port reader takes a falling frequency as the start of the noise block
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise strictly, with no point repeated")
    if not (np.isfinite(z0) and z0 > 0):
        raise ValueError(f"bad reference impedance {z0}")
    return frequency, parameters


def write_s2p(path, frequency_hz, s11, s12, s21, s22, z0=50.0, comment_lines=()):
    frequency, (s11, s12, s21, s22) = _check(frequency_hz, (s11, s12, s21, s22), z0)

    lines = [f"! {line}".rstrip() for comment in comment_lines for line in (str(comment).splitlines() or [""])]
    lines.append(f"# HZ S RI R {np.format_float_positional(float(z0), trim='-')}")

    # v1 two-port data order is S11 S21 S12 S22
    for point, values in zip(frequency, zip(s11, s21, s12, s22)):
        numbers = " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in values)
        lines.append(f"{point:.16e} {numbers}")
    with open(path, "w", newline="\n") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def join_sweeps(sweeps):
    joined = [np.concatenate(parts) for parts in zip(*sweeps)]
    order = np.argsort(joined[0], kind="stable")
    frequency, *parameters = (part[order] for part in joined)
    if frequency.size == 0:
        raise RawError("the sweeps hold no points")

    # keep one copy of a shared point, from the sweep given first
    shared = np.diff(frequency) <= SHARED_POINT * np.abs(frequency[1:])
    table = np.column_stack(parameters)
    spread = np.abs(table[1:] - table[:-1]).max(axis=1)
    clashes = shared & (spread > AGREEMENT)
    if clashes.any():
        at = frequency[1:][clashes][0]
        raise RawError(f"sweeps disagree at {at:g} Hz (by {spread[clashes][0]:.3g})")
    keep = np.concatenate(([True], ~shared))
    return frequency[keep], *(values[keep] for values in parameters)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.touchstone")
    parser.add_argument("raw", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--comment", action="append", default=[])
    parser.add_argument("--corner")
    parser.add_argument("--mode", choices=MODES)
    options = parser.parse_args(argv)
    if options.corner is not None and not options.corner.strip():
        parser.error("--corner is empty")

    # corner and gain mode
    state = []
    if options.corner:
        state.append(f"corner {options.corner.strip()}")
    if options.mode:
        state.append(MODES[options.mode])

    try:
        sweeps = [s_parameters(read_raw(path)) for path in options.raw]
        frequency, s11, s12, s21, s22 = join_sweeps(sweeps)
        comments = [f"made by python3 -m noar.touchstone from {' '.join(options.raw)}", *options.comment]
        if state:
            comments.append(", ".join(state))
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        write_s2p(out, frequency, s11, s12, s21, s22, comment_lines=comments)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
