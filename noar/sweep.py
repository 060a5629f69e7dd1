import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import noise, sparam
from .raw import RawError, find_plot, read_raw, require_stop

POINT = re.compile(r"sweep_ac_c1_(?P<c1>[^_]+)_ls_(?P<ls>[^_]+)\.raw$")


def input_reflection(plots):
    # the source is a unit emf behind 50 ohm, so v(port1) = (1 + S11)/2
    plot = find_plot(plots, "port1", scale="frequency")
    frequency = np.real(plot.scale_vector)
    return frequency, 2 * plot.vector("port1") - 1


def sweep_points(folder, expected=None):
    folder = Path(folder)
    points = []
    for path in sorted(folder.glob("sweep_ac_*.raw")):
        match = POINT.search(path.name)
        if not match:
            raise RawError(f"{path.name}: not a sweep point")
        c1, ls = float(match["c1"]), float(match["ls"])

        frequency, s11 = input_reflection(read_raw(path))
        require_stop(frequency, sparam.BAND[1])
        band = sparam.in_range(frequency, *sparam.BAND)

        noise_path = folder / path.name.replace("sweep_ac_", "sweep_noise_")
        if not noise_path.is_file():
            raise RawError(f"{noise_path.name}: no such file")
        nf = noise.nf_db(*noise.noise_spectrum(read_raw(noise_path)))

        points.append({"c1_pf": c1 * 1e12, "ls_nh": ls * 1e9, "nf_db": nf, "s11_max_db": float(sparam.db20(s11[band]).max())})
    if not points:
        raise RawError(f"{folder}: no sweep points")
    if expected is not None and len(points) != expected:
        raise RawError(f"{folder}: {len(points)} sweep points, {expected} expected")
    return points


def write_table(points, path, note=""):
    with open(path, "w", newline="") as stream:
        if note:
            stream.write(f"# {note}\n")
        writer = csv.DictWriter(stream, fieldnames=list(points[0]))
        writer.writeheader()
        for point in points:
            writer.writerow({key: f"{value:.4g}" for key, value in point.items()})


def plot(points, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for c1 in sorted({point["c1_pf"] for point in points}):
        row = sorted((point for point in points if point["c1_pf"] == c1), key=lambda point: point["ls_nh"])
        ls = [point["ls_nh"] for point in row]
        left.plot(ls, [point["nf_db"] for point in row], marker="o", label=f"C1 {c1:g} pF")
        right.plot(ls, [point["s11_max_db"] for point in row], marker="o")
    left.set(xlabel="LS (nH)", ylabel="NF at 2.44 GHz (dB)")
    right.set(xlabel="LS (nH)", ylabel="worst S11 in band (dB)")
    right.axhline(-8, color="grey", linestyle="--", linewidth=1)
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.sweep")
    parser.add_argument("folder")
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--table", required=True)
    parser.add_argument("--plot")
    parser.add_argument("--title", default="")
    options = parser.parse_args(argv)
    try:
        points = sweep_points(options.folder, options.points)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(points, options.table, f"made by python3 -m noar.sweep from {options.folder}: {options.title}")
    if options.plot:
        plot(points, options.plot, options.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
