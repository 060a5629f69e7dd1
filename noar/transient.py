import numpy as np

from .raw import RawError

LOAD = 50.0
CENTRE = 2.44e9
TONES = (2.43e9, 2.45e9)
IM3_PRODUCTS = (2.41e9, 2.47e9)
WINDOW = 100e-9

TAIL = 0.1
SETTLE_BAND = 0.01
DESIGN_BAND = 0.2


def _check_record(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise RawError("record holds fewer than two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise RawError("time is not monotonic")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal)
        if signal.shape != time.shape:
            raise RawError(f"vector of {signal.size} points against {time.size} time points")
        if not np.all(np.isfinite(signal)):
            raise RawError("record holds values that are not finite")
        arrays.append(signal)
    return time, arrays


def _window(time, values, start, stop):
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    return grid, np.interp(grid, time, values)


def window_mean(time, values, start, stop):
    if not stop > start:
        raise RawError(f"empty averaging window {start:g} to {stop:g} s")
    grid, samples = _window(time, values, start, stop)
    return float(np.trapezoid(samples, grid) / (stop - start))


def crossings(time, signal, level):
    high = signal > level
    edges = np.flatnonzero(high[1:] != high[:-1])
    found = []
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        at = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        found.append((float(at), 1 if high[index + 1] else -1))
    return found


def _settle(time, current, start, stop, design_current, record_length):
    tail_start = stop - TAIL * (stop - start)
    final = window_mean(time, current, tail_start, stop)
    _, tail = _window(time, current, tail_start, stop)
    wander = np.max(np.abs(tail - final))
    if abs(final - design_current) > DESIGN_BAND * design_current or wander > SETTLE_BAND * abs(final):
        return {"settled": False, "time": record_length, "final": final, "point": tail_start}

    band = SETTLE_BAND * abs(final)
    grid, samples = _window(time, current, start, stop)
    deviation = samples - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        point = start
    else:
        # the tail lies inside the band, so the last excursion has a following point
        last = outside[-1]
        d0, d1 = deviation[last], deviation[last + 1]
        edge = np.sign(d0) * band
        point = grid[last] + (grid[last + 1] - grid[last]) * (d0 - edge) / (d0 - d1)
    return {"settled": True, "time": float(point - start), "final": final, "point": float(point)}


def half_rises(time, current, start, stop, final):
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], current[inside], final / 2)
    return sum(1 for _, direction in edges if direction > 0)


def startup_figures(time, istack, isupply, vdd, en, design_current):
    time, (istack, isupply, vdd, en) = _check_record(time, istack, isupply, vdd, en)
    istack, isupply, vdd, en = (np.real(vector) for vector in (istack, isupply, vdd, en))
    if not design_current > 0:
        raise RawError(f"design current {design_current:g} A must be positive")
    record_length = float(time[-1] - time[0])

    # enable edges
    edges = crossings(time, en, vdd[-1] / 2)
    falls = [at for at, direction in edges if direction < 0]
    if not falls:
        raise RawError("en never falls")
    fall = falls[0]
    rises = [at for at, direction in edges if direction > 0 and at > fall]
    if not rises:
        raise RawError("en does not rise again after its fall")
    rise = rises[0]

    # settling per phase
    first = _settle(time, istack, float(time[0]), fall, design_current, record_length)
    second = _settle(time, istack, rise, float(time[-1]), design_current, record_length)

    # a clean start crosses half the final current once
    rises1 = half_rises(time, istack, float(time[0]), fall, first["final"])
    rises2 = half_rises(time, istack, rise, float(time[-1]), second["final"])

    # power while enabled and settled
    power = window_mean(time, vdd * isupply, first["point"], fall)
    off = window_mean(time, isupply, rise - TAIL * (rise - fall), rise)

    return {
        "settle_us": max(first["time"], second["time"]) * 1e6,
        "settle1_us": first["time"] * 1e6,
        "settle2_us": second["time"] * 1e6,
        "power_mw": power * 1e3,
        "istack_ma": first["final"] * 1e3,
        "off_ua": off * 1e6,
        "rises": max(rises1, rises2),
        "rises1": rises1,
        "rises2": rises2,
    }


def tone_amplitudes(time, signal, freqs, window):
    time, (signal,) = _check_record(time, signal)
    signal = np.real(signal)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise RawError(f"record spans {time[-1] - time[0]:g} s, shorter than the {window:g} s window")

    # ngspice steps are not uniform, so resample onto a grid fine enough for the highest tone
    start = time[-1] - window
    points = max(int(np.count_nonzero(time >= start)), int(np.ceil(64 * freqs.max() * window)))
    offsets = window * np.arange(points) / points
    samples = np.interp(start + offsets, time, signal)

    amplitudes = [2 * abs(np.dot(samples, np.exp(-2j * np.pi * freq * offsets))) / points for freq in freqs]
    return np.array(amplitudes)


def dbm(power):
    power = np.asarray(power, dtype=float)
    if np.any(power <= 0):
        raise RawError("zero signal power, cannot take its level in dBm")
    return 10 * np.log10(power / 1e-3)


def gain_db(time, vsrc, vout, freq=CENTRE, window=WINDOW, load=LOAD):
    (source,) = tone_amplitudes(time, vsrc, [freq], window)
    (output,) = tone_amplitudes(time, vout, [freq], window)
    available = source**2 / (8 * load)
    delivered = output**2 / (2 * load)
    return float(dbm(delivered) - dbm(available))


