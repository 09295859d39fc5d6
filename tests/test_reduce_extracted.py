import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import reduce_extracted  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"
SCHEMATIC = Path(__file__).parent / "cases" / "extracted_fingers_schematic.spice"


def reduced(tmp_path, text=None, schematic=SCHEMATIC):
    source = CASE
    if text is not None:
        source = tmp_path / "garbled.spice"
        source.write_text(text)
    target = tmp_path / "reduced.spice"
    reduce_extracted.main(str(source), str(schematic), str(target))
    return target.read_text().splitlines()


def values(line):
    return dict(item.split("=") for item in line.split() if "=" in item)


def test_fingers_in_both_directions_merge(tmp_path):
    lines = reduced(tmp_path)
    pair = [line for line in lines if line.startswith("X0 ")]
    assert pair and pair[0].split()[1:5] == ["rfp", "g", "x1_s", "vss"]
    merged = values(pair[0])
    assert merged["m"] == "2"
    assert float(merged["ad"]) == pytest.approx(0.6e-12)
    assert float(merged["as"]) == pytest.approx(0.6e-12)
    assert float(merged["ps"]) == pytest.approx(3.6e-6)


def test_other_drain_stays_apart(tmp_path):
    lines = reduced(tmp_path)
    lone = [line for line in lines if line.startswith("X2 ")]
    assert lone and values(lone[0])["m"] == "1"


def test_small_coupling_goes_to_ground_at_both_ends(tmp_path):
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3])
                  for line in reduced(tmp_path) if line.startswith("Cw")}
    assert ("rfn", "rfp") not in capacitors and ("rfp", "rfn") not in capacitors
    assert capacitors[("rfp", "vss")] == pytest.approx(3.005e-15)
    assert capacitors[("rfn", "vss")] == pytest.approx(5e-18)
    assert capacitors[("g", "x1_s")] == pytest.approx(2e-17)
    assert ("g", "rfn") not in capacitors and ("rfn", "g") not in capacitors


def test_ports_in_schematic_order(tmp_path):
    header = [line for line in reduced(tmp_path) if line.startswith(".subckt")]
    assert header == [".subckt pair vss rfn rfp g"]


def test_floating_wiring_gets_a_dc_path(tmp_path):
    lines = reduced(tmp_path)
    assert any(line.split()[1:] == ["a_10_20_h", "vss", "1e15"] for line in lines if line.startswith("Rfloat"))
    assert not any("#" in line or "/" in line for line in lines if not line.startswith("*"))


def test_port_missing_from_layout_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt pair vss rfn rfp g en\n.ends\n")
    with pytest.raises(ValueError):
        reduced(tmp_path, schematic=schematic)


def test_unknown_line_fails(tmp_path):
    text = CASE.read_text().replace("C5 g rfn 0", "L1 rfp rfn 1n")
    with pytest.raises(ValueError):
        reduced(tmp_path, text)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        reduce_extracted.main(str(tmp_path / "none.spice"), str(SCHEMATIC), str(tmp_path / "out.spice"))
