import numpy as np
import pytest

from bigilt import calibration

N = 1900
F1 = 1.9e9
STEP = 2.4e6
TABLE = 2.05e9 - STEP * np.arange(128)  # f0 of code 62 is 1901.2 MHz, of code 63 1898.8 MHz


def frequency_for(count, f1=F1, cycles=N):
    """f0 at which a window opened at phase 0 holds exactly count edges."""
    return count * f1 / (2 * cycles)


# EDGE COUNTS

def test_equal_frequencies_count_2n():
    assert calibration.edge_count(F1, F1, N, 0.0) == 2 * N
    assert calibration.edge_count(F1, F1, N, 0.5) == 2 * N


def test_count_scales_with_f0_over_f1():
    assert calibration.edge_count(2 * F1, F1, N, 0.0) == 4 * N
    assert calibration.edge_count(F1, 2 * F1, N, 0.0) == N


def test_phase_moves_the_count_by_one_at_most():
    counts = {calibration.edge_count(F1 + 0.3e6, F1, N, phase) for phase in np.linspace(0, 0.99, 50)}
    assert counts == {2 * N, 2 * N + 1}


def test_half_count_is_half_a_megahertz():
    assert F1 / (2 * N) == pytest.approx(0.5e6)


# SEARCH

@pytest.mark.parametrize("f1, expected", [(TABLE[62] - 0.4e6, 62), (TABLE[63] + 0.4e6, 63)])
def test_unequal_pair_both_orders(f1, expected):
    assert calibration.search(TABLE, f1, N, [0.0] * 8).code == expected


def test_tie_keeps_the_lower_code():
    table = TABLE.copy()
    table[62] = frequency_for(2 * N + 2)
    table[63] = frequency_for(2 * N - 2)
    result = calibration.search(table, F1, N, [0.0] * 8)
    assert result.code == 62
    assert [trial for trial in result.trials if trial[0] in (62, 63)] == [(62, 2 * N + 2, True), (63, 2 * N - 2, False)]


def test_seven_windows_and_the_trials_of_a_search():
    result = calibration.search(TABLE, F1, N, [0.0] * 8)
    assert result.windows == 7
    assert [trial[0] for trial in result.trials] == [64, 32, 48, 56, 60, 62, 63]


def test_code_0_only_counted_when_no_bit_was_kept():
    result = calibration.search(TABLE, TABLE[0] + 1e6, N, [0.0] * 8)
    assert result.code == 0 and result.windows == 8 and result.trials[-1][0] == 0
    near_one = calibration.search(TABLE, TABLE[1] + 0.2e6, N, [0.0] * 8)
    assert near_one.code == 1 and near_one.windows == 8


def test_every_bit_kept_gives_127():
    result = calibration.search(TABLE, TABLE[127] - 1e6, N, [0.0] * 8)
    assert result.code == 127 and result.windows == 7


def test_any_window_phase_lands_within_half_a_step():
    generator = np.random.default_rng(7)
    for f1 in generator.uniform(TABLE[120], TABLE[5], 100):
        result = calibration.search(TABLE, f1, N, generator.uniform(0, 1, 8))
        assert abs(TABLE[result.code] - f1) <= STEP / 2 + 0.5e6


# COUNT BAND

def test_band_at_the_product_window():
    # 0.85 and 1.16 of 2N are whole at N = 1900, and the model's extremes lie inside
    lowest, highest = calibration.count_bounds(N)
    assert (lowest, highest) == (3230, 4408)
    assert lowest < 3298 and 4382 < highest


def test_band_rounds_inwards():
    # 108.8 and 148.48 at N = 64
    assert calibration.count_bounds(64) == (109, 148)
    with pytest.raises(calibration.CalibrationError):
        calibration.count_bounds(0)


@pytest.mark.parametrize("count, error", [(3229, True), (3230, False), (4408, False), (4409, True)])
def test_first_count_at_the_band_edges(count, error):
    f1 = TABLE[64] * 2 * N / count
    result = calibration.search(TABLE, f1, N, [0.5] * 8)
    assert result.trials[0][1] == count
    assert result.error is error
    if error:
        assert result.code is None and result.windows == 1 and result.trials == [(64, count, None)]
    else:
        assert result.code in (0, 127)


def test_stopped_po_ends_in_error():
    # A PO at 1 kHz counts nothing worth the name
    result = calibration.search(np.full(128, 1e3), F1, N, [0.0] * 8)
    assert result.error and result.code is None and result.windows == 1
    assert result.trials == [(64, 1, None)]


def test_code_0_window_is_checked_too():
    f1 = TABLE[1] + 0.2e6
    table = TABLE.copy()
    table[0] = frequency_for(4409, f1)
    result = calibration.search(table, f1, N, [0.5] * 8)
    assert result.error and result.code is None and result.windows == 8
    assert result.trials[-1] == (0, 4409, None)
    assert all(keep is False for _, _, keep in result.trials[:-1])


# GARBLED INPUT

def test_short_table_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.search(TABLE[:100], F1, N, [0.0] * 8)


def test_missing_frequency_fails():
    table = TABLE.copy()
    table[40] = np.nan
    with pytest.raises(calibration.CalibrationError):
        calibration.search(table, F1, N, [0.0] * 8)


def test_too_few_window_phases_fail():
    with pytest.raises(calibration.CalibrationError):
        calibration.search(TABLE, F1, N, [0.0] * 3)


def test_phase_out_of_range_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.edge_count(F1, F1, N, 1.0)


# TRIM OFFSET

def test_offset_trims_f0_above_f1():
    generator = np.random.default_rng(11)
    for f1 in generator.uniform(TABLE[120], TABLE[5], 50):
        plain = calibration.search(TABLE, f1, N, [0.0] * 8)
        raised = calibration.search(TABLE, f1, N, [0.0] * 8, offset=4)
        # Four half-counts are 2 MHz at 1.9 GHz, about one step here
        assert abs(TABLE[raised.code] - (f1 + 2e6)) <= STEP / 2 + 0.5e6
        assert raised.code <= plain.code


def test_offset_moves_the_tie():
    table = TABLE.copy()
    table[62] = frequency_for(2 * N + 6)
    table[63] = frequency_for(2 * N + 2)
    assert calibration.search(table, F1, N, [0.0] * 8, offset=4).code == 62
    assert calibration.search(table, F1, N, [0.0] * 8).code == 63


def test_cycles_to_ready():
    # Release, wait, and seven windows of settle, count and read
    assert calibration.cycles_to_ready(7) == 2 + 1500 + 7 * (16 + 1900 + 10)
    assert calibration.cycles_to_ready(8, 64, 100) - calibration.cycles_to_ready(7, 64, 100) == 16 + 64 + 10
    with pytest.raises(calibration.CalibrationError):
        calibration.cycles_to_ready(0)
