"""Frequency, envelope, settling and tuning-curve measurements on simulated waveforms."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


# Tables written by ngspice

def read_table(path, columns, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale set."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            body = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header:
        raise MeasureError(f"{path} has no header line")
    try:
        data = np.array([[float(word) for word in line.split()] for line in body.splitlines() if line.strip()])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < min_rows:
        raise MeasureError(f"{path} has fewer than {min_rows} rows")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape[1]} columns against {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    names = [name.lower() for name in header]
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path} has no column {column}")
        table[column] = data[:, names.index(column.lower())]
    return table


def read_raw(path):
    """Names and values of a real ngspice raw file written with filetype=ascii, one row a point."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    head, found, body = text.partition("\nValues:")
    head, listed, variables = head.partition("\nVariables:")
    if not found or not listed:
        raise MeasureError(f"{path} has no Variables or Values section")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line)
    if fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path} is not a raw file of real values")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = [line.split()[1] for line in variables.splitlines() if line.strip()]
        values = np.array([float(word) for word in body.split()])
    except (KeyError, IndexError, ValueError):
        raise MeasureError(f"{path} has a header line or value that does not parse") from None
    if len(names) != count or points < 1 or values.size != points * (count + 1):
        raise MeasureError(f"{path} holds {values.size} values against {points} points of {count} variables")
    data = values.reshape(points, count + 1)
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise MeasureError(f"{path} has its points out of order")
    return names, data[:, 1:]


# Crossings and frequency

def crossings(time, signal, level=0.0, edge="rise", cubic=False):
    """Times at which signal crosses level, by linear interpolation, or for a smooth wave on request by the
    cubic through the two samples on each side."""
    time, signal = np.asarray(time, float), np.asarray(signal, float) - level
    if edge == "rise":
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge}")
    fraction = signal[index] / (signal[index] - signal[index + 1])
    if cubic:
        fraction = _cubic_roots(time, signal, index, fraction)
    return time[index] + fraction * (time[index + 1] - time[index])


def _cubic_roots(time, signal, index, fraction):
    """Refines linear crossings between samples index and index + 1 on the cubic through four samples."""
    inner = (index >= 1) & (index + 2 < signal.size)
    if not inner.any():
        return fraction
    near = index[inner]
    span = time[near + 1] - time[near]
    nodes = np.stack([(time[near + k] - time[near]) / span for k in (-1, 0, 1, 2)], axis=1)
    values = np.stack([signal[near + k] for k in (-1, 0, 1, 2)], axis=1)
    coefficients = np.linalg.solve(nodes[:, :, None] ** np.arange(4), values[:, :, None])[:, :, 0]
    root = fraction[inner].copy()
    for _ in range(6):
        value = coefficients[:, 0] + root * (coefficients[:, 1] + root * (coefficients[:, 2] + root * coefficients[:, 3]))
        slope = coefficients[:, 1] + root * (2 * coefficients[:, 2] + root * 3 * coefficients[:, 3])
        root = root - np.divide(value, slope, out=np.zeros_like(value), where=slope != 0)
    refined = fraction.copy()
    good = (root >= 0) & (root <= 1) & np.isfinite(root)
    refined[np.nonzero(inner)[0][good]] = root[good]
    return refined


def window(time, signal, start=None, stop=None):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    keep = np.ones(time.shape, bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    return time[keep], signal[keep]


def frequency(time, signal, start=None, stop=None, level=None, min_cycles=3):
    """Mean frequency over whole cycles between rising crossings of the mean level."""
    time, signal = window(time, signal, start, stop)
    if level is None:
        level = 0.5 * (signal.max() + signal.min()) if signal.size else 0.0
    edges = crossings(time, signal, level, cubic=True)
    if edges.size < min_cycles + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} whole cycles, {min_cycles} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def trapezoidal_frequency(freq, time, start, stop):
    """The circuit's own frequency from one read off a trapezoidal-rule run over [start, stop].

    The rule turns an oscillator's phase by 2 atan(pi f h) in a step h instead of 2 pi f h, so a run reads
    low by about (2 pi f h)^2 / 12. The steps are the run's own time points in the window.
    """
    time = np.asarray(time, float)
    steps = np.diff(time[(time >= start) & (time <= stop)])
    if steps.size < 10 or np.any(steps <= 0):
        raise MeasureError("too few time steps in the window to correct the frequency")
    if not 0 < freq * steps.max() < 0.25:
        raise MeasureError(f"a step of {steps.max():.3g} s is too long for {freq:.4g} Hz")
    phase = 2 * np.pi * freq * steps.sum()
    return brentq(lambda f: np.sum(2 * np.arctan(np.pi * f * steps)) - phase, freq, 1.5 * freq)


