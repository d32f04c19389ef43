"""Block simulations that give the model its parameters, at the corner that signoff sets.

Every deck is run through $SIGNOFF_HEADER (models, temperature, vdd, vref) and
$SIGNOFF_NETLIST (the blocks as signoff configures them, the core extracted).
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import decode  # noqa: E402
import f2f  # noqa: E402
from channel import tracker_marks  # noqa: E402

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__and2_1")
TRACKER_GRID = 50e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# every key that a parameter file must hold, with its unit
KEYS = {
    "corner": "",
    "vdd": "V",
    "gain_sel": "",
    "head_gain": "",
    "head_pole_hz": "Hz",
    "preamp_gain": "",
    "preamp_pole_hz": "Hz",
    "filter_pole_hz": "Hz",
    "offset_untrimmed_mv": "mV",
    "dac_step_mv": "mV",
    "cmp_offset_mv": "mV",
    "arm_crest_mv": "mV",
    "arm_trough_mv": "mV",
    "crest_margin_mv": "mV",
    "trough_margin_mv": "mV",
    "crest_lag_us": "us",
    "trough_lag_us": "us",
    "crest_pole_hz": "Hz",
    "trough_pole_hz": "Hz",
    "crest_droop_mv_per_us": "mV/us",
    "trough_droop_mv_per_us": "mV/us",
    "noise_frequency_hz": "Hz",
    "noise_density_v": "V/sqrt(Hz)",
}


class ParameterError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ParameterError(f"{name} is not set; the model runs as a signoff command bench")
    return value


def kit_cells(names=KIT_CELLS):
    """The kit's subcircuits that the rigs use beside the configured netlist."""
    path = Path(setting("PDK_ROOT")) / KIT_SPICE
    text = path.read_text()
    blocks = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends[^\n]*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            raise ParameterError(f"{path} has no {name}")
        blocks.append(found.group(0))
    return "\n".join(blocks) + "\n"


def compose(deck, folder, params=None):
    """A runnable copy of deck in folder, with the header, the netlist and the kit cells."""
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    (folder / "kit_cells.spice").write_text(kit_cells())
    head = [title,
            f".include {setting('SIGNOFF_HEADER')}",
            f".include {setting('SIGNOFF_NETLIST')}",
            f".include {folder / 'kit_cells.spice'}"]
    for key, value in (params or {}).items():
        head.append(f".param {key}={value}")
    # a deck may write .param vdd={vdd}, which needs the corner's value again after it
    tail = [f".param vdd={setting('SIGNOFF_VDD')} vref={setting('SIGNOFF_VREF')}"]
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1] + tail + [".end"]
    else:
        body = body + tail
    text = "\n".join(head + body).replace("$ROOT", str(ROOT)) + "\n"
    target = folder / Path(deck).name
    target.write_text(text)
    return target


def run(deck, folder):
    """Runs ngspice on one thread in folder; its output, or ParameterError."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, capture_output=True, text=True)
    log = folder / (Path(deck).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ParameterError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"^\s*(error|.*fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise ParameterError(f"{deck}: {line.strip()}; see {log}")
    return result.stdout


def values(text, names):
    """Values printed as 'name = number'; each name must appear exactly once, as a number."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(hits) != 1 or not re.fullmatch(NUMBER, hits[0]):
            raise ParameterError(f"{name} printed {len(hits)} times, as {hits[:2]}")
        found[name] = float(hits[0])
    return found


def read_table(path, columns):
    """Columns of a wrdata file with vector names, read as the decoding post reads its marks, and
    its first column (time or frequency) as x; every value must be finite."""
    path = Path(path)
    try:
        first = path.read_text().split("\n", 1)[0].split()[:1]
        table = decode.read_columns(path, first + list(columns))
    except (OSError, decode.PostError) as error:
        raise ParameterError(str(error)) from None
    if not first or not all(np.all(np.isfinite(column)) for column in table.values()):
        raise ParameterError(f"{path}: values are missing or not finite")
    return {"x": table[first[0]], **{column: table[column] for column in columns}}


