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


SAMPLED = [
    {"name": "arm", "figure": "comparator.arm_crest_mv", "unit": "mV", "min": 55, "max": 85, "samples": 3},
    {"name": "span", "figure": "idac_span.span_mv", "unit": "mV", "min": 12, "samples": 2},
    {"name": "delay", "figure": "tracker.delay_max_us", "max": 2, "samples": 20},
]


def test_three_sigma_of_known_samples():
    # the same three samples that signoff's own 3sigma statistic put at 71.05 and 82.14 mV
    mean, sigma, low, high = rows.spread_of([78.363, 74.6768, 76.7494])
    assert mean == pytest.approx(76.5964, abs=1e-3)
    assert sigma == pytest.approx(1.8479, abs=1e-3)
    assert (low, high) == (pytest.approx(71.053, abs=1e-2), pytest.approx(82.140, abs=1e-2))


def test_statistics_group_by_point_and_judge_each_bound():
    lines = rows.statistics(SAMPLED, rows.read_values(CASES / "rows_samples.csv"))
    arm, span0, span1, delay = (cells(line) for line in lines[2:])
    assert arm[:3] == ["arm", "tt", "3"] and arm[8] == "inside"
    # 12.4 and 13.6 mV: mean 13.0, sigma 0.849, so mean - 3 sigma lies below the 12 mV minimum
    assert span0[1] == "tt gain_sel=0" and span0[5] == "10.45" and span0[8] == "crosses the limit"
    assert span1[1] == "tt gain_sel=1" and span1[2] == "2" and span1[8] == "inside"
    assert delay[2] == "0" and delay[8] == "not run"


def test_a_crossing_is_found_on_either_side_in_both_orders():
    row = {"min": 55, "max": 85}
    assert rows.crosses(row, 50, 80) and rows.crosses(row, 60, 90)
    assert not rows.crosses(row, 60, 80)
    assert rows.spread_of([1.0, 3.0])[2:] == rows.spread_of([3.0, 1.0])[2:]


def test_one_sample_gives_no_sigma():
    with pytest.raises(rows.RowsError):
        rows.spread_of([76.0])
