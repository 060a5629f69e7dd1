import argparse
import io
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import sparam, transient
from .model import BAND_COLUMNS, TONE_COLUMNS
from .raw import RawError, find_plot, read_raw
from .records import CORNERS
from .records import read_table as read_rows
from .touchstone import SHARED_POINT, join_sweeps

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:cyan", "ff_cold": "tab:green"}
MODES = {"full": "full gain (GAIN high)", "low": "low gain (GAIN low)"}
MODE_STYLES = {"full": "-", "low": "--"}
VIEWS = ("transistors", "model")
SPAN = (2.0e9, 2.8e9)

FULL_SWEEPS = ("sp_wide.raw", "sp_band.raw", "sp_peak.raw")
LOW_SWEEPS = ("lowgain_wide.raw", "lowgain_band.raw", "lowgain_peak.raw", "lowgain_centre.raw")
STEP_ROW = "gain_step"

# the lowest tone levels sit on the transient's numerical floor, so the intercept is labelled higher up.
# low gain is labelled at -35 dBm, the level of its own intercept row.
LABEL_LEVELS = {"full": -45.0, "low": -35.0}

# output and current of the GAIN edge are shown per period of the 2.44 GHz tone
SWITCH_TONE = transient.CENTRE
SWITCH_WINDOW = (-15e-9, 100e-9)


class TableError(ValueError):
    pass


def read_table(path, keys, columns):
    rows = read_rows(path, list(keys) + columns)
    groups = {}
    for index, row in enumerate(rows, start=1):
        try:
            values = [float(row[column]) for column in columns]
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}: bad number in row {index}") from error
        name = tuple((row[key] or "").strip() for key in keys)
        groups.setdefault(name, []).append(values)

    # one array per column for every group, in the order of the first column
    tables = {}
    for name, values in groups.items():
        values = np.array(sorted(values))
        tables[name] = {column: values[:, index] for index, column in enumerate(columns)}
    return tables


def check_modes(path, tables):
    unknown = sorted({mode for mode, _ in tables} - set(MODES))
    if unknown:
        raise TableError(f"{path}: unknown mode '{unknown[0]}'")
    for mode in MODES:
        if not any(name[0] == mode for name in tables):
            raise TableError(f"{path}: no rows for mode {mode}")


def band_table(path):
    tables = read_table(path, ("mode", "corner"), BAND_COLUMNS)
    check_modes(path, tables)
    unknown = sorted({corner for _, corner in tables} - set(CORNERS))
    if unknown:
        raise TableError(f"{path}: unknown corner '{unknown[0]}'")

    band = {}
    for mode in MODES:
        if (mode, "tt") not in tables:
            raise TableError(f"{path}: no rows for corner tt in mode {mode}")
        band[mode] = {corner: tables[mode, corner] for corner in CORNERS if (mode, corner) in tables}
    return band


def tone_table(path):
    tables = read_table(path, ("mode", "view"), TONE_COLUMNS)
    check_modes(path, tables)
    unknown = sorted({view for _, view in tables} - set(VIEWS))
    if unknown:
        raise TableError(f"{path}: unknown view '{unknown[0]}'")
    for mode in MODES:
        for view in VIEWS:
            if (mode, view) not in tables:
                raise TableError(f"{path}: no rows for view {view} in mode {mode}")
    return {mode: {view: tables[mode, view] for view in VIEWS} for mode in MODES}


