import math

import numpy as np
import pytest

from bigilt import measure


def uneven_time(stop, step=10e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# FREQUENCY

def test_frequency_of_a_sine_on_uneven_steps():
    time = uneven_time(40e-9)
    value = np.sin(2 * np.pi * 1.9e9 * time + 0.3)
    found = measure.frequency(time, value, 5e-9, 40e-9)
    assert found == pytest.approx(1.9e9, rel=2e-5)


def test_frequency_tells_a_halved_signal():
    time = uneven_time(40e-9)
    value = np.sin(2 * np.pi * 0.95e9 * time)
    assert measure.frequency(time, value) == pytest.approx(0.95e9, rel=2e-5)


def test_rising_crossings_ignore_falling_edges():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * 2 * time + 0.1)
    rising = measure.rising_crossings(time, value)
    assert rising == pytest.approx([(1 - 0.1 / (2 * np.pi)) / 2, 1 - 0.1 / (2 * np.pi) / 2], abs=1e-4)


def trapezoidal_resonator(frequency, step, stop):
    """An undamped LC resonance integrated by the trapezoidal rule, as ngspice does at a fixed step."""
    omega = 2 * np.pi * frequency
    count = int(stop / step)
    state = np.array([1.0, 0.0])
    system = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    advance = np.linalg.solve(np.eye(2) - step / 2 * system, np.eye(2) + step / 2 * system)
    values = np.empty(count)
    for index in range(count):
        values[index] = state[1]
        state = advance @ state
    return np.arange(count) * step, values


def test_trapezoidal_correction_restores_the_resonance():
    for step in (10e-12, 20e-12, 25e-12):
        time, value = trapezoidal_resonator(1.9e9, step, 30e-9)
        simulated = measure.frequency(time, value, 2e-9, 30e-9)
        assert simulated < 1.9e9 * (1 - (2 * np.pi * 1.9e9 * step) ** 2 / 12 * 0.9)
        assert measure.trapezoidal_corrected(simulated, step) == pytest.approx(1.9e9, rel=2e-5)


def test_trapezoidal_correction_of_a_known_value():
    assert measure.trapezoidal_corrected(1852.1e6, 20e-12) == pytest.approx(
        math.tan(math.pi * 1852.1e6 * 20e-12) / (math.pi * 20e-12), rel=1e-12)
    assert measure.trapezoidal_corrected(1852.1e6, 20e-12) > 1852.1e6 + 8e6


def test_trapezoidal_correction_refuses_a_coarse_step():
    with pytest.raises(measure.MeasureError):
        measure.trapezoidal_corrected(1.9e9, 300e-12)
    with pytest.raises(measure.MeasureError):
        measure.trapezoidal_corrected(1.9e9, 0.0)


def test_frequency_needs_crossings():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.ones_like(time))


# POWER

def test_mean_power_of_a_sine():
    time = uneven_time(20e-9)
    value = 0.7 * np.sin(2 * np.pi * 1.9e9 * time)
    watts = measure.mean_power(time, value, 200.0, 2e-9, 2e-9 + 30 / 1.9e9)
    assert watts == pytest.approx(0.7 ** 2 / 2 / 200, rel=2e-3)
    assert measure.dbm(watts) == pytest.approx(10 * math.log10(0.49 / 400 / 1e-3), abs=0.01)


def test_mean_power_window_must_lie_inside():
    time = np.linspace(0, 1e-9, 50)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, time, 200.0, 0.5e-9, 2e-9)


# LOCK

def locked_pair(tau, start_deg, final_deg, stop=400e-9, key=50e-9, f=1.9e9):
    """Reference and an output whose phase settles exponentially after the key."""
    time = uneven_time(stop, 5e-12)
    lag = np.where(time < key, start_deg,
                   final_deg + (start_deg - final_deg) * np.exp(-(time - key) / tau))
    reference = np.sin(2 * np.pi * f * time)
    output = np.where(time < key, 0.0, 1.0) * np.sin(2 * np.pi * f * time + np.radians(lag))
    return time, output, reference, key


def test_lock_time_of_an_exponential_settling():
    tau = 20e-9
    time, output, reference, key = locked_pair(tau, 60.0, 20.0)
    found, final = measure.lock_time(time, output, reference, key, time[-1])
    # A leading phase makes the output cross earlier, so its measured phase is the negative.
    assert final == pytest.approx(-20.0, abs=0.2)
    assert found == pytest.approx(tau * math.log(40.0 / 10.0), rel=0.03)


