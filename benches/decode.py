#!/usr/bin/env python3
"""Decoding post: F2F bits and interval errors from the channel's crest and trough outputs.

Reads marks.txt (time, crest, trough) and record.txt (record_start, bitrate, vdd,
polarity) that
the deck writes in the run folder, and the record's true extrema.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import f2f  # noqa: E402

STIMULI = Path(__file__).resolve().parent / "stimuli"
GAP_CELLS = 3.0
MISSED_PCT = 100.0


class PostError(RuntimeError):
    pass


def read_values(path):
    """name = value lines, as ngspice's print writes them."""
    if not path.exists():
        raise PostError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        try:
            values[name.strip()] = float(text.split()[0])
        except (ValueError, IndexError) as error:
            raise PostError(f"{path}: cannot read '{line}'") from error
    return values


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.exists():
        raise PostError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise PostError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PostError(f"{path} has no column {', '.join(missing)}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PostError(f"{path}: unreadable number ({error})") from error
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != len(header):
        raise PostError(f"{path}: expected rows of {len(header)} numbers")
    if np.any(np.diff(table[:, 0]) < 0):
        raise PostError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in names}


def read_truth(name):
    """True extrema in cells, their signs, and the local cell (1 at constant speed)."""
    path = STIMULI / f"{name}.truth"
    if not path.exists():
        raise PostError(f"{path} is missing; run benches/stimulus.py")
    table = np.loadtxt(path, comments="#", ndmin=2)
    local = table[:, 2] if table.shape[1] > 2 else np.ones(len(table))
    return table[:, 0], table[:, 1].astype(int), local


def segments(times, limit):
    """Index ranges of runs whose successive gaps stay under limit."""
    cuts = np.flatnonzero(np.diff(times) > limit) + 1
    bounds = np.concatenate([[0], cuts, [len(times)]])
    return [(int(a), int(b)) for a, b in zip(bounds[:-1], bounds[1:])]


def expected_bits(name):
    if name == "two":
        return [f2f.RECORDS["long"], f2f.RECORDS["long"]]
    return [f2f.RECORDS[name]]


def judge(name, mark_times, mark_signs, true_cells, true_signs, start, cell, local_cells=None):
    """bit_errors and the worst interval error in % of the local cell."""
    true_times = start + true_cells * cell
    local = cell * (np.ones(len(true_cells)) if local_cells is None else np.asarray(local_cells))
    expected = expected_bits(name)
    # a swipe that changes speed is read as a card reader reads it, following the speed
    decoder = f2f.decode_tracking if name == "swipe" else f2f.decode

    # decode each card on its own, split at the quiet gap between cards
    mark_runs = segments(mark_times, GAP_CELLS * cell)
    errors = 0
    for index, bits in enumerate(expected):
        if index < len(mark_runs):
            a, b = mark_runs[index]
            errors += f2f.bit_errors(decoder(mark_times[a:b], mark_signs[a:b], cell), bits)
        else:
            errors += len(bits)
    for a, b in mark_runs[len(expected):]:
        errors += max(1, b - a - 1)

    try:
        worst = 0.0
        true_runs = segments(true_times, GAP_CELLS * cell)
        if len(true_runs) != len(mark_runs):
            raise f2f.DecodeError("marks and extrema split into different cards")
        for (a, b), (c, d) in zip(mark_runs, true_runs):
            found = f2f.interval_errors(mark_times[a:b], mark_signs[a:b],
                                        true_times[c:d], true_signs[c:d], local[c:d])
            worst = max(worst, float(found.max()) if found.size else 0.0)
    except f2f.DecodeError:
        worst = MISSED_PCT
    return errors, worst


def main(argv):
    if len(argv) != 2 or argv[1] not in ("long", "short", "two", "swipe"):
        raise PostError("usage: decode.py long|short|two|swipe")
    name = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_values(folder / "record.txt")
    for key in ("record_start", "bitrate", "vdd", "polarity"):
        if key not in record:
            raise PostError(f"record.txt has no {key}")
    cell = 1.0 / record["bitrate"]
    wave = read_columns(folder / "marks.txt", ["time", "v(crest)", "v(trough)", "v(ready)"])
    level = record["vdd"] / 2
    ready = f2f.rising_edges(wave["time"], wave["v(ready)"], level)
    crest = f2f.rising_edges(wave["time"], wave["v(crest)"], level)
    trough = f2f.rising_edges(wave["time"], wave["v(trough)"], level)
    mark_times, mark_signs = f2f.merge_marks(crest, trough)
    true_cells, true_signs, local_cells = read_truth(name)
    true_signs = true_signs * (1 if record["polarity"] > 0 else -1)
    errors, worst = judge(name, mark_times, mark_signs, true_cells, true_signs,
                          record["record_start"], cell, local_cells)
    print(f"marks = {len(mark_times)}")
    print(f"extrema = {len(true_cells)}")
    print(f"bit_errors = {errors}")
    print(f"interval_error_pct = {worst:.4f}")
    if len(ready):
        print(f"ready_us = {ready[0] * 1e6:.3f}")
    if len(mark_times):
        delay = (mark_times[0] - (record["record_start"] + true_cells[0] * cell)) * 1e6
        print(f"first_mark_delay_us = {delay:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PostError as error:
        sys.exit(f"decode.py: {error}")
