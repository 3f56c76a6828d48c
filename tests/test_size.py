"""Input network sizing tests."""

import math
import subprocess
import sys

import numpy as np
import pytest

from orthoband import extract, size, tables

K = 1.380649e-23
BAND = (6e9, 10e9)


# Chebyshev prototypes against the published tables (four decimals)


@pytest.mark.parametrize(
    "ripple, order, expected",
    [
        (0.1, 2, [0.8430, 0.6220, 1.3554]),
        (0.2, 2, [1.0378, 0.6745, 1.5386]),
        (0.5, 2, [1.4029, 0.7071, 1.9841]),
        (0.1, 3, [1.0316, 1.1474, 1.0316, 1.0000]),
        (0.5, 3, [1.5963, 1.0967, 1.5963, 1.0000]),
    ],
)
def test_chebyshev_prototype_matches_tables(ripple, order, expected):
    assert size.chebyshev_prototype(ripple, order) == pytest.approx(expected, abs=1e-4)


def test_chebyshev_prototype_rejects_bad_ripple():
    for ripple in (0.0, -0.1, float("nan")):
        with pytest.raises(size.SizeError):
            size.chebyshev_prototype(ripple)


def test_ladder_by_hand():
    # f0 = sqrt(6 * 10) GHz = 7.74597 GHz, b = 4/7.74597 = 0.516398, w0 = 4.86693e10 rad/s
    design = size.ladder(BAND, 0.2)
    assert design["f0_hz"] == pytest.approx(7.74597e9, rel=1e-5)
    assert design["fractional_bandwidth"] == pytest.approx(0.516398, rel=1e-5)
    assert design["shunt_l_h"] == pytest.approx(0.51119e-9, rel=1e-4)
    assert design["shunt_c_f"] == pytest.approx(825.9e-15, rel=1e-3)
    assert design["series_l_h"] == pytest.approx(1.3420e-9, rel=1e-3)
    assert design["series_c_f"] == pytest.approx(314.6e-15, rel=1e-3)
    assert design["r_in_ohm"] == pytest.approx(32.498, rel=1e-4)


# Equation 38 of the chapter, A*g3/Omega >= b/g2


def test_equation_38_by_hand():
    # A = 0.3 at 0.2 dB: 0.3 * 1.5386 = 0.46158 against 0.516398 / 0.6745 = 0.76560
    left, right = size.equation_38(0.3, 0.6745, 1.5386, 0.516398)
    assert left == pytest.approx(0.46158, abs=1e-5)
    assert right == pytest.approx(0.76560, abs=1e-5)
    assert left < right

    # At 1.2 times f0 the left side falls to 0.38465
    left, _ = size.equation_38(0.3, 0.6745, 1.5386, 0.516398, omega_normalized=1.2)
    assert left == pytest.approx(0.38465, abs=1e-5)

    # A of 0.55 satisfies it: 0.84623 against 0.76560
    left, right = size.equation_38(0.55, 0.6745, 1.5386, 0.516398)
    assert left == pytest.approx(0.84623, abs=1e-5)
    assert left >= right


@pytest.mark.parametrize("ripple, needed", [(0.2, 0.4976), (0.5, 0.3681)])
def test_equation_38_threshold_by_hand(ripple, needed):
    # Least A is b/(g2*g3): 0.516398/(0.6745*1.5386) and 0.516398/(0.7071*1.9841)
    design = size.ladder(BAND, ripple)
    _, g2, g3 = design["g"]
    _, right = size.equation_38(1.0, g2, g3, design["fractional_bandwidth"])
    assert right / g3 == pytest.approx(needed, abs=2e-4)


# Band argument


def test_band_parses():
    assert size.parse_band("6e9:10e9") == (6e9, 10e9)
    assert size.parse_band(" 1e9 : 20e9 ") == (1e9, 20e9)
    assert size.default_fit_band((6e9, 10e9)) == pytest.approx((6.5e9, 9.5e9))