def test_lock_time_sign_of_phase():
    time, output, reference, key = locked_pair(20e-9, -60.0, -20.0)
    found, final = measure.lock_time(time, output, reference, key, time[-1])
    assert final == pytest.approx(20.0, abs=0.2)
    assert found == pytest.approx(20e-9 * math.log(4.0), rel=0.03)


def test_unlocked_output_fails():
    time = uneven_time(300e-9, 5e-12)
    reference = np.sin(2 * np.pi * 1.9e9 * time)
    output = np.sin(2 * np.pi * 1.906e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(time, output, reference, 10e-9, time[-1])


def test_settle_time_interpolates_the_last_exit():
    times = [0.0, 1.0, 2.0, 3.0]
    assert measure.settle_time(times, [30.0, 14.0, 6.0, 5.0], 0.0, 10.0) == pytest.approx(1.5)
    assert measure.settle_time(times, [-30.0, -14.0, -6.0, -5.0], 0.0, 10.0) == pytest.approx(1.5)


# FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"][-1] == 3


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1e-12 x\n",
                                  " time v(a)\n 0 1\n 0 2\n", " time v(a)\n 0 1 2\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_mean_of_a_ramp():
    time = uneven_time(10e-9)
    assert measure.mean(time, time * 1e9, 2e-9, 6e-9) == pytest.approx(4.0, rel=1e-9)


# GEOMETRIC LIMIT

def test_geometric_limit_of_a_known_sequence():
    # 100 + 8 r^k with r = 0.5: 108, 104, 102 approach 100
    assert measure.geometric_limit([108.0, 104.0, 102.0], 0.01) == pytest.approx(100.0)
    assert measure.geometric_limit([92.0, 96.0, 98.0], 0.01) == pytest.approx(100.0)


def test_geometric_limit_of_settled_readings_is_the_last():
    assert measure.geometric_limit([100.004, 100.002, 100.001], 0.01) == 100.001


@pytest.mark.parametrize("readings", [[100.0, 104.0, 102.0], [100.0, 101.0, 102.0], [100.0, 104.0],
                                      [108.0, float("nan"), 102.0]])
def test_geometric_limit_fails_unless_settling(readings):
    with pytest.raises(measure.MeasureError):
        measure.geometric_limit(readings, 0.01)


def divided_pair(ratio, chirp=0.0):
    """A sine whose frequency ramps by chirp over 100 ns, and a square wave at 1/ratio of its phase."""
    time = np.linspace(0, 100e-9, 200001)
    phase = 2 * np.pi * (1.9e9 * time + 0.5 * chirp * 1.9e9 * time ** 2 / 100e-9)
    fast = np.sin(phase)
    slow = np.where(np.mod(phase / (2 * np.pi * ratio), 1.0) < 0.5, 1.0, -1.0)
    return time, fast, slow


@pytest.mark.parametrize("ratio", [32, 16])
def test_cycles_per_period_of_a_drifting_divider(ratio):
    time, fast, slow = divided_pair(ratio, chirp=0.01)
    counts = measure.cycles_per_period(time, fast, slow, 10e-9, 95e-9)
    assert counts.size >= 2
    assert counts == pytest.approx(ratio, abs=2e-3)


def test_cycles_per_period_sees_a_dropped_edge():
    time, fast, slow = divided_pair(32)
    edges = measure.rising_crossings(time, slow)
    # the slow wave held high over one of its low halves, as if one output edge were lost
    lost = (time > edges[1] - 9e-9) & (time < edges[1] + 1e-9)
    slow = np.where(lost, 1.0, slow)
    counts = measure.cycles_per_period(time, fast, slow, 5e-9, 95e-9)
    assert sorted(np.round(counts))[-1] == 64
    assert 32 in np.round(counts)


def test_cycles_per_period_with_the_signals_swapped_fails():
    time, fast, slow = divided_pair(32)
    with pytest.raises(measure.MeasureError):
        measure.cycles_per_period(time, slow, fast, 10e-9, 95e-9)


def test_cycles_per_period_needs_three_divided_edges():
    time, fast, slow = divided_pair(32)
    with pytest.raises(measure.MeasureError, match="fewer than three"):
        measure.cycles_per_period(time, fast, slow, 10e-9, 30e-9)
