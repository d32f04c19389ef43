"""F2F records, the head's EMF and the decoding of crest and trough marks.

Times are in bit cells unless a name says otherwise.
"""
import numpy as np

PW50 = 0.25
STEP = 0.01

RECORDS = {
    "long": "00000001101000001",
    "short": "110011",
    "swipe": "0000000011010010111001000",
}

# a swipe that slows from full speed to SLOWEST and back within the record
SLOWEST = 0.8


class DecodeError(ValueError):
    pass


def transitions(bits, first_sign=1):
    """Flux transition times and signs: one at every cell boundary, one more mid-cell for a 1."""
    times = []
    for index, bit in enumerate(bits):
        times.append(float(index))
        if bit == "1":
            times.append(index + 0.5)
    times.append(float(len(bits)))
    signs = first_sign * (-1.0) ** np.arange(len(times))
    return np.array(times), signs


def emf(time, times, signs):
    """Sum of Lorentzian pulses, one a transition."""
    shape = 1.0 / (1.0 + (2.0 * (time[:, None] - times[None, :]) / PW50) ** 2)
    return shape @ signs


def extrema(time, value, times, signs):
    """Times of the EMF's extrema next to each transition, refined by a parabola."""
    found = []
    for centre, sign in zip(times, signs):
        window = np.flatnonzero(np.abs(time - centre) < 0.25)
        peak = window[np.argmax(sign * value[window])]
        if 0 < peak < len(time) - 1:
            left, middle, right = value[peak - 1: peak + 2]
            curvature = left - 2 * middle + right
            shift = 0.5 * (left - right) / curvature if curvature != 0 else 0.0
            found.append(time[peak] + shift * (time[1] - time[0]))
        else:
            found.append(time[peak])
    return np.array(found)


def record(bits, first_sign=1, lead=2.0, tail=3.0, gap=None, second=None):
    """PWL points (time, normalised EMF) and the true extrema with their signs.

    With second, a second record follows after gap cells and starts with the
    polarity on which the first one ended.
    """
    times, signs = transitions(bits, first_sign)
    if second is not None:
        more_times, more_signs = transitions(second, signs[-1])
        times = np.concatenate([times, more_times + len(bits) + gap])
        signs = np.concatenate([signs, more_signs])
    times = times + lead
    end = times[-1] + tail
    fine = np.arange(0.0, end, STEP / 20)
    value_fine = emf(fine, times, signs)
    scale = value_fine.max() - value_fine.min()
    true_times = extrema(fine, value_fine, times, signs)
    time = np.arange(0.0, end + STEP / 2, STEP)
    value = emf(time, times, signs) / scale
    # fade the tails to exactly zero so the source holds still at both ends
    value *= np.clip(time / lead, 0, 1) * np.clip((end - time) / tail, 0, 1) ** 0.25
    value[0] = 0.0
    value[-1] = 0.0
    return time, value, true_times, signs


def swipe_record(bits, slowest=SLOWEST, lead=2.0, tail=3.0):
    """PWL points of a record read at a changing speed, its true extrema, signs and local cells.

    Speed is 1 at both ends and slowest in the middle. The flux transitions sit
    at fixed places along the stripe, so the head sees position x(t), the
    integral of speed, and an EMF of speed times the Lorentzian of x(t) less the
    transition's place. The scale makes the slowest stretch span 1 peak to
    peak, as a record read at that speed throughout would.
    """
    places, signs = transitions(bits)
    places = places + lead
    length = places[-1] + tail
    duration = length / (0.5 * (1 + slowest))
    fine = np.arange(0.0, 1.2 * duration, STEP / 20)
    speed = 1 - (1 - slowest) * 0.5 * (1 - np.cos(2 * np.pi * np.clip(fine / duration, 0, 1)))
    position = np.concatenate([[0.0], np.cumsum(0.5 * (speed[1:] + speed[:-1]) * np.diff(fine))])
    end = fine[np.searchsorted(position, length)]

    steady_time = np.arange(0.0, length, STEP / 20)
    steady = emf(steady_time, places, signs)
    scale = (steady.max() - steady.min()) * slowest

    def wave(time):
        x = np.interp(time, fine, position)
        v = np.interp(time, fine, speed)
        return v * emf_at(x, places, signs)

    inside = fine <= end
    value_fine = wave(fine[inside])
    crossings = np.interp(places, position, fine)
    true_times = []
    for centre, sign in zip(crossings, signs):
        window = np.flatnonzero(np.abs(fine[inside] - centre) < 0.3)
        peak = window[np.argmax(sign * value_fine[window])]
        left, middle, right = value_fine[peak - 1: peak + 2]
        curvature = left - 2 * middle + right
        shift = 0.5 * (left - right) / curvature if curvature != 0 else 0.0
        true_times.append(fine[peak] + shift * (fine[1] - fine[0]))
    true_times = np.array(true_times)
    local_cells = 1 / np.interp(true_times, fine, speed)

    time = np.arange(0.0, end + STEP / 2, STEP)
    value = wave(time) / scale
    value *= np.clip(time / lead, 0, 1) * np.clip((end - time) / tail, 0, 1) ** 0.25
    value[0] = 0.0
    value[-1] = 0.0
    return time, value, true_times, signs, local_cells


