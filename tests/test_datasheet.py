import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402
import results_table  # noqa: E402

CASES = Path(__file__).parent / "cases"
SPECS = results_table.limits([CASES / "datasheet_limits.toml"])
HEADER = "row,where,value,unit,netlist\n"


def rows(values_csv, pending=()):
    lines = datasheet.table_rows("bigilt", SPECS, results_table.read_values(values_csv), set(pending))
    return {line.split(" | ")[0].strip("| "): [cell.strip() for cell in line.strip("|").split("|")] for line in lines}


def written(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# KNOWN TABLE

def test_known_values_give_their_cells_margins_and_basis():
    table = rows(CASES / "datasheet_values.csv")
    assert table["output_power"] == ["output_power", "tx.pout_dbm", "at least -3 dBm", "2.9 to 3.1", "0.5 to 0.8",
                                     "4.2 to 4.3", "3.5 dBm at slow_cold", "extracted", "met"]
    assert table["offset_guard_high"][6] == "0.03 MHz at fast_hot"
    assert table["prescaler_ratio"][3:8] == ["32", "32", "", "0.007 at slow_cold", "schematic"]


def test_a_missed_row_in_the_pending_list_says_both():
    table = rows(CASES / "datasheet_values.csv", ["bigilt:spec:bank_span_mismatch"])
    assert table["bank_span_mismatch"][3] == "299.5 to 310.5"
    assert table["bank_span_mismatch"][6:] == ["-0.5 MHz at typical", "extracted", "missed, pending"]
    assert table["calibration_time_stretch"][6:] == ["-113 us at slow_cold", "model", "missed (stretch)"]


def test_a_row_without_values_is_listed_as_not_in_the_run():
    table = rows(CASES / "datasheet_values.csv")
    assert table["trim_error"][3:] == ["", "", "", "", "model", "not in this run"]
    assert table["lock_time"][-1] == "not in this run"


# WORST IN BOTH ORDERS

@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_unequal_values_in_either_order(tmp_path, order):
    lines = ["lock_time,typical offset_mhz=-6,8.0,ns,schematic", "lock_time,fast_hot offset_mhz=6,40.0,ns,schematic",
             "lock_time,fast_hot offset_mhz=-6,12.0,ns,schematic", "lock_time,typical offset_mhz=6,30.0,ns,schematic"]
    table = rows(written(tmp_path, lines[::order]))
    assert table["lock_time"][3:7] == ["8 to 30", "", "12 to 40", "960 ns at fast_hot"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_a_two_sided_limit_in_either_order(tmp_path, order):
    lines = ["offset_guard_high,typical offset_mhz=6,6.15,MHz,schematic",
             "offset_guard_high,slow_cold offset_mhz=6,5.82,MHz,schematic"]
    table = rows(written(tmp_path, lines[::order]))
    assert table["offset_guard_high"][6] == "0.02 MHz at slow_cold"


# INPUTS THAT MUST FAIL

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(results_table.ValuesError):
        results_table.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", ["", HEADER, "row,value\noutput_power,3.1\n", "row,where,value\noutput_power,,3.1\n",
                                  "row,where,value\noutput_power,typical,nan\n", "row,where,value\n,typical,3.1\n",
                                  "row,where,value\noutput_power,typical\n"])
def test_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results_table.ValuesError):
        results_table.read_values(path)


def test_a_value_with_its_unit_fails():
    with pytest.raises(results_table.ValuesError, match="line 3"):
        results_table.read_values(CASES / "datasheet_values_garbled.csv")


@pytest.mark.parametrize("line", ["phase_noise,typical,-100,dBc/Hz,schematic",
                                  "output_power,cross_ss_bcs offset_mhz=6,1.0,dBm,schematic"])
def test_a_row_or_corner_outside_the_limits_fails(tmp_path, line):
    with pytest.raises(datasheet.DatasheetError):
        rows(written(tmp_path, [line]))


def test_a_bench_without_a_basis_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.basis("noise.phase_dbc")


# DOCUMENT

def test_only_the_section_between_the_markers_is_rewritten():
    document = f"# Title\n\nabove\n{datasheet.START}\nold table\n{datasheet.END}\nbelow\n"
    new = datasheet.rewrite(document, f"{datasheet.START}\nnew table\n{datasheet.END}")
    assert new == f"# Title\n\nabove\n{datasheet.START}\nnew table\n{datasheet.END}\nbelow\n"


def test_the_section_names_its_run():
    text = datasheet.section("the CI run of commit abc1234", {"bigilt": CASES / "datasheet_values.csv"}, set())
    assert "spec/values.csv of the CI run of commit abc1234." in text
    assert text.startswith(datasheet.START) and text.endswith(datasheet.END)


@pytest.mark.parametrize("document", ["no markers\n", f"{datasheet.START}\n", f"{datasheet.END}\n{datasheet.START}\n",
                                      f"{datasheet.START}\n{datasheet.START}\n{datasheet.END}\n"])
def test_missing_or_misplaced_markers_fail(document):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rewrite(document, "new")
