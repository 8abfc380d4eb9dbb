"""Figures from bench waveforms: pulses, noise, settling and loop stability."""

import numpy as np


class MeasureError(ValueError):
    pass


# input checks

def _real(name, values):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise MeasureError(f"{name} is complex where a real quantity is needed")
    try:
        array = np.asarray(array, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinity")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _pair(x_name, x, y_name, y):
    x = _real(x_name, x)
    y = _real(y_name, y)
    if x.size != y.size:
        raise MeasureError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < 2:
        raise MeasureError(f"{x_name} needs at least two points")
    return x, y


def _waveform(t, v):
    t, v = _pair("t", t, "v", v)
    if np.any(np.diff(t) < 0):
        index = int(np.flatnonzero(np.diff(t) < 0)[0])
        raise MeasureError(f"time goes backwards after sample {index} (t = {t[index]:g} s)")
    if t[-1] <= t[0]:
        raise MeasureError("time does not advance")
    return t, v


def _frequencies(f):
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    return f


def _window(t, v, t0, t1):
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if not t0 < t1:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s leaves the record [{t[0]:g}, {t[-1]:g}] s")
    if not np.any((t >= t0) & (t <= t1)):
        raise MeasureError(f"no sample in the window [{t0:g}, {t1:g}] s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def _trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def _from(t, v, start):
    keep = t > start
    return np.concatenate(([start], t[keep])), np.concatenate(([np.interp(start, t, v)], v[keep]))


# time domain

def baseline(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1], so uneven steps do not bias it."""
    t, v = _waveform(t, v)
    times, values = _window(t, v, t0, t1)
    return _trapezoid(times, values) / (times[-1] - times[0])


def peak(t, v, base, polarity):
    """Largest excursion from base in the direction of polarity, as (signed amplitude, time)."""
    t, v = _waveform(t, v)
    base = _scalar("base", base)
    if polarity not in (-1, 1):
        raise MeasureError(f"polarity must be -1 or +1, got {polarity!r}")
    excursion = polarity * (v - base)
    index = int(np.argmax(excursion))
    if excursion[index] <= 0:
        direction = "negative" if polarity < 0 else "positive"
        raise MeasureError(f"no {direction} excursion from the baseline {base:g}")
    return float(v[index] - base), float(t[index])


def pulse_integral(t, v, base, t0, t1):
    """Integral of (v - base) over [t0, t1] in V*s."""
    t, v = _waveform(t, v)
    base = _scalar("base", base)
    times, values = _window(t, v - base, t0, t1)
    return _trapezoid(times, values)


def settle_time(t, v, final, tolerance, t_start):
    """Time from t_start until v enters final +- tolerance and stays there to the end of the record."""
    t, v = _waveform(t, v)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance)
    t_start = _scalar("t_start", t_start)
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"t_start {t_start:g} s is outside the record [{t[0]:g}, {t[-1]:g}] s")
    times, values = _from(t, v, t_start)

    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == values.size - 1:
        raise MeasureError(f"v never settles within {tolerance:g} of {final:g}")
    if last == values.size - 2:
        raise MeasureError(
            f"v settles within {tolerance:g} of {final:g} only at the last sample, "
            "so the record is too short to show that it stays"
        )

    # interpolate to the band edge on the side v comes from
    edge = final + tolerance if values[last] > final else final - tolerance
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    return float(settled - t_start)


def settled_final(t, v, span, drift, average=0.5e-6):
    """Final value of v, the mean of its last `average` seconds, once it has stopped moving.

    The record is refused if v spans more than `drift` over its last `span` seconds, because a
    final value taken from inside a slow drift makes every settling time read short.
    """
    t, v = _waveform(t, v)
    span = _scalar("span", span)
    drift = _scalar("drift", drift)
    average = _scalar("average", average)
    if span <= 0 or drift <= 0 or average <= 0:
        raise MeasureError("span, drift and average must be positive")
    if average > span:
        raise MeasureError(f"average {average:g} s is longer than the span {span:g} s")
    if t[-1] - t[0] < span:
        raise MeasureError(f"the record lasts {t[-1] - t[0]:g} s, shorter than the span {span:g} s")
    times, values = _window(t, v, t[-1] - span, t[-1])
    moved = float(np.max(values) - np.min(values))
    if moved > drift:
        raise MeasureError(f"v still moves by {moved:g} over the last {span:g} s of the record, "
                           f"more than {drift:g}, so it has no final value yet")
    return baseline(t, v, t[-1] - average, t[-1])


def crossing(t, v, level, edge, after=0):
    """First interpolated time after `after` at which v crosses level on a 'rise' or 'fall' edge."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    after = _scalar("after", after)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if after >= t[-1]:
        raise MeasureError(f"after = {after:g} s is past the end of the record")
    times, values = _from(t, v, after) if after > t[0] else (t, v)

    before, later = values[:-1], values[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (later >= level))
    else:
        hits = np.flatnonzero((before > level) & (later <= level))
    if hits.size == 0:
        raise MeasureError(f"v never crosses {level:g} on a {edge} edge after {after:g} s")

    index = int(hits[0])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def held_max(t, v, hold, resolution=50):
    """Largest value that v stays at or above for at least `hold` seconds.

    v is read between its samples by linear interpolation, on a grid of hold / resolution, and
    the figure is the highest of the lowest values that v takes over any window of width hold.
    """
    t, v = _waveform(t, v)
    hold = _scalar("hold", hold)
    if hold <= 0:
        raise MeasureError(f"hold must be positive, got {hold:g}")
    if not (isinstance(resolution, int) and resolution >= 1):
        raise MeasureError(f"resolution must be a positive whole number, got {resolution!r}")
    if t[-1] - t[0] < hold:
        raise MeasureError(f"the record lasts {t[-1] - t[0]:g} s, shorter than the hold {hold:g} s")
    step = hold / resolution
    grid = t[0] + step * np.arange(int(np.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1)
    values = np.interp(grid, t, v)
    windows = np.lib.stride_tricks.sliding_window_view(values, resolution + 1)
    return float(np.max(np.min(windows, axis=1)))


def worst(values, sense):
    """Largest ('max') or smallest ('min') of values, as (value, index)."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', got {sense!r}")
    array = _real("values", values)
    index = int(np.argmax(array) if sense == "max" else np.argmin(array))
    return float(array[index]), index


# frequency domain

def noise_rms(f, density, f_lo, f_hi):
    """Rms in V of an amplitude density in V/rtHz, integrated over [f_lo, f_hi]."""
    f, density = _pair("f", f, "density", density)
    f = _frequencies(f)
    if np.any(density < 0):
        raise MeasureError("density is negative")
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz is empty")

    # ngspice steps its grid by repeated multiplication, so the ends can miss
    # fstart and fstop by a few ulps; accept that much
    slack = 1e-9
    if f[0] * (1 - slack) <= f_lo < f[0]:
        f_lo = f[0]
    if f[-1] < f_hi <= f[-1] * (1 + slack):
        f_hi = f[-1]
    if f_lo < f[0] or f_hi > f[-1]:
        raise MeasureError(
            f"grid {f[0]:g} to {f[-1]:g} Hz does not span the band {f_lo:g} to {f_hi:g} Hz"
        )

    power = density**2
    inside = (f > f_lo) & (f < f_hi)
    grid = np.concatenate(([f_lo], f[inside], [f_hi]))
    powers = np.concatenate(([_power_at(f_lo, f, power)], power[inside], [_power_at(f_hi, f, power)]))
    return float(np.sqrt(np.sum(_power_law_areas(grid, powers))))


def _power_at(x, f, power):
    index = min(max(int(np.searchsorted(f, x, side="right")) - 1, 0), f.size - 2)
    f0, f1 = f[index], f[index + 1]
    p0, p1 = power[index], power[index + 1]
    if p0 == 0 or p1 == 0:
        return float(p0 + (p1 - p0) * (x - f0) / (f1 - f0))
    return float(p0 * np.exp(np.log(p1 / p0) * np.log(x / f0) / np.log(f1 / f0)))


def _power_law_areas(f, power):
    f0, f1 = f[:-1], f[1:]
    p0, p1 = power[:-1], power[1:]
    areas = (p0 + p1) / 2 * (f1 - f0)

    # each segment is p0 * (f / f0)**k, integrated exactly; expm1(x) / x keeps
    # the 1/f case (k = -1) accurate, and a zero density falls back to a trapezoid
    law = (p0 > 0) & (p1 > 0)
    span = np.log(f1[law] / f0[law])
    exponent = np.log(p1[law] / p0[law]) / span
    x = (exponent + 1) * span
    small = np.abs(x) < 1e-12
    growth = np.where(small, 1.0, np.expm1(x) / np.where(small, 1.0, x))
    areas[law] = p0[law] * f0[law] * span * growth
    return areas


def f3db(f, magnitude, reference):
    """First frequency at which magnitude falls to reference / sqrt(2), interpolated in log-log."""
    f, magnitude = _pair("f", f, "magnitude", magnitude)
    f = _frequencies(f)
    reference = _scalar("reference", reference)
    if reference <= 0:
        raise MeasureError(f"reference must be positive, got {reference:g}")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude must be positive for log-log interpolation")
    level = reference / np.sqrt(2)

    below = magnitude < level
    if below[0]:
        raise MeasureError(f"magnitude is already 3 dB below {reference:g} at {f[0]:g} Hz")
    if not below.any():
        raise MeasureError(f"magnitude never falls 3 dB below {reference:g} up to {f[-1]:g} Hz")
    index = int(np.argmax(below)) - 1
    return _log_crossing(f, magnitude, index, level)[0]


def rejection_db(f, transfer, frequency):
    """Attenuation in dB from a source to the output at one frequency, positive when the output is smaller.

    The magnitude of the transfer (V/V on a rising grid f) is interpolated in log-log.
    """
    f = _frequencies(_real("f", f))
    magnitude = np.abs(np.asarray(transfer, dtype=complex))
    if magnitude.shape != f.shape:
        raise MeasureError(f"f has {f.size} points but the transfer has shape {magnitude.shape}")
    if f.size < 2:
        raise MeasureError("f needs at least two points")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasureError("transfer contains zero, NaN or infinity")
    frequency = _scalar("frequency", frequency)
    if not f[0] * (1 - 1e-9) <= frequency <= f[-1] * (1 + 1e-9):
        raise MeasureError(f"{frequency:g} Hz lies outside the grid {f[0]:g} to {f[-1]:g} Hz")
    level = np.exp(np.interp(np.log(frequency), np.log(f), np.log(magnitude)))
    return float(-20 * np.log10(level))


def _log_crossing(f, magnitude, index, level):
    fraction = np.log(level / magnitude[index]) / np.log(magnitude[index + 1] / magnitude[index])
    return float(f[index] * (f[index + 1] / f[index]) ** fraction), fraction


def phase_margin(f, loop_gain_complex):
    """Unity-gain frequency and phase margin in degrees of the return ratio T(f).

    The margin is 180 + angle(T) with the phase unwrapped from the lowest
    frequency, so a single pole gives 90 and 180 degrees of lag gives 0.
    If |T| crosses 1 more than once, the crossing with the smallest margin
    is returned.
    """
    f = _frequencies(_real("f", f))
    gain = np.asarray(loop_gain_complex, dtype=complex)
    if gain.ndim != 1 or gain.size != f.size:
        raise MeasureError(f"f has {f.size} points but the loop gain has shape {gain.shape}")
    if f.size < 2:
        raise MeasureError("f needs at least two points")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain contains NaN or infinity")
    if gain[0].real <= 0:
        raise MeasureError(
            f"loop gain at {f[0]:g} Hz is {gain[0]:.3g}, not positive; "
            "pass the return ratio of a negative-feedback loop"
        )
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))

    above = magnitude >= 1
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size == 0:
        raise MeasureError(f"|T| never crosses 1 between {f[0]:g} and {f[-1]:g} Hz")
    margins = []
    for index in changes:
        unity, fraction = _log_crossing(f, magnitude, index, 1.0)
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((unity, float(margin)))
    return min(margins, key=lambda pair: pair[1])


def _charge(t, current, times):
    """Integral of the piecewise-linear current from t[0] to each of times, held at its end values outside t."""
    segments = np.diff(t) * (current[1:] + current[:-1]) / 2
    total = np.concatenate(([0.0], np.cumsum(segments)))
    inside = np.clip(times, t[0], t[-1])
    index = np.clip(np.searchsorted(t, inside, "right") - 1, 0, t.size - 2)
    at = np.interp(inside, t, current)
    charge = total[index] + (inside - t[index]) * (current[index] + at) / 2
    return charge + current[0] * np.minimum(times - t[0], 0) + current[-1] * np.maximum(times - t[-1], 0)


def linear_response(f, transfer, t, current, step):
    """Response of a linear transfer (V/A on a rising grid f) to the waveform current(t), on a uniform grid of step.

    The transfer is interpolated in log-log for its magnitude and in log f for its
    unwrapped phase, held at its first point below f[0], and must reach the Nyquist
    frequency of the step. The current is averaged over each step of the grid, from
    its exact integral between the record's points, so the charge of an edge shorter
    than the step is kept wherever the simulator's time points fall.
    """
    f = _frequencies(_real("f", f))
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != f.shape:
        raise MeasureError(f"f has {f.size} points but the transfer has shape {transfer.shape}")
    if not np.all(np.isfinite(transfer)) or np.any(transfer == 0):
        raise MeasureError("transfer contains zero, NaN or infinity")
    t, current = _waveform(t, current)
    step = _scalar("step", step)
    if step <= 0 or 1 / (2 * step) > f[-1] * (1 + 1e-9):
        raise MeasureError(f"step {step:g} s needs the transfer up to {1 / (2 * step):g} Hz, it ends at {f[-1]:g} Hz")

    grid = np.arange(t[0], t[-1], step)
    if grid.size < 4:
        raise MeasureError("the record is shorter than four steps")
    edges = np.append(grid - step / 2, grid[-1] + step / 2)
    samples = np.diff(_charge(t, current, edges)) / step

    # zero padding to twice the record keeps the circular convolution from wrapping
    size = 1 << int(np.ceil(np.log2(2 * grid.size)))
    bins = np.fft.rfftfreq(size, step)
    where = np.log(np.clip(bins, f[0], f[-1]))
    magnitude = np.exp(np.interp(where, np.log(f), np.log(np.abs(transfer))))
    phase = np.interp(where, np.log(f), np.unwrap(np.angle(transfer)))
    response = np.fft.irfft(np.fft.rfft(samples, size) * magnitude * np.exp(1j * phase), size)
    return grid, response[: grid.size]


# selection

def nearest(values, target):
    """Index and value of the entry closest to target, the lower index on a tie.

    Fails when target lies outside the span of values, because the nearest entry
    is then an end that does not reach it.
    """
    array = _real("values", values)
    target = _scalar("target", target)
    if array.size < 2:
        raise MeasureError("values need at least two entries to choose between")
    if not array.min() <= target <= array.max():
        raise MeasureError(f"{target:g} lies outside the span {array.min():g} to {array.max():g}")
    index = int(np.argmin(np.abs(array - target)))
    return index, float(array[index])