def emf_at(position, places, signs):
    """Sum of Lorentzian pulses along the stripe, at the head's positions."""
    shape = 1.0 / (1.0 + (2.0 * (position[:, None] - places[None, :]) / PW50) ** 2)
    return shape @ signs


def rising_edges(time, wave, level):
    """Times where wave rises through level, linearly interpolated."""
    wave = np.asarray(wave, dtype=float)
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def merge_marks(crest_times, trough_times):
    """Marks in time order with their sign, +1 for a crest and -1 for a trough."""
    marks = [(t, 1) for t in crest_times] + [(t, -1) for t in trough_times]
    marks.sort()
    return np.array([m[0] for m in marks]), np.array([m[1] for m in marks], dtype=int)


def decode(mark_times, mark_signs, cell):
    """F2F bits from successive marks: a long interval is a 0, two short ones a 1.

    An interval outside both windows, a short one left unpaired, or two marks of
    the same polarity in a row is decoded as an error bit ('x').
    """
    bits = []
    pending_short = False
    for index in range(1, len(mark_times)):
        interval = (mark_times[index] - mark_times[index - 1]) / cell
        if mark_signs[index] == mark_signs[index - 1]:
            bits.append("x")
            pending_short = False
            continue
        if 0.75 <= interval < 1.5:
            if pending_short:
                bits.append("x")
            bits.append("0")
            pending_short = False
        elif 0.25 <= interval < 0.75:
            if pending_short:
                bits.append("1")
            pending_short = not pending_short
        else:
            bits.append("x")
            pending_short = False
    if pending_short:
        bits.append("x")
    return "".join(bits)


def decode_tracking(mark_times, mark_signs, cell):
    """F2F bits as a card reader takes them, following the swipe speed.

    Each interval is judged against the length of the last bit decoded, as in
    decode, starting from the nominal cell.
    """
    bits = []
    reference = cell
    first_half = None
    for index in range(1, len(mark_times)):
        interval = mark_times[index] - mark_times[index - 1]
        ratio = interval / reference
        if mark_signs[index] == mark_signs[index - 1]:
            bits.append("x")
            first_half = None
            continue
        if 0.75 <= ratio < 1.5:
            if first_half is not None:
                bits.append("x")
            bits.append("0")
            reference = interval
            first_half = None
        elif 0.25 <= ratio < 0.75:
            if first_half is None:
                first_half = interval
            else:
                bits.append("1")
                reference = first_half + interval
                first_half = None
        else:
            bits.append("x")
            first_half = None
    if first_half is not None:
        bits.append("x")
    return "".join(bits)


def bit_errors(decoded, expected):
    """Positions that differ, plus every bit missing or extra."""
    errors = sum(1 for a, b in zip(decoded, expected) if a != b)
    return errors + abs(len(decoded) - len(expected))


def interval_errors(mark_times, mark_signs, true_times, true_signs, cell):
    """Error of each interval between successive marks against the head's, in % of a cell.

    cell may be one length or the local cell at each true extremum; an interval
    is then judged against the cell where it ends.

    The marks must pair one to one with the true extrema, in order and polarity;
    otherwise the intervals are not defined and DecodeError is raised.
    """
    if len(mark_times) != len(true_times):
        raise DecodeError(f"{len(mark_times)} marks for {len(true_times)} extrema")
    if np.any(np.asarray(mark_signs) != np.asarray(true_signs)):
        raise DecodeError("mark polarity differs from the head's")
    measured = np.diff(mark_times)
    true = np.diff(true_times)
    cells = np.broadcast_to(cell, np.shape(true_times))[1:]
    return 100.0 * np.abs(measured - true) / cells
