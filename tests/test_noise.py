"""Noise figure extractor tests."""

import numpy as np
import pytest

from orthoband.extract import noise_factor, noise_figure_db

BAND = (6.5e9, 9.5e9)
K = 1.380649e-23
R_SOURCE = 50.0
R_SERIES = 30.0


def kelvin(celsius):
    return celsius + 273.15


def series_resistor_inoise(freq, celsius):
    """Source and series resistor at the circuit temperature into an open load."""
    return np.full(freq.shape, np.sqrt(4 * K * kelvin(celsius) * (R_SOURCE + R_SERIES)))


@pytest.mark.parametrize("celsius", [27.0, 85.0])
def test_series_resistor_by_hand(celsius):
    freq = np.linspace(6e9, 10e9, 41)
    nf, _ = noise_figure_db(freq, series_resistor_inoise(freq, celsius), R_SOURCE, celsius, BAND)

    # Only the series resistor adds noise, at the circuit temperature
    expected = 10 * np.log10(1 + kelvin(celsius) * R_SERIES / (290.0 * R_SOURCE))
    assert nf == pytest.approx(expected, abs=1e-9)


def test_hot_case_differs_from_naive_ratio():
    freq = np.linspace(6e9, 10e9, 41)
    inoise = series_resistor_inoise(freq, 85.0)
    nf, _ = noise_figure_db(freq, inoise, R_SOURCE, 85.0, BAND)

    naive = 10 * np.log10(inoise[0] ** 2 / (4 * K * kelvin(85.0) * R_SOURCE))
    assert naive == pytest.approx(10 * np.log10(1 + R_SERIES / R_SOURCE), abs=1e-9)
    assert nf == pytest.approx(2.4080, abs=1e-3)
    assert naive == pytest.approx(2.0412, abs=1e-3)
    assert nf - naive == pytest.approx(0.3668, abs=1e-3)


def test_source_alone_at_290_kelvin_is_0_db():
    freq = np.array([6e9, 8e9, 10e9])
    inoise = np.full(3, np.sqrt(4 * K * 290.0 * R_SOURCE))
    nf, _ = noise_figure_db(freq, inoise, R_SOURCE, 290.0 - 273.15, BAND)
    assert nf == pytest.approx(0.0, abs=1e-9)


def shunt_branch_network(freq, celsius, shunt):
    """Series resistor, then a shunt branch with a noisy resistor; output open.

    Returns inoise from ngspice's point of view and the noise factor summed
    from each resistor's output noise power with the source at 290 K.
    """
    temp = kelvin(celsius)
    r_shunt, z_shunt = shunt
    series = R_SOURCE + R_SERIES
    gain = z_shunt / (series + z_shunt)
    shunt_gain = series / (series + z_shunt)

    source_out = 4 * K * R_SOURCE * np.abs(gain) ** 2
    series_out = 4 * K * temp * R_SERIES * np.abs(gain) ** 2
    shunt_out = 4 * K * temp * r_shunt * np.abs(shunt_gain) ** 2

    inoise = np.sqrt((source_out * temp + series_out + shunt_out) / np.abs(gain) ** 2)
    factor = (source_out * 290.0 + series_out + shunt_out) / (source_out * 290.0)
    return inoise, factor


@pytest.mark.parametrize("celsius", [27.0, 85.0])
@pytest.mark.parametrize(
    "reactive, edge",
    [
        ("inductor", 6.5e9),  # shunt impedance rises with frequency, worst low
        ("capacitor", 9.5e9),  # shunt impedance falls with frequency, worst high
    ],
)
def test_attenuator_worst_at_either_edge(celsius, reactive, edge):
    freq = np.linspace(6e9, 10e9, 401)
    omega = 2 * np.pi * freq
    r_shunt = 200.0
    if reactive == "inductor":
        z_shunt = r_shunt + 1j * omega * 5e-9
    else:
        z_shunt = r_shunt + 1 / (1j * omega * 0.3e-12)
    inoise, factor = shunt_branch_network(freq, celsius, (r_shunt, z_shunt))

    nf, nf_freq = noise_figure_db(freq, inoise, R_SOURCE, celsius, BAND)

    index = np.argmin(np.abs(freq - edge))
    assert nf_freq == pytest.approx(edge)
    assert nf == pytest.approx(10 * np.log10(factor[index]), abs=1e-9)
    assert factor[index] == pytest.approx(noise_factor(inoise, R_SOURCE, celsius)[index], rel=1e-12)


@pytest.mark.parametrize(
    "freq, inoise, r_source, celsius, band, reason",
    [
        (None, [1e-9, 1e-9], 50, 27, BAND, "freq is missing"),
        ([6e9, 10e9], None, 50, 27, BAND, "inoise is missing"),
        ([6e9, 10e9], [], 50, 27, BAND, "empty|points"),
        ([6e9, 10e9], [1e-9, -1e-9], 50, 27, BAND, "negative"),
        ([6e9, 10e9], [1e-9, np.inf], 50, 27, BAND, "non-finite"),
        ([10e9, 6e9], [1e-9, 1e-9], 50, 27, BAND, "increasing"),
        ([6e9, 10e9], [1e-9, 1e-9, 1e-9], 50, 27, BAND, "points"),
        ([6e9, 10e9], [1e-9, 1e-9], 0, 27, BAND, "positive"),
        ([6e9, 10e9], [1e-9, 1e-9], 50, None, BAND, "temp_celsius is missing"),
        ([6e9, 10e9], [1e-9, 1e-9], 50, -300, BAND, "absolute zero"),
        ([6e9, 10e9], [1e-9, 1e-9], 50, 27, (5e9, 9e9), "outside the data"),
        ([6e9, 8e9, 10e9], [1e-12, 1e-12, 1e-12], 50, 27, BAND, "below the source"),
    ],
)
def test_garbled_input_fails(freq, inoise, r_source, celsius, band, reason):
    with pytest.raises(ValueError, match=reason):
        noise_figure_db(freq, inoise, r_source, celsius, band)