def step_limits(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    matches = [row for row in rows if row.get("name") == STEP_ROW]
    if len(matches) != 1 or not all(isinstance(matches[0].get(key), (int, float)) for key in ("min", "max")):
        raise TableError(f"{path}: no single {STEP_ROW} row with a min and a max")
    return float(matches[0]["min"]), float(matches[0]["max"])


def startup_curves(plots):
    plot = find_plot(plots, "istack", "en", scale="time")
    return np.real(plot.scale_vector), np.real(plot.vector("istack")), np.real(plot.vector("en"))


def run_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise RawError(f"{folder}: no such folder")
    return folder


def corner_records(folder, name, curves):
    folder = run_folder(folder)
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


def sweep_records(folder, names):
    folder = run_folder(folder)
    records = {}
    for corner in CORNERS:
        if not (folder / corner).is_dir():
            raise RawError(f"{folder}: no folder for corner {corner}")
        sweeps = []
        for name in names:
            path = folder / corner / name
            plots = read_raw(path)
            try:
                sweeps.append(sparam.s_parameters(plots))
            except RawError as error:
                raise RawError(f"{path}: {error}") from error
        try:
            records[corner] = join_sweeps(sweeps)
        except RawError as error:
            raise RawError(f"{folder / corner}: {error}") from error
    return records


def in_span(frequency, *values):
    inside = (frequency >= SPAN[0] * (1 - SHARED_POINT)) & (frequency <= SPAN[1] * (1 + SHARED_POINT))
    if not inside.any():
        raise RawError(f"no frequency points from {SPAN[0]:g} to {SPAN[1]:g} Hz")
    return frequency[inside], *(value[inside] for value in values)


def step_curve(full, low):
    frequency, full_s21 = full[0], full[3]
    low_frequency, low_s21 = low[0], low[3]

    # the step is taken only where both modes were swept, with no interpolation between sweeps
    nearest = np.abs(frequency[None, :] - low_frequency[:, None]).argmin(axis=1)
    shared = np.abs(frequency[nearest] - low_frequency) <= SHARED_POINT * low_frequency
    if not sparam.in_range(low_frequency[shared], *sparam.BAND).any():
        raise RawError("the two modes share no frequency point in the band")
    return low_frequency[shared], sparam.db20(full_s21[nearest[shared]]) - sparam.db20(low_s21[shared])


def row_step(low, full_centre):
    # both points from the lowgain bench, as its row reads them
    low_index = sparam.nearest(low[0], sparam.CENTRE, tolerance=1e3)
    full_index = sparam.nearest(full_centre[0], sparam.CENTRE, tolerance=1e3)
    return float(sparam.db20(full_centre[3][full_index]) - sparam.db20(low[3][low_index]))


def tone_envelope(time, signal, start, stop, freq=SWITCH_TONE):
    count = int(np.floor((stop - start) * freq))
    amplitude, mean = transient.period_levels(time, signal, start, count, freq)
    return start + (np.arange(count) + 0.5) / freq, amplitude, mean


def switch_record(folder, corner):
    path = run_folder(folder) / corner / "gain_switch.raw"
    plots = read_raw(path)
    try:
        plot = find_plot(plots, "vsrc", "vout", "istack", "gain", scale="time")
    except RawError as error:
        raise RawError(f"{path}: {error}") from error
    time = np.real(plot.scale_vector)
    vsrc, vout, istack, gain = (np.real(plot.vector(name)) for name in ("vsrc", "vout", "istack", "gain"))

    # the measured edge is the last crossing of GAIN's mid level, and it must fall
    edges = transient.crossings(time, gain, (gain.max() + gain.min()) / 2)
    if not edges:
        raise RawError(f"{path}: GAIN never changes")
    edge, direction = edges[-1]
    if direction > 0:
        raise RawError(f"{path}: the last GAIN edge rises, expected full to low gain")

    start, stop = max(edge + SWITCH_WINDOW[0], time[0]), min(edge + SWITCH_WINDOW[1], time[-1])
    if stop - edge < 10 / SWITCH_TONE or edge - start < 10 / SWITCH_TONE:
        raise RawError(f"{path}: the record holds too little around the GAIN edge")
    inside = (time >= start) & (time <= stop)
    centres, level, _ = tone_envelope(time, vout, start, stop)
    _, _, current = tone_envelope(time, istack, start, stop)

    # available power of the source EMF, over the periods after the edge
    _, source, _ = tone_envelope(time, vsrc, edge, stop)
    if not np.median(source) > 0:
        raise RawError(f"{path}: the source carries no tone after the GAIN edge")
    return {
        "pin_dbm": float(transient.dbm(np.median(source) ** 2 / (8 * transient.LOAD))),
        "time": time[inside] - edge,
        "vout": vout[inside],
        "istack": istack[inside],
        "gain": gain[inside],
        "periods": centres - edge,
        "level": level,
        "current": current,
    }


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


def mode_legend(axes, **options):
    for mode, label in MODES.items():
        axes.plot([], [], color="grey", linestyle=MODE_STYLES[mode], label=label)
    axes.legend(**options)


def s_parameter_plot(plt, peak, low, note):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100)
    for corner in CORNERS:
        for mode, sweeps in (("full", peak), ("low", low)):
            frequency, s11, _, s21, _ = sweeps[corner]
            frequency, s11, s21 = in_span(frequency, s11, s21)
            label = corner if mode == "full" else None
            style = {"color": COLOURS[corner], "linestyle": MODE_STYLES[mode]}
            left.plot(frequency / 1e9, sparam.db20(s21), label=label, **style)
            right.plot(frequency / 1e9, sparam.db20(s11), **style)
    for axes, name in ((left, "S21"), (right, "S11")):
        shade_band(axes)
        axes.set(xlabel="frequency (GHz)", ylabel=f"{name} (dB)", xlim=(SPAN[0] / 1e9, SPAN[1] / 1e9))
    mode_legend(left, loc="center left")
    return finish(plt, figure, "NOAR S-parameters in both gain modes, band shaded", note)


