import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    pass


HALF_POWER_DB = 10 * math.log10(2)  # the "-3 dB" points are the half-power points
MIN_PEAKS = 20
MIN_SAMPLES_PER_PERIOD = 16
BAND_TOLERANCE = 1e-9  # relative, so a sweep ending at 6.999999999999e9 still covers 7 GHz


@dataclass(frozen=True)
class Ring:
    first_peak: float  # first envelope peak after the start
    first_peak_time: float
    decay_db: float  # from a log-linear fit to every envelope peak in the span


@dataclass(frozen=True)
class Peak:
    gain_db: float
    fc_hz: float
    bw_hz: float
    lower_hz: float | None
    upper_hz: float | None
    wider_than_sweep: bool


# INPUT CHECKS

def _frequency_axis(f, min_points=2):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < min_points:
        raise MeasureError(f"need at least {min_points} frequency points, got {f.size}")
    if not np.all(np.isfinite(f)):
        raise MeasureError("frequency axis has NaN or inf")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency axis is not strictly increasing")
    return f


def _samples(x, count, name="values"):
    x = np.asarray(x)
    if x.ndim != 1 or x.size != count:
        raise MeasureError(f"{name} has {x.size} points, the axis has {count}")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} has NaN or inf")
    return x


def _time_axis(t, v, min_points=3):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < min_points:
        raise MeasureError(f"need at least {min_points} time points, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time axis has NaN or inf")
    v = _samples(v, t.size)
    steps = np.diff(t)
    if np.any(steps < 0):
        raise MeasureError("time axis decreases")

    # Drop the first sample of a repeated breakpoint time. The later one is the
    # value the simulator carried on from, and a zero step breaks interpolation.
    keep = np.append(steps > 0, True)
    return t[keep], v[keep]


def _band(f, x, band):
    low, high = float(band[0]), float(band[1])
    if not low < high:
        raise MeasureError(f"band {band} is empty")
    if f[0] > low * (1 + BAND_TOLERANCE) or f[-1] < high * (1 - BAND_TOLERANCE):
        raise MeasureError(
            f"data spans {f[0]:.6g} to {f[-1]:.6g} Hz and does not cover the band {low:.6g} to {high:.6g} Hz")
    low, high = max(low, f[0]), min(high, f[-1])
    inside = (f > low) & (f < high)
    band_f = np.concatenate(([low], f[inside], [high]))
    band_x = np.concatenate(([_interpolate(f, x, low)], x[inside], [_interpolate(f, x, high)]))
    return band_f, band_x


def _interpolate(f, x, f0):
    if np.iscomplexobj(x):
        return complex(np.interp(f0, f, x.real), np.interp(f0, f, x.imag))
    return float(np.interp(f0, f, x))


def _db(magnitude):
    return 20 * np.log10(np.maximum(magnitude, np.finfo(float).tiny))


def _parabola_top(x, y):
    """Vertex of the parabola through three points, or None when it opens upwards."""
    scale = x[2] - x[0]
    u = (x - x[1]) / scale
    a, b, c = np.polyfit(u, y, 2)
    if a >= 0:
        return None
    vertex = min(max(-b / (2 * a), u[0]), u[2])
    return x[1] + vertex * scale, a * vertex**2 + b * vertex + c


# FREQUENCY DOMAIN

def peak(f, h):
    f = _frequency_axis(f, min_points=3)
    h = _samples(h, f.size, "response")
    if not np.any(h):
        raise MeasureError("response is zero everywhere")
    db = _db(np.abs(h))

    top = int(np.argmax(db))
    gain_db, fc_hz = db[top], f[top]
    if 0 < top < f.size - 1:
        vertex = _parabola_top(f[top - 1:top + 2], db[top - 1:top + 2])
        if vertex is not None:
            fc_hz, gain_db = vertex

    level = gain_db - HALF_POWER_DB
    lower = _crossing(f, db, top, level, -1)
    upper = _crossing(f, db, top, level, +1)
    wider = lower is None or upper is None
    bw_hz = float("inf") if wider else upper - lower
    return Peak(float(gain_db), float(fc_hz), float(bw_hz), lower, upper, wider)


def _crossing(f, db, top, level, direction):
    inner = top
    outer = top + direction
    while 0 <= outer < f.size:
        if db[outer] < level:
            fraction = (level - db[inner]) / (db[outer] - db[inner])
            return float(f[inner] + fraction * (f[outer] - f[inner]))
        inner = outer
        outer += direction
    return None


def value_at(f, x, f0):
    f = _frequency_axis(f)
    x = _samples(x, f.size)
    if not math.isfinite(f0) or not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:.6g} lies outside the data ({f[0]:.6g} to {f[-1]:.6g})")
    return _interpolate(f, x, f0)


def worst_s11_db(f, zin, band=(5.15e9, 5.35e9), z0=50.0):
    f = _frequency_axis(f)
    zin = _samples(zin, f.size, "impedance")
    band_f, band_z = _band(f, zin, band)
    s11_db = _db(np.abs((band_z - z0) / (band_z + z0)))
    worst_index = int(np.argmax(s11_db))
    return float(s11_db[worst_index]), float(band_f[worst_index])


def min_conductance(f, y, band=(4e9, 7e9)):
    f = _frequency_axis(f)
    y = _samples(y, f.size, "admittance")
    band_f, band_y = _band(f, y, band)
    conductance = np.real(band_y)
    lowest = int(np.argmin(conductance))
    return float(conductance[lowest]), float(band_f[lowest])


