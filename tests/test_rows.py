import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import rows  # noqa: E402

CASES = Path(__file__).parent / "cases"
SPEC = [
    {"name": "delay", "about": "mark delay", "figure": "tracker.delay_max_us", "unit": "us", "max": 5},
    {"name": "margin", "about": "phase margin", "figure": "preamp_loop.phase_margin_deg", "unit": "deg", "min": 45},
    {"name": "arm", "about": "arming", "figure": "comparator.arm_crest_mv", "unit": "mV", "min": 55, "max": 85,
     "samples": 2},
    {"name": "bits", "about": "model errors", "figure": "model_bits.bit_errors", "max": 0},
]


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_worst_at_each_corner():
    values = rows.read_values(CASES / "rows_values.csv")
    lines = rows.table(SPEC, values, {"delay": "met", "margin": "met", "arm": "met"})
    delay, margin, arm, bits = (cells(line) for line in lines[2:])
    # a max row takes the largest value, a min row the smallest, whatever their order
    assert delay[3:6] == ["3.25", "4.5", ""]
    assert margin[3:6] == ["84.5", "", "70.7"]
    assert arm[3] == "75.9"
    assert arm[6] == "67.7 to 83.4 (2 runs)"
    assert arm[2] == "55 to 85 mV"
    assert delay[7] == "transistors, schematic" and bits[7] == "model"
    assert bits[8] == "not run"


def test_worst_of_unequal_values_in_both_orders():
    row = {"max": 1}
    assert rows.worst(row, [1.0, 2.0]) == rows.worst(row, [2.0, 1.0]) == "2"
    row = {"min": 1}
    assert rows.worst(row, [1.0, 2.0]) == rows.worst(row, [2.0, 1.0]) == "1"


def test_stretch_rows_take_their_note(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"spec": {"items": [{"name": "a", "status": "fail", "pending": "why"}],'
                    ' "notes": ["stretch row noise, met on the schematic: 11 uV", "stretch row far, missed: 3"]}}}')
    assert rows.read_status(path) == {"a": "open, pending", "noise": "met", "far": "not met"}


def test_missing_values_fail(tmp_path):
    with pytest.raises(rows.RowsError):
        rows.read_values(tmp_path / "values.csv")
    with pytest.raises(rows.RowsError):
        rows.read_status(tmp_path / "report.json")


def test_garbled_value_fails():
    with pytest.raises(rows.RowsError):
        rows.read_values(CASES / "rows_garbled.csv")


def test_datasheet_needs_its_markers(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text((CASES / "rows_values.csv").read_text())
    (folder / "report.json").write_text('{"checks": {"spec": {"items": []}}}')
    sheet = tmp_path / "sheet.md"
    sheet.write_text("no markers\n")
    with pytest.raises(rows.RowsError):
        rows.main(["rows.py", str(folder), str(sheet), "a test run"])
    sheet.write_text(f"head\n{rows.BEGIN}\nstale table\n{rows.END}\ntail\n")
    rows.main(["rows.py", str(folder), str(sheet), "a test run"])
    text = sheet.read_text()
    assert "stale table" not in text and "Figures from a test run." in text and text.endswith("tail\n")
