"""Card records read at a speed that changes within the record.

The flux transitions sit at fixed places along the stripe. The head sees the
position x(t), the integral of the speed, and an EMF of the speed times the sum of
Lorentzian pulses (PW50 a quarter of a cell) at x(t), so its amplitude follows
the speed and its pulse width the inverse.
"""
import sys
from pathlib import Path

import numpy as np
from scipy import signal as filters

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import f2f  # noqa: E402

DX = 0.0025
REACH = 30.0
LEAD = 2.0
TAIL = 3.0
STEP_CELLS = 0.005
MAX_STEP = 1e-6

# speed along the record, as a share of the slowdown: 0 at full speed, 1 at the slowest
PROFILES = {
    "slowing": lambda u: u,
    "speeding": lambda u: 1.0 - u,
    "dip": lambda u: np.sin(np.pi * u) ** 2,
    "bump": lambda u: np.cos(np.pi * u) ** 2,
}


def flux_pulses(bits):
    """Normalised EMF along the stripe (one unit peak to peak at constant speed), its grid,
    and the transitions' places and signs, all in cells."""
    places, signs = f2f.transitions(bits)
    places = places + LEAD
    length = places[-1] + TAIL
    position = np.arange(0.0, length + DX / 2, DX)
    impulses = np.zeros(position.size)
    impulses[np.rint(places / DX).astype(int)] = signs
    offsets = np.arange(-REACH, REACH + DX / 2, DX)
    kernel = 1.0 / (1.0 + (2.0 * offsets / f2f.PW50) ** 2)
    value = filters.fftconvolve(impulses, kernel, mode="same")
    return position, value / (value.max() - value.min()), places, signs


def swipe(bits, fastest_rate, profile, slowest=0.8, head_mvpp=1.0):
    """Time grid, EMF (V), true extrema (s), their signs and local cells (s).

    fastest_rate is the bit rate at full speed; the speed falls to slowest of it
    as the profile says. head_mvpp is the span the record would have if read at
    its slowest speed throughout, so the fastest stretch spans head_mvpp/slowest.
    """
    if not 0 < slowest <= 1:
        raise ValueError("slowest must lie in (0, 1]")
    shape = PROFILES[profile]
    position, pulses, places, signs = flux_pulses(bits)
    speed = fastest_rate * (1.0 - (1.0 - slowest) * shape(position / position[-1]))
    elapsed = np.concatenate([[0.0], np.cumsum(DX * 0.5 * (1 / speed[1:] + 1 / speed[:-1]))])

    dt = min(STEP_CELLS / fastest_rate, MAX_STEP)
    time = np.arange(0.0, elapsed[-1], dt)
    x = np.interp(time, elapsed, position)
    v = np.interp(time, elapsed, speed)
    emf = head_mvpp * 1e-3 * (v / (slowest * fastest_rate)) * np.interp(x, position, pulses)

    true_times = []
    for place, sign in zip(places, signs):
        centre = np.interp(place, position, elapsed)
        cell = 1.0 / np.interp(place, position, speed)
        a, b = np.searchsorted(time, [centre - 0.3 * cell, centre + 0.3 * cell])
        peak = a + int(np.argmax(sign * emf[a:b]))
        left, middle, right = emf[peak - 1: peak + 2]
        curvature = left - 2 * middle + right
        shift = 0.5 * (left - right) / curvature if curvature != 0 else 0.0
        true_times.append(time[peak] + shift * dt)
    true_times = np.array(true_times)
    local_cells = 1.0 / np.interp(true_times, elapsed, speed)
    return time, emf, true_times, signs, local_cells


def fixed(times, values, bitrate, start, head_mvpp, step_cells=STEP_CELLS):
    """A PWL record written in cells and head_mvpp units, on a uniform grid in seconds."""
    dt = min(step_cells / bitrate, MAX_STEP)
    stop = start + times[-1] / bitrate
    time = np.arange(0.0, stop, dt)
    emf = head_mvpp * 1e-3 * np.interp(time, start + np.asarray(times) / bitrate, values, left=0.0, right=0.0)
    return time, emf