# TIME DOMAIN

def pulse_end(t, i):
    return pulse_edges(t, i)[1]


def pulse_edges(t, i):
    t, i = _time_axis(t, i)
    i = np.real(i)
    base = i[0]
    high = i.max() - base
    low = i.min() - base
    swing = high if high >= -low else low
    if swing == 0:
        raise MeasureError("no pulse, the current is flat")

    # normalise to a positive pulse from 0 to 1
    level = (i - base) / swing
    above = level >= 0.5
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if rises.size == 0:
        raise MeasureError("no rising edge")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("the pulse never falls back")
    if rises.size > 1:
        raise MeasureError(f"{rises.size} pulses found, expected one")

    return _half_crossing(t, level, rises[0]), _half_crossing(t, level, falls[0])


def _half_crossing(t, level, k):
    return float(t[k] + (0.5 - level[k]) / (level[k + 1] - level[k]) * (t[k + 1] - t[k]))


def envelope_decay_db(t, v, start, span=30e-9):
    return ring(t, v, start, span).decay_db


def ring(t, v, start, span=30e-9):
    t, v = _time_axis(t, v)
    stop = start + span
    if not span > 0:
        raise MeasureError("span must be positive")
    if t[0] > start or t[-1] < stop:
        raise MeasureError(
            f"data spans {t[0]:.6g} to {t[-1]:.6g} s and does not cover {start:.6g} to {stop:.6g} s")

    magnitude = np.abs(np.real(v))
    candidates = np.flatnonzero(
        (magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])) + 1
    times = []
    amplitudes = []
    for k in candidates:
        vertex = _parabola_top(t[k - 1:k + 2], magnitude[k - 1:k + 2])
        peak_time, peak_value = vertex if vertex is not None else (t[k], magnitude[k])
        if start <= peak_time <= stop and peak_value > 0:
            times.append(peak_time)
            amplitudes.append(peak_value)
    if len(times) < MIN_PEAKS:
        raise MeasureError(f"{len(times)} envelope peaks in the interval, need {MIN_PEAKS}")

    slope, _ = np.polyfit(np.array(times) - start, np.log(amplitudes), 1)
    return Ring(float(amplitudes[0]), float(times[0]), float(-20 * slope * span / math.log(10)))


def tone_amplitude(t, v, freq, t0, t1):
    t, v = _time_axis(t, v)
    v = np.real(v)
    if not freq > 0:
        raise MeasureError("frequency must be positive")
    if not t0 < t1:
        raise MeasureError("empty window")
    if t[0] > t0 or t[-1] < t1:
        raise MeasureError(
            f"data spans {t[0]:.6g} to {t[-1]:.6g} s and does not cover {t0:.6g} to {t1:.6g} s")
    if (t1 - t0) * freq < 1:
        raise MeasureError("window is shorter than one period")

    inside = (t > t0) & (t < t1)
    window = np.concatenate(([t0], t[inside], [t1]))
    largest_step = np.max(np.diff(window))
    if 1 / (freq * largest_step) < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(
            f"largest time step {largest_step:.3g} s gives {1 / (freq * largest_step):.1f} samples "
            f"per period, need {MIN_SAMPLES_PER_PERIOD}")

    # Resample with a cubic spline. A linear one reads a sine low by about
    # (pi f dt)^2 / 3, which is 1.3 % at 16 samples per period.
    count = max(inside.sum() + 2, int(math.ceil(MIN_SAMPLES_PER_PERIOD * (t1 - t0) * freq)))
    grid = np.linspace(t0, t1, count)
    resampled = CubicSpline(t, v)(grid)
    phase = 2 * math.pi * freq * grid
    basis = np.column_stack((np.ones_like(grid), np.cos(phase), np.sin(phase)))
    (_, a, b), *_ = np.linalg.lstsq(basis, resampled, rcond=None)
    return float(math.hypot(a, b))


def mean_over(t, v, t0, t1):
    t, v = _time_axis(t, v, min_points=2)
    v = np.real(v)
    if not t0 < t1:
        raise MeasureError("empty window")
    if t[0] > t0 or t[-1] < t1:
        raise MeasureError(
            f"data spans {t[0]:.6g} to {t[-1]:.6g} s and does not cover {t0:.6g} to {t1:.6g} s")
    inside = (t > t0) & (t < t1)
    window_t = np.concatenate(([t0], t[inside], [t1]))
    window_v = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    area = np.sum(np.diff(window_t) * (window_v[1:] + window_v[:-1]) / 2)
    return float(area / (t1 - t0))


def settling_pct(t, v, settled, scale, t0, t1):
    """Distance of the mean over t0 to t1 from the settled value, in percent of scale."""
    if not math.isfinite(settled) or not math.isfinite(scale) or scale == 0:
        raise MeasureError(f"settled value {settled!r} or scale {scale!r} is not usable")
    return 100 * abs(mean_over(t, v, t0, t1) - settled) / abs(scale)


# CORNERS

def worst(values, sense):
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")
    if not values:
        raise MeasureError("no values")
    for key, value in values.items():
        if value is None or math.isnan(value):
            raise MeasureError(f"{key} has no value")
    pick = min if sense == "min" else max
    key = pick(values, key=values.get)
    return key, values[key]