BAD_BANDS = {
    "reversed": "10e9:6e9",
    "empty": "",
    "zero width": "6e9:6e9",
    "non-numeric": "six:ten",
    "one edge": "6e9",
    "three edges": "6e9:8e9:10e9",
    "below 1 GHz": "0.5e9:10e9",
    "above 20 GHz": "6e9:25e9",
    "not finite": "nan:10e9",
}


@pytest.mark.parametrize("case", sorted(BAD_BANDS))
def test_bad_band_gives_one_line_and_fails(case, capsys, tmp_path):
    print(f"size: band case {case}")
    with pytest.raises(size.SizeError):
        size.parse_band(BAD_BANDS[case])
    capsys.readouterr()

    status = size.main(["--band", BAD_BANDS[case], "--tables", str(tmp_path), "--out", str(tmp_path / "size.json")])
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert captured.err.startswith("size: ")
    assert not (tmp_path / "size.json").exists()


def test_bad_band_exit_status_from_the_command(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "orthoband.size", "--band", "10e9:6e9", "--tables", str(tmp_path)],
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip().splitlines() == ["size: band '10e9:6e9' is reversed"]


def test_missing_tables_fail_in_one_line(capsys, tmp_path):
    status = size.main(["--band", "6e9:10e9", "--tables", str(tmp_path / "none")])
    captured = capsys.readouterr()
    assert status != 0
    assert len(captured.err.strip().splitlines()) == 1
    assert "make tables" in captured.err


def test_ripple_above_review_limit_fails(capsys, tmp_path):
    status = size.main(["--band", "6e9:10e9", "--ripple", "0.5", "--tables", str(tmp_path)])
    assert status != 0
    assert "ripple" in capsys.readouterr().err


# Two-port noise algebra


def test_series_resistor_noise_factor_by_hand():
    # 30 ohm at 300.15 K behind a 50 ohm source: F = 1 + 30*300.15/(290*50) = 1.62100
    freq = np.array([8e9])
    stage = size.series_element(np.full(1, 30.0 + 0j))
    assert size.noise_factor(stage)[0] == pytest.approx(1.62100, abs=1e-5)

    # A lossless shunt capacitor ahead only moves the source impedance, and one behind adds nothing
    lossless = size.shunt_element(1j * 2 * np.pi * freq * 0.1e-12)
    source = 1 / (1 / 50 + 1j * 2 * np.pi * 8e9 * 0.1e-12)
    expected = 1 + 30 * 300.15 / (290 * source.real)
    assert size.noise_factor(size.cascade(lossless, stage))[0] == pytest.approx(expected, rel=1e-9)
    assert size.noise_factor(size.cascade(stage, lossless))[0] == pytest.approx(1.62100, abs=1e-5)


def m1_stage(omega, gds=1e-12):
    return size.transistor(omega, 0.05, 0.15e-12, gds, 1.2, 30.0, 1.3e-3 - 5.7e-3j)


def minimum_noise_factor(stage):
    # Fmin from the chain correlation matrix
    _, noise = stage
    c11, c12, c22 = noise[..., 0, 0].real, noise[..., 0, 1], noise[..., 1, 1].real
    return 1 + 2 * (c12.real + np.sqrt(c11 * c22 - c12.imag**2)) / (4 * K * 290.0)


def test_transistor_follows_its_noise_parameters():
    omega = np.full(1, 2 * np.pi * 8e9)
    stage = m1_stage(omega)
    for source in (50.0, 30 + 40j, 20 - 80j, 37.8 + 168j):
        admittance = 1 / source
        expected = 1.2 + 30.0 / admittance.real * abs(admittance - (1.3e-3 - 5.7e-3j)) ** 2
        assert size.noise_factor(stage, source)[0] == pytest.approx(expected, rel=1e-12)
    assert minimum_noise_factor(stage)[0] == pytest.approx(1.2, rel=1e-12)


