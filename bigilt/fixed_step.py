"""Frequency of an oscillation simulated at a fixed step, for windows of a few cycles."""

import numpy as np

from bigilt import measure
from bigilt.measure import MeasureError


def _checked(time, value):
    time, value = measure._checked(time, value)
    if time.size < 4:
        raise MeasureError("time and value must be at least 4 long")
    return time, value


def step(time, start, stop, tolerance=1e-3):
    """The simulator's step inside [start, stop], which must be fixed."""
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 3:
        raise MeasureError("fewer than three time points in the window")
    steps = np.diff(inside)
    middle = float(np.median(steps))
    if middle <= 0 or np.max(np.abs(steps - middle)) > tolerance * middle:
        raise MeasureError(f"the step varies from {steps.min():.4g} to {steps.max():.4g} s in the window")
    return middle


def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, on the cubic through two samples either side.

    Linear interpolation at 25 samples a cycle misplaces a crossing of a sine with some third
    harmonic by about 0.1 ps, which is 0.1 MHz over a 2 ns window at 1.9 GHz.
    """
    time, value = _checked(time, value)
    shifted = value - level
    found = []
    for index in np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]:
        if index < 1 or index + 2 >= time.size:
            continue
        origin = time[index]
        coefficients = np.polyfit(time[index - 1:index + 3] - origin, shifted[index - 1:index + 3], 3)
        slope = np.polyder(coefficients)
        span = time[index + 1] - origin
        offset = -shifted[index] / (shifted[index + 1] - shifted[index]) * span
        for _ in range(8):
            offset -= np.polyval(coefficients, offset) / np.polyval(slope, offset)
        if not 0 <= offset <= span:
            offset = -shifted[index] / (shifted[index + 1] - shifted[index]) * span
        found.append(origin + offset)
    return np.array(found)


def frequency(time, value, start=None, stop=None, level=0.0):
    """Frequency from the rising and falling crossings inside [start, stop].

    A straight line is fitted to the crossing times against the half-cycle count, with its own
    offset for the falling edges, so an offset of value that makes the duty cycle unequal does not
    bias the result. Two crossings of each edge are needed, which a window of two cycles holds.
    """
    time, value = _checked(time, value)
    rising = rising_crossings(time, value, level)
    falling = rising_crossings(time, -np.asarray(value, dtype=float), -level)
    edges = []
    for crossings, kind in ((rising, 0), (falling, 1)):
        if start is not None:
            crossings = crossings[crossings >= start]
        if stop is not None:
            crossings = crossings[crossings <= stop]
        if crossings.size < 2:
            raise MeasureError("fewer than two rising or two falling crossings in the window")
        edges += [(moment, kind) for moment in crossings]
    edges.sort()
    kinds = np.array([kind for _, kind in edges])
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("crossings do not alternate between rising and falling")
    moments = np.array([moment for moment, _ in edges])
    design = np.column_stack([np.ones(moments.size), np.arange(moments.size), kinds])
    half_period = np.linalg.lstsq(design, moments, rcond=None)[0][1]
    if half_period <= 0:
        raise MeasureError("crossings do not advance")
    return 1 / (2 * half_period)
