import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import agree  # noqa: E402
import bits  # noqa: E402
import channel  # noqa: E402
import parameters  # noqa: E402
import records  # noqa: E402

CASES = Path(__file__).parent / "cases"


def model_parameters():
    return parameters.load(CASES / "model_parameters.json")


def lorentzian(time, centre, amplitude, pw50):
    return amplitude / (1 + (2 * (time - centre) / pw50) ** 2)


# gain and bandwidth

def test_preamp_gain_at_dc_and_pole():
    p = model_parameters()
    dt = 20e-9
    time = np.arange(0, 2e-3, dt)
    step = np.full(time.size, 1e-3)
    out = channel.preamp(step, dt, p, 0.0)
    assert out[-1] == pytest.approx(p["preamp_gain"] * 1e-3, rel=1e-3)
    # a sine at the pole comes out 3 dB down
    frequency = p["preamp_pole_hz"]
    sine = np.sin(2 * np.pi * frequency * time)
    settled = channel.preamp(sine, dt, p, 0.0)[time > 1e-3]
    assert settled.max() / p["preamp_gain"] == pytest.approx(1 / np.sqrt(2), rel=0.01)


def test_head_gain_and_offset_add():
    p = model_parameters()
    value = np.full(100, 2e-3)
    assert channel.head(value, 1e-7, p)[-1] == pytest.approx(2e-3 * p["head_gain"], rel=1e-6)
    out = channel.preamp(np.zeros(10), 1e-7, p, 0.015)
    assert out == pytest.approx(np.full(10, 0.015))


def test_pole_of_a_known_response():
    frequency = np.geomspace(100, 10e6, 200)
    response = 10 / (1 + 1j * frequency / 1e5)
    gain, pole = parameters.first_order_pole(frequency, response)
    assert gain == pytest.approx(10, rel=1e-3)
    assert pole == pytest.approx(1e5, rel=0.01)
    with pytest.raises(parameters.ParameterError):
        parameters.first_order_pole(frequency[:20], response[:20])


# offset after trim

@pytest.mark.parametrize("units", [10.3, -10.3, 3.7, -25.2])
def test_trim_leaves_half_a_step(units):
    p = dict(model_parameters(), cmp_offset_mv=0.0)
    step = p["dac_step_mv"] * 1e-3 * p["preamp_gain"] * p["head_gain"]
    p["offset_untrimmed_mv"] = units * step * 1e3
    (sign, magnitude), left = channel.trim(p)
    assert sign == (1 if units > 0 else 0)
    assert magnitude == round(abs(units))
    assert abs(left) <= 0.5 * step


def test_trim_saturates_beyond_the_span():
    p = dict(model_parameters(), cmp_offset_mv=0.0)
    step = p["dac_step_mv"] * 1e-3 * p["preamp_gain"] * p["head_gain"]
    p["offset_untrimmed_mv"] = -40 * step * 1e3
    (sign, magnitude), left = channel.trim(p)
    assert (sign, magnitude) == (0, 31)
    assert left == pytest.approx(-9 * step)


def test_trim_nulls_against_the_comparator_trip():
    p = dict(model_parameters(), offset_untrimmed_mv=0.0)
    step = p["dac_step_mv"] * p["preamp_gain"] * p["head_gain"]
    p["cmp_offset_mv"] = 3.2 * step
    _, left = channel.trim(p)
    assert abs(left * 1e3 - p["cmp_offset_mv"]) <= 0.5 * step


# arming and the tracker

def test_arming_states_follow_the_thresholds():
    p = dict(model_parameters(), arm_crest_mv=70.0, arm_trough_mv=60.0)
    out = np.array([0, 0.05, 0.08, 0.02, -0.05, -0.07, 0.0, 0.069, 0.071])
    assert channel.arming(out, p).tolist() == [0, 0, 1, 1, 1, -1, -1, -1, 1]


