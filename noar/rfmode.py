import argparse
import csv
import re
import sys
from pathlib import Path

GATES = ("xinput_g1", "g2")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# bench, figure as the post prints it, column name in the record, label
FIGURES = (
    ("sp", "s21_min_db", "s21_min_db", "S21 min, dB"),
    ("sp", "s21_below_peak_db", "s21_below_peak_db", "below peak, dB"),
    ("sp", "s21_peak_ghz", "s21_peak_ghz", "peak, GHz"),
    ("sp", "s11_max_db", "s11_max_db", "S11 max, dB"),
    ("sp", "k_min", "k_min", "K min"),
    ("sp", "delta_max", "delta_max", "|delta| max"),
    ("noise", "nf_db", "nf_db", "NF, dB"),
    ("lowgain", "step_db", "lowgain_step_db", "low: step, dB"),
    ("lowgain", "s11_max_db", "lowgain_s11_max_db", "low: S11 max, dB"),
    ("lowgain", "k_min", "lowgain_k_min", "low: K min"),
    ("lowgain_noise", "nf_db", "lowgain_nf_db", "low: NF, dB"),
)
NOTE = ("Design run on a copy of the extracted netlist with the fingers of M1 and M2 in the kit's RF mode "
        "(rfmode=1). No row reads it, and it judges nothing.")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1].append(line)
        else:
            lines.append([line])
    return lines


def rewrite(text, gates=GATES):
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
        figures[match.group(1)] = float(match.group(2))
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


def worst_samples(spec, corner, bench="sp", name="s21_min_db"):
    folders = sorted(Path(spec, bench).glob(f"{corner}_sample_*"))
    if not folders:
        raise ValueError(f"{spec}/{bench}: no samples at {corner}")
    return min(read_figures(folder / "post.log")[name] for folder in folders), len(folders)


def compare(default, rfmode, corners=CORNERS):
    rows = []
    for corner in corners:
        pair = corner_figures(default, corner), corner_figures(rfmode, corner)
        for _, _, column, label in FIGURES:
            rows.append(dict(corner=corner, figure=column, label=label,
                             default=pair[0][column], rfmode=pair[1][column]))
    return rows


def main_rewrite(options):
    text, counts = rewrite(Path(options.source).read_text())
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    found = ", ".join(f"{count} on {gate}" for gate, count in counts.items())
    print(f"{options.out}: rfmode=1 on {found}")


def main_compare(options):
    rows = compare(options.default, options.rfmode)
    print(NOTE)
    print(f"{'corner':8} {'figure':18} {'default':>9} {'rf mode':>9}")
    for row in rows:
        print(f"{row['corner']:8} {row['label']:18} {row['default']:9.3f} {row['rfmode']:9.3f}")

    mismatch = None
    if options.samples:
        mismatch = [worst_samples(spec, "ss_cold") for spec in options.samples]
        for label, (value, count) in zip(("default", "rf mode"), mismatch):
            print(f"ss_cold over {count} mismatch samples, {label}: worst in-band S21 {value:.3f} dB")

    with open(options.out, "w", newline="") as stream:
        stream.write(f"# written by {options.command}. {NOTE}\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "figure", "default", "rfmode"])
        for row in rows:
            writer.writerow([row["corner"], row["figure"], f"{row['default']:.4g}", f"{row['rfmode']:.4g}"])
        if mismatch:
            writer.writerow(["ss_cold_mismatch", "s21_min_db"] + [f"{value:.4g}" for value, _ in mismatch])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.rfmode")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("rewrite", help="copy an extracted netlist with M1 and M2 in rf mode")
    command.add_argument("source")
    command.add_argument("--out", required=True)
    command.set_defaults(run=main_rewrite)

    command = commands.add_parser("compare", help="figures of both models side by side")
    command.add_argument("default", help="spec folder of the run on the extracted netlist")
    command.add_argument("rfmode", help="spec folder of the run on the rf-mode copy")
    command.add_argument("--samples", nargs=2, metavar=("DEFAULT", "RFMODE"),
                         help="spec folders of the mismatch runs at ss_cold")
    command.add_argument("--out", required=True)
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
