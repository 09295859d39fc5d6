"""Frequency, phase, lock and power measurements on simulated waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# WAVEFORM FILES

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns against {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(header)}


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal, one-dimensional and at least 3 long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


# CROSSINGS AND FREQUENCY

def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, interpolated linearly between samples."""
    time, value = _checked(time, value)
    shifted = value - level
    index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start=None, stop=None, level=0.0):
    """Mean frequency from the first to the last rising crossing inside [start, stop]."""
    crossings = rising_crossings(time, value, level)
    if start is not None:
        crossings = crossings[crossings >= start]
    if stop is not None:
        crossings = crossings[crossings <= stop]
    if crossings.size < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def cycles_per_period(time, fast, slow, start, stop):
    """Cycles of fast in each period of slow between the rising edges of slow inside [start, stop].

    Both are counted over exactly the same spans, so a drift of the frequency does not enter.
    """
    edges = rising_crossings(time, slow)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError("fewer than three rising edges of the divided signal in the window")
    cycles = rising_crossings(time, fast)
    if cycles.size < 2 or cycles[0] > edges[0] or cycles[-1] <= edges[-1]:
        raise MeasureError("the fast signal does not span the divided signal's edges")
    index = np.searchsorted(cycles, edges, side="right") - 1
    counted = index + (edges - cycles[index]) / (cycles[index + 1] - cycles[index])
    return np.diff(counted)


def geometric_limit(readings, settled_within):
    """Limit of three readings over equal windows that approach it geometrically.

    Readings that already agree within settled_within need no extrapolation.
    """
    if len(readings) != 3 or not all(math.isfinite(value) for value in readings):
        raise MeasureError("three finite readings needed")
    first, second, third = readings
    change, later = second - first, third - second
    if abs(change) < settled_within and abs(later) < settled_within:
        return third
    if change == 0 or not 0 < later / change < 0.9:
        raise MeasureError(f"readings do not settle geometrically: {list(readings)}")
    ratio = later / change
    return third + later * ratio / (1 - ratio)


def trapezoidal_corrected(frequency_sim, step):
    """True frequency of an oscillation integrated by the trapezoidal rule at a fixed step.

    The rule advances a lossless resonance by 2 atan(pi f h) per step instead of 2 pi f h, so the
    simulated frequency is atan(pi f h) / (pi h). Apply this to the oscillation itself, never to a
    divided clock.
    """
    if step <= 0 or not 0 < frequency_sim * step < 0.5:
        raise MeasureError("step and frequency must be positive, with fewer than two steps a half-cycle")
    return math.tan(math.pi * frequency_sim * step) / (math.pi * step)


def cycle_amplitudes(time, value, crossings):
    """Peak absolute value in each interval between successive crossings."""
    time, value = _checked(time, value)
    edges = np.searchsorted(time, crossings)
    return np.array([np.max(np.abs(value[a:b + 1])) if b > a else 0.0
                     for a, b in zip(edges[:-1], edges[1:])])


# POWER

def mean(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the simulator's own steps."""
    time, value = _checked(time, value)
    if stop <= start:
        raise MeasureError("window must run forward")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def mean_power(time, value, load_ohm, start, stop):
    """Mean of value^2 / load over [start, stop]."""
    if load_ohm <= 0:
        raise MeasureError("load must be positive")
    time, value = _checked(time, value)
    return mean(time, value ** 2, start, stop) / load_ohm


def dbm(watts):
    if watts <= 0:
        return -math.inf
    return 10 * math.log10(watts / 1e-3)


# PHASE AND LOCK

def phase_against(time, output, reference, start, stop):
    """Phase of output against reference at each rising crossing of output in [start, stop], degrees.

    Each output crossing is referred to the last reference crossing before it and scaled by the
    reference period around it. The result is unwrapped cycle to cycle, so a slip shows as a ramp.
    """
    out_times = rising_crossings(time, output)
    ref_times = rising_crossings(time, reference)
    out_times = out_times[(out_times >= start) & (out_times <= stop)]
    if ref_times.size < 3 or out_times.size < 2:
        raise MeasureError("too few crossings to compare phases")
    position = np.searchsorted(ref_times, out_times) - 1
    keep = (position >= 0) & (position < ref_times.size - 1)
    out_times, position = out_times[keep], position[keep]
    if out_times.size < 2:
        raise MeasureError("output crossings lie outside the reference")
    period = ref_times[position + 1] - ref_times[position]
    phase = 360.0 * (out_times - ref_times[position]) / period
    return out_times, np.degrees(np.unwrap(np.radians(phase)))


def settle_time(times, values, final, tolerance):
    """Time after which |values - final| stays within tolerance, interpolated at the last exit.

    Returns the first sample time when no sample is outside, and raises when the last one is.
    """
    times = np.asarray(times, dtype=float)
    error = np.abs(np.asarray(values, dtype=float) - final)
    if times.size == 0 or times.size != error.size:
        raise MeasureError("no samples to settle")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return times[0]
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("still outside the tolerance at the last sample")
    e0, e1 = error[last], error[last + 1]
    return times[last] + (times[last + 1] - times[last]) * (e0 - tolerance) / (e0 - e1)


def lock_time(time, output, reference, key_time, stop, tolerance_deg=10.0,
              final_window=200e-9, envelope_share=0.5):
    """Keying edge to the output phase staying within tolerance of its final value.

    Only cycles whose amplitude has reached envelope_share of the final amplitude carry a phase,
    because the phase of a tank that has not started is not defined. The final phase is the
    circular mean over the last final_window before stop.
    """
    out_times, phase = phase_against(time, output, reference, key_time, stop)
    crossings = rising_crossings(time, output)
    crossings = crossings[(crossings >= key_time) & (crossings <= stop)]
    amplitude = cycle_amplitudes(time, output, crossings)
    if amplitude.size < 4:
        raise MeasureError("too few output cycles after the keying edge")
    tail = crossings[:-1] >= stop - final_window
    if not np.any(tail):
        raise MeasureError("final window holds no cycle")
    final_amplitude = np.median(amplitude[tail])
    started = crossings[:-1][amplitude >= envelope_share * final_amplitude]
    if started.size == 0:
        raise MeasureError("output never reached its envelope threshold")
    valid = out_times >= started[0]
    out_times, phase = out_times[valid], phase[valid]
    window = out_times >= stop - final_window
    if np.count_nonzero(window) < 2:
        raise MeasureError("final window holds fewer than two phases")
    angle = np.radians(phase[window])
    final = math.degrees(math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))))
    wrapped = (phase - final + 180.0) % 360.0 - 180.0 + final
    if np.max(np.abs(wrapped[window] - final)) > tolerance_deg:
        raise MeasureError("output is not locked over the final window")
    return settle_time(out_times, wrapped, final, tolerance_deg) - key_time, final