def gain_step_plot(plt, steps, rows, limits, note):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    low, high = limits
    for corner in CORNERS:
        frequency, step = in_span(*steps[corner])
        low, high = min(low, step.min()), max(high, step.max())
        axes.plot(frequency / 1e9, step, color=COLOURS[corner], label=f"{corner}, {rows[corner]:.2f} dB at 2.44 GHz")
        axes.plot([sparam.CENTRE / 1e9], [rows[corner]], "o", color=COLOURS[corner], markersize=4)
    for limit in limits:
        axes.axhline(limit, color="tab:red", linestyle=":")
    axes.plot([], [], color="tab:red", linestyle=":", label=f"{STEP_ROW} limits, {limits[0]:g} and {limits[1]:g} dB")
    shade_band(axes)
    axes.set(
        xlabel="frequency (GHz)",
        ylabel="S21 full gain minus S21 low gain (dB)",
        xlim=(SPAN[0] / 1e9, SPAN[1] / 1e9),
        ylim=(low - 1, high + 0.35 * (high - low)),
    )
    axes.legend(loc="upper center", ncol=2)
    return finish(plt, figure, "NOAR gain step, band shaded, rows at 2.44 GHz and across the band", note)


def comparison_plot(plt, band, quantity, ylabel, title, note):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100)
    for axes, mode in zip(panels, MODES):
        for corner, table in band[mode].items():
            frequency = table["frequency_hz"] / 1e9
            axes.plot(frequency, table[f"{quantity}_transistors_db"], color=COLOURS[corner], label=corner)
            axes.plot(frequency, table[f"{quantity}_model_db"], color=COLOURS[corner], linestyle="--")
        shade_band(axes)
        axes.set(xlabel="frequency (GHz)", ylabel=ylabel, title=MODES[mode])

    # line styles in the legend, apart from the corner colours
    axes = panels[0]
    axes.plot([], [], color="grey", label="transistors")
    axes.plot([], [], color="grey", linestyle="--", label="model")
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


def label_level(tones, mode):
    levels = [set(np.round(tones[view]["pin_dbm"], 1)) for view in VIEWS]
    common = sorted(levels[0] & levels[1])
    if not common:
        raise TableError(f"the two views share no input level in mode {mode}")
    return LABEL_LEVELS[mode] if LABEL_LEVELS[mode] in common else common[0]


def iip3_at(table, level):
    index = int(np.argmin(np.abs(table["pin_dbm"] - level)))
    return table["iip3_dbm"][index]


def iip3_panel(axes, tones, mode):
    model, transistors = tones["model"], tones["transistors"]
    axes.plot(model["pin_dbm"], model["pfund_dbm"], color="black", label="Pfund, model")
    axes.plot(model["pin_dbm"], model["pim3_dbm"], color="tab:orange", label="PIM3, model")
    axes.plot(transistors["pin_dbm"], transistors["pfund_dbm"], "o", color="black", markersize=4, label="Pfund, transistors")
    axes.plot(transistors["pin_dbm"], transistors["pim3_dbm"], "s", color="tab:orange", markersize=4, label="PIM3, transistors")

    # 1:1 and 3:1 lines through the model at the labelled level meet at its IIP3
    level = label_level(tones, mode)
    index = int(np.argmin(np.abs(model["pin_dbm"] - level)))
    start, fundamental, im3 = model["pin_dbm"][index], model["pfund_dbm"][index], model["pim3_dbm"][index]
    intercept = start + (fundamental - im3) / 2
    pin = np.array([model["pin_dbm"][0], intercept])
    axes.plot(pin, fundamental + (pin - start), color="grey", linestyle=":")
    axes.plot(pin, im3 + 3 * (pin - start), color="grey", linestyle=":", label="1:1 and 3:1")
    axes.plot([intercept], [fundamental + intercept - start], "x", color="grey")

    text = f"IIP3 at {level:g} dBm\nmodel {iip3_at(model, level):.1f} dBm\ntransistors {iip3_at(transistors, level):.1f} dBm"
    axes.text(0.97, 0.04, text, transform=axes.transAxes, ha="right", va="bottom", fontsize=7)
    axes.set(xlabel="input power per tone (dBm)", ylabel="output power (dBm)", title=MODES[mode])


