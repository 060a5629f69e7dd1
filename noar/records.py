import argparse
import csv
import re
import sys
from pathlib import Path

from .model import BAND_COLUMNS, MODES, TONE_COLUMNS

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CENTRE = 2.44e9


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(line for line in stream if not line.startswith("#"))
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: empty table")
    return rows


def failure(folder):
    log = Path(folder) / "command.log"
    if not log.is_file():
        return "no command log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.startswith("error")]
    return lines[-1] if lines else "no record written"


def model_card(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            name, _, value = line[1:].strip().partition("=")
            parameters[name] = float(value)
    if not parameters:
        raise ValueError(f"{path}: no model parameters")
    return parameters


def corner_records(folder):
    band, gain, parameters, failed = [], [], {}, []
    for corner in CORNERS:
        run = Path(folder) / corner
        if not (run / "model_band.csv").is_file():
            failed.append((f"model at {corner}", failure(run)))
            continue
        rows = read_table(run / "model_band.csv", ["mode"] + BAND_COLUMNS)
        for mode in MODES:
            chosen = [row for row in rows if row["mode"] == mode]
            if not chosen:
                raise ValueError(f"{run}: no {mode} gain rows")
            band += [dict(mode=mode, corner=corner, **{column: row[column] for column in BAND_COLUMNS}) for row in chosen]
            centre = min(chosen, key=lambda row: abs(float(row["frequency_hz"]) - CENTRE))
            if abs(float(centre["frequency_hz"]) - CENTRE) > 1e6:
                raise ValueError(f"{run}: no point at 2.44 GHz in {mode} gain")
            gain.append(
                {
                    "mode": mode,
                    "corner": corner,
                    "s21_db": centre["s21_model_db"],
                    "nf_db": centre["nf_model_db"],
                    "s21_transistors_db": centre["s21_transistors_db"],
                    "nf_transistors_db": centre["nf_transistors_db"],
                }
            )
        parameters[corner] = model_card(run / "model_parameters.txt")
    if "model at tt" in [name for name, _ in failed]:
        raise ValueError("no model record at tt")
    return band, gain, parameters, failed


def corner_intercepts(folder):
    """Both views' IIP3 at every corner in each mode, from the two-tone record of each corner's run."""
    rows, failed = [], []
    for corner in CORNERS:
        run = Path(folder) / corner
        if not (run / "model_tones.csv").is_file():
            failed.append((f"two tones at {corner}", failure(run)))
            continue
        table = read_table(run / "model_tones.csv", ["mode", "view"] + TONE_COLUMNS)
        for mode in MODES:
            views = {row["view"]: row for row in table if row["mode"] == mode}
            missing = {"transistors", "model"} - set(views)
            if missing:
                raise ValueError(f"{run}: no {', '.join(sorted(missing))} two-tone row in {mode} gain")
            transistors, model = (float(views[view]["iip3_dbm"]) for view in ("transistors", "model"))
            rows.append(
                {
                    "mode": mode,
                    "corner": corner,
                    "pin_dbm": f"{float(views['transistors']['pin_dbm']):.2f}",
                    "iip3_transistors_dbm": f"{transistors:.2f}",
                    "iip3_model_dbm": f"{model:.2f}",
                    "difference_db": f"{model - transistors:.2f}",
                }
            )
    if "two tones at tt" in [name for name, _ in failed]:
        raise ValueError("no two-tone record at tt")
    order = list(MODES)
    rows.sort(key=lambda row: order.index(row["mode"]))
    return rows, failed


def tone_records(folder):
    rows, failed = [], []
    runs = sorted(Path(folder).glob("tt_tone_*"))
    if not runs:
        raise ValueError(f"{folder}: no tt_tone_* runs")
    for run in runs:
        level = re.sub(r"^tt_tone_", "", run.name)
        if not (run / "model_tones.csv").is_file():
            failed.append((f"two tones of {level} peak at tt", failure(run)))
            continue
        for row in read_table(run / "model_tones.csv", ["mode", "view"] + TONE_COLUMNS):
            if row["mode"] not in MODES:
                raise ValueError(f"{run}: unknown mode '{row['mode']}'")
            rows.append({"mode": row["mode"], "view": row["view"], **{column: row[column] for column in TONE_COLUMNS}})
    order = list(MODES)
    rows.sort(key=lambda row: (order.index(row["mode"]), row["view"], float(row["pin_dbm"])))
    return rows, failed


def write_table(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.records")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--tones", required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        band, gain, parameters, failed = corner_records(options.corners)
        intercepts, intercept_failures = corner_intercepts(options.corners)
        tones, tone_failures = tone_records(options.tones)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    write_table(out / "band.csv", ["mode", "corner"] + BAND_COLUMNS, band)
    write_table(out / "gain_noise.csv", list(gain[0]), gain)
    write_table(out / "iip3.csv", ["mode", "view"] + TONE_COLUMNS, tones)
    write_table(out / "iip3_corners.csv", list(intercepts[0]), intercepts)
    names = sorted({name for values in parameters.values() for name in values})
    write_table(
        out / "model_parameters.csv",
        ["parameter"] + list(parameters),
        [{"parameter": name, **{corner: f"{values[name]:.6g}" for corner, values in parameters.items()}} for name in names],
    )
    lines = [f"{what}: {reason}" for what, reason in failed + intercept_failures + tone_failures]
    (out / "failures.txt").write_text("\n".join(lines or ["every run wrote its record"]) + "\n")
    for line in lines:
        print(f"failed: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
