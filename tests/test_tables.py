"""Device table tests."""

import math

import numpy as np
import pytest

from orthoband import ngspice, tables

# Noise parameters of a 100 um device at 8 GHz, typed in as a known case
FMIN = 1.085
RN = 33.2
GOPT = 1.275e-3
BOPT = -5.667e-3


def factors_at(admittances, fmin=FMIN, rn=RN, gopt=GOPT, bopt=BOPT):
    return fmin + rn / admittances.real * np.abs(admittances - (gopt + 1j * bopt)) ** 2


def fit_admittances(freq=tables.NOISE_FREQ):
    return np.array([tables.source_admittance(tables.source_elements(z), freq) for z in tables.SOURCE_IMPEDANCES])


@pytest.mark.parametrize("freq", [2e9, 8e9, 18e9])
def test_noise_fit_recovers_known_parameters(freq):
    admittances = fit_admittances(freq)
    scale = freq / tables.NOISE_FREQ
    expected = (1 + (FMIN - 1) * scale, RN, GOPT * scale, BOPT * scale)
    fmin, rn, gopt, bopt, misfit = tables.fit_noise_parameters(admittances, factors_at(admittances, *expected))
    assert (fmin, rn, gopt, bopt) == pytest.approx(expected, rel=1e-9)
    assert misfit < 1e-10


def test_noise_fit_ignores_point_order():
    admittances = fit_admittances()
    factors = factors_at(admittances)
    forward = tables.fit_noise_parameters(admittances, factors)[:4]
    backward = tables.fit_noise_parameters(admittances[::-1], factors[::-1])[:4]
    assert forward == pytest.approx(backward, rel=1e-12)


def test_noise_fit_reports_a_misfit():
    admittances = fit_admittances()
    factors = factors_at(admittances)
    factors[3] *= 1.01
    *_, misfit = tables.fit_noise_parameters(admittances, factors)
    assert misfit > 1e-3


@pytest.mark.parametrize(
    "case",
    ["three points", "degenerate", "below one", "not finite", "lengths differ", "negative conductance"],
)
def test_noise_fit_rejects_bad_input(case):
    admittances = fit_admittances()
    factors = factors_at(admittances)
    if case == "three points":
        admittances, factors = admittances[:3], factors[:3]
    elif case == "degenerate":
        admittances = np.full(admittances.shape, admittances[0])
        factors = np.full(factors.shape, factors[0])
    elif case == "below one":
        factors[2] = 0.9
    elif case == "not finite":
        factors[1] = np.nan
    elif case == "lengths differ":
        factors = factors[:-1]
    elif case == "negative conductance":
        admittances[0] = -admittances[0].real + 1j * admittances[0].imag
    with pytest.raises(tables.TableError):
        tables.fit_noise_parameters(admittances, factors)


def test_chapter_a_by_hand():
    # Zopt = 1/(1.27468 mS - j5.66708 mS) = 37.779 + j167.960 ohm, w*Cgg = 6.2322 mS
    cgg = 123.986e-15
    a, b = tables.chapter_parameters(1.27468e-3, -5.66708e-3, cgg, 8e9)
    assert a == pytest.approx(0.23545, abs=2e-5)
    assert b == pytest.approx(1.04676, abs=2e-5)

    # A does not change when the device is made twice as wide
    a_wide, b_wide = tables.chapter_parameters(2 * 1.27468e-3, 2 * -5.66708e-3, 2 * cgg, 8e9)
    assert (a_wide, b_wide) == pytest.approx((a, b), rel=1e-12)


@pytest.mark.parametrize("impedance", tables.SOURCE_IMPEDANCES)
def test_source_elements_give_their_impedance(impedance):
    elements = tables.source_elements(impedance)
    assert 1 / tables.source_admittance(elements, tables.NOISE_FREQ) == pytest.approx(complex(impedance), abs=1e-9)


def test_junctions_by_hand():
    # 40 fingers of 2.5 um: 21 sources (two outer), 20 drains
    j = tables.junctions(2.5e-6, 40)
    assert j["as"] == pytest.approx(2.5e-6 * (2 * 0.34e-6 + 19 * 0.38e-6), rel=1e-12)
    assert j["as"] == pytest.approx(19.75e-12, rel=1e-9)
    assert j["ad"] == pytest.approx(19.0e-12, rel=1e-9)
    assert j["ps"] == pytest.approx(120.8e-6, rel=1e-9)
    assert j["pd"] == pytest.approx(115.2e-6, rel=1e-9)
    with pytest.raises(tables.TableError):
        tables.junctions(2.5e-6, 39)


