import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plot_datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_the_last_attempt_is_read_at_both_offsets():
    found, label = plot_datasheet.trajectories(CASES / "model_attempts.txt")
    assert sorted(found) == [-6.06, 5.94]
    assert label == "model_attempts.txt, attempt 2"
    time, transistors, model = found[5.94]
    assert time[0] == 1.51 and transistors[0] == 24.69 and model[-1] == 10.72
    assert found[-6.06][1][2] == -15.13 and found[-6.06][2][2] == -13.51


def test_trajectories_at_one_offset_only_fail(tmp_path):
    lines = (CASES / "model_attempts.txt").read_text().splitlines()
    path = tmp_path / "model_lock.txt"
    path.write_text("\n".join(lines[:11]) + "\n")
    with pytest.raises(plot_datasheet.RecordError, match="one offset sign"):
        plot_datasheet.trajectories(path)


def test_a_record_without_trajectories_fails(tmp_path):
    path = tmp_path / "model_lock.txt"
    path.write_text("offset_mhz = 5.93\nlock_ns = 15.3\n")
    with pytest.raises(plot_datasheet.RecordError, match="no phase trajectory"):
        plot_datasheet.trajectories(path)


def bank_record(corners, codes=128):
    lines = []
    for corner in corners:
        lines.append(f"# signoff sim benches/records.toml bank_model --corner {corner} --samples 0, 2026-12-21")
        lines += [f"# {code:4d}  {2000 - 2.5 * code:10.3f}  {2000.01 - 2.5 * code:10.3f}  +0.010" for code in range(codes)]
    return "\n".join(lines) + "\n"


def test_every_code_at_every_corner(tmp_path):
    path = tmp_path / "bank_model.txt"
    path.write_text(bank_record(plot_datasheet.CORNERS))
    found = plot_datasheet.bank_codes(path)
    assert found["slow_cold"][0] == 2000.0 and found["fast_hot"][127] == pytest.approx(1682.5)


@pytest.mark.parametrize("corners, codes", [(("typical", "slow_cold"), 128), (plot_datasheet.CORNERS, 127)])
def test_a_bank_record_short_of_codes_or_corners_fails(tmp_path, corners, codes):
    path = tmp_path / "bank_model.txt"
    path.write_text(bank_record(corners, codes))
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.bank_codes(path)


def test_the_coil_sweep_of_each_corner():
    found = plot_datasheet.trim_sweep(CASES / "trim_sweep.txt")
    assert found["typical"] == [(0.95, 1.832), (1.0, -1.25), (1.05, 1.101)]
    assert found["slow_cold"][0] == (0.95, -2.323) and found["fast_hot"][2] == (1.05, -1.7)


def test_a_trim_record_without_its_sweep_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("".join(line + "\n" for line in (CASES / "trim_sweep.txt").read_text().splitlines()
                            if not line.startswith("# ")))
    with pytest.raises(plot_datasheet.RecordError, match="comment lines"):
        plot_datasheet.trim_sweep(path)


def test_the_supply_table_and_its_key():
    time, vdd, vpo, key = plot_datasheet.supply_table(CASES / "supply_table.txt")
    assert key == 40.0 and len(time) == 11
    assert (time[8], vdd[8], vpo[8]) == (40.0, 0.5397, 9.0816)
    assert vpo[1] == -0.0001


@pytest.mark.parametrize("change", [("   5.000   0.4463  -0.0001", "   5.000   0.4463"),
                                    ("   5.000   0.4463  -0.0001", "   5.000   0.4463  -0.0001 mA"),
                                    ("  10.000", "   4.000"), (", key at 40 ns", ""), ("# time (ns)", "# times")])
def test_a_garbled_supply_table_fails(tmp_path, change):
    path = tmp_path / "supply.txt"
    path.write_text((CASES / "supply_table.txt").read_text().replace(*change))
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.supply_table(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.supply_table(tmp_path / "supply.txt")


def test_the_bench_record_is_taken_when_it_holds_both_trajectories(tmp_path, monkeypatch):
    attempts = (CASES / "model_attempts.txt").read_text()
    (tmp_path / "model_lock_attempts.txt").write_text(attempts)
    (tmp_path / "model_lock.txt").write_text(attempts.replace("# Attempt ", "# attempt "))
    monkeypatch.setattr(plot_datasheet, "RUNS", tmp_path)
    found, label = plot_datasheet.lock_record()
    assert label == "model_lock.txt" and sorted(found) == [-6.06, 5.9, 5.94]


def test_a_bench_record_without_trajectories_falls_back_to_the_last_attempt(tmp_path, monkeypatch):
    (tmp_path / "model_lock_attempts.txt").write_text((CASES / "model_attempts.txt").read_text())
    (tmp_path / "model_lock.txt").write_text("offset_mhz = 5.93\nlock_error_pct = 39.75\n")
    monkeypatch.setattr(plot_datasheet, "RUNS", tmp_path)
    found, label = plot_datasheet.lock_record()
    assert label == "model_lock_attempts.txt, attempt 2" and sorted(found) == [-6.06, 5.94]


def test_no_lock_record_at_all_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_datasheet, "RUNS", tmp_path)
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.lock_record()


def test_power_sweep_reads_every_code_at_every_corner():
    found = plot_datasheet.power_sweep(CASES / "power_sweep.txt")
    assert sorted(found) == ["fast_hot", "slow_cold", "typical"]
    assert found["typical"][0] == (0.5, 30.0, 8.0)
    assert found["slow_cold"][7] == (0.6, 37.0, 11.5)
    assert found["fast_hot"][3][0] == 2.7


def test_power_sweep_with_a_code_missing_fails(tmp_path):
    lines = (CASES / "power_sweep.txt").read_text().splitlines()
    path = tmp_path / "power.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("power fast_hot power_code=5")) + "\n")
    with pytest.raises(plot_datasheet.RecordError, match="not 0 to 7"):
        plot_datasheet.power_sweep(path)


def test_power_sweep_with_a_figure_missing_fails(tmp_path):
    text = (CASES / "power_sweep.txt").read_text().replace("pout_dbm=0.5, ", "", 1)
    path = tmp_path / "power.txt"
    path.write_text(text)
    with pytest.raises(plot_datasheet.RecordError, match="lacks pout_dbm"):
        plot_datasheet.power_sweep(path)