def test_lossless_degeneration_and_cex_keep_fmin():
    # Holds for a unilateral device with no output conductance
    omega = np.full(1, 2 * np.pi * 8e9)
    stage = m1_stage(omega)
    degenerated = size.series_feedback(stage, 1j * omega * 0.3e-9)
    assert minimum_noise_factor(degenerated)[0] == pytest.approx(1.2, rel=1e-9)

    with_cex = size.series_feedback(size.cascade(size.shunt_element(1j * omega * 80e-15), stage), 1j * omega * 0.3e-9)
    assert minimum_noise_factor(with_cex)[0] == pytest.approx(1.2, rel=1e-9)

    # A lossy source inductor adds its own noise
    lossy = size.series_feedback(stage, 2.0 + 1j * omega * 0.3e-9)
    assert minimum_noise_factor(lossy)[0] > 1.2 + 1e-3


def nodal_noise_factor(omega, gm, cgg, gds, chain_noise, z_feedback, z_source):
    """Noise factor of the degenerated device by nodal analysis of its gate and source nodes."""
    y11, y21 = 1j * omega * cgg, gm
    to_y = np.array([[-y11, 1], [-y21, 0]])
    noise_y = to_y @ chain_noise @ to_y.conj().T

    # Unknowns v(g), v(s); sources: source EMF, gate and drain noise currents, inductor noise EMF
    matrix = np.array(
        [[1 / z_source + y11, -y11], [-z_feedback * (y11 + y21), 1 + z_feedback * (y11 + y21 + gds)]]
    )
    inputs = np.array([[1 / z_source, -1, 0, 0], [0, z_feedback, z_feedback, 1]])
    voltages = np.linalg.solve(matrix, inputs)
    drain = y21 * (voltages[0] - voltages[1]) - gds * voltages[1] + np.array([0, 0, 1, 0])

    spectra = np.zeros((4, 4), dtype=complex)
    spectra[0, 0] = 4 * K * 290.0 * z_source.real
    spectra[1:3, 1:3] = noise_y
    spectra[3, 3] = 4 * K * 300.15 * z_feedback.real
    total = (drain @ spectra @ drain.conj()).real
    return total / (abs(drain[0]) ** 2 * spectra[0, 0].real)


@pytest.mark.parametrize("source", [50 + 0j, 30 + 40j, 20 - 80j, 100 + 200j])
def test_degenerated_noise_factor_against_nodal_analysis(source):
    omega = 2 * np.pi * 8e9
    stage = size.transistor(np.full(1, omega), 0.05, 0.15e-12, 2e-3, 1.2, 30.0, 1.3e-3 - 5.7e-3j)
    z_feedback = 1.5 + 1j * omega * 0.3e-9
    chained = size.noise_factor(size.series_feedback(stage, np.full(1, z_feedback)), source)[0]
    nodal = nodal_noise_factor(omega, 0.05, 0.15e-12, 2e-3, stage[1][0], z_feedback, source)
    assert chained == pytest.approx(nodal, rel=1e-10)


def test_degenerated_input_impedance_by_hand():
    # gm*Ls/Cgs + j*w*Ls + 1/(j*w*Cgs) = 100 ohm - j117.55 ohm at 8 GHz
    omega = np.full(1, 2 * np.pi * 8e9)
    z_in, _ = size.shorted_output(size.series_feedback(m1_stage(omega), 1j * omega * 0.3e-9))
    assert z_in[0] == pytest.approx(100.0 - 117.549j, abs=2e-3)


# Group delay of the ladder


def test_series_inductor_group_delay_by_hand():
    # 1 nH into 50 ohm from 50 ohm: tau = (L/R)/(1 + (w*L/R)^2) with R = 100 ohm
    freq = np.linspace(6e9, 10e9, 401)
    omega = 2 * np.pi * freq
    stage = size.cascade(size.series_element(1j * omega * 1e-9), size.series_element(np.full(freq.shape, 50.0 + 0j)))
    _, transfer = size.shorted_output(stage)
    expected = 1e-11 / (1 + (omega * 1e-11) ** 2)
    np.testing.assert_allclose(extract.group_delay(freq, transfer), expected, rtol=1e-4)


