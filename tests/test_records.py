"""Model record deck parameters and pulse and tone measures."""

import math

import numpy as np
import pytest

from orthoband import extract, records


def uwb_pulse(time, centre, sigma=0.2e-9, carrier=8e9):
    offset = time - centre
    return np.exp(-0.5 * (offset / sigma) ** 2) * np.cos(2 * np.pi * carrier * offset)


def uneven_time(start, stop, mean_step, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * (stop - start) / mean_step)) * mean_step
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop - 0.1 * mean_step], [stop]))


# Deck parameters

@pytest.mark.parametrize("text, value", [("4m", 4e-3), ("0.2n", 0.2e-9), ("8e9", 8e9), ("2meg", 2e6), ("-40", -40.0), ("10ns", 10e-9)])
def test_spice_number(text, value):
    assert records.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "{period/2}", "1..2"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(ValueError):
        records.spice_number(text)


def test_deck_params_and_set_param():
    deck = ".param start=10n period=500n\n.param amplitude=4m sigma={0.1n*2}\nv1 a 0 {period}\n"
    assert records.deck_params(deck, ["start", "period", "amplitude"]) == pytest.approx(
        {"start": 10e-9, "period": 500e-9, "amplitude": 4e-3})
    with pytest.raises(ValueError, match="missing|0 times"):
        records.deck_params(deck, ["window"])
    with pytest.raises(ValueError, match="SPICE number"):
        records.deck_params(deck, ["sigma"])
    with pytest.raises(ValueError, match="2 times"):
        records.deck_params(deck + ".param start=20n\n", ["start"])

    changed = records.set_param(".param power_dbm=-40\n.param amplitude={sqrt(power_dbm)}\n", "power_dbm", -25)
    assert changed.splitlines()[0] == ".param power_dbm=-25"
    assert changed.splitlines()[1] == ".param amplitude={sqrt(power_dbm)}"
    with pytest.raises(ValueError):
        records.set_param(".param other=1\n", "power_dbm", -25)


# Pulse measures

def test_pulse_energy_matches_integral():
    time = np.linspace(-3e-9, 3e-9, 600001)
    energy = extract.window_energy(time, 0.002 * uwb_pulse(time, 0.0), (-2e-9, 2e-9))
    assert energy == pytest.approx(extract.pulse_energy(0.002, 0.2e-9), rel=1e-3)
    # Twice the amplitude is four times the energy
    assert extract.pulse_energy(0.004, 0.2e-9) == pytest.approx(4 * extract.pulse_energy(0.002, 0.2e-9))


@pytest.mark.parametrize("delay", [0.35e-9, -0.12e-9])
def test_envelope_peak_finds_delay_and_height(delay):
    time = uneven_time(115e-9, 126e-9, 3e-12, 3)
    values = 0.05 * uwb_pulse(time, 120e-9 + delay)
    peak_time, height = extract.envelope_peak(time, values, (116e-9, 126e-9))
    assert peak_time == pytest.approx(120e-9 + delay, abs=0.5e-12)
    assert height == pytest.approx(0.05, rel=5e-3)
    # The sign of the waveform does not move the envelope
    assert extract.envelope_peak(time, -values, (116e-9, 126e-9))[0] == pytest.approx(peak_time, abs=1e-13)


def test_envelope_peak_refuses_edges_and_missing_data():
    time = np.linspace(115e-9, 130e-9, 6001)
    with pytest.raises(ValueError, match="edge"):
        extract.envelope_peak(time, uwb_pulse(time, 126.5e-9), (116e-9, 126e-9))
    with pytest.raises(ValueError):
        extract.envelope_peak(time, None, (116e-9, 126e-9))
    with pytest.raises(ValueError):
        extract.envelope_peak(time, uwb_pulse(time, 120e-9)[:-1], (116e-9, 126e-9))


def test_correlation_of_delayed_scaled_copy():
    time_a = uneven_time(115e-9, 126e-9, 3e-12, 5)
    time_b = uneven_time(115e-9, 126e-9, 4e-12, 6)
    a = uwb_pulse(time_a, 120e-9)
    b = 3.0 * uwb_pulse(time_b, 120.04e-9)
    zero, best, lag = extract.correlation(time_a, a, time_b, b, (116e-9, 126e-9))
    # 40 ps is a third of a carrier cycle: the zero-lag figure falls well below one
    assert zero == pytest.approx(math.cos(2 * math.pi * 8e9 * 40e-12) * math.exp(-(40e-12 / 0.2e-9) ** 2 / 4), abs=5e-3)
    assert best == pytest.approx(1.0, abs=1e-3)
    assert lag == pytest.approx(40e-12, abs=1e-12)
    # An inverted copy correlates negatively at zero lag
    assert extract.correlation(time_a, a, time_a, -a, (116e-9, 126e-9))[0] == pytest.approx(-1.0, abs=1e-6)


