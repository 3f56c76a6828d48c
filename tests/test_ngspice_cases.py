"""Extractors on files written by ngspice itself."""

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from orthoband import extract
from orthoband.wrdata import read_wrdata
from test_wake import settling_mean, settling_tone_amplitude

CASES = pathlib.Path(__file__).parent / "cases"
BAND = (6.5e9, 9.5e9)
Z0 = 50.0


def run_deck(name, folder, replace=None):
    """Run one case deck in ngspice and return the path of the file it writes."""
    text = (CASES / f"{name}.sp").read_text()
    if replace:
        old, new = replace
        assert old in text
        text = text.replace(old, new)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the case cannot run")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    output = folder / f"{name}.txt"
    assert output.is_file(), f"ngspice wrote no {output.name}"
    return output


def series_rlc(freq, resistance, inductance, capacitance):
    omega = 2 * np.pi * freq
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def test_rc_lowpass_group_delay_and_gain(tmp_path):
    path = run_deck("rc_lowpass", tmp_path)
    data = read_wrdata(path, ["frequency", "out.re", "out.im", "frequency", "in.re", "in.im"])
    freq = data["frequency"]
    h = data["out"] / data["in"]
    rc = 1e3 * 1e-12

    expected = rc / (1 + (2 * np.pi * freq * rc) ** 2)
    np.testing.assert_allclose(extract.group_delay(freq, h), expected, rtol=1e-3)

    least, least_freq = extract.gain_min_db(freq, h, (1e8, 1e9))
    assert least_freq == pytest.approx(1e9)
    assert least == pytest.approx(-10 * math.log10(1 + (2 * math.pi * 1e9 * rc) ** 2), abs=1e-4)


def test_series_rlc_s_parameters(tmp_path):
    path = run_deck("series_rlc_sp", tmp_path)
    names = ["frequency"] + [f"{name}.{part}" for name in ("s11", "s21", "s12", "s22") for part in ("re", "im")]
    data = read_wrdata(path, names)
    freq = data["frequency"]
    z = series_rlc(freq, 20.0, 1e-9, 0.4e-12)

    np.testing.assert_allclose(data["s11"], z / (z + 2 * Z0), atol=1e-6)
    np.testing.assert_allclose(data["s21"], 2 * Z0 / (z + 2 * Z0), atol=1e-6)

    worst, worst_freq = extract.s11_db(freq, data["s11"], BAND)
    inside = (freq >= BAND[0]) & (freq <= BAND[1])
    closed = 20 * np.log10(np.abs(z / (z + 2 * Z0)))
    assert worst == pytest.approx(closed[inside].max(), abs=1e-4)
    assert worst_freq == pytest.approx(freq[inside][np.argmax(closed[inside])])

    # A series impedance between the ports sits on the stability edge
    s_matrix = np.moveaxis(np.array([[data["s11"], data["s12"]], [data["s21"], data["s22"]]]), 2, 0)
    least, _ = extract.mu_min(freq, s_matrix, (1e9, 20e9))
    assert least == pytest.approx(1.0, abs=1e-5)


def test_series_rlc_port_reflection(tmp_path):
    path = run_deck("series_rlc_port", tmp_path)
    data = read_wrdata(path, ["frequency", "port.re", "port.im", "emf.re", "emf.im"])
    freq = data["frequency"]
    z = series_rlc(freq, 20.0, 1e-9, 0.4e-12)

    s11 = extract.s11_from_port(data["port"], data["emf"], 50.0)
    np.testing.assert_allclose(s11, (z - Z0) / (z + Z0), atol=1e-6)


@pytest.mark.parametrize("celsius", [27, 85])
def test_resistor_noise_figure(tmp_path, celsius):
    path = run_deck("resistor_noise", tmp_path, (".temp 27", f".temp {celsius}"))
    data = read_wrdata(path, ["frequency", "inoise"])

    nf, _ = extract.noise_figure_db(data["frequency"], data["inoise"], 50.0, celsius, BAND)

    kelvin = celsius + 273.15
    assert nf == pytest.approx(10 * math.log10(1 + kelvin * 30.0 / (290.0 * 50.0)), abs=1e-4)
    naive = 10 * math.log10(float(data["inoise"][0]) ** 2 / (4 * extract.BOLTZMANN * kelvin * 50.0))
    if celsius == 85:
        assert nf - naive == pytest.approx(0.367, abs=0.002)


def test_wake_step(tmp_path):
    path = run_deck("wake_step", tmp_path)
    data = read_wrdata(path, ["time", "idd", "vout"])

    current, gain = extract.wake_errors(data["time"], data["idd"], data["vout"], 110e-9, 250e-9, 8e9, 2e-9)

    current_check = settling_mean(0.6e-3, -1.0, 30e-9, 108e-9, 110e-9)
    current_final = settling_mean(0.6e-3, -1.0, 30e-9, 248e-9, 250e-9)
    tone_check = settling_tone_amplitude(0.1, 0.6, 40e-9, 8e9, 108e-9, 110e-9)
    tone_final = settling_tone_amplitude(0.1, 0.6, 40e-9, 8e9, 248e-9, 250e-9)
    assert current == pytest.approx(abs(current_check / current_final - 1) * 100, rel=2e-3)
    assert gain == pytest.approx(abs(20 * math.log10(tone_check / tone_final)), rel=5e-3)