@pytest.mark.parametrize("sign", [1, -1])
def test_mark_delay_of_a_lorentzian(sign):
    dt = 5e-9
    time = np.arange(0, 60e-6, dt)
    amplitude, pw50, margin, lag = 0.15, 12.5e-6, 5e-3, 0.4e-6
    signal = sign * lorentzian(time, 30e-6, amplitude, pw50)
    marks = channel.tracker_marks(time, signal, [(10e-6, 60e-6)], margin, lag, 0.0, sign)
    expected = 30e-6 + pw50 / 2 * np.sqrt(margin / (amplitude - margin)) + lag
    assert len(marks) == 1
    assert marks[0] == pytest.approx(expected, abs=10e-9)
    # the other side's tracker, on this pulse, marks at once
    wrong = channel.tracker_marks(time, signal, [(10e-6, 60e-6)], margin, lag, 0.0, -sign)
    assert wrong[0] < 15e-6


def test_droop_delays_a_slow_mark_and_can_erase_it():
    dt = 50e-9
    time = np.arange(0, 2e-3, dt)
    signal = lorentzian(time, 1e-3, 0.15, 125e-6)
    held = channel.tracker_marks(time, signal, [(0.8e-3, 2e-3)], 5e-3, 0.0, 0.0, 1)
    drooping = channel.tracker_marks(time, signal, [(0.8e-3, 2e-3)], 5e-3, 0.0, 200.0, 1)
    assert drooping[0] > held[0] + 0.5e-6
    # a hold that droops faster than the pulse falls follows it down and never marks
    assert channel.tracker_marks(time, signal, [(0.8e-3, 2e-3)], 5e-3, 0.0, 2e3, 1).size == 0


def test_fit_recovers_margin_and_lag():
    dt = 50e-9
    time = np.arange(0, 200e-6, dt)
    signal = (lorentzian(time, 40e-6, 0.15, 12.5e-6) + lorentzian(time, 120e-6, 0.48, 12.5e-6))
    segments = [(25e-6, 80e-6), (100e-6, 190e-6)]
    marks = channel.tracker_marks(time, signal, segments, 6e-3, 0.5e-6, 0.0, 1, 2e6)
    margin, lag, pole, error = parameters.fit_side([(time, signal, segments, marks)], 0.0, 1)
    assert error < 0.05
    assert margin == pytest.approx(6.0, rel=0.3)


# noise

def test_noise_follows_the_density():
    p = dict(model_parameters(), noise_frequency_hz=[10.0, 1e6], noise_density_v=[20e-9, 20e-9])
    dt = 0.2e-6
    sequence = channel.noise(500_000, dt, p, seed=3)
    expected = 20e-9 * np.sqrt(1e6 - 10)
    assert sequence.std() == pytest.approx(expected, rel=0.03)
    assert np.array_equal(sequence, channel.noise(500_000, dt, p, seed=3))


# records and the decoder

@pytest.mark.parametrize("profile,growing", [("slowing", True), ("speeding", False)])
def test_speed_changes_in_both_directions(profile, growing):
    bits_ = "0" * 8 + "0110100111" + "0" * 8
    time, emf, true_times, signs, local = records.swipe(bits_, 10000.0, profile, 0.8, 4.0)
    cells = np.diff(true_times[:9])
    assert (cells[-1] > cells[0]) == growing
    assert (local[-1] > local[0]) == growing
    assert np.ptp(emf) == pytest.approx(4e-3 / 0.8, rel=0.1)
    decoded = channel.f2f.decode_tracking(true_times, signs, local[0])
    assert decoded == bits_


def test_decoder_catches_a_swapped_mark():
    bits_ = "0" * 8 + "1101" + "0" * 8
    _, _, true_times, signs, local = records.swipe(bits_, 10000.0, "dip", 0.8, 4.0)
    errors, worst = bits.judge(true_times, signs, true_times, signs, local, bits_)
    assert (errors, worst) == (0, 0.0)
    swapped = signs.copy()
    swapped[10] = -swapped[10]
    errors, worst = bits.judge(true_times, swapped, true_times, signs, local, bits_)
    assert errors > 0 and worst == bits.MISSED_PCT


