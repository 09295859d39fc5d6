import numpy as np
import pytest

from bigilt import fixed_step, measure


def sampled(frequency, step, stop, third=0.15, phase=0.4):
    time = np.arange(0, stop, step)
    angle = 2 * np.pi * frequency * time + phase
    return time, np.sin(angle) + third * np.sin(3 * angle)


# FREQUENCY IN A SHORT WINDOW

def test_short_window_at_a_coarse_step():
    time, value = sampled(1.9e9, 20e-12, 4e-9)
    found = fixed_step.frequency(time, value, 1.5e-9, 3.5e-9)
    assert found == pytest.approx(1.9e9, abs=0.01e6)


def test_cubic_beats_linear_interpolation():
    cubic, linear = [], []
    for frequency in (1.72e9, 1.9e9, 2.04e9):
        time, value = sampled(frequency, 20e-12, 4e-9)
        cubic.append(abs(fixed_step.frequency(time, value, 1.5e-9, 3.5e-9) - frequency))
        linear.append(abs(measure.frequency(time, value, 1.5e-9, 3.5e-9) - frequency))
    assert max(cubic) < 0.01e6 < max(linear)


def test_halved_signal_and_falling_edges():
    time, value = sampled(0.95e9, 20e-12, 8e-9)
    assert fixed_step.frequency(time, value, 1e-9, 8e-9) == pytest.approx(0.95e9, abs=0.01e6)
    rising = fixed_step.rising_crossings(time, value)
    falling = fixed_step.rising_crossings(time, -value)
    assert rising[0] == pytest.approx((2 * np.pi - 0.4) / (2 * np.pi * 0.95e9), abs=1e-14)
    assert falling[0] == pytest.approx((np.pi - 0.4) / (2 * np.pi * 0.95e9), abs=1e-14)


def test_two_cycles_with_an_offset():
    time, value = sampled(1.72e9, 14e-12, 3e-9)
    found = fixed_step.frequency(time, value + 0.05, 1.2e-9, 2.4e-9)
    assert found == pytest.approx(1.72e9, abs=0.01e6)


def test_too_few_cycles_fail():
    time, value = sampled(1.9e9, 20e-12, 4e-9)
    with pytest.raises(measure.MeasureError):
        fixed_step.frequency(time, value, 1e-9, 1.6e-9)


def test_garbled_input_fails():
    time, value = sampled(1.9e9, 20e-12, 4e-9)
    value[50] = np.nan
    with pytest.raises(measure.MeasureError):
        fixed_step.frequency(time, value)
    with pytest.raises(measure.MeasureError):
        fixed_step.frequency(time[::-1], value[::-1])
    with pytest.raises(measure.MeasureError):
        fixed_step.frequency(time[:-1], value)


# STEP

def test_fixed_step_is_found():
    time = np.concatenate([[0, 3e-12, 7e-12], np.arange(20e-12, 4e-9, 20e-12)])
    assert fixed_step.step(time, 1e-9, 4e-9) == pytest.approx(20e-12)


def test_varying_step_fails():
    time = np.cumsum(np.tile([20e-12, 10e-12], 200))
    with pytest.raises(measure.MeasureError):
        fixed_step.step(time, 1e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        fixed_step.step(time, 5e-9, 6e-9)
