import argparse
import csv
import math
import re
import sys
from pathlib import Path

GATES = ("xinput_g1", "g2")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# record column, models of m1 and m2
COMBINATIONS = (
    ("default", "default", "default"),
    ("m1_rf", "rf", "default"),
    ("m2_rf", "default", "rf"),
    ("both_rf", "rf", "rf"),
)
# bench, figure as the post prints it, column name in the record, label
FIGURES = (
    ("sp", "s21_min_db", "s21_min_db", "S21 min, dB"),
    ("sp", "s21_below_peak_db", "s21_below_peak_db", "below peak, dB"),
    ("sp", "s21_peak_ghz", "s21_peak_ghz", "peak, GHz"),
    ("sp", "s11_max_db", "s11_max_db", "S11 max, dB"),
    ("sp", "k_min", "k_min", "K min"),
    ("sp", "delta_max", "delta_max", "|delta| max"),
    ("sp", "mu_min", "mu_min", "mu min"),
    ("noise", "nf_db", "nf_db", "NF, dB"),
    ("lowgain", "step_db", "lowgain_step_db", "low: step, dB"),
    ("lowgain", "s11_max_db", "lowgain_s11_max_db", "low: S11 max, dB"),
    ("lowgain", "k_min", "lowgain_k_min", "low: K min"),
    ("lowgain_noise", "nf_db", "lowgain_nf_db", "low: NF, dB"),
)
MISMATCH_CORNER = "ss_cold"
NOTE = ("Design run on copies of the extracted netlist with the fingers of M1, M2 or both in the kit's RF mode "
        "(rfmode=1), beside the extracted netlist itself with both in the default model (default). "
        "No row reads it, and it judges nothing.")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1].append(line)
        else:
            lines.append([line])
    return lines


def rewrite(text, gates=GATES):
    if not gates:
        raise ValueError("no gate net given")
    counts = dict.fromkeys(gates, 0)
    out = []
    for group in logical_lines(text):
        fields = " ".join(part.lstrip("+") for part in group).split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] == "sg13_lv_nmos" and fields[2] in counts:
            if any(field.lower().startswith("rfmode=") for field in fields):
                raise ValueError(f"{fields[0]} already sets rfmode")
            group[-1] = group[-1].rstrip() + " rfmode=1"
            counts[fields[2]] += 1
        out += group
    missing = [gate for gate, count in counts.items() if count == 0]
    if missing:
        raise ValueError(f"no sg13_lv_nmos finger with its gate on {', '.join(missing)}")
    return "\n".join(out) + "\n", counts


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise ValueError(f"{path}: unparsed line '{line}'")
        name, text = match.groups()
        if name in figures:
            raise ValueError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: unparsed line '{line}'") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {text}")
        figures[name] = value
    return figures


def corner_figures(spec, corner):
    figures, logs = {}, {}
    for bench, name, column, _ in FIGURES:
        if bench not in logs:
            logs[bench] = read_figures(Path(spec) / bench / corner / "post.log")
        if name not in logs[bench]:
            raise ValueError(f"{spec}/{bench}/{corner}: no figure {name}")
        figures[column] = logs[bench][name]
    return figures


def worst_samples(spec, corner=MISMATCH_CORNER, bench="sp", name="s21_min_db"):
    folders = sorted(Path(spec, bench).glob(f"{corner}_sample_*"))
    if not folders:
        raise ValueError(f"{spec}/{bench}: no samples at {corner}")
    values = []
    for folder in folders:
        figures = read_figures(folder / "post.log")
        if name not in figures:
            raise ValueError(f"{folder}: no figure {name}")
        values.append(figures[name])
    return min(values), len(values)


def named_folders(pairs, required):
    names = [combination[0] for combination in COMBINATIONS]
    folders = {}
    for pair in pairs:
        name, separator, folder = pair.partition("=")
        if not separator or not folder:
            raise ValueError(f"'{pair}' is not NAME=FOLDER")
        if name not in names:
            raise ValueError(f"unknown combination '{name}' (one of {', '.join(names)})")
        if name in folders:
            raise ValueError(f"combination '{name}' given twice")
        folders[name] = Path(folder)
    if required:
        missing = [name for name in names if name not in folders]
        if missing:
            raise ValueError(f"no run for {', '.join(missing)}")
    return {name: folders[name] for name in names if name in folders}


def compare(runs, corners=CORNERS):
    figures = {name: {corner: corner_figures(spec, corner) for corner in corners} for name, spec in runs.items()}
    rows = []
    for corner in corners:
        for _, _, column, label in FIGURES:
            rows.append(dict(corner=corner, figure=column, label=label,
                             values={name: figures[name][corner][column] for name in runs}))
    return rows


def main_rewrite(options):
    text, counts = rewrite(Path(options.source).read_text(), tuple(options.gate or GATES))
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    found = ", ".join(f"{count} on {gate}" for gate, count in counts.items())
    print(f"{options.out}: rfmode=1 on {found}")


def main_compare(options):
    runs = named_folders(options.runs, required=True)
    samples = named_folders(options.samples, required=False)
    if samples and not options.samples_out:
        raise ValueError("--samples needs --samples-out")
    if options.samples_out and not samples:
        raise ValueError("--samples-out needs --samples")

    rows = compare(runs)
    mismatch = {name: worst_samples(spec) for name, spec in samples.items()}

    print(NOTE)
    for name, m1, m2 in COMBINATIONS:
        print(f"{name}: M1 {m1}, M2 {m2}")
    print(f"{'corner':8} {'figure':18}" + "".join(f" {name:>9}" for name in runs))
    for row in rows:
        print(f"{row['corner']:8} {row['label']:18}" + "".join(f" {value:9.3f}" for value in row["values"].values()))
    for name, (value, count) in mismatch.items():
        print(f"{MISMATCH_CORNER} over {count} mismatch samples, {name}: worst in-band S21 {value:.3f} dB")

    with open(options.out, "w", newline="") as stream:
        stream.write(f"# written by {options.command}. {NOTE}\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "figure", *runs])
        for row in rows:
            writer.writerow([row["corner"], row["figure"], *(f"{value:.4g}" for value in row["values"].values())])

    if mismatch:
        with open(options.samples_out, "w", newline="") as stream:
            stream.write(f"# written by {options.command}. {NOTE}\n")
            writer = csv.writer(stream)
            writer.writerow(["combination", "corner", "samples", "s21_min_db"])
            for name, (value, count) in mismatch.items():
                writer.writerow([name, MISMATCH_CORNER, count, f"{value:.4g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.rfmode")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("rewrite", help="copy an extracted netlist with chosen fingers in rf mode")
    command.add_argument("source")
    command.add_argument("--gate", action="append", metavar="NET",
                         help="gate net whose fingers take rfmode=1, once for each device (default: M1's and M2's)")
    command.add_argument("--out", required=True)
    command.set_defaults(run=main_rewrite)

    command = commands.add_parser("compare", help="figures of the model combinations side by side")
    command.add_argument("--run", dest="runs", action="append", default=[], metavar="NAME=FOLDER", required=True,
                         help="spec folder of each combination's run at the corners")
    command.add_argument("--samples", action="append", default=[], metavar="NAME=FOLDER",
                         help="spec folder of a combination's mismatch run")
    command.add_argument("--out", required=True)
    command.add_argument("--samples-out")
    command.add_argument("--command", default="make rfmode")
    command.set_defaults(run=main_compare)

    options = parser.parse_args(argv)
    try:
        options.run(options)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
