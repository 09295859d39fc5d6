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


# PO STARTING AT THE KEYING EDGE

def test_stiff_envelope_follows_adler():
    offset, start = 6e6, math.radians(-40)
    time, phase = adler.trajectory(offset, F_LOCK, start, 100e-9)
    # A share held at 1 by a fast growth rate, started at Adler's start phase
    fast = adler.envelope_trajectory(offset, F_LOCK, 5e10, 0.999, 100e-9)
    assert fast[1][-1] == pytest.approx(1, abs=0.01)
    assert fast[2][-1] == pytest.approx(adler.locked_phase(offset, F_LOCK), abs=math.radians(0.5))


def test_free_growth_is_exponential():
    growth = 1e8
    time, share, _ = adler.envelope_trajectory(0.0, 1.0, growth, 0.01, 20e-9)
    assert share[-1] == pytest.approx(0.01 * math.exp(2), rel=0.01)
    assert share[len(time) // 2] == pytest.approx(0.01 * math.exp(1), rel=0.01)


@pytest.mark.parametrize("offset", [7e6, -4e6])
def test_started_po_settles_at_adlers_phase(offset):
    growth = 3e8
    time, share, phase = adler.envelope_trajectory(offset, F_LOCK, growth, 0.01, 300e-9)
    # The injection adds to the swing, which weakens its hold on the phase by as much.
    assert math.sin(phase[-1]) == pytest.approx(offset * share[-1] / F_LOCK, rel=0.01)
    assert growth * share[-1] * (1 - share[-1] ** 2) == pytest.approx(
        -2 * math.pi * F_LOCK * math.cos(phase[-1]), rel=0.01)
    assert math.copysign(1, phase[-1]) == math.copysign(1, offset)
    assert 1.0 < share[-1] < 1.2


def test_drift_of_f0_moves_the_phase_on_the_way():
    still = adler.envelope_trajectory(6e6, F_LOCK, 3e8, 0.01, 200e-9)
    # f0 starting 3 MHz high reads as a larger offset early, which settles out
    drifting = adler.envelope_trajectory(6e6, F_LOCK, 3e8, 0.01, 200e-9, drift=lambda t, _: 3e6 * math.exp(-t / 30e-9))
    early = np.searchsorted(still[0], 20e-9)
    assert drifting[2][early] < still[2][early] - math.radians(5)
    assert drifting[2][-1] == pytest.approx(still[2][-1], abs=math.radians(0.5))


@pytest.mark.parametrize("arguments", [(6e6, 0.0, 3e8, 0.01, 1e-7), (6e6, F_LOCK, -1.0, 0.01, 1e-7),
                                       (6e6, F_LOCK, 3e8, 1.5, 1e-7), (6e6, F_LOCK, 3e8, 0.01, 0.0)])
def test_envelope_rejects_bad_figures(arguments):
    with pytest.raises(adler.AdlerError):
        adler.envelope_trajectory(*arguments)


def test_small_signal_frequency_while_growing():
    # f0 20 MHz low until the swing grows: the phase runs behind early, then settles as before
    still = adler.envelope_trajectory(6e6, F_LOCK, 1e9, 1e-4, 200e-9)
    growing = adler.envelope_trajectory(6e6, F_LOCK, 1e9, 1e-4, 200e-9,
                                        drift=lambda _, share: -20e6 * (1 - min(share, 1.0) ** 2))
    started = np.argmax(growing[1] >= 0.5)
    assert growing[2][started] > still[2][started] + math.radians(3)
    assert growing[2][-1] == pytest.approx(still[2][-1], abs=math.radians(0.5))
