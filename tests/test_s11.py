"""S11 and stability extractor tests."""

import numpy as np
import pytest
import skrf

from orthoband.extract import mu_min, mu_values, s11_db, s11_from_port

BAND = (6.5e9, 9.5e9)
Z0 = 50.0


def series_rlc(freq, resistance, inductance, capacitance):
    omega = 2 * np.pi * freq
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def reflection(impedance):
    return (impedance - Z0) / (impedance + Z0)


def test_resistive_loads_give_known_db():
    # 150 ohm and 50/3 ohm both reflect a half, of opposite sign
    freq = np.array([6e9, 7e9, 8e9, 9e9, 10e9])
    for load in (150.0, 50.0 / 3.0):
        worst, _ = s11_db(freq, reflection(np.full(5, load)), BAND)
        assert worst == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize(
    "capacitance, edge",
    [
        (1.2e-12, 9.5e9),  # resonance at 4.6 GHz, worst at the upper edge
        (0.2e-12, 6.5e9),  # resonance at 11.3 GHz, worst at the lower edge
    ],
)
def test_series_rlc_worst_at_either_edge(capacitance, edge):
    freq = np.linspace(6e9, 10e9, 401)
    gamma = reflection(series_rlc(freq, 40.0, 1e-9, capacitance))

    worst, worst_freq = s11_db(freq, gamma, BAND)

    expected = 20 * np.log10(abs(reflection(series_rlc(edge, 40.0, 1e-9, capacitance))))
    assert worst_freq == pytest.approx(edge)
    assert worst == pytest.approx(expected, abs=1e-9)


def test_worst_inside_band_ignores_points_outside():
    freq = np.array([6e9, 7e9, 8e9, 9e9, 10e9])
    gamma = np.array([0.9, 0.1, 0.3, 0.2, 0.9])
    worst, worst_freq = s11_db(freq, gamma, BAND)
    assert worst == pytest.approx(20 * np.log10(0.3))
    assert worst_freq == 8e9


def test_s11_from_port_voltage():
    freq = np.linspace(6e9, 10e9, 41)
    load = series_rlc(freq, 30.0, 0.8e-9, 0.5e-12)
    emf = np.full(freq.shape, 2.0 + 0.0j)
    v_port = emf * load / (load + Z0)

    np.testing.assert_allclose(s11_from_port(v_port, emf), reflection(load), rtol=1e-12, atol=1e-14)


@pytest.mark.parametrize("load, expected", [(50.0, 0.0), (150.0, 0.5), (50.0 / 3.0, -0.5), (0.0, -1.0)])
def test_s11_from_port_known_points(load, expected):
    emf = 1.0
    v_port = emf * load / (load + Z0)
    assert s11_from_port(v_port, emf)[0] == pytest.approx(expected, abs=1e-12)


def attenuator_s(loss_db, points):
    """Matched resistive pi attenuator from its resistor values, through skrf."""
    k = 10 ** (loss_db / 20)
    shunt = Z0 * (k + 1) / (k - 1)
    series = Z0 * (k * k - 1) / (2 * k)
    frequency = skrf.Frequency(1, points, points, unit="GHz")
    media = skrf.media.DefinedGammaZ0(frequency, z0=Z0)
    network = media.shunt_resistor(shunt) ** media.resistor(series) ** media.shunt_resistor(shunt)
    return network.s


def test_matched_attenuator_mu():
    s = attenuator_s(20 * np.log10(2), 3)
    np.testing.assert_allclose(np.abs(s[:, 1, 0]), 0.5, rtol=1e-12)
    np.testing.assert_allclose(mu_values(s), 4.0, rtol=1e-9)


def test_known_two_port_mu():
    s = np.array([[[0.5, 0.1], [2.0, 0.3]]], dtype=complex)
    # Delta = -0.05, so mu = 0.75 / (0.325 + 0.2)
    assert mu_values(s)[0] == pytest.approx(0.75 / 0.525, rel=1e-12)


