"""Input network sizing from the Chebyshev ladder and the kit tables."""

import argparse
import json
import math
import pathlib
import sys
import time

import numpy as np
from scipy import optimize

from orthoband import extract, tables

R0 = 50.0
BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
T_PASSIVES = 300.15

# Package and pad, fixed outside the fit
BOND_WIRE = 0.5e-9
PAD = 60e-15

# Lumped inductors carry Q = 10 at 8 GHz as a fixed series resistance
Q_FREQ = 8e9
Q_INDUCTOR = 10.0

M1_CURRENT = 5.5e-3
BAND_LIMITS = (1e9, 20e9)
RIPPLE_MAX_DB = 0.2

# Smallest cap_cmim (7 um by 7 um); a fitted capacitor below it is left out
CAP_MIN = 75e-15

# Fit bounds: a lumped spiral above 2 nH brings its self-resonance toward the band,
# and Cs2 above 4 pF (52 um square) only adds area once its reactance is a few ohm
INDUCTOR_MAX = 2e-9
CS2_MAX = 4e-12

S11_LIMIT_DB = -7.0
S11_AIM_DB = -10.0
GD_AIM_PS = 35.0
FIT_POINTS = 61
SEED = 20261223

# M1 density kept inside the tables' well-characterized range
DENSITY_RANGE = (10.0, 200.0)

ELEMENTS = ["lp1", "cp1", "lg", "ls", "cs2", "cex", "w1"]
UNITS = {"lp1": "nH", "cp1": "fF", "lg": "nH", "ls": "nH", "cs2": "fF", "cex": "fF", "w1": "um"}
SCALES = {"nH": 1e9, "fF": 1e15, "um": 1e6}


class SizeError(Exception):
    pass


def parse_band(text):
    """Band edges in Hz from LOW:HIGH, inside 1 to 20 GHz."""
    if text is None or not str(text).strip():
        raise SizeError("band is empty, give it as LOW:HIGH in Hz, for example 6e9:10e9")
    parts = str(text).split(":")
    if len(parts) != 2 or not all(part.strip() for part in parts):
        raise SizeError(f"band {text!r} is not LOW:HIGH in Hz, for example 6e9:10e9")
    try:
        low, high = (float(part) for part in parts)
    except ValueError:
        raise SizeError(f"band {text!r} is not numeric") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise SizeError(f"band {text!r} is not finite")
    if low == high:
        raise SizeError(f"band {text!r} is empty")
    if low > high:
        raise SizeError(f"band {text!r} is reversed")
    if low < BAND_LIMITS[0] or high > BAND_LIMITS[1]:
        raise SizeError(f"band {text!r} lies outside 1 to 20 GHz")
    return low, high


def default_fit_band(band):
    """The band narrowed by an eighth of its width at each edge (6.5 to 9.5 GHz for 6 to 10 GHz)."""
    low, high = band
    margin = (high - low) / 8
    return low + margin, high - margin


def chebyshev_prototype(ripple_db, order=2):
    """Low-pass prototype values g1 to g(n+1) of a Chebyshev ladder with g0 = 1."""
    if not (ripple_db > 0 and math.isfinite(ripple_db)):
        raise SizeError(f"ripple {ripple_db} dB must be positive")
    if order < 1:
        raise SizeError(f"order {order} must be at least 1")
    beta = math.log(1 / math.tanh(ripple_db / (40 / math.log(10))))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma**2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    g.append(1.0 if order % 2 else 1 / math.tanh(beta / 4) ** 2)
    return g


