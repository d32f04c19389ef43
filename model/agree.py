#!/usr/bin/env python3
"""model_agree: one record through the model and through the transistor channel.

The record is the long one (00000001101000001) at 20 kb/s, 4 mVpp, in the 38 dB
range. The transistor run is the channel deck with the calibration logic, and the
model runs without noise, as the transient does. Prints the worst difference of
crest-to-trough intervals as a share of the bit cell.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
import parameters  # noqa: E402
import records  # noqa: E402
from channel import ROOT, f2f  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import decode  # noqa: E402

GAIN_SEL = 1
HEAD_MVPP = 4.0
BITRATE = 20000.0
# a record whose marks do not pair one to one disagrees by a whole cell or more
UNPAIRED_PCT = 100.0


def read_pwl(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1]


def transistor_marks(folder):
    """Marks of the channel deck run in folder, and the record's start."""
    work = folder / "channel"
    work.mkdir(exist_ok=True)
    deck = parameters.compose(ROOT / "model/decks/channel.sp", work)
    parameters.run(deck, work)
    record = decode.read_values(work / "record.txt")
    wave = decode.read_columns(work / "marks.txt", ["time", "v(crest)", "v(trough)", "v(ready)"])
    level = record["vdd"] / 2
    crest = f2f.rising_edges(wave["time"], wave["v(crest)"], level)
    trough = f2f.rising_edges(wave["time"], wave["v(trough)"], level)
    return f2f.merge_marks(crest, trough), record["record_start"]


def model_marks(p, start):
    cells, values = read_pwl(ROOT / "benches/stimuli/long.pwl")
    time, emf = records.fixed(cells, values, BITRATE, start, HEAD_MVPP)
    return channel.channel(time, emf, p)


def difference_pct(model, transistor, cell):
    """Worst difference of successive-mark intervals, in % of the cell."""
    (model_times, model_signs), (transistor_times, transistor_signs) = model, transistor
    if len(model_times) != len(transistor_times) or np.any(model_signs != transistor_signs):
        return UNPAIRED_PCT
    if len(model_times) < 2:
        return UNPAIRED_PCT
    return float(np.max(np.abs(np.diff(model_times) - np.diff(transistor_times))) / cell * 100)


def main():
    folder = Path(parameters.setting("SIGNOFF_DIR"))
    if int(parameters.gain_sel()) != GAIN_SEL:
        raise parameters.ParameterError("model_agree runs in the 38 dB range only")
    p = parameters.measure(folder)
    parameters.save(p, folder / "parameters.json")
    transistor, start = transistor_marks(folder)
    model = model_marks(p, start)
    cell = 1 / BITRATE
    print(f"transistor_marks = {len(transistor[0])}")
    print(f"model_marks = {len(model[0])}")
    print(f"interval_diff_pct = {difference_pct(model, transistor, cell):.4f}")
    if len(model[0]) == len(transistor[0]) and len(model[0]):
        shift = np.mean(model[0] - transistor[0]) * 1e6
        print(f"mean_mark_shift_us = {shift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (parameters.ParameterError, decode.PostError, OSError, ValueError) as error:
        sys.exit(f"model_agree: {error}")
