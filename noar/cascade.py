import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ("mode", "corner", "s21_db", "nf_db")
RESULTS = ("mode", "corner", "lna_gain_db", "lna_nf_db", "cascade_gain_db", "cascade_nf_db", "mixer_gain_db", "mixer_nf_db")


def from_db(value):
    return 10 ** (value / 10)


def to_db(ratio):
    return 10 * math.log10(ratio)


def listed(values):
    return ", ".join(f"{value:g}" for value in values)


def friis(gain, factor, next_gain, next_factor):
    values = (gain, factor, next_gain, next_factor)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"stage values must be finite, got {listed(values)}")
    if gain <= 0 or next_gain <= 0:
        raise ValueError(f"stage gains must be positive, got {gain:g} and {next_gain:g}")
    total_factor = factor + (next_factor - 1) / gain
    if not math.isfinite(total_factor):
        raise ValueError(f"noise factor overflows behind a gain of {gain:g}")
    return gain * next_gain, total_factor


def cascade(lna_gain_db, lna_nf_db, mixer_gain_db=0.0, mixer_nf_db=10.0):
    values = (lna_gain_db, lna_nf_db, mixer_gain_db, mixer_nf_db)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"gains and noise figures must be finite, got {listed(values)} dB")
    try:
        linear = [from_db(value) for value in values]
    except OverflowError:
        raise ValueError(f"gains and noise figures out of range, got {listed(values)} dB") from None

    # the gain is summed in dB because the linear product can underflow for a very lossy chain
    _, factor = friis(*linear)
    return {"gain_db": float(lna_gain_db + mixer_gain_db), "nf_db": to_db(factor)}


def read_corners(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    corners = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream, skipinitialspace=True)
        if reader.fieldnames is None:
            raise ValueError(f"{path}: empty table")
        missing = [column for column in COLUMNS if column not in reader.fieldnames]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)} (expected {','.join(COLUMNS)})")

        for row in reader:
            where = f"{path}, line {reader.line_num}"
            mode, corner = ((row[column] or "").strip() for column in ("mode", "corner"))
            if not mode or not corner:
                raise ValueError(f"{where}: no mode or corner name")
            if (mode, corner) in corners:
                raise ValueError(f"{where}: corner '{corner}' appears twice in {mode} gain")
            numbers = []
            for column in ("s21_db", "nf_db"):
                try:
                    numbers.append(float(row[column]))
                except (TypeError, ValueError):
                    raise ValueError(f"{where}: bad {column} '{row[column]}'") from None
            corners[(mode, corner)] = tuple(numbers)
    if not corners:
        raise ValueError(f"{path}: empty table")
    return corners


def cascade_corners(corners, mixer_gain_db, mixer_nf_db):
    results = []
    for (mode, corner), (gain_db, nf_db) in corners.items():
        try:
            total = cascade(gain_db, nf_db, mixer_gain_db, mixer_nf_db)
        except ValueError as error:
            raise ValueError(f"corner '{corner}' in {mode} gain: {error}") from None
        results.append(
            {
                "mode": mode,
                "corner": corner,
                "lna_gain_db": gain_db,
                "lna_nf_db": nf_db,
                "cascade_gain_db": total["gain_db"],
                "cascade_nf_db": total["nf_db"],
                "mixer_gain_db": mixer_gain_db,
                "mixer_nf_db": mixer_nf_db,
            }
        )
    return results


def write_results(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=RESULTS)
        writer.writeheader()
        for result in results:
            writer.writerow({key: value if key in ("mode", "corner") else f"{value:.4f}" for key, value in result.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.cascade")
    parser.add_argument("table")
    parser.add_argument("--mixer-nf", type=float, default=10.0)
    parser.add_argument("--mixer-gain", type=float, default=0.0)
    parser.add_argument("--out")
    options = parser.parse_args(argv)
    try:
        results = cascade_corners(read_corners(options.table), options.mixer_gain, options.mixer_nf)
        if options.out:
            write_results(results, options.out)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(
            f"{result['mode']} {result['corner']}: lna gain {result['lna_gain_db']:.3f} dB, nf {result['lna_nf_db']:.3f} dB; "
            f"cascade gain {result['cascade_gain_db']:.3f} dB, nf {result['cascade_nf_db']:.3f} dB"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
