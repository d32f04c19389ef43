#!/usr/bin/env python3
"""Plots one decoding run: the preamplifier output, the crest and trough pins and the head's extrema.

usage: plot_decode.py RUN_FOLDER RECORD OUT.png
RUN_FOLDER is a decode bench's run folder (marks.txt and record.txt, with v(xchannel.out) saved).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import decode  # noqa: E402
from runs import drawn_blocks  # noqa: E402


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    folder, record_name, output = Path(argv[1]), argv[2], argv[3]
    record = decode.read_values(folder / "record.txt")
    wave = decode.read_columns(folder / "marks.txt", ["time", "v(crest)", "v(trough)", "v(xchannel.out)"])
    cell = 1.0 / record["bitrate"]
    cells, signs, _ = decode.read_truth(record_name)
    extrema = (record["record_start"] + cells * cell) * 1e6
    time = wave["time"] * 1e6
    shown = time > record["record_start"] * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time[shown], wave["v(xchannel.out)"][shown], lw=1, label="preamplifier out")
    for when, sign in zip(extrema, signs):
        top.axvline(when, color="grey" if sign > 0 else "silver", lw=0.6)
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time[shown], wave["v(crest)"][shown], lw=1, label="crest")
    bottom.plot(time[shown], wave["v(trough)"][shown] + 2.2, lw=1, label="trough (offset)")
    bottom.set_xlabel("time (us)")
    bottom.set_yticks([])
    bottom.legend(loc="upper right", fontsize=8)
    top.set_title(f"{record_name} record, {record['bitrate'] / 1e3:g} kb/s ({drawn_blocks(folder)}, tt); "
                  "grey lines: head extrema", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
