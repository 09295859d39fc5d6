import numpy as np
import pytest

from bigilt import bank_model

UNIT = 2.1e-15
FIXED = 1.1e-12
INDUCTANCE = 5e-9


def bank(weights, swing=0.0):
    """Frequencies of every code for unit weights, with a small amplitude term in the tank."""
    x = bank_model.bits(np.arange(bank_model.CODES)) @ np.asarray(weights, float)
    capacitance = FIXED + UNIT * x + swing * UNIT * x ** 2 / 127
    return 1 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance))


def fitted(frequencies, codes=bank_model.MEASURED):
    codes = np.array(codes)
    return bank_model.fit(codes, frequencies[codes]).table()


def test_binary_bank_is_rebuilt_from_its_measured_codes():
    truth = bank([1, 2, 4, 8, 16, 32, 64], swing=0.05)
    assert np.abs(fitted(truth) - truth).max() < 1e3


def test_span_and_steps_of_a_binary_bank():
    truth = bank([1, 2, 4, 8, 16, 32, 64])
    table = fitted(truth)
    assert table[0] - table[-1] == pytest.approx(truth[0] - truth[-1], abs=1e3)
    assert (table[:-1] - table[1:]).min() > 0


def test_half_bit_6_steps_up_at_the_middle_carry():
    table = fitted(bank([1, 2, 4, 8, 16, 32, 32]))
    steps = table[:-1] - table[1:]
    assert steps[63] < 0 and np.argmin(steps) == 63


@pytest.mark.parametrize("weights, heavy", [([1, 2, 4, 8, 20, 28, 64], 4), ([1, 2, 4, 8, 12, 36, 64], 5)])
def test_unequal_bits_both_ways(weights, heavy):
    model = bank_model.fit(np.array(bank_model.MEASURED), bank(weights)[list(bank_model.MEASURED)])
    assert model.weights[heavy] == pytest.approx(weights[heavy], rel=1e-3)
    assert model.weights[9 - heavy] == pytest.approx(weights[9 - heavy], rel=1e-3)


def test_bit_never_toggled_fails():
    codes = [code for code in bank_model.MEASURED if not code & 4]
    with pytest.raises(bank_model.FitError):
        fitted(bank([1, 2, 4, 8, 16, 32, 64]), codes)


def test_garbled_frequency_fails():
    truth = bank([1, 2, 4, 8, 16, 32, 64])
    truth[31] = np.nan
    with pytest.raises(bank_model.FitError):
        fitted(truth)


def test_codes_and_frequencies_must_pair_up():
    with pytest.raises(bank_model.FitError):
        bank_model.fit(np.array([0, 1, 2]), np.array([2e9, 1.99e9]))
