#!/usr/bin/env python3
"""model_bits: random card records through the model, at the corner and range that signoff sets.

Prints bit_errors over every record and the worst crest-to-trough interval error
as a share of the local bit cell. Noise is a seeded sequence from the .noise
estimate of the preamplifier with the head in front; ngspice's devices make no
noise in a transient, so the noise figure is an estimate.
"""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
import parameters  # noqa: E402
import records  # noqa: E402
from channel import f2f  # noqa: E402

RANDOM_BITS = 100_000
PAYLOAD = 200
LEADING_ZEROS = 24
SLOWEST = 0.8
RATES = (2500.0, 20000.0)
HEADS_MVPP = {1: (4.0, 12.0), 0: (12.0, 36.0)}
MISSED_PCT = 100.0


def plan(gain_sel, count, seed=7):
    """Each record's bits, profile, fastest bit rate and head amplitude (at its slowest)."""
    generator = np.random.default_rng(seed)
    low, high = HEADS_MVPP[gain_sel]
    profiles = list(records.PROFILES)
    plans = []
    for index in range(count):
        payload = "".join(generator.choice(["0", "1"], PAYLOAD))
        zeros = "0" * LEADING_ZEROS
        rate = float(np.exp(generator.uniform(np.log(RATES[0]), np.log(RATES[1]))))
        # a fifth of the records at each end of the range, the rest between
        pick = generator.uniform()
        if pick < 0.2:
            amplitude = low
        elif pick < 0.4:
            amplitude = SLOWEST * high
        else:
            amplitude = generator.uniform(low, SLOWEST * high)
        plans.append({"bits": zeros + payload + zeros, "profile": profiles[index % len(profiles)],
                      "rate": rate, "head_mvpp": amplitude, "seed": 1000 * (gain_sel + 1) + index})
    return plans


def judge(mark_times, mark_signs, true_times, true_signs, local_cells, bits):
    """Bit errors by a decoder that follows the speed, and the worst interval error (%)."""
    decoded = f2f.decode_tracking(mark_times, mark_signs, local_cells[0])
    errors = f2f.bit_errors(decoded, bits)
    try:
        found = f2f.interval_errors(mark_times, mark_signs, true_times, true_signs, local_cells)
        worst = float(found.max())
    except f2f.DecodeError:
        worst = MISSED_PCT
    return errors, worst


def run(p, gain_sel, count, noise_on=True, table=None):
    total_errors = 0
    worst = 0.0
    failed = 0
    rows = []
    for item in plan(gain_sel, count):
        time, emf, true_times, signs, local = records.swipe(item["bits"], item["rate"], item["profile"],
                                                            SLOWEST, item["head_mvpp"])
        marks, mark_signs = channel.channel(time, emf, p, item["seed"] if noise_on else None)
        errors, interval = judge(marks, mark_signs, true_times, signs, local, item["bits"])
        total_errors += errors
        failed += errors > 0
        worst = max(worst, interval)
        rows.append((item["rate"], item["profile"], item["head_mvpp"], errors, interval))
    if table:
        with open(table, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["fastest_rate", "profile", "head_mvpp_slowest", "bit_errors", "interval_error_pct"])
            writer.writerows(rows)
    return total_errors, worst, failed


def main():
    folder = Path(parameters.setting("SIGNOFF_DIR"))
    gain_sel = int(parameters.gain_sel())
    p = parameters.measure(folder)
    parameters.save(p, folder / "parameters.json")
    count = RANDOM_BITS // PAYLOAD
    errors, worst, failed = run(p, gain_sel, count, table=folder / "records.csv")
    print(f"records = {count}")
    print(f"random_bits = {count * PAYLOAD}")
    print(f"bit_errors = {errors}")
    print(f"records_with_errors = {failed}")
    print(f"interval_error_pct = {worst:.4f}")
    _, offset = channel.trim(p)
    print(f"offset_trimmed_mv = {1e3 * offset:.3f}")
    for key in ("arm_crest_mv", "arm_trough_mv", "crest_margin_mv", "trough_margin_mv", "crest_lag_us",
                "trough_lag_us", "crest_droop_mv_per_us", "trough_droop_mv_per_us", "preamp_gain",
                "preamp_pole_hz"):
        print(f"{key} = {p[key]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (parameters.ParameterError, OSError) as error:
        sys.exit(f"model_bits: {error}")
