#!/usr/bin/env python3
"""Plots the preamplifier's closed-loop gain and phase from the head EMF, in both ranges.

usage: plot_preamp.py [SPEC_FOLDER [OUT.png]] [--corner tt]
SPEC_FOLDER holds model_bits/CORNER_gain_sel_1.0/preamp/response.txt and the same for
gain_sel 0.0 (default build/signoff/channel/spec, output doc/plots/preamp_response.png).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import parameters  # noqa: E402
from runs import core_netlist, run_folder  # noqa: E402

RANGES = ((1, "38 dB (gain_sel 1)", "tab:blue"), (0, "28 dB (gain_sel 0)", "tab:orange"))


def main():
    options = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    options.add_argument("spec", nargs="?", default=ROOT / "build/signoff/channel/spec", type=Path)
    options.add_argument("output", nargs="?", default=ROOT / "doc/plots/preamp_response.png", type=Path)
    options.add_argument("--corner", default="tt")
    arguments = options.parse_args()

    curves = []
    netlists = set()
    for gain_sel, label, colour in RANGES:
        folder = run_folder(arguments.spec, "model_bits", arguments.corner, gain_sel)
        netlists.add(core_netlist(folder))
        table = parameters.read_table(folder / "preamp/response.txt",
                                      ["out_re", "out_im", "track_re", "track_im"])
        out = table["out_re"] + 1j * table["out_im"]
        track = table["track_re"] + 1j * table["track_im"]
        if np.any(np.abs(out) == 0) or np.any(np.abs(track) == 0):
            raise parameters.ParameterError(f"{folder / 'preamp/response.txt'} has a zero response")
        curves.append((table["x"], out, track, label, colour, folder.name))
    if len(netlists) != 1:
        raise parameters.ParameterError(f"the two ranges were run on different netlists ({', '.join(netlists)})")

    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for frequency, out, track, label, colour, _ in curves:
        flat, bandwidth = parameters.first_order_pole(frequency, out)
        gain.semilogx(frequency, 20 * np.log10(np.abs(out)), color=colour, lw=1.2,
                      label=f"{label}, out, {20 * np.log10(flat):.1f} dB, -3 dB at {bandwidth / 1e3:.0f} kHz")
        gain.semilogx(frequency, 20 * np.log10(np.abs(track)), color=colour, lw=0.8, ls="--",
                      label=f"{label}, tracker input")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(out))), color=colour, lw=1.2)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(track))), color=colour, lw=0.8, ls="--")
    gain.set_ylabel("gain from EMF (dB)")
    gain.grid(True, which="both", lw=0.3)
    gain.legend(loc="lower left", fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", lw=0.3)
    runs = " and ".join(name for *_, name in curves)
    gain.set_title(f"Preamplifier closed loop, head EMF to out and tracker input, {arguments.corner}, "
                   f"{netlists.pop()}\nmodel_bits block simulation (ac), runs {runs}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=100)


if __name__ == "__main__":
    try:
        main()
    except (parameters.ParameterError, OSError) as error:
        sys.exit(f"plot_preamp: {error}")