def test_correlation_refuses_zero_waveform():
    time = np.linspace(115e-9, 126e-9, 2001)
    with pytest.raises(ValueError, match="zero"):
        extract.correlation(time, uwb_pulse(time, 120e-9), time, np.zeros_like(time), (116e-9, 126e-9))


def test_response_pulse_gain():
    freq = np.linspace(1e9, 15e9, 1401)
    gain, share = extract.response_pulse_gain_db(freq, np.full(freq.size, 10.0 + 0j), 8e9, 0.2e-9)
    assert gain == pytest.approx(20.0, abs=1e-6)
    assert share == pytest.approx(1.0, abs=1e-9)
    # |h|^2 rising linearly through the carrier averages to its value at the carrier
    h = np.sqrt(100.0 * (1 + 0.05 * (freq - 8e9) / 1e9)).astype(complex)
    assert extract.response_pulse_gain_db(freq, h, 8e9, 0.2e-9)[0] == pytest.approx(20.0, abs=1e-3)
    # A narrow sweep holds a known share of the spectrum
    narrow = np.linspace(7.5e9, 8.5e9, 101)
    _, share = extract.response_pulse_gain_db(narrow, np.ones(narrow.size, complex), 8e9, 0.2e-9)
    assert share == pytest.approx(math.erf(2 * math.pi * 0.2e-9 * 0.5e9), rel=1e-9)
    with pytest.raises(ValueError):
        extract.response_pulse_gain_db(freq[::-1], np.ones(freq.size, complex), 8e9, 0.2e-9)


# Tone measures

def test_available_power():
    assert extract.available_power_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert extract.available_power_dbm(0.2, r_source=25.0) == pytest.approx(-10.0 + 10 * math.log10(2), abs=1e-9)
    with pytest.raises(ValueError):
        extract.available_power_dbm(0.0)


def test_tone_gain():
    time = uneven_time(0.0, 6e-9, 1e-12, 8)
    emf = 0.02 * np.sin(2 * np.pi * 8e9 * time)
    # vout: 12 times the available voltage (emf / 2), with an offset and a third harmonic
    vout = 0.6 + 0.12 * np.sin(2 * np.pi * 8e9 * time + 1.0) + 0.01 * np.sin(2 * np.pi * 24e9 * time)
    power, gain, drift = extract.tone_gain(time, vout, emf, 8e9, (3e-9, 6e-9))
    assert power == pytest.approx(extract.available_power_dbm(0.02), abs=0.01)
    assert gain == pytest.approx(20 * math.log10(12.0), abs=0.01)
    assert drift == pytest.approx(0.0, abs=0.01)
    # A tone growing over the window shows as a change
    growing = 0.12 * (1 + 0.1 * time / 6e-9) * np.sin(2 * np.pi * 8e9 * time)
    assert extract.tone_gain(time, growing, emf, 8e9, (3e-9, 6e-9))[2] > 0.1
    with pytest.raises(ValueError, match="no tone"):
        extract.tone_gain(time, np.full(time.size, 0.6), emf, 8e9, (3e-9, 6e-9))
    with pytest.raises(ValueError):
        extract.tone_gain(time, vout[:-2], emf, 8e9, (3e-9, 6e-9))


def test_compression_point():
    power = np.array([-40.0, -35.0, -30.0, -25.0, -20.0])
    gain = np.array([24.0, 23.9, 23.5, 22.5, 20.0])
    assert extract.compression_point(power, gain) == pytest.approx(-27.5, abs=1e-9)
    assert extract.compression_point(power, gain, drop=3.0) == pytest.approx(-22.0, abs=1e-9)
    # A gain that rises with power never compresses
    with pytest.raises(ValueError, match="never"):
        extract.compression_point(power, gain[::-1])
    with pytest.raises(ValueError, match="increasing"):
        extract.compression_point(power[::-1], gain)
    with pytest.raises(ValueError):
        extract.compression_point(power, gain[:-1])