@pytest.mark.parametrize("ripple, expected_ps", [(0.1, 26.0), (0.5, 59.0)])
def test_ideal_ladder_group_delay(ripple, expected_ps):
    # Lossless ladder for 6 to 10 GHz over 6.5 to 9.5 GHz: 26 ps at 0.1 dB and 59 ps at 0.5 dB
    design = size.ladder(BAND, ripple)
    freq = np.linspace(6.5e9, 9.5e9, 301)
    omega = 2 * np.pi * freq
    stage = size.cascade(
        size.shunt_element(1 / (1j * omega * design["shunt_l_h"]) + 1j * omega * design["shunt_c_f"], 0.0),
        size.series_element(1j * omega * design["series_l_h"] + 1 / (1j * omega * design["series_c_f"]), 0.0),
        size.series_element(np.full(freq.shape, design["r_in_ohm"] + 0j), 0.0),
    )
    z_in, transfer = size.shorted_output(stage)
    assert extract.group_delay_variation_ps(freq, transfer, (6.5e9, 9.5e9)) == pytest.approx(expected_ps, abs=0.5)

    # Its worst in-band reflection is the ripple's: 10*log10(1 - 10^(-ripple/10))
    worst, _ = extract.s11_db(freq, (z_in - 50) / (z_in + 50), (6.5e9, 9.5e9))
    assert worst == pytest.approx(10 * math.log10(1 - 10 ** (-ripple / 10)), abs=0.05)


# M1 from tables


def synthetic_tables(folder, a=0.3, cgg=1.2):
    densities = np.geomspace(1, 300, 25)
    rows = []
    for density in densities:
        row = {name: 1.0 for name in tables.COLUMNS}
        row.update(density_uA_per_um=density, gm_over_id_per_V=8.0, cgg_fF_per_um=cgg, gds_uS_per_um=15.0, a_eq29=a)
        rows.append(row)
    tables.write_csv(tables.table_path(folder, "nmos", "tt"), tables.COLUMNS, rows)
    noise_rows = []
    for density in densities:
        for freq in range(1, 21):
            noise_rows.append(
                {"density_uA_per_um": density, "freq_GHz": float(freq), "fmin_dB": 0.3, "rn_ohm": 30.0,
                 "gopt_mS": 1.3 * freq / 8, "bopt_mS": -5.7 * freq / 8}
            )
    tables.write_csv(tables.table_path(folder, "nmos", "tt", noise=True), tables.NOISE_COLUMNS, noise_rows)


def test_noise_optimal_width_by_hand(tmp_path):
    # W = A/(w0*R_IN*Cgg') = 0.3/(4.86693e10 * 32.498 * 1.2e-9 F/m) = 158.06 um, 34.8 uA/um at 5.5 mA
    synthetic_tables(tmp_path)
    device = size.Device(tmp_path, "tt")
    design = size.ladder(BAND, 0.2)
    width = size.noise_optimal_width(device, design["f0_hz"], design["r_in_ohm"])
    assert width == pytest.approx(158.06e-6, rel=1e-3)
    assert device.density_at(width) == pytest.approx(34.80, rel=1e-3)


def test_device_scales_with_width(tmp_path):
    synthetic_tables(tmp_path)
    device = size.Device(tmp_path, "tt")
    gm, cgg, gds = device.small_signal(200e-6)
    assert (gm, cgg, gds) == pytest.approx((8.0 * 5.5e-3, 1.2e-15 * 200, 15e-6 * 200), rel=1e-9)

    fmin, rn, yopt = device.noise_parameters(200e-6, np.array([4e9, 8e9]))
    assert rn == pytest.approx([15.0, 15.0], rel=1e-9)
    assert yopt == pytest.approx([1.3e-3 - 5.7e-3j, 2.6e-3 - 11.4e-3j], rel=1e-9)
    assert fmin == pytest.approx([10**0.03] * 2, rel=1e-9)

    with pytest.raises(size.SizeError):
        device.density_at(5.5e-3 / 500)
