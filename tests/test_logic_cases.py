import numpy as np
import pytest

from bigilt import calibration, logic_cases

CASES = "tests/cases"
REFERENCE = 8421053  # fs, ref_div of 1.9 GHz


# CLOCKS

def test_half_period_of_the_reference():
    assert logic_cases.half_period(1.9e9) == REFERENCE
    assert logic_cases.half_period(3.8e9) == 4210526


def test_frequency_inverts_the_half_period():
    assert logic_cases.frequency(REFERENCE) == pytest.approx(1.9e9, rel=1e-7)
    assert logic_cases.frequency(2 * REFERENCE) == pytest.approx(0.95e9, rel=1e-7)


@pytest.mark.parametrize("frequency", [0.0, -1.9e9, float("nan")])
def test_half_period_of_no_frequency_fails(frequency):
    with pytest.raises(logic_cases.CaseError):
        logic_cases.half_period(frequency)


def test_window_edges_known_count():
    # Edges at 30, 130, ... 930 fall in [0, 1000)
    assert logic_cases.window_edges(0, 1000, 30, 100) == (10, False)
    assert logic_cases.window_edges(0, 1000, 70, 100) == (10, False)
    assert logic_cases.window_edges(0, 1050, 70, 100) == (10, False)
    assert logic_cases.window_edges(0, 1080, 70, 100) == (11, False)


def test_window_edges_on_either_end_are_ambiguous():
    assert logic_cases.window_edges(0, 1030, 30, 100) == (10, True)
    assert logic_cases.window_edges(0, 1000, 0, 100)[1]


def test_window_edges_with_the_first_edge_before_the_window_fail():
    with pytest.raises(logic_cases.CaseError):
        logic_cases.window_edges(100, 1000, 50, 100)


def test_window_phase_matches_the_model():
    phase = logic_cases.window_phase(0, 30, 100)
    assert phase == pytest.approx(0.3)
    window = 1000e-15
    f1 = calibration.DIVIDE * 10 / window  # a window of 10 ref_div cycles
    f0 = calibration.DIVIDE / 2 / 100e-15
    assert calibration.edge_count(f0, f1, 10, phase) == logic_cases.window_edges(0, 1000, 30, 100)[0]


def test_window_phase_out_of_range_fails():
    with pytest.raises(logic_cases.CaseError):
        logic_cases.window_phase(0, 100, 100)


def test_counted_half_gives_the_count_at_every_phase():
    cycles = 64
    half = logic_cases.counted_half(REFERENCE, cycles, 129)
    window = cycles * 2 * REFERENCE
    counts = {logic_cases.window_edges(0, window, first, half)[0] for first in np.linspace(1, half - 1000, 40).astype(int)}
    assert counts == {129}


def test_counted_half_of_a_half_count_depends_on_the_phase():
    cycles = 64
    half = logic_cases.counted_half(REFERENCE, cycles, 128.5)
    window = cycles * 2 * REFERENCE
    assert logic_cases.window_edges(0, window, half // 4, half)[0] == 129
    assert logic_cases.window_edges(0, window, 3 * half // 4, half)[0] == 128


def test_counted_half_of_no_count_fails():
    with pytest.raises(logic_cases.CaseError):
        logic_cases.counted_half(REFERENCE, 64, 0)


# TABLES

def test_typed_tables_run_from_code_0_down():
    for corner, code_0, code_127 in (("typical", 2081.489e6, 1753.675e6), ("slow_cold", 2034.739e6, 1687.035e6),
                                     ("fast_hot", 2133.799e6, 1824.470e6)):
        table = logic_cases.read_table(f"{CASES}/tuning_{corner}.txt")
        assert table.shape == (128,)
        assert table[0] == pytest.approx(code_0) and table[127] == pytest.approx(code_127)
        assert np.all(np.diff(table) < 0)


@pytest.mark.parametrize("change", ["drop", "repeat", "garble", "negative"])
def test_garbled_table_fails(tmp_path, change):
    lines = [f"{code} {2000 - 2 * code}" for code in range(128)]
    if change == "drop":
        del lines[40]
    elif change == "repeat":
        lines[40] = "39 1921"
    elif change == "garble":
        lines[40] = "40 19x1"
    else:
        lines[40] = "40 -1920"
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic_cases.CaseError):
        logic_cases.read_table(path)


def test_crossing_tables_keep_their_ends_and_steps():
    typical = logic_cases.read_table(f"{CASES}/tuning_typical.txt")
    rows = logic_cases.read_crossings(f"{CASES}/tuning_crossings.txt")
    assert set(rows) == {"cross_ss_coil_low", "cross_ff_coil_high"}
    for row in rows.values():
        table = logic_cases.crossing_table(typical, row)
        assert table[[0, 64, 127]] == pytest.approx(row[:3])
        steps = table[:-1] - table[1:]
        assert abs(steps.max() - row[3]) < 0.1e6 and abs(steps.min() - row[4]) < 0.1e6


def test_crossing_with_other_steps_fails():
    typical = logic_cases.read_table(f"{CASES}/tuning_typical.txt")
    row = logic_cases.read_crossings(f"{CASES}/tuning_crossings.txt")["cross_ss_coil_low"]
    with pytest.raises(logic_cases.CaseError):
        logic_cases.crossing_table(typical, row[:3] + (2 * row[3], row[4]))


def test_garbled_crossing_fails(tmp_path):
    path = tmp_path / "crossings.txt"
    path.write_text("cross_a 2088.2 1884.4 1731.3 3.7\n")
    with pytest.raises(logic_cases.CaseError):
        logic_cases.read_crossings(path)


def test_model_tables_repeat_by_seed():
    typical = logic_cases.read_table(f"{CASES}/tuning_typical.txt")
    first = logic_cases.model_table(typical, 3)
    assert np.array_equal(first, logic_cases.model_table(typical, 3))
    assert not np.allclose(first, logic_cases.model_table(typical, 4))
    assert np.abs(first / typical - 1).max() < 0.05


# RECORDED POWER-UP

def test_power_up_read(tmp_path):
    path = tmp_path / "power_up.txt"
    path.write_text("# from a record\nbias_ok -1500.25\nref_ok 0\nedge 3.5 1\nedge 11.9 0  # second\nedge 20.3 1\n")
    bias_ok, edges = logic_cases.read_power_up(path)
    assert bias_ok == -1_500_250_000
    assert edges == [(3_500_000, 1), (11_900_000, 0), (20_300_000, 1)]


@pytest.mark.parametrize("text", [
    "bias_ok -1\nedge 1 1\n",                      # no ref_ok
    "bias_ok -1\nref_ok 2\nedge 3 1\n",            # ref_ok not at 0
    "bias_ok -1\nref_ok 0\nedge 3 1\nedge 2 0\n",  # times fall
    "bias_ok -1\nref_ok 0\nedge 3 1\nedge 4 1\n",  # two rises
    "bias_ok -1\nref_ok 0\nedge 3 0\n",            # starts with a fall
    "bias_ok -1\nref_ok 0\nedge three 1\n",        # not a number
    "bias_ok -1\nref_ok 0\n",                      # no edge
])
def test_power_up_refused(tmp_path, text):
    path = tmp_path / "power_up.txt"
    path.write_text(text)
    with pytest.raises(logic_cases.CaseError):
        logic_cases.read_power_up(path)
