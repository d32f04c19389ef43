#!/usr/bin/env python3
"""Plots the input-referred noise density at the head EMF in both ranges, with its rms over the band.

usage: plot_noise.py [SPEC_FOLDER [OUT.png]] [--corner tt]
SPEC_FOLDER holds model_bits/CORNER_gain_sel_1.0/preamp/noise.txt and the same for
gain_sel 0.0 (default build/signoff/channel/spec, output doc/plots/input_noise.png).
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

# the two ranges lie almost on one curve, so the second is dashed over the first
RANGES = ((1, "38 dB (gain_sel 1)", "tab:blue", "-"), (0, "28 dB (gain_sel 0)", "tab:orange", "--"))
BAND_HZ = (100.0, 50e3)


def band_rms(frequency, density, band=BAND_HZ):
    """rms over band of a density sampled on a log grid, interpolated log-log between the points."""
    low, high = band
    if frequency[0] > low or frequency[-1] < high:
        raise parameters.ParameterError(f"the noise sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) "
                                        f"does not span {low:g} to {high:g} Hz")
    if np.any(density <= 0):
        raise parameters.ParameterError("the noise density is not positive")
    fine = np.geomspace(low, high, 4001)
    shape = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(density)))
    return float(np.sqrt(np.trapezoid(shape ** 2, fine)))


def main():
    options = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    options.add_argument("spec", nargs="?", default=ROOT / "build/signoff/channel/spec", type=Path)
    options.add_argument("output", nargs="?", default=ROOT / "doc/plots/input_noise.png", type=Path)
    options.add_argument("--corner", default="tt")
    arguments = options.parse_args()

    curves = []
    netlists = set()
    for gain_sel, label, colour, style in RANGES:
        folder = run_folder(arguments.spec, "model_bits", arguments.corner, gain_sel)
        netlists.add(core_netlist(folder))
        table = parameters.read_table(folder / "preamp/noise.txt", ["inoise_spectrum"])
        rms = band_rms(table["x"], table["inoise_spectrum"])
        curves.append((table["x"], table["inoise_spectrum"], rms, label, colour, style, folder.name))
    if len(netlists) != 1:
        raise parameters.ParameterError(f"the two ranges were run on different netlists ({', '.join(netlists)})")

    figure, axes = plt.subplots(figsize=(7, 4))
    axes.axvspan(*BAND_HZ, color="0.92", lw=0)
    for frequency, density, rms, label, colour, style, _ in curves:
        axes.loglog(frequency, density, color=colour, lw=1.2, ls=style,
                    label=f"{label}, {rms * 1e6:.2f} uVrms over {BAND_HZ[0]:g} Hz to {BAND_HZ[1] / 1e3:g} kHz")
        print(f"{label}: {rms * 1e6:.3f} uVrms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise at the head EMF (V/sqrt(Hz))")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="upper right", fontsize=8, title="shaded: band of the rms", title_fontsize=8)
    runs = " and ".join(name for *_, name in curves)
    axes.set_title(f"Input-referred noise at the head EMF, {arguments.corner}, {netlists.pop()}\n"
                   f".noise estimate, model_bits block simulation, runs {runs}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=100)


if __name__ == "__main__":
    try:
        main()
    except (parameters.ParameterError, OSError) as error:
        sys.exit(f"plot_noise: {error}")
