"""The read channel as equations, one function a block in the order the signal flows.

Signals are numpy arrays on a uniform time grid of step dt (s); voltages are in
volts, and out is taken from vref. The parameters come from parameters.measure.
"""
import sys
from pathlib import Path

import numpy as np
from scipy import signal as filters

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import f2f  # noqa: E402

MAGNITUDE_BITS = 5


def low_pass(value, pole_hz, dt):
    """First-order low-pass, exact for a signal held over each step, starting settled."""
    alpha = 1.0 - np.exp(-2.0 * np.pi * pole_hz * dt)
    state = filters.lfilter_zi([alpha], [1.0, alpha - 1.0]) * value[0]
    return filters.lfilter([alpha], [1.0, alpha - 1.0], value, zi=state)[0]


def head(emf, dt, p):
    """The head's R-L into the termination and the input switch: their gain and pole."""
    return p["head_gain"] * low_pass(emf, p["head_pole_hz"], dt)


def noise(count, dt, p, seed):
    """A seeded sequence at the head EMF whose density follows the .noise estimate.

    The one-sided density is interpolated on log scales between the analysis
    points, and is zero outside them.
    """
    generator = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(count, dt)
    table_f = np.asarray(p["noise_frequency_hz"], dtype=float)
    table_v = np.asarray(p["noise_density_v"], dtype=float)
    density = np.zeros_like(frequency)
    inside = (frequency >= table_f[0]) & (frequency <= table_f[-1])
    density[inside] = np.exp(np.interp(np.log(frequency[inside]), np.log(table_f), np.log(table_v)))
    # each bin carries density^2 times its width 1/(count dt), split between two gaussians
    amplitude = density * np.sqrt(count / (4.0 * dt))
    spectrum = amplitude * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    spectrum[0] = 0.0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2.0)
    return np.fft.irfft(spectrum, n=count)


def trim(p):
    """The offset search as the logic runs it, on the DAC's measured step.

    The sign is taken at code zero, then each magnitude bit from the MSB is kept
    while the output stays on the side that the sign corrects; the half-unit
    source opposes the correction during the search. The comparator trips at its
    own offset. Returns the code and the output offset after trim (V).
    """
    offset = p["offset_untrimmed_mv"] * 1e-3
    step = p["dac_step_mv"] * 1e-3 * p["preamp_gain"] * p["head_gain"]
    trip = p["cmp_offset_mv"] * 1e-3
    high = offset > trip
    direction = -1.0 if high else 1.0
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        seen = offset + direction * (trial - 0.5) * step
        if (seen > trip) == high:
            magnitude = trial
    return (1 if high else 0, magnitude), offset + direction * magnitude * step


def preamp(head_voltage, dt, p, offset):
    """Gain and closed-loop pole of the range in use, and the output offset after trim."""
    return p["preamp_gain"] * low_pass(head_voltage, p["preamp_pole_hz"], dt) + offset


def track_filter(out, dt, p):
    """The channel's RC between out and the tracker."""
    return low_pass(out, p["filter_pole_hz"], dt)


def arming(out, p):
    """The three-state latch: 0 idle after calibration, +1 crest above vref plus the crest
    threshold, -1 trough below vref less the trough threshold. Returns the state a sample."""
    above = out > p["arm_crest_mv"] * 1e-3
    below = out < -p["arm_trough_mv"] * 1e-3
    event = np.where(above, 1, np.where(below, -1, 0))
    index = np.flatnonzero(event)
    state = np.zeros(out.size, dtype=int)
    if index.size:
        held = np.zeros(out.size, dtype=int)
        held[index] = event[index]
        last = np.maximum.accumulate(np.where(held != 0, np.arange(out.size), 0))
        state = np.where(np.arange(out.size) >= index[0], event[last], 0)
    return state


def segments(time, state, side):
    """(start, end) of each stay in one arming state."""
    inside = (state == side).astype(int)
    change = np.diff(np.concatenate([[0], inside, [0]]))
    starts = np.flatnonzero(change == 1)
    ends = np.flatnonzero(change == -1)
    return [(time[a], time[b] if b < time.size else time[-1] + (time[1] - time[0])) for a, b in zip(starts, ends)]


def tracker_marks(time, signal, segments, margin, lag, droop, sign, pole_hz=None):
    """Marks of one side of the tracker in each of its arming states (start, end).

    The tracker sees in through its own bandwidth (a first-order pole). Within a
    state the hold follows the extremum of sign*in and drifts back by droop; a mark
    comes lag after sign*in first falls margin below the hold.
    """
    marks = []
    value = sign * np.asarray(signal, dtype=float)
    if pole_hz is not None:
        value = low_pass(value, pole_hz, time[1] - time[0])
    for start, end in segments:
        a, b = np.searchsorted(time, [start, end])
        if b - a < 2:
            continue
        t = time[a:b]
        v = value[a:b]
        hold = np.maximum.accumulate(v + droop * (t - t[0])) - droop * (t - t[0])
        below = np.flatnonzero(v < hold - margin)
        if not below.size:
            continue
        k = below[0]
        if k == 0:
            marks.append(t[0] + lag)
            continue
        gap_now = hold[k] - margin - v[k]
        gap_before = hold[k - 1] - margin - v[k - 1]
        share = -gap_before / (gap_now - gap_before)
        marks.append(t[k - 1] + share * (t[k] - t[k - 1]) + lag)
    return np.array(marks)


def tracker(time, out, state, p):
    """Crest and trough marks: each side sees out through its own bandwidth, its hold follows
    the extremum within its own arming state and droops back, and it marks once in falls its
    margin past the hold, after its lag."""
    crest = tracker_marks(time, out, segments(time, state, 1), p["crest_margin_mv"] * 1e-3,
                          p["crest_lag_us"] * 1e-6, p["crest_droop_mv_per_us"] * 1e3, 1, p["crest_pole_hz"])
    trough = tracker_marks(time, out, segments(time, state, -1), p["trough_margin_mv"] * 1e-3,
                           p["trough_lag_us"] * 1e-6, p["trough_droop_mv_per_us"] * 1e3, -1,
                           p["trough_pole_hz"])
    return crest, trough


def channel(time, emf, p, noise_seed=None):
    """Marks (times, signs) for a head EMF on a uniform time grid, with noise when seeded."""
    dt = time[1] - time[0]
    if noise_seed is not None:
        emf = emf + noise(emf.size, dt, p, noise_seed)
    _, offset = trim(p)
    out = preamp(head(emf, dt, p), dt, p, offset)
    state = arming(out, p)
    crest, trough = tracker(time, track_filter(out, dt, p), state, p)
    return f2f.merge_marks(crest, trough)