def test_channel_decodes_a_clean_record():
    p = model_parameters()
    item = bits.plan(1, 1)[0]
    time, emf, true_times, signs, local = records.swipe(item["bits"], item["rate"], item["profile"],
                                                        bits.SLOWEST, 6.0)
    marks, mark_signs = channel.channel(time, emf, p)
    errors, worst = bits.judge(marks, mark_signs, true_times, signs, local, item["bits"])
    assert errors == 0
    assert worst < 5


def test_plan_keeps_the_head_inside_its_range():
    for gain_sel, (low, high) in bits.HEADS_MVPP.items():
        plans = bits.plan(gain_sel, 200)
        amplitudes = np.array([item["head_mvpp"] for item in plans])
        rates = np.array([item["rate"] for item in plans])
        assert amplitudes.min() == pytest.approx(low)
        assert amplitudes.max() / bits.SLOWEST == pytest.approx(high)
        assert rates.min() >= bits.RATES[0] and rates.max() <= bits.RATES[1]
        assert rates.min() * bits.SLOWEST >= 2000


# agreement

def test_interval_difference_known_answer():
    cell = 50e-6
    times = np.array([0, 50, 100, 125, 150]) * 1e-6
    signs = np.array([1, -1, 1, -1, 1])
    shifted = times + np.array([0, 0.5, 0, 0, -1.0]) * 1e-6
    assert agree.difference_pct((shifted, signs), (times, signs), cell) == pytest.approx(2.0)
    assert agree.difference_pct((times, signs), (shifted, signs), cell) == pytest.approx(2.0)
    assert agree.difference_pct((times[:-1], signs[:-1]), (times, signs), cell) == agree.UNPAIRED_PCT
    assert agree.difference_pct((times, -signs), (times, signs), cell) == agree.UNPAIRED_PCT


# parameter files and printed values

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text((CASES / "model_parameters.json").read_text()[:300])
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


@pytest.mark.parametrize("change", [{"arm_crest_mv": None}, {"preamp_gain": "high"},
                                    {"crest_margin_mv": float("nan")}, {"dac_step_mv": -0.4}])
def test_bad_parameter_fails(tmp_path, change):
    p = json.loads((CASES / "model_parameters.json").read_text())
    for key, value in change.items():
        if value is None:
            del p[key]
        else:
            p[key] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(p))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_tables_read_their_columns_and_fail_when_garbled(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text(" frequency out_re\n 100 2.0\n 200 1.5\n 400 1.0\n")
    table = parameters.read_table(path, ["out_re"])
    assert table["x"].tolist() == [100, 200, 400] and table["out_re"].tolist() == [2.0, 1.5, 1.0]
    for text in (" frequency out_re\n 100 2.0\n 200 nan\n 400 1.0\n", " frequency out_re\n 100 2.0\n",
                 " frequency out_re\n 100 2.0\n 200 x\n 400 1.0\n", ""):
        path.write_text(text)
        with pytest.raises(parameters.ParameterError):
            parameters.read_table(path, ["out_re"])
    with pytest.raises(parameters.ParameterError):
        parameters.read_table(tmp_path / "none.txt", ["out_re"])


def test_printed_values_are_read_once():
    assert parameters.values("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(parameters.ParameterError):
        parameters.values("a = 1.5\n", ["a", "b"])
    with pytest.raises(parameters.ParameterError):
        parameters.values("a = 1.5\na = 2\n", ["a"])
    with pytest.raises(parameters.ParameterError):
        parameters.values("a = nan\n", ["a"])


def test_commands_fail_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(parameters.ParameterError):
        parameters.setting("SIGNOFF_DIR")
