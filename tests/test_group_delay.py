"""Group delay extractor tests."""

import numpy as np
import pytest

from orthoband.extract import gain_min_db, group_delay, group_delay_variation_ps

BAND = (6.5e9, 9.5e9)


def rc_lowpass(freq, rc):
    return 1 / (1 + 2j * np.pi * freq * rc)


def rc_delay(freq, rc):
    omega = 2 * np.pi * freq
    return rc / (1 + (omega * rc) ** 2)


def rlc_bandpass(freq, resistance, inductance, capacitance):
    omega = 2 * np.pi * freq
    return resistance / (resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance))


def rlc_delay(freq, resistance, inductance, capacitance):
    omega = 2 * np.pi * freq
    reactance = omega * inductance - 1 / (omega * capacitance)
    slope = inductance + 1 / (omega**2 * capacitance)
    return (slope / resistance) / (1 + (reactance / resistance) ** 2)


def test_rc_lowpass_delay():
    freq = np.linspace(1e9, 20e9, 2001)
    rc = 50.0 * 0.4e-12
    tau = group_delay(freq, rc_lowpass(freq, rc))
    np.testing.assert_allclose(tau, rc_delay(freq, rc), rtol=1e-4)
    assert tau[0] == pytest.approx(19.69e-12, rel=1e-3)


def test_rc_lowpass_variation_is_edge_difference():
    freq = np.linspace(6e9, 10e9, 401)
    rc = 50.0 * 0.4e-12
    variation = group_delay_variation_ps(freq, rc_lowpass(freq, rc), BAND)
    expected = (rc_delay(6.5e9, rc) - rc_delay(9.5e9, rc)) * 1e12
    assert variation == pytest.approx(expected, rel=1e-3)
    assert variation == pytest.approx(3.749, abs=0.01)


def test_series_rlc_bandpass_delay():
    freq = np.linspace(4e9, 12e9, 4001)
    values = (25.0, 2e-9, 0.2e-12)
    tau = group_delay(freq, rlc_bandpass(freq, *values))
    np.testing.assert_allclose(tau, rlc_delay(freq, *values), rtol=1e-4)
    # Peak of 2L/R at resonance
    assert tau.max() == pytest.approx(2 * 2e-9 / 25.0, rel=1e-4)


@pytest.mark.parametrize("centre", [7.0e9, 9.0e9])
def test_bandpass_variation_off_centre(centre):
    # Resonance inside the band, off centre, so the minimum sits at the far edge
    inductance = 2e-9
    capacitance = 1 / ((2 * np.pi * centre) ** 2 * inductance)
    values = (60.0, inductance, capacitance)
    freq = np.linspace(6e9, 10e9, 4001)
    variation = group_delay_variation_ps(freq, rlc_bandpass(freq, *values), BAND)

    inside = freq[(freq >= BAND[0]) & (freq <= BAND[1])]
    far_edge = 9.5e9 if centre < 8e9 else 6.5e9
    expected = (rlc_delay(inside, *values).max() - rlc_delay(far_edge, *values)) * 1e12
    assert variation == pytest.approx(expected, rel=1e-4)
    assert variation == pytest.approx(29.91 if centre > 8e9 else 40.64, abs=0.01)


def test_pure_delay_through_many_wraps():
    freq = np.linspace(6e9, 10e9, 801)
    delay = 1e-9
    h = 3.0 * np.exp(-2j * np.pi * freq * delay)
    np.testing.assert_allclose(group_delay(freq, h), delay, rtol=1e-9)
    assert group_delay_variation_ps(freq, h, BAND) == pytest.approx(0.0, abs=1e-6)


def test_advance_gives_negative_delay():
    freq = np.linspace(6e9, 10e9, 401)
    h = np.exp(+2j * np.pi * freq * 20e-12)
    np.testing.assert_allclose(group_delay(freq, h), -20e-12, rtol=1e-9)


@pytest.mark.parametrize("centre, edge", [(5e9, 9.5e9), (11e9, 6.5e9)])
def test_least_gain_at_either_edge(centre, edge):
    inductance = 2e-9
    capacitance = 1 / ((2 * np.pi * centre) ** 2 * inductance)
    freq = np.linspace(6e9, 10e9, 401)
    h = 10 * rlc_bandpass(freq, 60.0, inductance, capacitance)

    least, least_freq = gain_min_db(freq, h, BAND)

    assert least_freq == pytest.approx(edge)
    assert least == pytest.approx(20 * np.log10(abs(10 * rlc_bandpass(edge, 60.0, inductance, capacitance))), abs=1e-9)


@pytest.mark.parametrize(
    "freq, h, band, reason",
    [
        (None, [1, 1], BAND, "freq is missing"),
        ([6e9, 10e9], None, BAND, "h is missing"),
        ([6e9, 10e9], [], BAND, "empty"),
        ([6e9], [1.0], BAND, "two points"),
        ([6e9, 6e9, 10e9], [1, 1, 1], BAND, "increasing"),
        ([6e9, 8e9, 10e9], [1, 0, 1], BAND, "zero"),
        ([6e9, 8e9, 10e9], [1, 1], BAND, "points"),
        ([6e9, 8e9, 10e9], [1, np.nan, 1], BAND, "non-finite"),
        ([6e9, 8e9, 10e9], [1, 1, 1], (7e9, 11e9), "outside the data"),
        ([6e9, 8e9, 10e9], [1, 1, 1], None, "band is missing"),
        ([6e9, 8e9, 10e9], [1, 1, 1], (7e9, 7.5e9), "no frequency point"),
        ([6e9, 8e9, 10e9], [1, 1, 1], (7e9, 9e9), "fewer than two"),
    ],
)
def test_garbled_input_fails(freq, h, band, reason):
    with pytest.raises(ValueError, match=reason):
        group_delay_variation_ps(freq, h, band)
