"""Pulse energy gain extractor tests."""

import math

import numpy as np
import pytest

from orthoband.extract import pulse_gain_db, window_mean


def uwb_pulse(time, centre, sigma=0.25e-9, carrier=8e9):
    """Gaussian-modulated 8 GHz pulse."""
    offset = time - centre
    return np.exp(-0.5 * (offset / sigma) ** 2) * np.cos(2 * np.pi * carrier * offset)


def uneven_time(stop, mean_step, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


@pytest.mark.parametrize("scale", [7.0, 0.3])
def test_scaled_delayed_pulse(scale):
    time = uneven_time(130e-9, 2e-12, 11)
    v_in_half = 0.01 * uwb_pulse(time, 120e-9)
    v_out = scale * 0.01 * uwb_pulse(time, 120.8e-9)

    gain = pulse_gain_db(time, v_out, v_in_half, (116e-9, 126e-9), (116e-9, 124e-9))

    assert gain == pytest.approx(20 * math.log10(scale), abs=5e-3)


def test_windows_are_not_swapped():
    # The output pulse lies outside the input window, so swapping them finds nothing
    time = uneven_time(130e-9, 2e-12, 12)
    v_in_half = 0.01 * uwb_pulse(time, 112e-9)
    v_out = 0.1 * uwb_pulse(time, 122e-9)
    assert pulse_gain_db(time, v_out, v_in_half, (118e-9, 126e-9), (108e-9, 116e-9)) == pytest.approx(20.0, abs=5e-3)
    with pytest.raises(ValueError, match="no"):
        pulse_gain_db(time, v_out, v_in_half, (108e-9, 116e-9), (118e-9, 126e-9))


def test_energy_uses_square_not_magnitude():
    # Half amplitude over twice the length keeps the integral of |v| but not of v^2
    time = np.linspace(0, 10e-9, 10001)
    v_in_half = np.where((time >= 1e-9) & (time <= 2e-9), 1.0, 0.0)
    v_out = np.where((time >= 4e-9) & (time <= 6e-9), 0.5, 0.0)
    gain = pulse_gain_db(time, v_out, v_in_half, (3e-9, 7e-9), (0.5e-9, 2.5e-9))
    assert gain == pytest.approx(10 * math.log10(0.5), abs=0.01)


def test_window_mean_on_uneven_grid():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert window_mean(time, values, (0.0, 4.0)) == pytest.approx(3.0 / 4.0)
    assert window_mean(time, values, (0.5, 1.0)) == pytest.approx(0.75)


@pytest.mark.parametrize(
    "change, reason",
    [
        ("unsorted", "increasing"),
        ("out_late", "outside the data"),
        ("in_early", "outside the data"),
        ("inverted", "increasing pair"),
        ("window_missing", "missing"),
        ("no_input", "no input pulse"),
        ("short", "points"),
        ("nan", "non-finite"),
        ("empty", "empty"),
    ],
)
def test_garbled_input_fails(change, reason):
    time = np.linspace(100e-9, 130e-9, 30001)
    v_in_half = 0.01 * uwb_pulse(time, 120e-9)
    v_out = 0.1 * uwb_pulse(time, 120.5e-9)
    arguments = dict(time=time, v_out=v_out, v_in_half=v_in_half, window_out=(116e-9, 126e-9), window_in=(116e-9, 124e-9))
    if change == "unsorted":
        arguments["time"] = time[::-1]
    elif change == "out_late":
        arguments["window_out"] = (116e-9, 140e-9)
    elif change == "in_early":
        arguments["window_in"] = (90e-9, 124e-9)
    elif change == "inverted":
        arguments["window_in"] = (124e-9, 116e-9)
    elif change == "window_missing":
        arguments["window_out"] = None
    elif change == "no_input":
        arguments["v_in_half"] = np.zeros(time.shape)
    elif change == "short":
        arguments["v_out"] = v_out[:100]
    elif change == "nan":
        arguments["v_in_half"] = v_in_half.copy()
        arguments["v_in_half"][7] = np.nan
    elif change == "empty":
        arguments["time"] = np.array([])
    with pytest.raises(ValueError, match=reason):
        pulse_gain_db(**arguments)