def iip3_plot(plt, tones, note):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100)
    for axes, mode in zip(panels, MODES):
        iip3_panel(axes, tones[mode], mode)
    panels[0].legend(loc="upper left", fontsize=6)
    return finish(plt, figure, "NOAR two-tone test in both gain modes", note)


def switch_plot(plt, record, corner, note):
    figure, (output, current, gain) = plt.subplots(
        3, 1, figsize=(6.4, 4.2), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 3, 1]}
    )
    output.plot(record["time"] * 1e9, record["vout"] * 1e3, color="tab:blue", alpha=0.25, linewidth=0.5)
    output.plot(record["periods"] * 1e9, record["level"] * 1e3, color="tab:blue", label="tone amplitude, per period")
    current.plot(record["time"] * 1e9, record["istack"] * 1e3, color="tab:red", alpha=0.25, linewidth=0.5)
    current.plot(record["periods"] * 1e9, record["current"] * 1e3, color="tab:red", label="mean, per period")
    gain.plot(record["time"] * 1e9, record["gain"], color="black")
    for axes in (output, current, gain):
        axes.axvline(0, color="grey", linestyle=":")
    output.set(ylabel="output (mV)")
    current.set(ylabel="stack current (mA)")
    gain.set(xlabel="time from the GAIN edge (ns)", ylabel="GAIN (V)")
    output.legend(loc="upper right")
    current.legend(loc="upper right")
    title = f"NOAR GAIN falling, full to low gain, at {corner} under a {record['pin_dbm']:.0f} dBm tone"
    return finish(plt, figure, title, note)


def make_plots(options):
    peak = sweep_records(options.sp_run, ("sp_peak.raw",))
    full = sweep_records(options.sp_run, FULL_SWEEPS)
    low = sweep_records(options.lowgain_run, LOW_SWEEPS)
    full_centre = sweep_records(options.lowgain_run, ("fullgain_centre.raw",))
    steps, rows = {}, {}
    for corner in CORNERS:
        try:
            steps[corner] = step_curve(full[corner], low[corner])
            rows[corner] = row_step(low[corner], full_centre[corner])
        except RawError as error:
            raise RawError(f"gain step at {corner}: {error}") from error
    limits = step_limits(options.spec)

    switch = switch_record(options.switch_run, options.switch_corner)
    startup = corner_records(options.startup_run, "startup.raw", startup_curves)
    band = band_table(Path(options.records) / "band.csv")
    tones = tone_table(Path(options.records) / "iip3.csv")

    plt = pyplot()
    return {
        "s_parameters.png": s_parameter_plot(plt, peak, low, options.note),
        "gain_step.png": gain_step_plot(plt, steps, rows, limits, options.note),
        "noise_figure.png": comparison_plot(plt, band, "nf", "NF (dB)", "NOAR noise figure, transistors and model", options.note),
        "model_s21.png": comparison_plot(plt, band, "s21", "S21 (dB)", "NOAR S21, transistors and model", options.note),
        "startup.png": startup_plot(plt, startup, options.note),
        "iip3.png": iip3_plot(plt, tones, options.note),
        "gain_switch.png": switch_plot(plt, switch, options.switch_corner, options.note),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.plots")
    parser.add_argument("--sp-run", required=True)
    parser.add_argument("--lowgain-run", required=True)
    parser.add_argument("--startup-run", required=True)
    parser.add_argument("--switch-run", required=True)
    parser.add_argument("--switch-corner", required=True)
    parser.add_argument("--records", required=True)
    parser.add_argument("--spec", required=True)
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