def first_order_pole(frequency, response):
    """Pole of a first-order low-pass fitted to a complex response: gain at the lowest
    frequency, pole where the magnitude has fallen by 3 dB."""
    magnitude = np.abs(response)
    flat = magnitude[0]
    below = np.flatnonzero(magnitude < flat / np.sqrt(2))
    if flat <= 0 or not below.size or below[0] == 0:
        raise ParameterError("the response has no -3 dB point inside the sweep")
    k = below[0]
    # interpolate on a log frequency scale
    a, b = magnitude[k - 1] / flat, magnitude[k] / flat
    share = (a - 1 / np.sqrt(2)) / (a - b)
    pole = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return float(flat), float(pole)


def preamp_parameters(folder):
    deck = compose(ROOT / "model/decks/preamp.sp", folder, {"gain_sel": int(gain_sel())})
    text = run(deck, folder)
    printed = values(text, ["offset_mv", "dc_gain", "dac_step_mv", "model_deck_done"])
    table = read_table(folder / "response.txt", ["head_re", "head_im", "out_re", "out_im", "track_re", "track_im"])
    frequency = table["x"]
    head = table["head_re"] + 1j * table["head_im"]
    out = table["out_re"] + 1j * table["out_im"]
    head_gain, head_pole = first_order_pole(frequency, head)
    preamp_gain, preamp_pole = first_order_pole(frequency, out / head)
    track = table["track_re"] + 1j * table["track_im"]
    _, filter_pole = first_order_pole(frequency, track / out)
    noise = read_table(folder / "noise.txt", ["inoise_spectrum"])
    return {
        "head_gain": head_gain,
        "head_pole_hz": head_pole,
        "preamp_gain": preamp_gain,
        "preamp_pole_hz": preamp_pole,
        "filter_pole_hz": filter_pole,
        "offset_untrimmed_mv": printed["offset_mv"],
        "dac_step_mv": printed["dac_step_mv"],
        "noise_frequency_hz": noise["x"].tolist(),
        "noise_density_v": noise["inoise_spectrum"].tolist(),
    }


def comparator_parameters(folder):
    deck = compose(ROOT / "model/decks/comparator.sp", folder)
    text = run(deck, folder)
    printed = values(text, ["arm_crest_mv", "arm_trough_mv", "cmp_offset_mv"])
    return printed


def states(time, wave, level):
    """Intervals (start, end) where wave lies above level."""
    rises = f2f.rising_edges(time, wave, level)
    falls = f2f.rising_edges(time, -np.asarray(wave), -level)
    segments = []
    for start in rises:
        later = falls[falls > start]
        segments.append((start, later[0] if later.size else time[-1]))
    return segments


def pair_marks(model, measured, limit):
    """Each measured mark with the model mark nearest it, within limit seconds."""
    if not len(model):
        return None
    index = np.abs(measured[:, None] - model[None, :]).argmin(axis=1)
    difference = model[index] - measured
    if np.any(np.abs(difference) > limit) or len(set(index)) != len(index):
        return None
    return difference


def fit_side(runs, droop, sign):
    """Margin (mV), lag (us) and bandwidth (Hz) that put the model's marks on the transistor
    marks of every run (time, in, arming states, marks), and the largest remaining difference
    (us). A run with noise at in makes the bandwidth matter: a wide one lets noise dips fire
    marks early."""
    def residual(x, pole):
        differences = []
        for time, signal, segments, marks in runs:
            model = tracker_marks(time, signal, segments, x[0] * 1e-3, x[1] * 1e-6, droop, sign, pole)
            difference = pair_marks(model, marks, 100e-6)
            differences.append(np.full(len(marks), 100.0) if difference is None else difference * 1e6)
        return np.concatenate(differences)

    best = None
    for pole in np.geomspace(20e3, 10e6, 19):
        for margin in (2.0, 5.0, 10.0):
            found = optimize.least_squares(residual, [margin, 0.2], args=(pole,),
                                           bounds=([0.05, -3.0], [60.0, 5.0]), diff_step=1e-3)
            if best is None or found.cost < best[0].cost:
                best = (found, pole)
    found, pole = best
    error = np.abs(residual(found.x, pole)).max()
    if error >= 100.0:
        raise ParameterError("the tracker's marks could not be paired with the model's")
    return found.x[0], found.x[1], pole, error


