"""Long records of the Verilog-A model at tt."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time as clock

import numpy as np

from orthoband import extract, ngspice, post
from orthoband.wrdata import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "records"
CONFIG = "signoff/orthoband.toml"
CORNER = "tt"

F_TONE = 8e9

# Pulse train: windows around each pulse centre; short, so that an early pulse's windows miss the enable edges
TRAIN_IN = (-2e-9, 2e-9)
TRAIN_OUT = (-2e-9, 3e-9)
# Share of the expected energy that each scheduled input pulse must hold
PULSE_ENERGY_TOLERANCE = 0.02

# Pulse against the transistors: the transistor bench's pulse and windows
PULSE_CENTRE = 120e-9
PULSE_SIGMA = 0.2e-9
PULSE_WINDOW = post.PULSE_WINDOWS[0]
PLOT_SPAN = (119e-9, 122e-9)

# Compression: 5 dB steps over the range, 1 dB steps inside the step where the gain first falls 1 dB
MODEL_LEVELS = tuple(range(-40, -4, 5))
FINE_STEP = 1
MACRO_LEVELS = (-40, -25, -20, -15, -5)
TONE_WINDOW = (3e-9, 6e-9)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RecordError(Exception):
    pass


# Deck parameters

def spice_number(text):
    """A SPICE number such as 4m, 0.2n or 8e9, in SI units."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_params(text, names):
    """Values of the named .param entries of a deck; each must be a plain number, given once."""
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
            found.setdefault(name, []).append(value)
    values = {}
    for name in names:
        entries = found.get(name, [])
        if len(entries) != 1:
            raise ValueError(f"parameter {name} is set {len(entries)} times in the deck, expected once")
        values[name] = spice_number(entries[0])
    return values


def set_param(text, name, value):
    """The deck with one .param entry set to value; the entry must be there exactly once."""
    pattern = re.compile(rf"^(\.param\b.*?\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|\S+)", re.IGNORECASE | re.MULTILINE)
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise ValueError(f"parameter {name} is set {len(matches)} times in the deck, expected once")
    return pattern.sub(lambda match: f"{match.group(1)}{value:g}", text)


# Runs

def run_signoff(bench, out):
    """signoff sim of one bench at tt; returns its exit status and last lines."""
    environment = dict(os.environ)
    # The project's Python first, for signoff's post scripts
    environment["PATH"] = os.path.dirname(sys.executable) + os.pathsep + environment.get("PATH", "")
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(out)]
    print(f"records: {' '.join(command)}", flush=True)
    start = clock.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    elapsed = clock.monotonic() - start
    (pathlib.Path(out).parent / f"{bench}.signoff.log").write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).strip().splitlines()[-4:]:
        print(f"  {line}", flush=True)
    print(f"records: signoff sim {bench} ended with exit {result.returncode} after {elapsed:.0f} s", flush=True)
    return result.returncode, elapsed


def fitted_files(fit_folder):
    names = ("setup.spice", "model_card.spice", "orthoband_lna.osdi")
    missing = [name for name in names if not (fit_folder / name).is_file()]
    if missing:
        raise RecordError(f"the fitted run in {fit_folder} has no {', '.join(missing)}")


def run_folder(folder, fit_folder):
    """A run folder whose .spiceinit loads the fitted model and whose fitted.spice includes the fit's setup and card."""
    folder = ngspice.prepare_folder(folder)
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write(f"osdi '{fit_folder / 'orthoband_lna.osdi'}'\n")
    (folder / "fitted.spice").write_text(
        "* The model fitted at tt and its bench setup, written by orthoband.records\n"
        f".include {fit_folder / 'setup.spice'}\n.include {fit_folder / 'model_card.spice'}\n")
    return folder