def windowed_frequency(time, signal, width, start=None, stop=None, trapezoidal=False):
    """Frequency in consecutive windows of the given width, as (window centres, frequencies), on request
    with the trapezoidal rule's phase error taken out of each window."""
    edges = crossings(*window(time, signal, start, stop), cubic=True)
    if edges.size < 3:
        raise MeasureError("fewer than two whole cycles")
    centres, values = [], []
    first = edges[0]
    while True:
        inside = edges[(edges >= first) & (edges <= first + width)]
        if inside[-1] < first + 0.5 * width or inside.size < 3:
            break
        centres.append(0.5 * (inside[0] + inside[-1]))
        value = (inside.size - 1) / (inside[-1] - inside[0])
        values.append(trapezoidal_frequency(value, time, inside[0], inside[-1]) if trapezoidal else value)
        first = inside[-1]
    if not values:
        raise MeasureError(f"no whole window of {width} s")
    return np.array(centres), np.array(values)


# Envelope

def envelope(time, signal, start=None, stop=None):
    """Half the peak-to-peak value of each cycle, at the cycle's centre."""
    time, signal = window(time, signal, start, stop)
    edges = crossings(time, signal, 0.0)
    if edges.size < 2:
        raise MeasureError("no whole cycle for an envelope")
    slot = np.searchsorted(time, edges)
    centres, amplitudes = [], []
    for first, last in zip(slot[:-1], slot[1:]):
        if last - first < 3:
            continue
        high = _vertex(time, signal, first + int(np.argmax(signal[first:last])))
        low = _vertex(time, signal, first + int(np.argmin(signal[first:last])))
        centres.append(0.5 * (time[first] + time[last - 1]))
        amplitudes.append(0.5 * (high - low))
    if not amplitudes:
        raise MeasureError("too few samples a cycle for an envelope")
    return np.array(centres), np.array(amplitudes)


def _vertex(time, signal, index):
    """Extreme value of the parabola through a sampled peak and its two neighbours."""
    if index == 0 or index == signal.size - 1:
        return signal[index]
    x = time[index - 1:index + 2] - time[index]
    y = signal[index - 1:index + 2]
    curvature, slope, value = np.polyfit(x, y, 2)
    if curvature == 0:
        return signal[index]
    return value - slope * slope / (4.0 * curvature)


def ripple_pct(centres, amplitudes, start, stop):
    """Peak-to-peak change of the envelope over its mean, in percent."""
    keep = (centres >= start) & (centres <= stop)
    if keep.sum() < 2:
        raise MeasureError("fewer than two envelope points in the ripple window")
    values = amplitudes[keep]
    return 100.0 * (values.max() - values.min()) / values.mean()


def held_error(time, values, target, start, stop, width=0.2e-9):
    """Largest error of a held pin against its target, in means over windows of width from start.

    The tank's carrier couples a ripple of a few millivolts at 10 and 20 GHz into the VT pin through the
    varactor; a mean over 0.2 ns (two carrier periods) takes it out and keeps any settling error, which
    lasts nanoseconds."""
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    bins = np.floor((time[inside] - start) / width).astype(int)
    held = values[inside]
    means = [held[bins == index].mean() for index in np.unique(bins)]
    return float(np.max(np.abs(np.array(means) - target)))


