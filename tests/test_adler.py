import math

import numpy as np
import pytest

from bigilt import adler

# Known answer: 1.9 GHz, loaded Q of 4 and 5% injection lock within about 12 MHz either side.
F0 = 1.9e9
F_LOCK = adler.lock_range(F0, 4, 0.05)


def test_lock_range_of_the_known_case():
    assert F_LOCK == pytest.approx(11.875e6)
    assert adler.lock_range(F0, 8, 0.05) == pytest.approx(F_LOCK / 2)
    assert adler.lock_range(F0, 4, 0.10) == pytest.approx(2 * F_LOCK)


@pytest.mark.parametrize("offset", [7e6, -4e6])
def test_unequal_offsets_of_both_signs_lock(offset):
    final = adler.locked_phase(offset, F_LOCK)
    assert math.copysign(1, final) == math.copysign(1, offset)
    time, phase = adler.trajectory(offset, F_LOCK, final + math.radians(120), 300e-9)
    assert abs(np.angle(np.exp(1j * (phase[-1] - final)))) < math.radians(0.5)


@pytest.mark.parametrize("offset, start_deg", [(6e6, -90.0), (-6e6, 90.0), (10e6, -60.0)])
def test_settles_within_10_degrees_in_300_ns(offset, start_deg):
    settled = adler.settling_time(offset, F_LOCK, math.radians(start_deg))
    assert settled is not None and 0 < settled < 300e-9


def test_larger_offset_settles_slower():
    near = adler.settling_time(2e6, F_LOCK, math.radians(-90))
    far = adler.settling_time(10e6, F_LOCK, math.radians(-90))
    assert near < far


def test_outside_the_lock_range_never_settles():
    assert adler.locked_phase(13e6, F_LOCK) is None
    assert adler.settling_time(-13e6, F_LOCK, 0.0) is None
    time, phase = adler.trajectory(13e6, F_LOCK, 0.0, 1e-6)
    assert phase[-1] - phase[0] > 2 * math.pi


def test_garbled_input_fails():
    with pytest.raises(adler.AdlerError):
        adler.lock_range(F0, 0, 0.05)
    with pytest.raises(adler.AdlerError):
        adler.trajectory(6e6, -1e6, 0.0, 300e-9)