def deck(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise RecordError(f"deck {path} is missing")
    return path.read_text()


def simulate(text, name, folder, data, columns, runs, more=()):
    """Run one deck with no time limit, read its records and count their time points.

    data is the deck's first record; more names further records of the same columns, each from its own analysis.
    """
    print(f"records: ngspice {name} in {folder}", flush=True)
    _, elapsed = ngspice.run(text, name, folder, timeout=None)
    result = [read_wrdata(folder / file_name, columns) for file_name in (data, *more)]
    points = [next(iter(record.values())).size for record in result]
    runs.append({"name": name, "points": " and ".join(str(count) for count in points), "seconds": elapsed})
    print(f"records: {name} done, {' and '.join(str(count) for count in points)} time points in {elapsed:.1f} s", flush=True)
    return result if more else result[0]


# Record 1: pulse train

def record_train(folder, fit_folder, runs):
    text = deck("train")
    names = ["start", "period", "window", "precharge", "settle", "windows", "amplitude", "sigma",
             "first", "spacing", "count"]
    schedule = deck_params(text, names)
    early_names = sorted(re.findall(r"\b(early\d+)\s*=", text), key=lambda name: int(name[5:]))
    early = deck_params(text, early_names)
    windows, count = int(schedule["windows"]), int(schedule["count"])
    ready = schedule["precharge"] + schedule["settle"]
    last = schedule["first"] + (count - 1) * schedule["spacing"]
    if schedule["first"] + TRAIN_IN[0] < ready or last + TRAIN_OUT[1] > schedule["window"]:
        raise RecordError("the settled pulses do not lie between rdy and the end of the window")
    if len(early_names) > windows or any(value + TRAIN_OUT[1] > ready for value in early.values()):
        raise RecordError("the early pulses do not lie before rdy, one in each of the first windows")

    folder = run_folder(folder, fit_folder)
    data = simulate(text, "train", folder, "train.txt", ["time", "vout", "quiet", "vin_half", "idd"], runs)
    time = data["time"]
    stop = schedule["start"] + windows * schedule["period"]
    if abs(time[-1] - stop) > 1e-12:
        raise RecordError(f"the record ends at {time[-1]:g} s, the schedule at {stop:g} s")

    # Every scheduled pulse and no other
    single = extract.pulse_energy(schedule["amplitude"] / 2, schedule["sigma"])
    expected = windows * count + len(early)
    found = extract.window_energy(time, data["vin_half"], (time[0], time[-1])) / single
    print(f"records: train holds {found:.2f} pulses of input energy, {expected} scheduled", flush=True)
    if abs(found - expected) > PULSE_ENERGY_TOLERANCE * expected:
        raise RecordError(f"the input holds {found:.2f} pulses of energy, the schedule {expected}")

    signal_out = data["vout"] - data["quiet"]

    def gain(centre):
        window_in = (centre + TRAIN_IN[0], centre + TRAIN_IN[1])
        window_out = (centre + TRAIN_OUT[0], centre + TRAIN_OUT[1])
        energy = extract.window_energy(time, data["vin_half"], window_in)
        if abs(energy / single - 1) > PULSE_ENERGY_TOLERANCE:
            raise RecordError(f"the input pulse at {centre * 1e9:.1f} ns holds {energy / single:.3f} of the expected energy")
        return extract.pulse_gain_db(time, signal_out, data["vin_half"], window_out, window_in)

    settled = []
    for number in range(windows):
        opens = schedule["start"] + number * schedule["period"]
        settled += [gain(opens + schedule["first"] + slot * schedule["spacing"]) for slot in range(count)]
        if (number + 1) % 10 == 0:
            print(f"records: train windows 1 to {number + 1} measured, gains {min(settled):.3f} to {max(settled):.3f} dB", flush=True)
    settled = np.array(settled)
    early_gains = []
    for number, name in enumerate(early_names):
        offset = early[name]
        value = gain(schedule["start"] + number * schedule["period"] + offset)
        phase = "precharge" if offset + TRAIN_OUT[1] <= schedule["precharge"] else "settling"
        early_gains.append({"offset": offset, "phase": phase, "gain": value})
        print(f"records: early pulse {offset * 1e9:.1f} ns after pwr_n falls ({phase}): {value:.3f} dB", flush=True)
    current = extract.window_mean(time, data["idd"], (time[0], time[-1]))
    print(f"records: train average supply current {current * 1e3:.4f} mA", flush=True)
    return {"schedule": schedule, "settled": settled, "early": early_gains, "current": current,
            "points": time.size, "duty": schedule["window"] / schedule["period"]}


# Record 2: pulse against the transistors

def baseline_removed(data):
    baseline = extract.window_mean(data["time"], data["vout"], PULSE_WINDOW["baseline"])
    return data["vout"] - baseline


def record_pulse(folder, fit_folder, transistor_folder, runs):
    folder = run_folder(folder, fit_folder)
    model, fine = simulate(deck("pulse"), "pulse", folder, "pulse.txt", ["time", "vout", "vin_half"], runs,
                           more=["pulse_fine.txt"])
    response = simulate(deck("response"), "response", folder, "response.txt", ["freq", "h.re", "h.im"], runs)
    transistors = post.read_bench("pulse", transistor_folder)

    result = {"model": model, "transistors": transistors}
    for name, data in (("model", model), ("transistors", transistors)):
        result[f"{name}_gain"] = post.pulse_gains(data, post.PULSE_WINDOWS)[0]
        result[f"{name}_peak"], _ = extract.envelope_peak(data["time"], baseline_removed(data), PULSE_WINDOW["out"])
    result["fine_gain"] = post.pulse_gains(fine, post.PULSE_WINDOWS)[0]
    result["zero_lag"], result["best"], result["lag"] = extract.correlation(
        transistors["time"], baseline_removed(transistors), model["time"], baseline_removed(model), PULSE_WINDOW["out"])
    result["predicted"], result["share"] = extract.response_pulse_gain_db(response["freq"], response["h"], F_TONE, PULSE_SIGMA)
    result["model_tone_ac"] = 20 * math.log10(abs(np.interp(F_TONE, response["freq"], response["h"])))

    # The fit run's comparison sweeps, both over the same band
    for name, file_name in (("model", "model.txt"), ("transistors", "macro.txt")):
        sweep = read_wrdata(fit_folder / file_name, ["freq", "h.re", "h.im"])
        result[f"{name}_predicted_band"], result["band_share"] = extract.response_pulse_gain_db(
            sweep["freq"], sweep["h"], F_TONE, PULSE_SIGMA)
        result["band"] = (sweep["freq"][0], sweep["freq"][-1])
        if name == "transistors":
            result["transistors_tone_ac"] = 20 * math.log10(abs(np.interp(F_TONE, sweep["freq"], sweep["h"])))
    print(f"records: pulse gain {result['model_gain']:.3f} dB model, {result['transistors_gain']:.3f} dB transistors; "
          f"correlation {result['zero_lag']:.4f}", flush=True)
    return result


# Record 3: compression

def tone_runs(name, levels, folder, fit_folder, runs):
    text = deck(name)
    points = {}
    for level in levels:
        run = run_folder(folder / f"{name}_{level}dbm", fit_folder)
        data = simulate(set_param(text, "power_dbm", level), f"{name}_{level}dbm", run, "tone.txt", ["time", "vout", "emf"], runs)
        power, gain, drift = extract.tone_gain(data["time"], data["vout"], data["emf"], F_TONE, TONE_WINDOW)
        points[level] = {"power": power, "gain": gain, "drift": drift}
        print(f"records: {name} at {level} dBm: gain {gain:.3f} dB, change over the window {drift:+.4f} dB", flush=True)
    return points


def ordered(points):
    levels = sorted(points)
    return np.array(levels, dtype=float), np.array([points[level]["gain"] for level in levels])


def record_compression(folder, fit_folder, runs):
    model = tone_runs("tone_model", MODEL_LEVELS, folder, fit_folder, runs)
    levels, gains = ordered(model)
    below = np.flatnonzero(gains <= gains[0] - extract.COMPRESSION_DROP)
    if below.size:
        low, high = int(levels[below[0] - 1]), int(levels[below[0]])
        model.update(tone_runs("tone_model", range(low + FINE_STEP, high, FINE_STEP), folder, fit_folder, runs))
    levels, gains = ordered(model)
    result = {"model": model, "model_p1db": extract.compression_point(levels, gains)}
    print(f"records: model input 1 dB compression {result['model_p1db']:.2f} dBm", flush=True)

    macro = tone_runs("tone_macro", MACRO_LEVELS, folder, fit_folder, runs)
    result["macro"] = macro
    try:
        result["macro_p1db"] = extract.compression_point(*ordered(macro))
    except ValueError as error:
        result["macro_p1db"] = None
        print(f"records: transistors: {error}", flush=True)
    return result


# Plots

def plot_axes():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    return pyplot, figure, axis


def save_plot(pyplot, figure, axis, path, legend_place):
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc=legend_place)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    print(f"records: wrote {path}", flush=True)


