"""Waveform measurements of the converter benches."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no 'time' header")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")

    data = {name: table[:, header.index(name)] for name in ["time", *columns]}
    if np.any(np.diff(data["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold upwards, linearly interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def last_cycles(edges, count):
    """The last `count` whole cycles between successive edges, as (start, end) pairs."""
    if len(edges) < count + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole cycles, {count} needed")
    return list(zip(edges[-count - 1:-1], edges[-count:]))


def window(time, signal, start, end):
    """Samples inside [start, end], with the ends interpolated."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return t, v


def mean_over(time, signal, start, end):
    t, v = window(time, signal, start, end)
    return np.trapezoid(v, t) / (end - start)


def cycle_means(time, signal, cycles):
    return np.array([mean_over(time, signal, start, end) for start, end in cycles])


def cycle_peaks(time, signal, cycles):
    return np.array([window(time, signal, start, end)[1].max() for start, end in cycles])


def time_above(time, signal, threshold):
    """Time that signal spends above threshold, with crossings interpolated between samples."""
    before, after = signal[:-1] - threshold, signal[1:] - threshold
    step = np.diff(time)
    with np.errstate(divide="ignore", invalid="ignore"):
        rising = np.where(after > before, after / (after - before), 0.0)
        falling = np.where(before > after, before / (before - after), 0.0)
    share = np.select([(before >= 0) & (after >= 0), (before < 0) & (after >= 0), (before >= 0) & (after < 0)],
                      [1.0, rising, falling], 0.0)
    return float(np.sum(share * step))


def cycle_duties(time, signal, threshold, cycles):
    """Share of each cycle that signal spends above threshold."""
    return np.array([time_above(*window(time, signal, start, end), threshold) / (end - start)
                     for start, end in cycles])


def deviation_pct(time, signal, cycles, target):
    """Largest deviation of signal from target over the cycles, in percent of target."""
    start, end = cycles[0][0], cycles[-1][1]
    _, v = window(time, signal, start, end)
    return 100 * np.max(np.abs(v - target)) / target


def drift(time, signal, cycles):
    """Change of the cycle mean over the span of the cycles, from a straight-line fit."""
    means = cycle_means(time, signal, cycles)
    centres = np.array([(start + end) / 2 for start, end in cycles])
    slope = np.polyfit(centres, means, 1)[0]
    return slope * (cycles[-1][1] - cycles[0][0])


def peak_jitter_pct(time, current, cycles):
    """Largest change of the cycle peak between successive cycles, over the mean peak."""
    peaks = cycle_peaks(time, current, cycles)
    mean = peaks.mean()
    if mean <= 0:
        raise MeasureError("peak current is not positive")
    return 100 * np.max(np.abs(np.diff(peaks))) / mean


def efficiency_pct(time, v_in, i_in, v_out, i_out, cycles, c_out=0.0):
    """Output over input energy across whole cycles; currents flow out of VIN and into the load.

    Energy stored in the output capacitor c_out over the window counts as output, so a run whose
    VOUT still drifts neither gains nor loses efficiency from it.
    """
    start, end = cycles[0][0], cycles[-1][1]
    p_in = mean_over(time, v_in * i_in, start, end)
    p_out = mean_over(time, v_out * i_out, start, end)
    v_start, v_end = np.interp([start, end], time, v_out)
    p_stored = c_out * (v_end**2 - v_start**2) / (2 * (end - start))
    if p_in <= 0:
        raise MeasureError("input power is not positive")
    return 100 * (p_out + p_stored) / p_in


def settle_time(time, signal, t_start, target, band_pct, hold):
    """Time from t_start to the last entry into the band, if the signal then stays inside for hold."""
    band = target * band_pct / 100
    after = time >= t_start
    t, v = time[after], signal[after]
    outside = np.abs(v - target) > band
    if outside[-1]:
        return None
    if not outside.any():
        entry = t[0]
    else:
        last = np.nonzero(outside)[0][-1]
        edge = target + math.copysign(band, v[last] - target)
        entry = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    if t[-1] - entry < hold:
        return None
    return entry - t_start


def step_events(time, signal, rate):
    """(start, end, before, after) of each run of samples whose slope exceeds rate."""
    slope = np.abs(np.diff(signal)) / np.diff(time)
    fast = slope > rate
    events = []
    index = 0
    while index < len(fast):
        if not fast[index]:
            index += 1
            continue
        first = index
        while index < len(fast) and fast[index]:
            index += 1
        events.append((time[first], time[index], signal[first], signal[index]))
    return events


def ring_ratio(time, signal, t_step, cycles_after, final_cycles):
    """Overshoot above the final value after the undershoot, over the undershoot depth, on cycle means.

    cycles_after are the whole cycles from the step on; final_cycles give the final value.
    """
    means = cycle_means(time, signal, cycles_after)
    final = cycle_means(time, signal, final_cycles).mean()
    low = int(np.argmin(means))
    undershoot = final - means[low]
    if undershoot < 1e-6:
        raise MeasureError("no undershoot after the step")
    overshoot = max(means[low:].max() - final, 0.0)
    return overshoot / undershoot


def bias_current(time, supply, sensed, gate, cycles):
    """Mean supply current over the cycles less the replica, and the sensed current in the off-time.

    The replica flows twice from the supply (mirror input and output) while the low-side gate is
    high, and is taken out there. In the off-time the sensed current is the keep-alive sink, which
    is bias, and stays in. The gate is high above half of its highest level over the cycles.
    """
    start, end = cycles[0][0], cycles[-1][1]
    threshold = window(time, gate, start, end)[1].max() / 2
    duties = cycle_duties(time, gate, threshold, cycles)
    if np.any(duties <= 0) or np.any(duties >= 1):
        raise MeasureError("the low-side gate does not switch in every cycle")
    on = (gate > threshold).astype(float)
    bias = mean_over(time, supply - 2 * sensed * on, start, end)
    off_share = 1 - mean_over(time, on, start, end)
    off_time = mean_over(time, sensed * (1 - on), start, end) / off_share
    return bias, off_time