def exponential_sweep(sign=1.0, top=1.32):
    vgs = np.arange(0, top + 1e-9, 2e-3)
    # 1 uA/um at 0.4 V, a decade per 100 mV
    density = 10 ** ((vgs - 0.4) / 0.1)
    return {"vgs": sign * vgs, "current": -sign * density * tables.WIDTH}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_gate_voltages_by_hand(sign):
    targets = np.geomspace(1, 300, 25)
    densities, vgs = tables.gate_voltages_for(exponential_sweep(sign), targets)
    np.testing.assert_allclose(densities, targets)
    np.testing.assert_allclose(vgs, 0.4 + 0.1 * np.log10(targets), atol=1e-6)


def test_gate_voltages_need_enough_reachable_densities():
    # The sweep stops at 10 uA/um, so only 11 of 25 targets are reachable
    with pytest.raises(tables.TableError, match="reachable"):
        tables.gate_voltages_for(exponential_sweep(top=0.5), np.geomspace(1, 300, 25))


def test_gate_voltages_need_a_rising_current():
    sweep = exponential_sweep()
    sweep["current"][300] = sweep["current"][290]
    with pytest.raises(tables.TableError, match="rise"):
        tables.gate_voltages_for(sweep, np.geomspace(1, 300, 25))


def test_decks_give_junctions_and_one_noise_run_per_source():
    deck = tables.noise_deck("nmos", "tt", 27.0, [0.55, 0.62])
    device = [line for line in deck.splitlines() if line.startswith("xm ")]
    assert len(device) == 1 and all(f" {name}=" in device[0] for name in ("as", "ad", "ps", "pd"))
    assert deck.count("\nnoise v(out) vsrc") == 2 * len(tables.SOURCE_IMPEDANCES)
    assert deck.count("setplot noise1") == 2 * len(tables.SOURCE_IMPEDANCES)
    assert ".lib cornerMOSlv.lib mos_tt" in deck

    small = tables.small_signal_deck("pmos", "ss", 27.0, [-0.7])
    assert ".lib cornerMOSlv.lib mos_ss" in small
    assert "vd d 0 dc -0.6" in small and "sg13_lv_pmos" in small


def test_read_table_rejects_bad_files(tmp_path):
    path = tmp_path / "table.csv"
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_table(path)

    path.write_text("density,vgs\n1,2\n3,4\n")
    with pytest.raises(tables.TableError, match="header"):
        tables.read_table(path)

    rows = [{name: float(k + 1) for name in tables.COLUMNS} for k in range(3)]
    tables.write_csv(path, tables.COLUMNS, rows)
    assert tables.read_table(path)["a_eq29"].tolist() == [1.0, 2.0, 3.0]

    text = path.read_text().splitlines()
    text[2] = text[2].replace("2", "two", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(tables.TableError, match="non-numeric"):
        tables.read_table(path)


def test_kit_noise_fit_is_exact(tmp_path):
    """Two biases of the kit NMOS through ngspice, well under a second."""
    print("tables: running the kit NMOS at two biases")
    folder = ngspice.prepare_folder(tmp_path)
    gate_voltages = [0.60, 0.65]
    jobs = [
        ("small_signal", tables.small_signal_deck("nmos", "tt", 27.0, gate_voltages), folder),
        ("noise", tables.noise_deck("nmos", "tt", 27.0, gate_voltages), folder),
    ]
    ngspice.run_many(jobs)
    rows, noise_rows, misfit = tables.build_rows(folder, gate_voltages, 27.0)

    assert misfit < 1e-5
    assert len(noise_rows) == 2 * tables.NOISE_POINTS
    low, high = rows
    assert 5 < low["density_uA_per_um"] < high["density_uA_per_um"] < 100
    assert low["ft_GHz"] < high["ft_GHz"]
    assert 0.5 < low["cgg_fF_per_um"] < 3
    for row in rows:
        assert 0.05 < row["a_eq29"] < 1
        assert row["bopt_mS"] < 0
        assert math.isclose(row["ft_GHz"] * 1e9 * 2 * math.pi * row["cgg_fF_per_um"] * 1e-15,
                            row["gm_over_id_per_V"] * row["density_uA_per_um"] * 1e-6, rel_tol=1e-4)
