"""Two-tone intercept extractor tests."""

import math

import numpy as np
import pytest

from orthoband.extract import iip3_dbm

F_LOW, F_HIGH = 7.9e9, 8.1e9
R_SOURCE = 50.0


def two_tone(amplitude, stop=15e-9, step=1e-12):
    time = np.arange(0.0, stop + step / 2, step)
    emf = amplitude * (np.cos(2 * np.pi * F_LOW * time) + np.cos(2 * np.pi * F_HIGH * time))
    return time, emf


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (8 * R_SOURCE) / 1e-3)


def test_cubic_amplifier_matches_closed_form():
    a1, a3, amplitude = 10.0, -40.0, 20e-3
    time, emf = two_tone(amplitude)
    half = emf / 2
    v_out = a1 * half + a3 * half**3

    iip3, _ = iip3_dbm(time, v_out, emf, F_LOW, F_HIGH, (5e-9, 15e-9))

    x = amplitude / 2
    fundamental = a1 * x + 9 / 4 * a3 * x**3
    product = 3 / 4 * abs(a3) * x**3
    assert iip3 == pytest.approx(dbm(amplitude) + 10 * math.log10(abs(fundamental) / product), abs=0.02)
    # small-signal limit: input amplitude sqrt(4/3 |a1/a3|) into a matched 50 ohm
    assert iip3 == pytest.approx(10 * math.log10(4 / 3 * a1 / abs(a3) / (2 * R_SOURCE) / 1e-3), abs=0.1)


def test_stronger_nonlinearity_lowers_intercept_by_its_ratio():
    amplitude = 10e-3
    time, emf = two_tone(amplitude)
    half = emf / 2
    soft, _ = iip3_dbm(time, 10 * half - 10 * half**3, emf, F_LOW, F_HIGH, (5e-9, 15e-9))
    hard, _ = iip3_dbm(time, 10 * half - 40 * half**3, emf, F_LOW, F_HIGH, (5e-9, 15e-9))
    assert soft - hard == pytest.approx(10 * math.log10(4), abs=0.05)


@pytest.mark.parametrize("low_product, high_product, side", [(2e-3, 1e-3, "low"), (1e-3, 2e-3, "high")])
def test_worse_side_is_taken_in_either_order(low_product, high_product, side):
    amplitude = 20e-3
    time, emf = two_tone(amplitude)
    v_out = (0.1 * np.cos(2 * np.pi * F_LOW * time) + 0.1 * np.cos(2 * np.pi * F_HIGH * time)
             + low_product * np.cos(2 * np.pi * (2 * F_LOW - F_HIGH) * time)
             + high_product * np.cos(2 * np.pi * (2 * F_HIGH - F_LOW) * time))

    iip3, found = iip3_dbm(time, v_out, emf, F_LOW, F_HIGH, (5e-9, 15e-9))

    assert found == side
    assert iip3 == pytest.approx(dbm(amplitude) + 10 * math.log10(0.1 / 2e-3), abs=0.02)


def test_bad_inputs_fail():
    time, emf = two_tone(20e-3)
    v_out = 10 * emf
    with pytest.raises(ValueError, match="no tone or no product"):
        iip3_dbm(time, v_out, emf, F_LOW, F_HIGH, (5e-9, 15e-9))
    with pytest.raises(ValueError, match="outside the data"):
        iip3_dbm(time, v_out, emf, F_LOW, F_HIGH, (5e-9, 16e-9))
    with pytest.raises(ValueError, match="above"):
        iip3_dbm(time, v_out, emf, F_HIGH, F_LOW, (5e-9, 15e-9))
    with pytest.raises(ValueError, match="no tone"):
        iip3_dbm(time, v_out, np.zeros_like(emf), F_LOW, F_HIGH, (5e-9, 15e-9))
    with pytest.raises(ValueError):
        iip3_dbm(time[::-1], v_out, emf, F_LOW, F_HIGH, (5e-9, 15e-9))
    with pytest.raises(ValueError):
        iip3_dbm(time, v_out[:-1], emf, F_LOW, F_HIGH, (5e-9, 15e-9))
