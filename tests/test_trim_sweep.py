import numpy as np
import pytest

from benches import trim
from bigilt import calibration

TABLE = 2.05e9 - 2.4e6 * np.arange(128)


def test_sweep_of_a_table_inside_the_band():
    worst, windows, visited = trim.sweep(TABLE, 1.9e9, 0.0)
    assert windows == 7
    assert 0.85 < visited[0] / 3800 <= visited[1] / 3800 < 1.16
    assert max(abs(error) for error, _, _ in worst.values()) < 3e6


def test_sweep_fails_on_a_count_outside_the_band():
    # Code 64 near 2.28 GHz counts 1.2 times 2N at the first window
    with pytest.raises(calibration.CalibrationError, match="outside the controller's band"):
        trim.sweep(TABLE * 1.2, 1.9e9, 0.0)