def test_lossless_series_reactance_mu_is_one():
    freq = np.linspace(1e9, 20e9, 20)
    z = 1j * 2 * np.pi * freq * 1e-9
    s = np.zeros((20, 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = z / (z + 2 * Z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * Z0 / (z + 2 * Z0)
    np.testing.assert_allclose(mu_values(s), 1.0, rtol=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_picks_least_in_either_order(order):
    known = np.array([[0.5, 0.1], [2.0, 0.3]], dtype=complex)
    attenuator = attenuator_s(20 * np.log10(2), 1)[0]
    s = np.array([attenuator, known, attenuator * 0.9])[::order]
    freq = np.array([6.5e9, 8e9, 9.5e9])

    least, least_freq = mu_min(freq, s, BAND)

    assert least == pytest.approx(0.75 / 0.525, rel=1e-12)
    assert least_freq == 8e9

    s = np.array([known, attenuator, attenuator])[::order]
    least, least_freq = mu_min(freq, s, BAND)
    assert least_freq == (6.5e9 if order == 1 else 9.5e9)


@pytest.mark.parametrize(
    "freq, values, band, reason",
    [
        (None, [0.1, 0.2], BAND, "freq is missing"),
        ([6e9, 10e9], None, BAND, "s11 is missing"),
        ([], [], BAND, "empty"),
        ([6e9, 8e9, 10e9], [0.1, 0.2], BAND, "points"),
        ([6e9, 8e9, 8e9, 10e9], [0.1, 0.2, 0.2, 0.3], BAND, "increasing"),
        ([10e9, 8e9, 6e9], [0.1, 0.2, 0.3], BAND, "increasing"),
        ([6e9, 8e9, 10e9], [0.1, np.nan, 0.3], BAND, "non-finite"),
        ([6e9, 8e9, 10e9], [[0.1, 0.2, 0.3]], BAND, "one-dimensional"),
        ([7e9, 8e9, 10e9], [0.1, 0.2, 0.3], BAND, "outside the data"),
        ([6e9, 8e9, 9e9], [0.1, 0.2, 0.3], BAND, "outside the data"),
        ([6e9, 8e9, 10e9], [0.1, 0.2, 0.3], (9.5e9, 6.5e9), "increasing pair"),
        ([6e9, 8e9, 10e9], [0.1, 0.2, 0.3], (6.5e9,), "pair"),
        ([6e9, 10e9], [0.1, 0.3], BAND, "no frequency point"),
        ([6e9, 8e9, 10e9], ["a", "b", "c"], BAND, "not numeric"),
    ],
)
def test_s11_db_garbled_input_fails(freq, values, band, reason):
    with pytest.raises(ValueError, match=reason):
        s11_db(freq, values, band)


@pytest.mark.parametrize(
    "s_matrix, reason",
    [
        (None, "missing"),
        (np.zeros((3, 2)), "shape"),
        (np.zeros((3, 3, 3)), "shape"),
        (np.zeros((0, 2, 2)), "shape"),
        (np.full((3, 2, 2), np.inf), "non-finite"),
        (np.zeros((3, 2, 2)), "undefined"),
    ],
)
def test_mu_garbled_input_fails(s_matrix, reason):
    with pytest.raises(ValueError, match=reason):
        mu_min([6.5e9, 8e9, 9.5e9], s_matrix, BAND)


def test_mu_length_mismatch_fails():
    s = attenuator_s(6.0, 3)
    with pytest.raises(ValueError, match="points"):
        mu_min([6.5e9, 9.5e9], s, BAND)


def test_s11_from_port_garbled_input_fails():
    with pytest.raises(ValueError, match="missing"):
        s11_from_port(None, 1.0)
    with pytest.raises(ValueError, match="zero"):
        s11_from_port([0.5, 0.5], [1.0, 0.0])
    with pytest.raises(ValueError, match="points"):
        s11_from_port([0.5, 0.5, 0.5], [1.0, 1.0])
    with pytest.raises(ValueError, match="positive"):
        s11_from_port([0.5], [1.0], z_source=-50.0)
    with pytest.raises(ValueError, match="non-finite"):
        s11_from_port([np.nan], [1.0])