def plot_pulse(result, path):
    pyplot, figure, axis = plot_axes()
    for name, label, style in (("transistors", "extracted transistors", "-"), ("model", "model", "--")):
        data = result[name]
        shown = (data["time"] >= PLOT_SPAN[0]) & (data["time"] <= PLOT_SPAN[1])
        axis.plot(data["time"][shown] * 1e9, baseline_removed(data)[shown] * 1e3, style, linewidth=1,
                  label=f"{label}, {result[name + '_gain']:.2f} dB")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vout less its baseline (mV)")
    axis.set_title("8 GHz pulse at tt, sigma 0.2 ns, 4 mV", fontsize=10)
    save_plot(pyplot, figure, axis, path, "upper right")


def plot_compression(result, path):
    pyplot, figure, axis = plot_axes()
    levels, gains = ordered(result["model"])
    axis.plot(levels, gains, "o-", markersize=3, linewidth=1, label="model")
    levels, gains = ordered(result["macro"])
    axis.plot(levels, gains, "s", markersize=6, fillstyle="none", label="extracted transistors")
    axis.axvline(result["model_p1db"], color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("available source power (dBm)")
    axis.set_ylabel("gain at 8 GHz (dB)")
    axis.set_title("8 GHz tone at tt; dotted: model input 1 dB compression", fontsize=10)
    save_plot(pyplot, figure, axis, path, "lower left")


# Report

def report(train, pulse, compression, runs, notes, command, seconds):
    schedule = train["schedule"]
    settled = train["settled"]
    mean = 10 * math.log10(float(np.mean(10 ** (settled / 10))))
    lines = [
        "## Long records at tt",
        "",
        "These records run the Verilog-A model for longer than CI allows. The model is the one fitted at tt on the extracted "
        "core by the signoff bench `model`, fitted afresh at the start of every run; where the records compare it, the "
        "transistors are the whole macro with the extracted core. You make them with `make model`, which runs:",
        "",
        f"    {command}",
        "",
        f"The whole run took {seconds / 60:.1f} minutes.",
        "",
        "### Pulse train",
        "",
        f"The model sees {int(schedule['windows'])} enable windows, {schedule['period'] * 1e9:.0f} ns apart. In each, `pwr_n` is low "
        f"for {schedule['window'] * 1e9:.0f} ns and `pre` high for its first {schedule['precharge'] * 1e9:.0f} ns, as the sequencer "
        f"drives them with tpre code 00; `rdy` would rise {schedule['settle'] * 1e9:.0f} ns after `pre` falls. Each window holds "
        f"{int(schedule['count'])} settled pulses, {schedule['spacing'] * 1e9:.0f} ns apart from "
        f"{schedule['first'] * 1e9:.0f} ns after `pwr_n` falls. The first {len(train['early'])} windows also hold one early pulse each. "
        f"The pulse is that of the transistor pulse bench: {schedule['amplitude'] * 1e3:g} mV EMF, 8 GHz, sigma "
        f"{schedule['sigma'] * 1e9:g} ns. The gain is the pulse energy gain of vout, less the vout of a quiet copy of the model, "
        f"against the available source voltage, over {TRAIN_OUT[0] * 1e9:+g} to {TRAIN_OUT[1] * 1e9:+g} ns around each pulse.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Pulses | {settled.size + len(train['early'])} ({settled.size} settled, {len(train['early'])} early) |",
        f"| Settled pulse gain, mean | {mean:.3f} dB |",
        f"| Settled pulse gain, least | {settled.min():.3f} dB |",
        f"| Settled pulse gain, greatest | {settled.max():.3f} dB |",
        f"| Pulse gain from the model's AC response | {pulse['predicted']:.3f} dB |",
        f"| Average supply current, whole record | {train['current'] * 1e3:.3f} mA |",
        f"| Enable duty cycle | {100 * train['duty']:.0f} % |",
        f"| Time points | {train['points']} |",
        "",
        "ngspice's step control places the points inside the pulses, with the truncation error tolerance trtol at 1 rather "
        f"than 7. The settled gain reads {pulse['predicted'] - mean:.3f} dB below the figure from the AC response. For scale, "
        f"the model pulse in the next record, at the default trtol, reads {pulse['fine_gain'] - pulse['model_gain']:.3f} dB "
        "higher with 1 ps steps than with the step control.",
        "",
        "| Early pulse, after `pwr_n` falls | Phase | Gain | Below the settled mean |",
        "|---|---|---|---|",
    ]
    lines += [f"| {item['offset'] * 1e9:.1f} ns | {item['phase']} | {item['gain']:.3f} dB | {mean - item['gain']:.3f} dB |"
              for item in train["early"]]
    lines += [
        "",
        "### Pulse against the transistors",
        "",
        "The transistor pulse bench (`signoff sim signoff/orthoband.toml pulse --corner tt`) and the model see the same pulse, "
        "centred at 120 ns. The model's `pwr_n` falls at 18 ns, when the macro's sequencer lowers it after the en edge at 10 ns, "
        "and its `pre` is high for two cycles (tpre code 01). Both gains are the pulse bench's own measure. The peak time is that of "
        "the envelope of vout less its baseline; the correlation is taken over the bench's output window, "
        f"{PULSE_WINDOW['out'][0] * 1e9:.0f} to {PULSE_WINDOW['out'][1] * 1e9:.0f} ns.",
        "",
        "| Figure | Transistors | Model | Model less transistors |",
        "|---|---|---|---|",
        f"| Pulse gain | {pulse['transistors_gain']:.3f} dB | {pulse['model_gain']:.3f} dB | "
        f"{pulse['model_gain'] - pulse['transistors_gain']:+.3f} dB |",
        f"| Envelope peak | {pulse['transistors_peak'] * 1e9:.4f} ns | {pulse['model_peak'] * 1e9:.4f} ns | "
        f"{(pulse['model_peak'] - pulse['transistors_peak']) * 1e12:+.1f} ps |",
        f"| Pulse gain, model with 1 ps steps throughout | | {pulse['fine_gain']:.3f} dB | |",
        f"| Pulse gain from the AC sweeps of the model bench, {pulse['band'][0] / 1e9:g} to {pulse['band'][1] / 1e9:g} GHz "
        f"({100 * pulse['band_share']:.1f} % of the pulse spectrum) | {pulse['transistors_predicted_band']:.3f} dB | "
        f"{pulse['model_predicted_band']:.3f} dB | {pulse['model_predicted_band'] - pulse['transistors_predicted_band']:+.3f} dB |",
        "",
        f"The normalised correlation of the two waveforms is {pulse['zero_lag']:.4f} as they stand, and {pulse['best']:.4f} with the "
        f"model shifted by {-pulse['lag'] * 1e12:+.1f} ps. The waveforms are in the plot below.",
        "",
        f"The model reads {pulse['fine_gain'] - pulse['model_gain']:.3f} dB higher with 1 ps steps than with the bench's step "
        "control. The transistor bench's step control takes its own share off the transistor gain, which this record does not "
        "measure, so the first row's difference holds a numerical part; the row from the AC sweeps has none.",
        "",
        "![Pulse at tt, model and transistors](model_pulse.png)",
        "",
        "### Compression",
        "",
        "An 8 GHz tone runs through the model from -40 to -5 dBm of available source power in 5 dB steps, and in 1 dB steps "
        "inside the step where the gain first falls by 1 dB. The transistors, the whole macro with the extracted core held "
        f"enabled, run at {len(MACRO_LEVELS)} of the levels. Each run lasts {TONE_WINDOW[1] * 1e9:g} ns with 3 ps steps, and the tone "
        f"is measured over {TONE_WINDOW[0] * 1e9:g} to {TONE_WINDOW[1] * 1e9:g} ns; the last column gives the gain's change between "
        "the two halves of that window. The gain is vout against the available source voltage, and the compression point "
        "is taken against the gain at -40 dBm. For scale, the AC gain at 8 GHz is "
        f"{pulse['model_tone_ac']:.3f} dB for the model and {pulse['transistors_tone_ac']:.3f} dB for the transistors "
        "(the model bench's comparison sweep).",
        "",
        "| Available power | Model gain | Transistor gain | Model less transistors | Change over the window, model / transistors |",
        "|---|---|---|---|---|",
    ]
    for level in sorted(compression["model"]):
        model = compression["model"][level]
        macro = compression["macro"].get(level)
        if macro:
            lines.append(f"| {level} dBm | {model['gain']:.3f} dB | {macro['gain']:.3f} dB | {model['gain'] - macro['gain']:+.3f} dB "
                         f"| {model['drift']:+.4f} / {macro['drift']:+.4f} dB |")
        else:
            lines.append(f"| {level} dBm | {model['gain']:.3f} dB | | | {model['drift']:+.4f} dB |")
    macro_p1db = compression["macro_p1db"]
    lines += [
        "",
        "| Input 1 dB compression | Value |",
        "|---|---|",
        f"| Model | {compression['model_p1db']:.2f} dBm |",
        "| Transistors, interpolated between their levels | "
        + (f"{macro_p1db:.2f} dBm |" if macro_p1db is not None else "not reached over the levels run |"),
        "",
        "![Gain against input power at tt](model_compression.png)",
        "",
        "### Runs",
        "",
        "| Run | Time points | Time |",
        "|---|---|---|",
    ]
    lines += [f"| {run['name']} | {run['points']} | {run['seconds']:.1f} s |" for run in runs]
    if notes:
        lines += ["", "### Notes", ""] + [f"- {note}" for note in notes]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/records", help="folder for the runs and records.md")
    parser.add_argument("--plots", default="doc", help="folder for model_pulse.png and model_compression.png")
    options = parser.parse_args(arguments)
    out = (ROOT / options.out).resolve()
    plots = (ROOT / options.plots).resolve()
    command = f"python -m orthoband.records --out {options.out}"
    start = clock.monotonic()
    notes = []
    runs = []
    try:
        out.mkdir(parents=True, exist_ok=True)

        # A fresh fit, then the transistor pulse bench
        print("records: fitting the model at tt", flush=True)
        status, _ = run_signoff("model", out / "fit")
        if status != 0:
            notes.append(f"signoff sim of the model bench ended with exit {status}; see {options.out}/model.signoff.log.")
        fit_folder = out / "fit" / "spec" / "model" / CORNER
        fitted_files(fit_folder)
        print("records: running the transistor pulse bench at tt", flush=True)
        status, _ = run_signoff("pulse", out / "pulse")
        if status != 0:
            notes.append(f"signoff sim of the pulse bench ended with exit {status}; see {options.out}/pulse.signoff.log.")
        transistor_folder = out / "pulse" / "spec" / "pulse" / CORNER

        print("records: 1, pulse train", flush=True)
        train = record_train(out / "train", fit_folder, runs)
        print("records: 2, pulse against the transistors", flush=True)
        pulse = record_pulse(out / "pulse_model", fit_folder, transistor_folder, runs)
        print("records: 3, compression", flush=True)
        compression = record_compression(out / "tone", fit_folder, runs)

        plots.mkdir(parents=True, exist_ok=True)
        plot_pulse(pulse, plots / "model_pulse.png")
        plot_compression(compression, plots / "model_compression.png")
        text = report(train, pulse, compression, runs, notes, command, clock.monotonic() - start)
        (out / "records.md").write_text(text)
        print(f"records: wrote {out / 'records.md'}", flush=True)
    except (RecordError, post.PostError, ngspice.NgspiceError, ValueError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"records: done in {(clock.monotonic() - start) / 60:.1f} minutes", flush=True)
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
