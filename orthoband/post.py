"""Bench post scripts."""

import os
import sys

import numpy as np

from orthoband import extract
from orthoband.wrdata import read_wrdata

BAND = (6.5e9, 9.5e9)
MU_BAND = (0.1e9, 20e9)
R_SOURCE = 50.0
F_TONE = 8e9

# Files the bench decks write in $SIGNOFF_DIR
# Each is one wrdata call with wr_singlescale set, so the scale is written once
# and a complex vector takes two columns. Columns name the file's columns in order.
BENCHES = {
    "ac": ("ac.txt", "frequency h.re h.im", "h = v(vout) / (v(emf) / 2), 6.5 to 9.5 GHz or wider"),
    "sp": ("sp.txt", "frequency s11.re s11.im s21.re s21.im s12.re s12.im s22.re s22.im", "S_1_1 S_2_1 S_1_2 S_2_2, port 1 the 50 ohm source, port 2 vout, 0.1 to 20 GHz"),
    "noise": ("noise.txt", "frequency inoise", "inoise_spectrum of .noise v(vout) with the source EMF as input, 6.5 to 9.5 GHz or wider"),
    "wake": ("wake.txt", "time idd vout", "idd = current out of vdda (positive), v(vout); en edge at 10 ns, 8 GHz tone over 107 to 110 ns and 247 to 250 ns, stop 250 ns"),
    "pulse": ("pulse.txt", "time vout vin_half", "v(vout), v(emf) / 2; en edge at 10 ns, pulse centred at 120 ns, stop 126 ns"),
    "duty": ("duty.txt", "time vout vin_half", "v(vout), v(emf) / 2; en high 10 to 130 ns and from 146 ns, pulses centred at 120 and 260 ns, stop 266 ns"),
    "twotone": ("twotone.txt", "time vout emf", "v(vout), v(emf); 7.9 and 8.1 GHz tones of equal EMF behind 50 ohm, stop 15 ns"),
}

# Measurement times, from the decks' time origin
WAKE_CHECK = 110e-9
WAKE_FINAL = 250e-9
WAKE_WINDOW = 2e-9
PULSE_WINDOWS = [
    {"baseline": (105e-9, 115e-9), "in": (116e-9, 124e-9), "out": (116e-9, 126e-9)},
]
TWO_TONES = (7.9e9, 8.1e9)
TWO_TONE_WINDOW = (5e-9, 15e-9)
DUTY_WINDOWS = [
    {"baseline": (105e-9, 115e-9), "in": (116e-9, 124e-9), "out": (116e-9, 126e-9)},
    {"baseline": (245e-9, 255e-9), "in": (256e-9, 264e-9), "out": (256e-9, 266e-9)},
]


class PostError(Exception):
    pass


def read_bench(bench, folder):
    file_name, columns, _ = BENCHES[bench]
    path = os.path.join(folder, file_name)
    if not os.path.isfile(path):
        raise PostError(f"{file_name} is missing in {folder}")
    data = read_wrdata(path, columns.split())
    scale = next(iter(data.values()))
    print(f"post {bench}: read {scale.size} points from {path}")
    return data


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None or not value.strip():
        raise PostError("SIGNOFF_TEMP is not set, so the noise figure has no temperature")
    try:
        return float(value)
    except ValueError:
        raise PostError(f"SIGNOFF_TEMP {value!r} is not a number") from None


def post_ac(data):
    gain, gain_freq = extract.gain_min_db(data["frequency"], data["h"], BAND)
    print(f"post ac: least gain at {gain_freq / 1e9:.3f} GHz")
    variation = extract.group_delay_variation_ps(data["frequency"], data["h"], BAND)
    return {"gain_min_db": gain, "gd_var_ps": variation}


def post_sp(data):
    s11, s11_freq = extract.s11_db(data["frequency"], data["s11"], BAND)
    print(f"post sp: worst S11 at {s11_freq / 1e9:.3f} GHz")
    s_matrix = np.moveaxis(np.array([[data["s11"], data["s12"]], [data["s21"], data["s22"]]]), 2, 0)
    mu, mu_freq = extract.mu_min(data["frequency"], s_matrix, MU_BAND)
    print(f"post sp: least mu at {mu_freq / 1e9:.3f} GHz")
    return {"s11_max_db": s11, "mu_min": mu}


def post_noise(data):
    temp = temperature()
    nf, nf_freq = extract.noise_figure_db(data["frequency"], data["inoise"], R_SOURCE, temp, BAND)
    print(f"post noise: worst noise figure at {nf_freq / 1e9:.3f} GHz, {temp:g} C")
    return {"nf_max_db": nf}


def post_wake(data):
    current, gain = extract.wake_errors(
        data["time"], data["idd"], data["vout"], WAKE_CHECK, WAKE_FINAL, F_TONE, WAKE_WINDOW
    )
    return {"idd_error_pct": current, "gain_error_db": gain}


def pulse_gains(data, windows):
    gains = []
    for number, window in enumerate(windows, start=1):
        baseline = extract.window_mean(data["time"], data["vout"], window["baseline"])
        gain = extract.pulse_gain_db(data["time"], data["vout"] - baseline, data["vin_half"], window["out"], window["in"])
        print(f"post: pulse {number} gain {gain:.3f} dB")
        gains.append(gain)
    return gains


def post_pulse(data):
    return {"gain_db": min(pulse_gains(data, PULSE_WINDOWS))}


def post_duty(data):
    return {"gain_db": min(pulse_gains(data, DUTY_WINDOWS))}


def post_twotone(data):
    iip3, side = extract.iip3_dbm(data["time"], data["vout"], data["emf"], *TWO_TONES, TWO_TONE_WINDOW, R_SOURCE)
    print(f"post twotone: intercept taken from the {side} product")
    return {"iip3_dbm": iip3}


POSTS = {
    "ac": post_ac,
    "sp": post_sp,
    "noise": post_noise,
    "wake": post_wake,
    "pulse": post_pulse,
    "duty": post_duty,
    "twotone": post_twotone,
}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in POSTS:
        print(f"usage: python -m orthoband.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()

    try:
        figures = POSTS[bench](read_bench(bench, folder))
    except (PostError, ValueError, KeyError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
