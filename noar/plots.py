import argparse
import io
import sys
from pathlib import Path

import numpy as np

from . import sparam
from .model import BAND_COLUMNS, TONE_COLUMNS
from .raw import RawError, find_plot, read_raw
from .records import CORNERS
from .records import read_table as read_rows

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:cyan", "ff_cold": "tab:green"}
VIEWS = ("transistors", "model")
SPAN = (2.0e9, 2.8e9)
LABEL_LEVEL = -45.0


class TableError(ValueError):
    pass


def read_table(path, key, columns):
    rows = read_rows(path, [key] + columns)
    groups = {}
    for index, row in enumerate(rows, start=1):
        try:
            values = [float(row[column]) for column in columns]
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}: bad number in row {index}") from error
        groups.setdefault((row[key] or "").strip(), []).append(values)

    # one array per column for every group, in the order of the first column
    tables = {}
    for name, values in groups.items():
        values = np.array(sorted(values))
        tables[name] = {column: values[:, index] for index, column in enumerate(columns)}
    return tables


def band_table(path):
    tables = read_table(path, "corner", BAND_COLUMNS)
    unknown = sorted(set(tables) - set(CORNERS))
    if unknown:
        raise TableError(f"{path}: unknown corner '{unknown[0]}'")
    if "tt" not in tables:
        raise TableError(f"{path}: no rows for corner tt")
    return {corner: tables[corner] for corner in CORNERS if corner in tables}


def tone_table(path):
    tables = read_table(path, "view", TONE_COLUMNS)
    for view in VIEWS:
        if view not in tables:
            raise TableError(f"{path}: no rows for view {view}")
    return {view: tables[view] for view in VIEWS}


def sp_curves(plots):
    frequency, s11, _, s21, _ = sparam.s_parameters(plots)
    return frequency, sparam.db20(s21), sparam.db20(s11)


def startup_curves(plots):
    plot = find_plot(plots, "istack", "en", scale="time")
    return np.real(plot.scale_vector), np.real(plot.vector("istack")), np.real(plot.vector("en"))


def corner_records(folder, name, curves):
    folder = Path(folder)
    if not folder.is_dir():
        raise RawError(f"{folder}: no such folder")
    corners = [corner for corner in CORNERS if (folder / corner).is_dir()]
    if "tt" not in corners:
        raise RawError(f"{folder}: no folder for corner tt")

    records = {}
    for corner in corners:
        path = folder / corner / name
        plots = read_raw(path)
        try:
            records[corner] = curves(plots)
        except RawError as error:
            raise RawError(f"{path}: {error}") from error
        if records[corner][0].size == 0:
            raise RawError(f"{path}: record holds no points")
    return records


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "legend.fontsize": 7, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def finish(plt, figure, title, note):
    figure.suptitle(title, fontsize=9)
    if note:
        figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    return buffer.getvalue()


def shade_band(axes):
    axes.axvspan(sparam.BAND[0] / 1e9, sparam.BAND[1] / 1e9, color="grey", alpha=0.15, linewidth=0)


def s_parameter_plot(plt, records, note):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100)
    for corner, (frequency, s21, s11) in records.items():
        left.plot(frequency / 1e9, s21, color=COLOURS[corner], label=corner)
        right.plot(frequency / 1e9, s11, color=COLOURS[corner], label=corner)
    for axes, name in ((left, "S21"), (right, "S11")):
        shade_band(axes)
        axes.set(xlabel="frequency (GHz)", ylabel=f"{name} (dB)", xlim=(SPAN[0] / 1e9, SPAN[1] / 1e9))
    left.legend()
    return finish(plt, figure, "NOAR S-parameters, band shaded", note)


def comparison_plot(plt, band, quantity, ylabel, title, note):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner, table in band.items():
        frequency = table["frequency_hz"] / 1e9
        axes.plot(frequency, table[f"{quantity}_transistors_db"], color=COLOURS[corner], label=corner)
        axes.plot(frequency, table[f"{quantity}_model_db"], color=COLOURS[corner], linestyle="--")

    # line styles in the legend, apart from the corner colours
    axes.plot([], [], color="grey", label="transistors")
    axes.plot([], [], color="grey", linestyle="--", label="model")
    shade_band(axes)
    axes.set(xlabel="frequency (GHz)", ylabel=ylabel)
    axes.legend()
    return finish(plt, figure, title, note)


