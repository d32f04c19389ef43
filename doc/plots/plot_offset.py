#!/usr/bin/env python3
"""Plots the preamplifier's output offset before and after calibration over the mismatch samples.

usage: plot_offset.py [SPEC_FOLDER [OUT.png]] [--corner tt] [--samples N]
SPEC_FOLDER holds calibrate/CORNER_gain_sel_X_sample_N/run.log for both ranges (default
build/signoff/channel/spec, output doc/plots/offset_trim.png). Every range must hold samples 1 to N,
where N defaults to the samples of the specification's offset_trimmed row.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import parameters  # noqa: E402
from runs import drawn_blocks  # noqa: E402

LIMITS = ROOT / "signoff/channel.limits.toml"
ROW = "offset_trimmed"
FIGURES = ("offset_untrimmed_mv", "offset_trimmed_mv")
RANGES = ((1, "38 dB (gain_sel 1)", "tab:blue"), (0, "28 dB (gain_sel 0)", "tab:orange"))


def specification_row(path=LIMITS, name=ROW):
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise parameters.ParameterError(f"{path} has no single row {name} with a max")
    return rows[0]


def read_samples(spec, corner, gain_sel, count):
    """Untrimmed and trimmed offsets of samples 1 to count (mV), and the run folders."""
    bench = spec / "calibrate"
    if not bench.is_dir():
        raise parameters.ParameterError(f"{bench} is missing")
    pattern = re.compile(rf"^{re.escape(corner)}_gain_sel_{gain_sel}(?:\.0)?_sample_(\d+)$")
    folders = {}
    for path in bench.iterdir():
        found = pattern.match(path.name)
        if path.is_dir() and found:
            folders[int(found.group(1))] = path
    if sorted(folders) != list(range(1, count + 1)):
        raise parameters.ParameterError(
            f"{bench} holds samples {sorted(folders) or 'none'} for {corner}, gain_sel {gain_sel}, "
            f"not 1 to {count}")
    table = np.zeros((count, len(FIGURES)))
    for sample, path in folders.items():
        log = path / "run.log"
        if not log.exists():
            raise parameters.ParameterError(f"{log} is missing")
        try:
            printed = parameters.values(log.read_text(errors="replace"), FIGURES)
        except parameters.ParameterError as error:
            raise parameters.ParameterError(f"{log}: {error}") from None
        table[sample - 1] = [printed[name] for name in FIGURES]
    return table, [folders[sample] for sample in sorted(folders)]


def main():
    options = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    options.add_argument("spec", nargs="?", default=ROOT / "build/signoff/channel/spec", type=Path)
    options.add_argument("output", nargs="?", default=ROOT / "doc/plots/offset_trim.png", type=Path)
    options.add_argument("--corner", default="tt")
    options.add_argument("--samples", type=int)
    arguments = options.parse_args()

    row = specification_row()
    limit = float(row["max"])
    count = arguments.samples or int(row.get("samples", 0))
    if count < 1:
        raise parameters.ParameterError(f"no sample count: {ROW} in {LIMITS} gives none and --samples is unset")

    results = []
    netlists = set()
    for gain_sel, label, colour in RANGES:
        table, folders = read_samples(arguments.spec, arguments.corner, gain_sel, count)
        netlists.update(drawn_blocks(folder) for folder in folders)
        results.append((table, label, colour))
    if len(netlists) != 1:
        raise parameters.ParameterError(f"the samples were run on different netlists ({', '.join(netlists)})")

    figure, axes = plt.subplots(figsize=(7, 4))
    samples = np.arange(1, count + 1)
    width = 0.18
    for index, (table, label, colour) in enumerate(results):
        shift = (index - 0.5) * 2.2 * width
        worst = int(np.argmax(table[:, 1]))
        axes.plot(samples + shift, table[:, 0], "o", mfc="none", mec=colour, ms=5,
                  label=f"{label}, before trim, {table[:, 0].min():.1f} to {table[:, 0].max():.1f} mV")
        axes.plot(samples + shift, table[:, 1], "o", color=colour, ms=5,
                  label=f"{label}, after trim, worst {table[worst, 1]:.1f} mV (sample {worst + 1})")
        axes.vlines(samples + shift, table[:, 1], table[:, 0], color=colour, lw=0.6)
        print(f"{label}: untrimmed {table[:, 0].min():.2f} to {table[:, 0].max():.2f} mV, "
              f"trimmed worst {table[worst, 1]:.2f} mV in sample {worst + 1}")
    axes.axhline(limit, color="red", lw=1, ls="--", label=f"specification, after trim: {limit:g} mV")
    axes.set_xticks(samples)
    axes.set_xlabel("mismatch sample (fixed seed)")
    axes.set_ylabel("output offset, magnitude (mV)")
    axes.set_ylim(bottom=0)
    axes.grid(True, axis="y", lw=0.3)
    axes.legend(loc="upper right", fontsize=7)
    axes.set_title(f"Preamplifier output offset before and after calibration, {arguments.corner}, "
                   f"{count} mismatch samples a range\ncalibrate bench, {netlists.pop()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=100)


if __name__ == "__main__":
    try:
        main()
    except (parameters.ParameterError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plot_offset: {error}")