def settled_time(times, values, final, tolerance):
    """First time after which every value stays within tolerance (a share) of final; None if never."""
    if times.size == 0:
        raise MeasureError("no points to judge settling")
    outside = np.abs(np.asarray(values) / final - 1.0) > tolerance
    if not outside.any():
        return float(times[0])
    last = np.nonzero(outside)[0][-1]
    if last == times.size - 1:
        return None
    return float(times[last + 1])


def largest_error_pct(times, values, final, start):
    keep = times >= start
    if not keep.any():
        raise MeasureError("no points after the start of the error window")
    return 100.0 * float(np.max(np.abs(values[keep] / final - 1.0)))


# Tuning curves

def _curve(curve):
    vt, freq = (np.asarray(part, float) for part in curve)
    if vt.size < 2 or vt.size != freq.size or np.unique(vt).size != vt.size:
        raise MeasureError("a tuning curve needs two or more distinct points of VT and frequency")
    if not (np.all(np.isfinite(vt)) and np.all(np.isfinite(freq))):
        raise MeasureError("a tuning curve holds a value that is not finite")
    order = np.argsort(vt)
    return vt[order], freq[order]


def _codes(curves):
    codes = sorted(curves)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError("tuning curves need consecutive codes")
    return codes


def covered_span(curves, centre):
    """Low and high ends of the continuous span around centre that the union of every code's range covers.

    Each code covers the interval between its lowest and highest frequency over VT. Where no code reaches the
    centre, the span is empty and both ends are the centre.
    """
    intervals = sorted((freq.min(), freq.max()) for freq in (_curve(curves[code])[1] for code in _codes(curves)))
    low = high = None
    for start, stop in intervals:
        if high is not None and start <= high:
            high = max(high, stop)
            continue
        if low is not None and low <= centre <= high:
            break
        low, high = start, stop
    if low is None or not low <= centre <= high:
        return centre, centre
    return low, high


def monotone(vt, freq):
    """Monotone cubic through a curve's points, which never overshoots its neighbours as a spline can."""
    return PchipInterpolator(vt, freq)


def _vt_length(vt, freq, low, high, points=4001):
    grid = np.linspace(vt[0], vt[-1], points)
    values = monotone(vt, freq)(grid)
    inside = (values >= low) & (values <= high)
    return inside.mean() * (vt[-1] - vt[0])


def overlap_pct(curves, vt_span=None):
    """Least overlap of adjacent codes, in percent.

    For each pair of codes the overlap is the least of three shares: the VT length on the lower code's curve whose
    frequencies the higher code also reaches, the same on the higher code's curve, both over the VT span, and the
    shared frequency range over the wider of the two codes' frequency spans.
    """
    codes = _codes(curves)
    worst = math.inf
    for code in codes[:-1]:
        vt_a, f_a = _curve(curves[code])
        vt_b, f_b = _curve(curves[code + 1])
        span = vt_span if vt_span is not None else vt_a[-1] - vt_a[0]
        shared_low, shared_high = max(f_a.min(), f_b.min()), min(f_a.max(), f_b.max())
        if shared_high <= shared_low:
            return 0.0
        shares = (
            _vt_length(vt_a, f_a, shared_low, shared_high) / span,
            _vt_length(vt_b, f_b, shared_low, shared_high) / span,
            (shared_high - shared_low) / max(np.ptp(f_a), np.ptp(f_b)),
        )
        worst = min(worst, *shares)
    return 100.0 * worst


def code_step(curves):
    """Least fall in frequency from one code to the next at equal VT (negative where a code rises)."""
    codes = _codes(curves)
    least = math.inf
    for code in codes[:-1]:
        vt_a, f_a = _curve(curves[code])
        vt_b, f_b = _curve(curves[code + 1])
        first, last = max(vt_a[0], vt_b[0]), min(vt_a[-1], vt_b[-1])
        if last < first:
            raise MeasureError(f"codes {code} and {code + 1} share no VT")
        grid = np.union1d(np.linspace(first, last, 801), np.concatenate((vt_a, vt_b)))
        grid = grid[(grid >= first) & (grid <= last)]
        least = min(least, float(np.min(monotone(vt_a, f_a)(grid) - monotone(vt_b, f_b)(grid))))
    return least