def startup_plot(plt, records, note):
    figure, (current, enable) = plt.subplots(
        2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 1]}
    )
    for corner, (time, istack, en) in records.items():
        current.plot(time * 1e6, istack * 1e3, color=COLOURS[corner], label=corner)
        enable.plot(time * 1e6, en, color=COLOURS[corner])
    current.set(ylabel="stack current (mA)")
    enable.set(xlabel="time (us)", ylabel="EN (V)")
    current.legend()
    return finish(plt, figure, "NOAR start-up and re-enable", note)


def label_level(tones):
    levels = [set(np.round(tones[view]["pin_dbm"], 1)) for view in VIEWS]
    common = sorted(levels[0] & levels[1])
    if not common:
        raise TableError("the two views share no input level")
    return LABEL_LEVEL if LABEL_LEVEL in common else common[0]


def iip3_at(table, level):
    index = int(np.argmin(np.abs(table["pin_dbm"] - level)))
    return table["iip3_dbm"][index]


def iip3_plot(plt, tones, note):
    model, transistors = tones["model"], tones["transistors"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.plot(model["pin_dbm"], model["pfund_dbm"], color="black", label="Pfund, model")
    axes.plot(model["pin_dbm"], model["pim3_dbm"], color="tab:orange", label="PIM3, model")
    axes.plot(transistors["pin_dbm"], transistors["pfund_dbm"], "o", color="black", label="Pfund, transistors")
    axes.plot(transistors["pin_dbm"], transistors["pim3_dbm"], "s", color="tab:orange", label="PIM3, transistors")

    # 1:1 and 3:1 lines through the model at the labelled level meet at its IIP3; the lowest levels sit
    # on the transient's numerical floor, so they are not used
    level = label_level(tones)
    index = int(np.argmin(np.abs(model["pin_dbm"] - level)))
    start, fundamental, im3 = model["pin_dbm"][index], model["pfund_dbm"][index], model["pim3_dbm"][index]
    intercept = start + (fundamental - im3) / 2
    pin = np.array([model["pin_dbm"][0], intercept])
    axes.plot(pin, fundamental + (pin - start), color="grey", linestyle=":")
    axes.plot(pin, im3 + 3 * (pin - start), color="grey", linestyle=":", label=f"1:1 and 3:1 through {start:.0f} dBm")
    axes.plot([intercept], [fundamental + intercept - start], "x", color="grey")

    text = f"IIP3 at {level:g} dBm\nmodel {iip3_at(model, level):.1f} dBm\ntransistors {iip3_at(transistors, level):.1f} dBm"
    axes.text(0.97, 0.05, text, transform=axes.transAxes, ha="right", va="bottom", fontsize=7)
    axes.set(xlabel="input power per tone (dBm)", ylabel="output power (dBm)")
    axes.legend(loc="upper left")
    return finish(plt, figure, "NOAR two-tone test", note)


def make_plots(options):
    sp = corner_records(options.sp_run, "sp_peak.raw", sp_curves)
    startup = corner_records(options.startup_run, "startup.raw", startup_curves)
    band = band_table(Path(options.records) / "band.csv")
    tones = tone_table(Path(options.records) / "iip3.csv")

    plt = pyplot()
    return {
        "s_parameters.png": s_parameter_plot(plt, sp, options.note),
        "noise_figure.png": comparison_plot(plt, band, "nf", "NF (dB)", "NOAR noise figure, transistors and model", options.note),
        "model_s21.png": comparison_plot(plt, band, "s21", "S21 (dB)", "NOAR S21, transistors and model", options.note),
        "startup.png": startup_plot(plt, startup, options.note),
        "iip3.png": iip3_plot(plt, tones, options.note),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.plots")
    parser.add_argument("--sp-run", required=True)
    parser.add_argument("--startup-run", required=True)
    parser.add_argument("--records", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--note", default="")
    options = parser.parse_args(argv)

    # every figure is drawn before the first file is written
    try:
        images = make_plots(options)
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, image in images.items():
            (out / name).write_bytes(image)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
