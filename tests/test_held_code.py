import numpy as np
import pytest

from benches import transmit
from bigilt import measure

VDD = 1.2
STOP = 10e-9


def wave(code, ready=VDD, between=None, error=0.0):
    time = np.linspace(0, STOP, 501)
    pins = {f"c{bit}": np.full_like(time, VDD * ((code >> bit) & 1)) for bit in range(7)}
    pins["ready"] = np.full_like(time, ready)
    pins["error"] = np.full_like(time, error)
    if between:
        pins[between][-20:] = VDD / 2
    return {"time": time, **pins}


@pytest.mark.parametrize("code", [0, 1, 64, 63, 83, 127])
def test_code_read_from_pins(code):
    assert transmit.held_code(wave(code), STOP, VDD) == code


def test_bit_order():
    assert transmit.held_code(wave(1), STOP, VDD) != transmit.held_code(wave(64), STOP, VDD)


def test_only_the_end_counts():
    held = wave(0)
    held["c6"][-60:] = VDD
    assert transmit.held_code(held, STOP, VDD) == 64


def test_pin_between_rails_fails():
    with pytest.raises(measure.MeasureError):
        transmit.held_code(wave(42, between="c3"), STOP, VDD)


def test_ready_low_fails():
    with pytest.raises(measure.MeasureError):
        transmit.held_code(wave(42, ready=0.0), STOP, VDD)


def test_error_high_fails():
    with pytest.raises(measure.MeasureError):
        transmit.held_code(wave(42, error=VDD), STOP, VDD)


def test_missing_pin_fails():
    held = wave(42)
    del held["c2"]
    with pytest.raises(KeyError):
        transmit.held_code(held, STOP, VDD)
