import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import decode  # noqa: E402
import f2f  # noqa: E402

CASES = Path(__file__).parent / "cases"
BITRATE = 20000.0
CELL = 1 / BITRATE
START = 300e-6
VDD = 1.8


def write_run(folder, crest_times, trough_times, bitrate=BITRATE, step=0.05e-6, polarity=1):
    """A marks.txt with 1 us pulses at the given rising edges, and record.txt."""
    end = max(list(crest_times) + list(trough_times) + [START]) + 20e-6
    time = np.arange(0, end, step)
    crest = np.zeros_like(time)
    trough = np.zeros_like(time)
    for t in crest_times:
        crest[(time >= t) & (time < t + 1e-6)] = VDD
    for t in trough_times:
        trough[(time >= t) & (time < t + 1e-6)] = VDD
    with (folder / "marks.txt").open("w") as handle:
        handle.write("time v(crest) v(trough) v(ready)\n")
        ready = np.where(time > START - 50e-6, VDD, 0.0)
        for row in zip(time, crest, trough, ready):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    (folder / "record.txt").write_text(
        f"record_start = {START}\nbitrate = {bitrate}\nvdd = {VDD}\npolarity = {polarity}\n")


def true_marks(name, delay=2e-6):
    cells, signs, _ = decode.read_truth(name)
    times = START + cells * CELL + delay
    return times, signs


def split(times, signs):
    return times[signs > 0], times[signs < 0]


def run_post(folder, name="long"):
    result = subprocess.run([sys.executable, str(ROOT / "benches/decode.py"), name],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder), "PATH": ""})
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition("=")
        figures[key.strip()] = float(value)
    return result, figures


def test_records_match_the_plan():
    for name, count in (("long", 22), ("short", 11), ("two", 44)):
        cells, signs, _ = decode.read_truth(name)
        assert len(cells) == count
        assert np.all(signs[1:] != signs[:-1]) or name == "two"
    # the second card opens on the polarity that closed the first
    cells, signs, _ = decode.read_truth("two")
    assert signs[22] == signs[21]


def test_extrema_sit_on_isolated_transitions():
    cells, _, _ = decode.read_truth("long")
    # the leading zeros are spaced a full cell, so their extrema are close to the boundaries
    assert np.allclose(np.diff(cells[:6]), 1.0, atol=0.02)


def test_clean_marks_decode_without_error(tmp_path):
    times, signs = true_marks("long")
    write_run(tmp_path, *split(times, signs))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 0
    assert figures["interval_error_pct"] < 0.2
    assert figures["marks"] == 22


def test_interval_error_known_answer(tmp_path):
    times, signs = true_marks("long")
    times[10:] += 0.04 * CELL
    write_run(tmp_path, *split(times, signs))
    _, figures = run_post(tmp_path)
    assert figures["interval_error_pct"] == pytest.approx(4.0, abs=0.2)


def test_worst_interval_is_picked_in_either_order(tmp_path):
    for first, second in ((0.02, 0.06), (0.06, 0.02)):
        times, signs = true_marks("long")
        times[5] += first * CELL
        times[15] += second * CELL
        write_run(tmp_path, *split(times, signs))
        _, figures = run_post(tmp_path)
        assert figures["interval_error_pct"] == pytest.approx(6.0, abs=0.2)


def test_bit_rate_scales_the_cell(tmp_path):
    times, signs = true_marks("long")
    write_run(tmp_path, *split(times, signs), bitrate=2 * BITRATE)
    _, figures = run_post(tmp_path)
    assert figures["bit_errors"] > 0


def test_missing_edge_counts_as_errors(tmp_path):
    times, signs = true_marks("long")
    keep = np.ones(len(times), bool)
    keep[8] = False
    write_run(tmp_path, *split(times[keep], signs[keep]))
    _, figures = run_post(tmp_path)
    assert figures["bit_errors"] >= 1
    assert figures["interval_error_pct"] == decode.MISSED_PCT


def test_extra_edge_counts_as_errors(tmp_path):
    times, signs = true_marks("short")
    crest, trough = split(times, signs)
    crest = np.sort(np.append(crest, crest[0] + 0.3 * CELL))
    write_run(tmp_path, crest, trough)
    _, figures = run_post(tmp_path, "short")
    assert figures["bit_errors"] >= 1