def droop_rate(time, hold, marks, next_arms, sign):
    """Largest drift of the hold back towards in after each mark, until the next arming, in V/s."""
    rates = []
    for mark in marks:
        later = next_arms[next_arms > mark]
        if not later.size:
            continue
        start, end = mark + 20e-6, later[0] - 2e-6
        if end - start < 10e-6:
            continue
        a, b = np.interp([start, end], time, hold)
        rates.append(max(0.0, -sign * (b - a) / (end - start)))
    if not rates:
        raise ParameterError("no hold interval to take the droop from")
    return max(rates)


def tracker_noise(p):
    """RMS noise at the tracker's input (V): the .noise density at the head through the model's
    head, preamplifier and filter."""
    frequency = np.asarray(p["noise_frequency_hz"])
    density = np.asarray(p["noise_density_v"])
    gain = p["head_gain"] * p["preamp_gain"] / np.sqrt((1 + (frequency / p["head_pole_hz"]) ** 2)
                                                     * (1 + (frequency / p["preamp_pole_hz"]) ** 2)
                                                     * (1 + (frequency / p["filter_pole_hz"]) ** 2))
    return float(np.sqrt(np.trapezoid((density * gain) ** 2, frequency)))


TRACKER_NAMES = ["v(in)", "v(vref)", "v(arm_c)", "v(arm_t)", "v(crest)", "v(trough)",
                 "v(xdut.crest_hold)", "v(xdut.trough_hold)"]


def tracker_run(folder, sigma, pole):
    """One run of the tracker bench's rig with a noise of sigma (V) at in; its waveforms on a
    uniform grid, the noise that it printed, and the marks of each side."""
    folder.mkdir(exist_ok=True)
    rig = (ROOT / "benches/tracker_rig.inc").read_text()
    source = "bin in_src 0 v={"
    if rig.count(source) != 1:
        raise ParameterError("the tracker rig's in source is not where the model adds its noise")
    (folder / "rig_noisy.inc").write_text(rig.replace(source, source + "v(in_noise) + "))
    deck = compose(ROOT / "model/decks/tracker.sp", folder,
                   {"noise_sigma": f"{sigma:.6g}", "noise_pole": f"{pole:.6g}"})
    printed = values(run(deck, folder), ["model_deck_done", "noise_mv"])
    table = read_table(folder / "tracker.txt", TRACKER_NAMES)
    # the model's filters need a uniform grid
    time = np.arange(table["x"][0], table["x"][-1], TRACKER_GRID)
    table = {name: np.interp(time, table["x"], table[name]) for name in TRACKER_NAMES}
    level = float(setting("SIGNOFF_VDD")) / 2
    result = {"time": time, "table": table, "level": level, "noise_mv": printed["noise_mv"],
              "signal": table["v(in)"] - table["v(vref)"]}
    for side, name in (("crest", "v(crest)"), ("trough", "v(trough)"),
                       ("arm_crest", "v(arm_c)"), ("arm_trough", "v(arm_t)")):
        result[side] = f2f.rising_edges(time, table[name], level)
    if len(result["crest"]) < 3 or len(result["trough"]) < 3:
        raise ParameterError(f"the tracker marked {len(result['crest'])} crests and "
                             f"{len(result['trough'])} troughs")
    return result


