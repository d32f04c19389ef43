#!/usr/bin/env python3
"""Plots the model's worst interval error of each record against head amplitude and bit rate.

usage: plot_model_intervals.py [SPEC_FOLDER [OUT.png]] [--corner tt]
SPEC_FOLDER holds model_bits/CORNER_gain_sel_1.0/records.csv and command.log and the same for
gain_sel 0.0 (default build/signoff/channel/spec, output doc/plots/model_intervals.png).
"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import parameters  # noqa: E402
from runs import drawn_blocks, run_folder  # noqa: E402

RANGES = ((1, "38 dB (gain_sel 1)", "tab:blue"), (0, "28 dB (gain_sel 0)", "tab:orange"))
COLUMNS = ("fastest_rate", "profile", "head_mvpp_slowest", "bit_errors", "interval_error_pct")
NUMBERS = ("fastest_rate", "head_mvpp_slowest", "bit_errors", "interval_error_pct")


def read_records(folder):
    """Numeric columns of records.csv; its rows must match the records that the run printed."""
    path = folder / "records.csv"
    if not path.exists():
        raise parameters.ParameterError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise parameters.ParameterError(f"{path}: header is {reader.fieldnames}, not {', '.join(COLUMNS)}")
        rows = list(reader)
    table = {name: [] for name in NUMBERS}
    for line, row in enumerate(rows, start=2):
        for name in NUMBERS:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise parameters.ParameterError(f"{path}, line {line}: {name} is '{row[name]}'") from None
            if not math.isfinite(value) or value < 0:
                raise parameters.ParameterError(f"{path}, line {line}: {name} is {value}")
            table[name].append(value)

    log = folder / "command.log"
    if not log.exists():
        raise parameters.ParameterError(f"{log} is missing")
    printed = parameters.values(log.read_text(errors="replace"), ["records", "bit_errors"])
    if len(rows) != printed["records"] or not rows:
        raise parameters.ParameterError(f"{path} holds {len(rows)} records, the run printed {printed['records']:g}")
    if sum(table["bit_errors"]) != printed["bit_errors"]:
        raise parameters.ParameterError(f"{path} sums to {sum(table['bit_errors']):g} bit errors, "
                                        f"the run printed {printed['bit_errors']:g}")
    return {name: np.array(values) for name, values in table.items()}


def main():
    options = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    options.add_argument("spec", nargs="?", default=ROOT / "build/signoff/channel/spec", type=Path)
    options.add_argument("output", nargs="?", default=ROOT / "doc/plots/model_intervals.png", type=Path)
    options.add_argument("--corner", default="tt")
    arguments = options.parse_args()

    results = []
    netlists = set()
    for gain_sel, label, colour in RANGES:
        folder = run_folder(arguments.spec, "model_bits", arguments.corner, gain_sel)
        netlists.add(drawn_blocks(folder))
        results.append((read_records(folder), label, colour, folder.name))
    if len(netlists) != 1:
        raise parameters.ParameterError(f"the two ranges were run on different netlists ({', '.join(netlists)})")

    # a record with bit errors can carry the decoder's 100% for a lost interval, so the scale
    # is set by the clean records and the others are drawn at its top when they lie above it
    clean_worst = max(float(np.max(table["interval_error_pct"][table["bit_errors"] == 0], initial=0.0))
                      for table, *_ in results)
    top = 1.15 * clean_worst if clean_worst > 0 else 1.0

    figure, (by_head, by_rate) = plt.subplots(1, 2, figsize=(7, 4.4), sharey=True)
    for table, label, colour, _ in results:
        clean = table["bit_errors"] == 0
        errors = table["interval_error_pct"]
        worst = float(np.max(errors[clean], initial=0.0))
        failed = int(np.count_nonzero(~clean))
        print(f"{label}: {len(clean)} records, {failed} with bit errors, "
              f"worst interval error {worst:.3f}% in the records without")
        for axes, along in ((by_head, table["head_mvpp_slowest"]), (by_rate, table["fastest_rate"] / 1e3)):
            axes.plot(along[clean], errors[clean], ".", color=colour, ms=3,
                      label=f"{label}, {np.count_nonzero(clean)} records, worst {worst:.2f}%")
            if failed:
                axes.plot(along[~clean], np.minimum(errors[~clean], 0.97 * top), "x", color="red", ms=6,
                          label=f"{label}, {failed} with bit errors (worst {errors[~clean].max():.1f}%, "
                                "at the top when off scale)")
    by_head.set_xlabel("head amplitude at the slowest (mVpp)")
    by_head.set_ylabel("worst interval error of the record (% of cell)")
    by_rate.set_xlabel("fastest bit rate (kb/s)")
    by_rate.set_xscale("log")
    by_rate.set_xticks([2.5, 5, 10, 20])
    by_rate.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    by_rate.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    by_head.set_ylim(0, top)
    for axes in (by_head, by_rate):
        axes.grid(True, which="both", lw=0.3)
    handles, labels = by_head.get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=2, fontsize=7, frameon=False)
    runs = " and ".join(name for *_, name in results)
    figure.suptitle(f"Model of the channel, worst interval error of each record, {arguments.corner}, noise from .noise\n"
                    f"swipe speed down to 80% within each record, runs {runs}\n"
                    f"block parameters simulated with {netlists.pop()}", fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(arguments.output, dpi=100)


if __name__ == "__main__":
    try:
        main()
    except (parameters.ParameterError, OSError) as error:
        sys.exit(f"plot_model_intervals: {error}")