def ladder(band, ripple_db):
    """Second-order band-pass ladder of the chapter's section 3.2, equations 14 to 18."""
    low, high = band
    f0 = math.sqrt(low * high)
    omega0 = 2 * math.pi * f0
    fractional = (high - low) / f0
    g1, g2, g3 = chebyshev_prototype(ripple_db)
    return {
        "f0_hz": f0,
        "fractional_bandwidth": fractional,
        "g": [g1, g2, g3],
        "shunt_l_h": fractional * R0 / (g1 * omega0),
        "shunt_c_f": g1 / (fractional * omega0 * R0),
        "series_l_h": g2 * R0 / (fractional * omega0),
        "series_c_f": fractional / (g2 * omega0 * R0),
        "r_in_ohm": R0 / g3,
    }


def equation_38(a, g2, g3, fractional, omega_normalized=1.0):
    """Both sides of the chapter's equation 38, A*g3/Omega >= b/g2."""
    return a * g3 / omega_normalized, fractional / g2


def series_resistance(inductance):
    return 2 * math.pi * Q_FREQ * inductance / Q_INDUCTOR


# Two-port chain matrices and their noise correlation matrices (4kT per hertz)


def _stack(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(*(np.asarray(item, dtype=complex) for item in (a, b, c, d)))
    matrix = np.empty(a.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1] = a, b, c, d
    return matrix


def _hermitian(matrix):
    return np.conj(np.swapaxes(matrix, -1, -2))


def series_element(impedance, temperature=T_PASSIVES):
    z = np.asarray(impedance, dtype=complex)
    one, zero = np.ones_like(z), np.zeros_like(z)
    noise = _stack(4 * BOLTZMANN * temperature * z.real, zero, zero, zero)
    return _stack(one, z, zero, one), noise


def shunt_element(admittance, temperature=T_PASSIVES):
    y = np.asarray(admittance, dtype=complex)
    one, zero = np.ones_like(y), np.zeros_like(y)
    noise = _stack(zero, zero, zero, 4 * BOLTZMANN * temperature * y.real)
    return _stack(one, zero, y, one), noise


def cascade(*stages):
    chain, noise = stages[0]
    for next_chain, next_noise in stages[1:]:
        noise = noise + chain @ next_noise @ _hermitian(chain)
        chain = chain @ next_chain
    return chain, noise


def transistor(omega, gm, cgg, gds, fmin, rn, yopt):
    """Common-source M1 as y11 = j*w*Cgg, y21 = gm, y22 = gds (no Cgd), with its noise parameters."""
    omega = np.asarray(omega, dtype=float)
    y11 = 1j * omega * cgg
    gm = np.full(omega.shape, gm, dtype=complex)
    chain = _stack(-gds / gm, -1 / gm, -y11 * gds / gm, -y11 / gm)
    scale = 4 * BOLTZMANN * T_REFERENCE
    correlation = (fmin - 1) / 2 - rn * np.conj(yopt)
    noise = scale * _stack(
        rn * np.ones_like(y11), correlation, np.conj(correlation), rn * np.abs(yopt) ** 2 + 0j
    )
    return chain, noise


def series_feedback(stage, impedance, temperature=T_PASSIVES):
    """A two-port with impedance in its common lead (M1's source inductor)."""
    chain, noise = stage
    a, b, c, d = chain[..., 0, 0], chain[..., 0, 1], chain[..., 1, 0], chain[..., 1, 1]

    # Chain to impedance form
    z = _stack(a / c, (a * d - b * c) / c, 1 / c, d / c)
    zero = np.zeros_like(a)
    to_z = _stack(np.ones_like(a), -z[..., 0, 0], zero, -z[..., 1, 0])
    noise_z = to_z @ noise @ _hermitian(to_z)

    # Add the common impedance and its thermal noise
    impedance = np.asarray(impedance, dtype=complex) * np.ones_like(a)
    z = z + impedance[..., None, None]
    noise_z = noise_z + (4 * BOLTZMANN * temperature * impedance.real)[..., None, None]

    # Back to chain form
    z11, z12, z21, z22 = z[..., 0, 0], z[..., 0, 1], z[..., 1, 0], z[..., 1, 1]
    chain = _stack(z11 / z21, (z11 * z22 - z12 * z21) / z21, 1 / z21, z22 / z21)
    to_chain = _stack(np.ones_like(a), -chain[..., 0, 0], zero, -chain[..., 1, 0])
    return chain, to_chain @ noise_z @ _hermitian(to_chain)


def noise_factor(stage, source_impedance=R0):
    """Noise factor of a two-port from a source impedance, referred to 290 K."""
    _, noise = stage
    w = np.array([1.0, source_impedance], dtype=complex)
    added = np.einsum("i,...ij,j->...", w, noise, np.conj(w)).real
    return 1 + added / (4 * BOLTZMANN * T_REFERENCE * np.real(source_impedance))


def shorted_output(stage, source_impedance=R0):
    """Input impedance and output current per source EMF, with port 2 shorted."""
    chain, _ = stage
    b, d = chain[..., 0, 1], chain[..., 1, 1]
    return b / d, 1 / (b + source_impedance * d)


class Device:
    """M1 from the kit tables at any width for a fixed drain current."""

    def __init__(self, folder, corner, current=M1_CURRENT):
        main = tables.read_table(tables.table_path(folder, "nmos", corner))
        noise = tables.read_table(tables.table_path(folder, "nmos", corner, noise=True), tables.NOISE_COLUMNS)
        self.current = current
        self.density = main["density_uA_per_um"]
        if not np.all(np.diff(self.density) > 0):
            raise SizeError("table densities do not rise row by row")
        self.main = main

        densities = np.unique(noise["density_uA_per_um"])
        self.noise_freq = np.unique(noise["freq_GHz"]) * 1e9
        shape = (densities.size, self.noise_freq.size)
        if noise["freq_GHz"].size != shape[0] * shape[1]:
            raise SizeError("noise table is not a full grid of density and frequency")
        order = np.lexsort((noise["freq_GHz"], noise["density_uA_per_um"]))
        self.noise_density = densities
        self.noise = {
            "fmin": 10 ** (noise["fmin_dB"][order].reshape(shape) / 10),
            "rn": noise["rn_ohm"][order].reshape(shape),
            "gopt": noise["gopt_mS"][order].reshape(shape) * 1e-3,
            "bopt": noise["bopt_mS"][order].reshape(shape) * 1e-3,
        }
        low = max(DENSITY_RANGE[0], self.density[0])
        high = min(DENSITY_RANGE[1], self.density[-1])
        self.width_bounds = (current / high, current / low)

    def density_at(self, width):
        density = self.current / width
        if not (self.density[0] <= density <= self.density[-1]):
            raise SizeError(f"M1 density {density:.3g} uA/um lies outside the tables")
        return density

    def column(self, name, width):
        return float(np.interp(math.log(self.density_at(width)), np.log(self.density), self.main[name]))

    def small_signal(self, width):
        gm = self.column("gm_over_id_per_V", width) * self.current
        cgg = self.column("cgg_fF_per_um", width) * 1e-15 * width * 1e6
        gds = self.column("gds_uS_per_um", width) * 1e-6 * width * 1e6
        return gm, cgg, gds

    def noise_parameters(self, width, freq):
        """Fmin, Rn, Yopt at width, scaled from the 100 um tables."""
        freq = np.asarray(freq, dtype=float)
        if freq.min() < self.noise_freq[0] or freq.max() > self.noise_freq[-1]:
            raise SizeError("sizing frequencies lie outside the noise table")
        position = np.interp(math.log(self.density_at(width)), np.log(self.noise_density), np.arange(self.noise_density.size))
        lower = min(int(position), self.noise_density.size - 2)
        weight = position - lower
        values = {}
        for name, grid in self.noise.items():
            row = (1 - weight) * grid[lower] + weight * grid[lower + 1]
            values[name] = np.interp(freq, self.noise_freq, row)
        ratio = width / tables.WIDTH
        return values["fmin"], values["rn"] / ratio, (values["gopt"] + 1j * values["bopt"]) * ratio

    def a_eq29(self, width):
        return self.column("a_eq29", width)


def noise_optimal_width(device, f0, r_in):
    """M1 width of the chapter's equation 31, w0*Cgs1*R_IN = A, at the fixed current."""
    width = device.width_bounds[0] * 2
    for _ in range(100):
        cgg_per_width = device.column("cgg_fF_per_um", width) * 1e-15 * 1e6
        target = device.a_eq29(width) / (2 * math.pi * f0 * r_in * cgg_per_width)
        target = min(max(target, device.width_bounds[0]), device.width_bounds[1])
        if abs(target / width - 1) < 1e-9:
            return target
        width = target
    raise SizeError("noise-optimal width did not converge")


def network(values, device, freq, m1_noise=True):
    """Bond wire, pad, LP1 with CP1, Lg, Cs2, then M1 with Cex and Ls, as one chain."""
    omega = 2 * np.pi * freq
    gm, cgg, gds = device.small_signal(values["w1"])
    fmin, rn, yopt = device.noise_parameters(values["w1"], freq)
    if not m1_noise:
        fmin, rn, yopt = np.ones_like(freq), np.zeros_like(freq), np.zeros_like(freq, dtype=complex)

    def inductor(inductance):
        return series_resistance(inductance) + 1j * omega * inductance

    stages = [
        series_element(inductor(BOND_WIRE)),
        shunt_element(1j * omega * PAD),
        shunt_element(1 / inductor(values["lp1"])),
    ]
    if values["cp1"] > 0:
        stages.append(shunt_element(1j * omega * values["cp1"]))
    stages += [series_element(inductor(values["lg"])), series_element(1 / (1j * omega * values["cs2"]))]

    device_stage = transistor(omega, gm, cgg, gds, fmin, rn, yopt)
    if values["cex"] > 0:
        device_stage = cascade(shunt_element(1j * omega * values["cex"]), device_stage)
    stages.append(series_feedback(device_stage, inductor(values["ls"])))
    return cascade(*stages)


def figures(values, device, freq, fit_band, detail=True):
    """S11, NF and group delay variation over the fit band, M1's drain shorted.

    The group delay is that of M1's drain current per source EMF, which is
    the ladder's own delay because Cgs1 only adds a constant 90 degrees.
    """
    stage = network(values, device, freq)
    z_in, transfer = shorted_output(stage)
    s11 = (z_in - R0) / (z_in + R0)
    s11_max, s11_freq = extract.s11_db(freq, s11, fit_band)
    nf = 10 * np.log10(noise_factor(stage))
    worst = int(np.argmax(nf))
    figure = {
        "s11_max_db": s11_max,
        "s11_max_freq_hz": s11_freq,
        "nf_max_db": float(nf[worst]),
        "nf_max_freq_hz": float(freq[worst]),
        "nf_min_db": float(nf.min()),
        "gd_var_ps": extract.group_delay_variation_ps(freq, transfer, fit_band),
    }
    if detail:
        passives = 10 * np.log10(noise_factor(network(values, device, freq, m1_noise=False)))
        gm, cgg, gds = device.small_signal(values["w1"])
        figure.update(
            nf_passives_max_db=float(passives.max()),
            m1_gm_s=gm,
            m1_cgg_f=cgg,
            m1_gds_s=gds,
            gm_eff_min_ms=float(np.abs(2 * transfer).min() * 1e3),
            density_uA_per_um=device.density_at(values["w1"]),
            a_eq29=device.a_eq29(values["w1"]),
        )
    return figure


def cost(figure):
    """NF in dB plus penalties for S11 above its aim and limit and group delay above its aim."""
    s11 = figure["s11_max_db"]
    return (
        figure["nf_max_db"]
        + 3 * max(0.0, s11 - S11_AIM_DB)
        + 30 * max(0.0, s11 - S11_LIMIT_DB)
        + 0.1 * max(0.0, figure["gd_var_ps"] - GD_AIM_PS)
    )


def start_values(design, device, choice, width_opt):
    """Chebyshev element values for one choice, as the fit's starting point."""
    series_c = design["series_c_f"]
    if choice == "cex":
        width = width_opt
        gm, cgg, _ = device.small_signal(width)
        cs2 = 4 * series_c
        cex = max(1 / (1 / series_c - 1 / cs2) - cgg, CAP_MIN)
    else:
        # Width at which Cgs1 alone is the ladder's series capacitor, with Cs2 at four times it
        width = device.width_bounds[1]
        for candidate in np.geomspace(*device.width_bounds, 200):
            if device.small_signal(candidate)[1] >= 4 / 3 * series_c:
                width = candidate
                break
        gm, cgg, _ = device.small_signal(width)
        cs2 = 1 / (1 / series_c - 1 / cgg) if cgg > series_c else 20 * series_c
        cex = 0.0
    ls = design["r_in_ohm"] * (cgg + cex) / gm
    return {
        "lp1": design["shunt_l_h"],
        "cp1": max(design["shunt_c_f"] - PAD, 0.0),
        "lg": max(design["series_l_h"] - ls, 0.05e-9),
        "ls": ls,
        "cs2": cs2,
        "cex": cex,
        "w1": width,
    }


def fit(start, device, freq, fit_band, free, seed=SEED):
    """Fit the free elements by differential evolution from the Chebyshev start."""
    bounds = {
        "lp1": (math.log(0.1e-9), math.log(INDUCTOR_MAX)),
        "lg": (math.log(0.05e-9), math.log(INDUCTOR_MAX)),
        "ls": (math.log(0.05e-9), math.log(INDUCTOR_MAX)),
        "cs2": (math.log(CAP_MIN), math.log(CS2_MAX)),
        "w1": tuple(math.log(w) for w in device.width_bounds),
        "cp1": (0.0, 2e-12),
        "cex": (CAP_MIN, 1e-12),
    }
    logarithmic = {"lp1", "lg", "ls", "cs2", "w1"}

    def decode(x):
        values = dict(start)
        for name, value in zip(free, x):
            values[name] = math.exp(value) if name in logarithmic else value
        return values

    def objective(x):
        try:
            return cost(figures(decode(x), device, freq, fit_band, detail=False))
        except (SizeError, ValueError, FloatingPointError):
            return 1e6

    x0 = []
    for name in free:
        low, high = bounds[name]
        value = math.log(start[name]) if name in logarithmic else start[name]
        x0.append(min(max(value, low), high))
    with np.errstate(all="ignore"):
        result = optimize.differential_evolution(
            objective,
            [bounds[name] for name in free],
            x0=x0,
            seed=seed,
            maxiter=150,
            popsize=12,
            tol=1e-7,
            polish=True,
            updating="deferred",
        )
    values = decode(result.x)
    return values, figures(values, device, freq, fit_band), int(result.nfev)


def fit_choice(choice, design, device, freq, fit_band, width_opt):
    start = start_values(design, device, choice, width_opt)
    free = ["lp1", "cp1", "lg", "ls", "cs2"] + (["cex"] if choice == "cex" else ["w1"])
    values, figure, evaluations = fit(start, device, freq, fit_band, free)

    # Leave CP1 out where the fit makes it smaller than a MIM capacitor can be
    if 0 < values["cp1"] < CAP_MIN:
        print(f"size: {choice} fit gave CP1 of {values['cp1'] * 1e15:.0f} fF, refitting without it", flush=True)
        free.remove("cp1")
        values, figure, more = fit(dict(values, cp1=0.0), device, freq, fit_band, free)
        evaluations += more
    return start, values, figure, evaluations


def element_rows(start, values):
    rows = []
    for name in ELEMENTS:
        unit = UNITS[name]
        rows.append(f"  {name:<4} {start[name] * SCALES[unit]:10.4g} {values[name] * SCALES[unit]:10.4g} {unit}")
    return rows


def print_choice(label, start, values, figure):
    print(f"size: {label}", flush=True)
    print("  name      start     fitted", flush=True)
    for row in element_rows(start, values):
        print(row, flush=True)
    for name in ("lp1", "lg", "ls"):
        print(f"  R{name} {series_resistance(values[name]):.3g} ohm", flush=True)
    print(
        f"  S11 {figure['s11_max_db']:.2f} dB worst at {figure['s11_max_freq_hz'] / 1e9:.2f} GHz, "
        f"NF {figure['nf_min_db']:.2f} to {figure['nf_max_db']:.2f} dB (worst at {figure['nf_max_freq_hz'] / 1e9:.2f} GHz, "
        f"passives alone {figure['nf_passives_max_db']:.2f} dB), group delay variation {figure['gd_var_ps']:.1f} ps, "
        f"M1 at {figure['density_uA_per_um']:.1f} uA/um, S11 over the whole band {figure['s11_band_max_db']:.2f} dB",
        flush=True,
    )


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m orthoband.size", description=__doc__)
    parser.add_argument("--band", required=True, help="ladder band LOW:HIGH in Hz, for example 6e9:10e9")
    parser.add_argument("--tables", default="build/tables", help="folder of make tables (default build/tables)")
    parser.add_argument("--corner", choices=sorted(tables.CORNERS), default="tt")
    parser.add_argument("--ripple", type=float, default=RIPPLE_MAX_DB, help="Chebyshev ripple in dB, at most 0.2")
    parser.add_argument("--fit-band", help="band of the fit's figures, LOW:HIGH in Hz (default the band narrowed by 1/8 each side)")
    parser.add_argument("--out", default="build/size.json", help="result file (default build/size.json)")
    options = parser.parse_args(arguments)
    start_time = time.monotonic()

    try:
        band = parse_band(options.band)
        fit_band = parse_band(options.fit_band) if options.fit_band else default_fit_band(band)
        if fit_band[0] < band[0] or fit_band[1] > band[1]:
            raise SizeError(f"fit band {fit_band[0]:g}:{fit_band[1]:g} lies outside the band")
        if not (0 < options.ripple <= RIPPLE_MAX_DB):
            raise SizeError(f"ripple {options.ripple} dB is outside 0 to {RIPPLE_MAX_DB} dB, where the ladder's group delay holds")
        device = Device(options.tables, options.corner)
    except (SizeError, tables.TableError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2

    try:
        return run(options, band, fit_band, device, start_time)
    except (SizeError, tables.TableError, ValueError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1


def run(options, band, fit_band, device, start_time):
    design = ladder(band, options.ripple)
    g1, g2, g3 = design["g"]
    fractional = design["fractional_bandwidth"]
    print(
        f"size: band {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz, f0 {design['f0_hz'] / 1e9:.3f} GHz, b {fractional:.4f}, "
        f"fit over {fit_band[0] / 1e9:g} to {fit_band[1] / 1e9:g} GHz",
        flush=True,
    )
    print(f"size: Chebyshev {options.ripple:g} dB prototype g1 {g1:.4f} g2 {g2:.4f} g3 {g3:.4f}", flush=True)
    print(
        f"size: ladder shunt {design['shunt_l_h'] * 1e9:.3f} nH with {design['shunt_c_f'] * 1e15:.0f} fF, "
        f"series {design['series_l_h'] * 1e9:.3f} nH with {design['series_c_f'] * 1e15:.0f} fF, "
        f"R_IN {design['r_in_ohm']:.2f} ohm",
        flush=True,
    )

    # Noise-optimal M1 and the chapter's equation 38
    width_opt = noise_optimal_width(device, design["f0_hz"], design["r_in_ohm"])
    if min(abs(width_opt / bound - 1) for bound in device.width_bounds) < 1e-9:
        print(f"size: noise-optimal width held at {width_opt * 1e6:.1f} um, the edge of the tables' density range", flush=True)
    a = device.a_eq29(width_opt)
    left, right = equation_38(a, g2, g3, fractional)
    holds = left >= right
    _, cgg_opt, _ = device.small_signal(width_opt)
    print(
        f"size: noise-optimal M1 {width_opt * 1e6:.1f} um at {device.density_at(width_opt):.1f} uA/um, "
        f"Cgg {cgg_opt * 1e15:.0f} fF, A (eq. 29) {a:.3f}",
        flush=True,
    )
    print(
        f"size: equation 38, A*g3 = {left:.3f} {'>=' if holds else '<'} b/g2 = {right:.3f} "
        f"(needs A >= {right / g3:.3f})",
        flush=True,
    )
    if holds:
        print("size: Cs2 can set M1 at its noise-optimal width, no Cex is needed", flush=True)
    else:
        print("size: Cs2 cannot set M1 at its noise-optimal width, so Cex from gate to source is needed", flush=True)

    freq = np.linspace(fit_band[0], fit_band[1], FIT_POINTS)
    results = {}
    for choice, label in (("cs2", "Cs2 alone, M1 width set by the ladder"), ("cex", "Cs2 with Cex, M1 at its noise-optimal width")):
        fit_start = time.monotonic()
        start, values, figure, evaluations = fit_choice(choice, design, device, freq, fit_band, width_opt)
        print(f"size: {choice} fit took {evaluations} evaluations, {time.monotonic() - fit_start:.1f} s", flush=True)
        band_freq = np.linspace(band[0], band[1], FIT_POINTS)
        z_in, _ = shorted_output(network(values, device, band_freq))
        figure["s11_band_max_db"], _ = extract.s11_db(band_freq, (z_in - R0) / (z_in + R0), band)
        print_choice(label, start, values, figure)
        results[choice] = {"label": label, "start": start, "values": values, "figures": figure}

    # The branch follows equation 38; the fitted NF of both choices is kept beside it
    branch = "cs2" if holds else "cex"
    other = "cex" if branch == "cs2" else "cs2"
    lower = min(results, key=lambda choice: results[choice]["figures"]["nf_max_db"])
    print(
        f"size: branch {branch} by equation 38, NF {results[branch]['figures']['nf_max_db']:.2f} dB, "
        f"against {results[other]['figures']['nf_max_db']:.2f} dB for {other}; lower NF with {lower}",
        flush=True,
    )

    record = {
        "band_hz": list(band),
        "fit_band_hz": list(fit_band),
        "ripple_db": options.ripple,
        "prototype_g": design["g"],
        "ladder": {key: value for key, value in design.items() if key != "g"},
        "kit": {
            "tables": str(options.tables),
            "corner": options.corner,
            "m1_current_a": device.current,
            "noise_optimal_width_m": width_opt,
            "noise_optimal_density_uA_per_um": device.density_at(width_opt),
            "a_eq29": a,
        },
        "equation_38": {"a_g3": left, "b_over_g2": right, "holds": bool(holds), "a_needed": right / g3},
        "branch": branch,
        "lower_nf_choice": lower,
        "choices": {
            choice: {
                "label": result["label"],
                "values": {f"{name}_{'m' if name == 'w1' else 'h' if name[0] == 'l' else 'f'}": result["values"][name] for name in ELEMENTS},
                "series_resistance_ohm": {name: series_resistance(result["values"][name]) for name in ("lp1", "lg", "ls")},
                "figures": result["figures"],
            }
            for choice, result in results.items()
        },
        "bond_wire_h": BOND_WIRE,
        "pad_f": PAD,
    }
    out = pathlib.Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"size: {out} written, done in {time.monotonic() - start_time:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