def tracker_parameters(folder, preamp):
    """Margin, lag, bandwidth and droop of each side, fitted to two runs of the tracker bench's
    rig: one as the bench runs it, and one with a seeded noise at in near the noise that the
    tracker sees in the channel."""
    sigma = tracker_noise(preamp)
    pole = min(preamp["preamp_pole_hz"], preamp["filter_pole_hz"])
    # a held gaussian of step ts through a pole of time constant tau keeps this share of its sigma
    decay = np.exp(-0.5e-6 * 2 * np.pi * pole)
    share = np.sqrt((1 - decay) / (1 + decay))
    clean = tracker_run(folder / "clean", 0.0, pole)
    noisy = tracker_run(folder / "noisy", sigma / share, pole)
    result = {}
    for side, sign, hold, arm, other in (("crest", 1, "v(xdut.crest_hold)", "v(arm_c)", "arm_trough"),
                                         ("trough", -1, "v(xdut.trough_hold)", "v(arm_t)", "arm_crest")):
        droop = droop_rate(clean["time"], clean["table"][hold], clean[side], clean[other], sign)
        runs = [(r["time"], r["signal"], states(r["time"], r["table"][arm], r["level"]), r[side])
                for r in (clean, noisy)]
        margin, lag, side_pole, error = fit_side(runs, droop, sign)
        result[f"{side}_margin_mv"] = float(margin)
        result[f"{side}_lag_us"] = float(lag)
        result[f"{side}_pole_hz"] = float(side_pole)
        result[f"{side}_droop_mv_per_us"] = droop * 1e-3
        result[f"{side}_fit_us"] = float(error)
    result["tracker_noise_mv"] = noisy["noise_mv"]
    return result


def gain_sel():
    value = float(os.environ.get("SIGNOFF_GAIN_SEL", "1"))
    if value not in (0.0, 1.0):
        raise ParameterError(f"gain_sel {value} is neither 0 nor 1")
    return value


def measure(folder):
    """Runs the three block simulations and returns the model's parameters."""
    folder = Path(folder)
    parameters = {"corner": setting("SIGNOFF_CORNER"), "vdd": float(setting("SIGNOFF_VDD")),
                  "gain_sel": gain_sel()}
    for name in ("preamp", "comparator", "tracker"):
        work = folder / name
        work.mkdir(exist_ok=True)
        if name == "preamp":
            parameters.update(preamp_parameters(work))
        elif name == "comparator":
            parameters.update(comparator_parameters(work))
        else:
            parameters.update(tracker_parameters(work, parameters))
    check(parameters)
    return parameters


def check(parameters):
    """A parameter set with every key, each a finite number (or list of them) of the right sign."""
    for key in KEYS:
        if key not in parameters:
            raise ParameterError(f"parameter {key} is missing")
        value = parameters[key]
        if key == "corner":
            if not isinstance(value, str) or not value:
                raise ParameterError("corner is not named")
            continue
        numbers = np.atleast_1d(np.asarray(value, dtype=float)) if not isinstance(value, str) else None
        if numbers is None or not numbers.size or not np.all(np.isfinite(numbers)):
            raise ParameterError(f"parameter {key} is not a finite number: {value!r}")
    positive = ["vdd", "head_gain", "head_pole_hz", "preamp_gain", "preamp_pole_hz", "filter_pole_hz", "dac_step_mv",
                "arm_crest_mv", "arm_trough_mv", "crest_margin_mv", "trough_margin_mv", "crest_pole_hz",
                "trough_pole_hz"]
    for key in positive:
        if float(parameters[key]) <= 0:
            raise ParameterError(f"parameter {key} must be positive, not {parameters[key]}")
    if len(parameters["noise_frequency_hz"]) != len(parameters["noise_density_v"]):
        raise ParameterError("noise frequencies and densities differ in length")
    if np.any(np.asarray(parameters["noise_density_v"]) < 0):
        raise ParameterError("a noise density is negative")


def save(parameters, path):
    check(parameters)
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"{path} is missing")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path} holds no parameter set")
    check(parameters)
    return parameters