def two_tone_levels(time, vsrc, vout, tones=TONES, products=IM3_PRODUCTS, window=WINDOW, load=LOAD):
    source = tone_amplitudes(time, vsrc, tones, window)
    output = tone_amplitudes(time, vout, list(tones) + list(products), window)
    pin = float(np.mean(dbm(source**2 / (8 * load))))
    fundamental = float(np.mean(dbm(output[: len(tones)] ** 2 / (2 * load))))
    im3 = float(np.mean(dbm(output[len(tones) :] ** 2 / (2 * load))))
    return {
        "pin_dbm": pin,
        "pfund_dbm": fundamental,
        "pim3_dbm": im3,
        "iip3_dbm": pin + (fundamental - im3) / 2,
    }


def iip3_figures(first, second):
    low, high = sorted((first, second), key=lambda levels: levels["pin_dbm"])
    step = high["pin_dbm"] - low["pin_dbm"]
    if step < 0.1:
        raise RawError(f"two-tone inputs differ by {step:.3g} dB, too little for an IM3 slope")
    return {
        "iip3_dbm": low["iip3_dbm"],
        "iip3_high_dbm": high["iip3_dbm"],
        "im3_slope": (high["pim3_dbm"] - low["pim3_dbm"]) / step,
    }


SWITCH_BAND = 0.05
SWITCH_RECORD = 1.1e-6
TONE_RUN = 15e-9
PERIOD_POINTS = 64
TREND_SHARE = 0.1


def _tone_start(time, vsrc):
    peak = np.max(np.abs(vsrc))
    if not peak > 0:
        raise RawError("the source carries no tone")
    # ngspice may step over a sin delay, so the tone is taken to start at the last silent point
    first = int(np.argmax(np.abs(vsrc) > 0.01 * peak))
    return float(time[max(first - 1, 0)])


def period_levels(time, signal, start, count, freq=CENTRE):
    """Tone amplitude and mean of each of count whole periods from start."""
    offsets = np.arange(PERIOD_POINTS) / (PERIOD_POINTS * freq)
    grid = start + np.arange(count)[:, None] / freq + offsets
    samples = np.interp(grid, time, signal)
    amplitude = 2 * np.abs(samples @ np.exp(-2j * np.pi * freq * offsets)) / PERIOD_POINTS
    return amplitude, samples.mean(axis=1)


def _settle_periods(values, final, tail, period, record_length):
    band = SWITCH_BAND * abs(final)
    deviation = np.abs(values - final)

    # a tail still drifting by a tenth of the band counts as unsettled, because a slow exponential
    # drags the tail's mean along with it and the band alone would pass it well before 1 us
    count = values.size - tail
    drift = abs(np.polyfit(np.arange(count), values[tail:], 1)[0]) * count if count > 1 else 0.0

    if record_length < SWITCH_RECORD * (1 - 1e-6) or np.max(deviation[tail:]) > band or drift > TREND_SHARE * band:
        return record_length
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        return 0.0
    return float((outside[-1] + 1) * period)


def gain_switch_figures(time, vsrc, vout, istack, gain, vdd, freq=CENTRE):
    time, (vsrc, vout, istack, gain) = _check_record(time, vsrc, vout, istack, gain)
    vsrc, vout, istack, gain = (np.real(vector) for vector in (vsrc, vout, istack, gain))
    period = 1 / freq

    # the measured edge is the last GAIN crossing
    edges = crossings(time, gain, vdd / 2)
    if not edges:
        raise RawError("GAIN never crosses vdd/2")
    edge = edges[-1][0]
    stop = float(time[-1])
    record_length = stop - edge

    # whole periods before the edge, once the tone has run
    before = int(np.floor((edge - _tone_start(time, vsrc) - TONE_RUN) / period))
    if before < 1:
        raise RawError("the tone starts too late for a level before the GAIN edge")
    grid, samples = _window(time, vout, float(time[0]), edge)
    (level_before,) = tone_amplitudes(grid, samples, [freq], before * period)
    current_before = window_mean(time, istack, edge - before * period, edge)

    # final values over the whole periods in the last tenth of the record
    after = int(np.floor(record_length / period))
    tail = int(np.ceil((1 - TAIL) * record_length / period))
    if after - tail < 1:
        raise RawError(f"record ends {record_length * 1e9:.3g} ns after the GAIN edge, too short for a final value")
    (level_final,) = tone_amplitudes(time, vout, [freq], (after - tail) * period)
    current_final = window_mean(time, istack, stop - (after - tail) * period, stop)
    if not (level_before > 0 and level_final > 0):
        raise RawError("no output tone")

    # per-period level and current from the edge on
    level, _ = period_levels(time, vout, edge, after, freq)
    _, current = period_levels(time, istack, edge, after, freq)
    output_settle = _settle_periods(level, level_final, tail, period, record_length)
    current_settle = _settle_periods(current, current_final, tail, period, record_length)

    return {
        "settle_us": max(output_settle, current_settle) * 1e6,
        "output_settle_us": output_settle * 1e6,
        "current_settle_us": current_settle * 1e6,
        "step_db": float(20 * np.log10(level_before / level_final)),
        "istack_before_ma": current_before * 1e3,
        "istack_after_ma": current_final * 1e3,
    }
