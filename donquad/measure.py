# ----------------------------------------------------------------------
# measure.py  figures from simulated responses and waveforms
# ----------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def _check(x, y, least=3):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("x and y must be equal-length vectors")
    if x.size < least:
        raise MeasureError(f"need at least {least} points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("data holds nan or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x must rise strictly")
    return x, y


def db(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude must be positive for dB")
    return 20.0 * np.log10(magnitude)


# ---------------------------------------------------------------- AC

def gain_at(freq, magnitude, f):
    """Gain in dB at f, interpolated in log frequency."""
    freq, magnitude = _check(freq, magnitude, 2)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log(f), np.log(freq), db(magnitude)))


def _crossing(logf, level, target, start, step):
    index = start
    while 0 <= index + step < len(level):
        a, b = level[index], level[index + step]
        if (a - target) * (b - target) <= 0 and a != b:
            fraction = (target - a) / (b - a)
            return logf[index] + fraction * (logf[index + step] - logf[index])
        index += step
    return None


def bandpass_peak(freq, magnitude):
    """Peak frequency, peak gain in dB and Q from the -3 dB points of a bandpass response."""
    freq, magnitude = _check(freq, magnitude, 5)
    level = db(magnitude)
    logf = np.log(freq)
    top = int(np.argmax(level))
    if top == 0 or top == len(level) - 1:
        raise MeasureError("the peak lies at an end of the sweep")

    # parabola through the three highest points, in log frequency
    x = logf[top - 1:top + 2]
    y = level[top - 1:top + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        raise MeasureError("no maximum at the peak")
    offset = -b / (2 * a)
    peak_logf = x[1] + offset
    peak_db = c - b * b / (4 * a)

    low = _crossing(logf, level, peak_db - 3.0103, top, -1)
    high = _crossing(logf, level, peak_db - 3.0103, top, 1)
    if low is None or high is None:
        raise MeasureError("the sweep does not reach 3 dB below the peak on both sides")
    fo = float(np.exp(peak_logf))
    q = fo / (np.exp(high) - np.exp(low))
    return fo, float(peak_db), float(q)


# ---------------------------------------------------------------- transient

def resample(time, value, start, stop, points):
    time, value = _check(time, value, 2)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the waveform")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def sine_fit(time, value, frequency, start, stop, points=4096):
    """Amplitude and phase of the tone at frequency over a window holding whole periods."""
    grid, samples = resample(time, value, start, stop, points)
    basis = np.column_stack([np.sin(2 * np.pi * frequency * grid),
                             np.cos(2 * np.pi * frequency * grid),
                             np.ones_like(grid)])
    (s, c, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(s, c)), float(np.arctan2(c, s))


def settling_time(time, value, start, tolerance):
    """Time after start until the waveform stays within tolerance of its last value, relative to the swing."""
    time, value = _check(time, value, 3)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the waveform")
    final = value[-1]
    initial = np.interp(start, time, value)
    swing = final - initial
    if abs(swing) < 1e-9:
        raise MeasureError("no step in the waveform")
    outside = np.nonzero((time > start) & (np.abs(value - final) > tolerance * abs(swing)))[0]
    if outside.size == 0:
        return 0.0
    settled = float(time[outside[-1] + 1] - start)
    # a settled stretch shorter than a tenth of the record proves nothing
    if settled > 0.9 * (time[-1] - start):
        raise MeasureError("the waveform has not settled by its end")
    return settled


def window_mean(time, value, start, stop, points=4096):
    """Mean of the waveform over a window, on an even grid."""
    _, samples = resample(time, value, start, stop, points)
    return float(samples.mean())


THD_POINTS_PER_PERIOD = 256


def thd_dbc(time, value, frequency, periods, harmonics=5, points_per_period=THD_POINTS_PER_PERIOD, stop=None):
    """THD over whole periods ending at stop (the end of the waveform by default), from a rectangular-window FFT."""
    time, value = _check(time, value, 2)
    if periods < 1 or harmonics < 2:
        raise MeasureError("need one period and two harmonics at least")
    stop = time[-1] if stop is None else stop
    start = stop - periods / frequency
    points = periods * points_per_period
    _, samples = resample(time, value, start, stop, points)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    if harmonics * periods >= len(spectrum):
        raise MeasureError("too few points for the harmonics asked")
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    distortion = np.sqrt(sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1)))
    if distortion == 0:
        return -300.0
    return float(20 * np.log10(distortion / fundamental))


def overshoot_pct(time, value, step_time, settle_from):
    """Overshoot of a rising or falling step, against the level before and after it."""
    time, value = _check(time, value, 3)
    before = value[time <= step_time]
    after = value[time >= settle_from]
    during = value[time > step_time]
    if before.size == 0 or after.size == 0 or during.size == 0:
        raise MeasureError("the waveform does not cover the step and its settling")
    initial = before[-1]
    final = after.mean()
    swing = final - initial
    if abs(swing) < 1e-6:
        raise MeasureError("no step in the waveform")
    extreme = during.max() if swing > 0 else during.min()
    return float(100.0 * (extreme - final) / swing)


def first_reach(time, value, level):
    """First time a rising waveform reaches level, interpolated between samples."""
    time, value = _check(time, value, 2)
    above = np.nonzero(value >= level)[0]
    if above.size == 0:
        raise MeasureError(f"the waveform never reaches {level:g}")
    index = int(above[0])
    if index == 0:
        raise MeasureError(f"the waveform starts at or above {level:g}")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


# ---------------------------------------------------------------- gm law

def line_error_pct(current, gm):
    """Largest deviation, relative to the line, from the best line through the origin.

    Each point's deviation is gm/(k*current) - 1; the slope k that minimises the
    largest one sits midway between the highest and lowest ratio gm/current.
    """
    current, gm = _check(current, gm, 2)
    if np.any(current <= 0) or np.any(gm <= 0):
        raise MeasureError("currents and gm must be positive")
    ratio = gm / current
    return float(100.0 * (ratio.max() - ratio.min()) / (ratio.max() + ratio.min()))


def ratio_drop_pct(current, gm):
    """Drop of gm/current from the highest current to the lowest."""
    current, gm = _check(current, gm, 2)
    if np.any(current <= 0) or np.any(gm <= 0):
        raise MeasureError("currents and gm must be positive")
    ratio = gm / current
    return float(100.0 * (ratio[-1] - ratio[0]) / ratio[-1])


def _finite(values):
    if not values:
        raise MeasureError("no values")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    return values


def lowest(values):
    """The lowest of named values, with its name."""
    name = min(_finite(values), key=values.get)
    return name, float(values[name])


def largest_magnitude(values):
    """The named value furthest from zero, with its name and sign."""
    name = max(_finite(values), key=lambda key: abs(values[key]))
    return name, float(values[name])