def test_swapped_crest_and_trough_fail_the_intervals(tmp_path):
    times, signs = true_marks("long")
    crest, trough = split(times, signs)
    write_run(tmp_path, trough, crest)
    _, figures = run_post(tmp_path)
    assert figures["interval_error_pct"] == decode.MISSED_PCT


def test_first_transition_of_either_polarity(tmp_path):
    times, signs = true_marks("long")
    write_run(tmp_path, *split(times, -signs), polarity=-1)
    _, figures = run_post(tmp_path)
    assert figures["bit_errors"] == 0
    assert figures["interval_error_pct"] < 0.2


def test_two_cards_decode_apart(tmp_path):
    times, signs = true_marks("two")
    write_run(tmp_path, *split(times, signs))
    _, figures = run_post(tmp_path, "two")
    assert figures["bit_errors"] == 0
    assert figures["interval_error_pct"] < 0.2


def test_second_card_losing_its_first_mark(tmp_path):
    times, signs = true_marks("two")
    keep = np.ones(len(times), bool)
    keep[22] = False
    write_run(tmp_path, *split(times[keep], signs[keep]))
    _, figures = run_post(tmp_path, "two")
    assert figures["bit_errors"] >= 1


def test_missing_file_fails(tmp_path):
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("case", ["marks_garbled.txt", "marks_no_trough.txt"])
def test_garbled_file_fails(tmp_path, case):
    (tmp_path / "marks.txt").write_text((CASES / case).read_text())
    (tmp_path / "record.txt").write_text(
        f"record_start = {START}\nbitrate = {BITRATE}\nvdd = {VDD}\npolarity = 1\n")
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "decode.py" in result.stderr


def test_decoder_known_bits():
    times, signs = f2f.transitions("0110")
    assert f2f.decode(times * CELL, signs.astype(int), CELL) == "0110"


def test_swipe_record_slows_by_a_fifth():
    cells, signs, local = decode.read_truth("swipe")
    assert len(cells) == 34
    assert local.min() == pytest.approx(1.0, abs=0.01)
    assert local.max() == pytest.approx(1.25, abs=0.01)
    # the slowest stretch lies mid-record
    assert np.argmax(local) not in (0, len(local) - 1)


def test_swipe_truth_decodes_when_following_the_speed():
    cells, signs, _ = decode.read_truth("swipe")
    assert f2f.decode_tracking(cells * CELL, signs, CELL) == f2f.RECORDS["swipe"]


def test_fixed_windows_lose_a_swipe_that_the_tracking_decoder_follows():
    # slowing to 60% of full speed over the record puts zeros past the fixed 1.5 cell window
    times, signs = f2f.transitions("00000000")
    stretched = times + (1 / 0.6 - 1) * times ** 2 / (2 * times[-1])
    assert f2f.decode_tracking(stretched * CELL, signs.astype(int), CELL) == "00000000"
    assert f2f.bit_errors(f2f.decode(stretched * CELL, signs.astype(int), CELL), "00000000") > 0


def test_tracking_decoder_known_bits_both_ways():
    # a record slowing and one speeding up by a fifth over its length
    for factor in (1.25, 0.8):
        times, signs = f2f.transitions("0011010000")
        stretched = times + (factor - 1) * times ** 2 / (2 * times[-1])
        assert f2f.decode_tracking(stretched * CELL, signs.astype(int), CELL) == "0011010000"
    # a doubled cell is not a zero
    times, signs = f2f.transitions("0000")
    assert f2f.decode_tracking(2 * times * CELL, signs.astype(int), CELL) != "0000"


def test_swipe_intervals_are_judged_against_the_local_cell(tmp_path):
    times, signs = true_marks("swipe")
    _, _, local = decode.read_truth("swipe")
    # 2% of the local cell moved at the slowest extremum
    slowest = int(np.argmax(local))
    times[slowest:] += 0.02 * local[slowest] * CELL
    write_run(tmp_path, *split(times, signs))
    _, figures = run_post(tmp_path, "swipe")
    assert figures["bit_errors"] == 0
    assert figures["interval_error_pct"] == pytest.approx(2.0, abs=0.1)
