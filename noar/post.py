import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import loop, noise, sparam, transient
from .raw import RawError, find_plot, read_raw, require_stop
from .records import read_table


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def signoff_env(name):
    value = os.environ.get(name)
    if not value:
        raise UsageError(f"{name} is not set")
    return value


def signoff_dir():
    folder = Path(signoff_env("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise UsageError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def load(name):
    path = signoff_dir() / name
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    return read_raw(path)


def design_current(table, corner):
    path = Path(table)
    rows = read_table(path, ("corner", "stack_ma"))
    matches = [row for row in rows if row["corner"].strip() == corner]
    if len(matches) != 1:
        raise UsageError(f"{path}: {len(matches)} rows for corner '{corner}'")
    try:
        return float(matches[0]["stack_ma"]) * 1e-3
    except (TypeError, ValueError) as error:
        raise UsageError(f"{path}: bad stack_ma for corner '{corner}'") from error


def transient_record(name, stop, *vectors):
    plot = find_plot(load(name), *vectors, scale="time")
    time = plot.scale_vector
    require_stop(time, stop)
    return time, [plot.vector(vector) for vector in vectors]


def run_sp(options):
    wide = sparam.s_parameters(load(options.file))
    require_stop(wide[0], sparam.STABILITY_RANGE[1])
    sweeps = [wide]

    # dense sweeps across the band and the gain peak, judged together with the wide one
    for name in options.band_file:
        band = sparam.s_parameters(load(name))
        require_stop(band[0], sparam.BAND[1])
        sweeps.append(band)

    joined = [np.concatenate(parts) for parts in zip(*sweeps)]
    order = np.argsort(joined[0], kind="stable")
    return sparam.band_figures(*(part[order] for part in joined))


def centre_s21_db(name):
    frequency, _, _, s21, _ = sparam.s_parameters(load(name))
    index = sparam.nearest(frequency, sparam.CENTRE, tolerance=1e3)
    return float(sparam.db20(s21[index]))


def band_s21_db(name):
    frequency, _, _, s21, _ = sparam.s_parameters(load(name))
    require_stop(frequency, sparam.BAND[1])
    band = sparam.in_range(frequency, *sparam.BAND)
    return frequency[band], sparam.db20(s21[band])


def run_lowgain(options):
    figures = run_sp(options)

    # the step at 2.44 GHz, full gain minus low gain, from sweeps of the same bench
    low = centre_s21_db(options.centre_file)
    full = centre_s21_db(options.full_file)
    figures.update({"s21_low_db": low, "s21_full_db": full, "step_db": full - low})

    # and across the band, on the same points in both modes
    low_frequency, low_band = band_s21_db(options.low_band_file)
    full_frequency, full_band = band_s21_db(options.full_band_file)
    if len(low_frequency) != len(full_frequency) or not np.allclose(low_frequency, full_frequency, rtol=1e-9):
        raise RawError("the two gain modes were not swept over the same band points")
    steps = np.append(full_band - low_band, full - low)
    figures.update({"step_min_db": float(np.min(steps)), "step_max_db": float(np.max(steps))})
    return figures


def run_noise(options):
    frequency, inoise = noise.noise_spectrum(load(options.file))
    return {"nf_db": noise.nf_db(frequency, inoise)}


def run_startup(options):
    current = design_current(options.design_table, signoff_env("SIGNOFF_CORNER"))
    time, vectors = transient_record(options.file, options.stop, "istack", "isupply", "vdd", "en")
    return transient.startup_figures(time, *vectors, current)


def run_current(options):
    plot = find_plot(load(options.file), "istack", "isupply")
    values = [np.real(plot.vector(name)) for name in ("istack", "isupply")]
    if any(len(value) != 1 for value in values):
        raise RawError(f"{options.file}: expected one operating point")
    return {"stack_ma": float(values[0][0]) * 1e3, "supply_ma": float(values[1][0]) * 1e3}


def run_function(options):
    time, (vsrc, vout) = transient_record(options.file, options.stop, "vsrc", "vout")
    return {"gain_db": transient.gain_db(time, vsrc, vout)}


def run_twotone(options):
    levels, l1a_levels = [], []
    for name in (options.low, options.high):
        time, (vsrc, vout, vl1a) = transient_record(name, options.stop, "vsrc", "vout", "vl1a")
        levels.append(transient.two_tone_levels(time, vsrc, vout))
        l1a_levels.append(transient.two_tone_levels(time, vsrc, vl1a))
    figures = transient.iip3_figures(*levels)

    # m1's share of the distortion, read at its drain and referred to the input
    l1a = transient.iip3_figures(*l1a_levels)
    figures.update({"l1a_iip3_dbm": l1a["iip3_dbm"], "l1a_iip3_high_dbm": l1a["iip3_high_dbm"],
                    "l1a_im3_slope": l1a["im3_slope"]})
    return figures


def run_loop(options):
    voltage = find_plot(load(options.voltage), "vf", "vr", scale="frequency")
    current = find_plot(load(options.current), "ir", scale="frequency")
    frequency = np.real(voltage.scale_vector)
    require_stop(frequency, options.stop)
    if not np.array_equal(frequency, np.real(current.scale_vector)):
        raise RawError("the two injections were not swept over the same frequencies")

    # voltage and current return ratios of the opened loop
    tv = -voltage.vector("vr") / voltage.vector("vf")
    returned = current.vector("ir")
    ti = returned / (1 - returned)
    return loop.margins(frequency, loop.loop_gain(tv, ti))


def run_gain_switch(options):
    vdd = float(signoff_env("SIGNOFF_VDD"))
    time, vectors = transient_record(options.file, options.stop, "vsrc", "vout", "istack", "gain")
    return transient.gain_switch_figures(time, *vectors, vdd)


def build_parser():
    parser = Parser(prog="python3 -m noar.post")
    benches = parser.add_subparsers(dest="bench", required=True, parser_class=Parser)

    bench = benches.add_parser("sp")
    bench.add_argument("--file", required=True)
    bench.add_argument("--band-file", action="append", default=[])
    bench.set_defaults(run=run_sp)

    bench = benches.add_parser("lowgain")
    bench.add_argument("--file", required=True)
    bench.add_argument("--band-file", action="append", default=[])
    bench.add_argument("--centre-file", required=True)
    bench.add_argument("--full-file", required=True)
    bench.add_argument("--low-band-file", required=True)
    bench.add_argument("--full-band-file", required=True)
    bench.set_defaults(run=run_lowgain)

    bench = benches.add_parser("noise")
    bench.add_argument("--file", required=True)
    bench.set_defaults(run=run_noise)

    bench = benches.add_parser("startup")
    bench.add_argument("--file", required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.add_argument("--design-table", required=True)
    bench.set_defaults(run=run_startup)

    bench = benches.add_parser("current")
    bench.add_argument("--file", required=True)
    bench.set_defaults(run=run_current)

    bench = benches.add_parser("function")
    bench.add_argument("--file", required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.set_defaults(run=run_function)

    bench = benches.add_parser("twotone")
    bench.add_argument("--low", required=True)
    bench.add_argument("--high", required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.set_defaults(run=run_twotone)

    bench = benches.add_parser("loop")
    bench.add_argument("--voltage", required=True)
    bench.add_argument("--current", required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.set_defaults(run=run_loop)

    bench = benches.add_parser("gain_switch")
    bench.add_argument("--file", required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.set_defaults(run=run_gain_switch)

    return parser


def main(argv=None):
    try:
        options = build_parser().parse_args(argv)
        figures = options.run(options)
        for name, value in figures.items():
            if math.isnan(value):
                raise RawError(f"{name} is not a number")
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
