"""sg13_lv device tables against current density."""

import argparse
import csv
import math
import os
import pathlib
import sys
import time

import numpy as np

from orthoband import ngspice
from orthoband.extract import noise_factor
from orthoband.wrdata import read_wrdata

DEVICES = {"nmos": ("sg13_lv_nmos", 1.0), "pmos": ("sg13_lv_pmos", -1.0)}
CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}

LENGTH = 0.13e-6
FINGER_WIDTH = 2.5e-6
FINGERS = 40
WIDTH = FINGER_WIDTH * FINGERS
VDS = 0.6
VGS_LIMIT = 1.32
VGS_STEP = 2e-3
TEMPERATURE_C = 27.0

# Kit's diffusion lengths for the junction estimate (outer and shared)
DIFFUSION_OUTER = 0.34e-6
DIFFUSION_SHARED = 0.38e-6

DENSITY_LOW = 1.0
DENSITY_HIGH = 300.0
DENSITY_POINTS = 25
MIN_ROWS = 20

# Cgg and gm at a quasi-static frequency, noise over the whole sizing range
SMALL_SIGNAL_FREQ = 100e6
NOISE_FREQ = 8e9
NOISE_START = 1e9
NOISE_STOP = 20e9
NOISE_POINTS = 39

# Source impedances of the noise fit, in ohm at 8 GHz, spread around Zopt of 100 um
SOURCE_IMPEDANCES = [25, 50, 100, 50 - 50j, 25 + 50j, 50 + 100j, 50 + 200j, 150 + 150j]
BLOCK_CAPACITANCE = 1e-9
SMALL_INDUCTANCE = 1e-12
BIAS_INDUCTANCE = 1.0

# Largest relative misfit of F accepted from the four-parameter noise model
NOISE_FIT_TOLERANCE = 1e-3

COLUMNS = [
    "density_uA_per_um",
    "vgs_V",
    "id_mA",
    "gm_over_id_per_V",
    "ft_GHz",
    "cgg_fF_per_um",
    "gds_uS_per_um",
    "fmin_dB",
    "rn_ohm",
    "gopt_mS",
    "bopt_mS",
    "a_eq29",
    "b_eq29",
]
NOISE_COLUMNS = ["density_uA_per_um", "freq_GHz", "fmin_dB", "rn_ohm", "gopt_mS", "bopt_mS"]


class TableError(Exception):
    pass


def junctions(finger_width=FINGER_WIDTH, fingers=FINGERS):
    """Source and drain areas and perimeters of an even finger count, sources outside."""
    if fingers < 2 or fingers % 2:
        raise TableError(f"finger count {fingers} must be even")
    inner = (fingers - 2) / 2
    return {
        "as": finger_width * (2 * DIFFUSION_OUTER + inner * DIFFUSION_SHARED),
        "ad": finger_width * DIFFUSION_SHARED / 2 * fingers,
        "ps": 2 * (finger_width * (2 + inner) + 2 * DIFFUSION_OUTER + inner * DIFFUSION_SHARED),
        "pd": (finger_width + DIFFUSION_SHARED) * fingers,
    }


def device_line(model, drain, gate):
    j = junctions()
    return (
        f"xm {drain} {gate} 0 0 {model} w={WIDTH:.6g} l={LENGTH:.6g} ng={FINGERS} "
        f"as={j['as']:.6g} ad={j['ad']:.6g} ps={j['ps']:.6g} pd={j['pd']:.6g}"
    )


def header(title, corner, temperature):
    return f"* {title}\n.lib cornerMOSlv.lib {CORNERS[corner]}\n.temp {temperature:g}\n"


def sweep_deck(device, corner, temperature):
    model, sign = DEVICES[device]
    return (
        header(f"{model} VGS sweep", corner, temperature)
        + f"vg g 0 dc 0\nvd d 0 dc {sign * VDS:g}\n"
        + device_line(model, "d", "g")
        + "\n.control\nset wr_singlescale\n"
        + f"dc vg 0 {sign * VGS_LIMIT:g} {sign * VGS_STEP:g}\n"
        + "wrdata sweep.txt i(vd)\n.endc\n.end\n"
    )


def small_signal_deck(device, corner, temperature, gate_voltages):
    model, sign = DEVICES[device]
    lines = [
        header(f"{model} small signal", corner, temperature),
        f"vg g 0 dc 0 ac 1\nvd d 0 dc {sign * VDS:g} ac 0",
        device_line(model, "d", "g"),
        ".control",
        "set wr_singlescale",
        "set appendwrite",
    ]
    for vgs in gate_voltages:
        lines += [
            f"alter vg dc={vgs:.6f}",
            "alter vg acmag=1",
            "alter vd acmag=0",
            "op",
            "wrdata bias.txt i(vd)",
            "destroy all",
            f"ac lin 1 {SMALL_SIGNAL_FREQ:g} {SMALL_SIGNAL_FREQ:g}",
            "wrdata gate.txt i(vg) i(vd)",
            "destroy all",
            "alter vg acmag=0",
            "alter vd acmag=1",
            f"ac lin 1 {SMALL_SIGNAL_FREQ:g} {SMALL_SIGNAL_FREQ:g}",
            "wrdata drain.txt i(vd)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def source_elements(impedance, freq=NOISE_FREQ):
    """Series resistor, inductor and capacitor giving impedance at freq."""
    impedance = complex(impedance)
    omega = 2 * math.pi * freq
    if impedance.real <= 0:
        raise TableError(f"source impedance {impedance} has no positive real part")
    if impedance.imag >= 0:
        capacitance = BLOCK_CAPACITANCE
        inductance = (impedance.imag + 1 / (omega * capacitance)) / omega
    else:
        inductance = SMALL_INDUCTANCE
        capacitance = 1 / (omega * (omega * inductance - impedance.imag))
    return impedance.real, inductance, capacitance


def source_admittance(elements, freq):
    resistance, inductance, capacitance = elements
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1 / (resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance))


def noise_deck(device, corner, temperature, gate_voltages):
    """Input noise at each bias and source impedance; the output is the shorted drain current.

    Each run is destroyed after it is written, so its spectrum is always plot noise1.
    """
    model, sign = DEVICES[device]
    lines = [
        header(f"{model} noise parameters", corner, temperature),
        "vsrc src 0 dc 0 ac 1",
        "rs src a 50",
        "lx a b 1n",
        "cx b g 1n",
        f"lbias g vb {BIAS_INDUCTANCE:g}",
        "vb vb 0 dc 0",
        f"vd dd 0 dc {sign * VDS:g}",
        "vsense dd d 0",
        "hout out 0 vsense 1",
        device_line(model, "d", "g"),
        ".control",
        "set wr_singlescale",
        "set appendwrite",
    ]
    for vgs in gate_voltages:
        lines.append(f"alter vb dc={vgs:.6f}")
        for impedance in SOURCE_IMPEDANCES:
            resistance, inductance, capacitance = source_elements(impedance)
            lines += [
                f"alter rs = {resistance:.9g}",
                f"alter lx = {inductance:.9g}",
                f"alter cx = {capacitance:.9g}",
                f"noise v(out) vsrc lin {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
                "setplot noise1",
                "wrdata noise.txt inoise_spectrum",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def fit_noise_parameters(source_admittances, factors):
    """Fmin, Rn, Gopt and Bopt from noise factors at several source admittances.

    F = Fmin + Rn/Gs*|Ys - Yopt|^2 is linear in (Fmin - 2*Rn*Gopt, Rn,
    -2*Rn*Bopt, Rn*|Yopt|^2) once multiplied by Gs, so a least-squares fit
    over four or more admittances gives the parameters. Returns them with the
    largest relative misfit of F.
    """
    ys = np.asarray(source_admittances, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if ys.ndim != 1 or ys.shape != factors.shape:
        raise TableError("source admittances and noise factors must be vectors of one length")
    if ys.size < 4:
        raise TableError(f"{ys.size} source admittances cannot fix four noise parameters")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(factors))):
        raise TableError("noise data holds a non-finite value")
    if np.any(ys.real <= 0):
        raise TableError("a source admittance has no positive real part")
    if np.any(factors < 1.0):
        raise TableError("a noise factor is below 1, which no linear two-port gives")

    gs, bs = ys.real, ys.imag
    matrix = np.column_stack([gs, np.abs(ys) ** 2, bs, np.ones_like(gs)])
    if np.linalg.matrix_rank(matrix) < 4:
        raise TableError("source admittances are degenerate, so the noise fit has no unique answer")
    coefficients, *_ = np.linalg.lstsq(matrix, factors * gs, rcond=None)
    rn = coefficients[1]
    if rn <= 0:
        raise TableError(f"fitted Rn {rn:g} ohm is not positive")
    bopt = -coefficients[2] / (2 * rn)
    gopt_squared = coefficients[3] / rn - bopt**2
    if gopt_squared <= 0:
        raise TableError("fitted Gopt is not real")
    gopt = math.sqrt(gopt_squared)
    fmin = coefficients[0] + 2 * rn * gopt
    if fmin < 1.0:
        raise TableError(f"fitted Fmin {fmin:g} is below 1")

    model = fmin + rn / gs * np.abs(ys - (gopt + 1j * bopt)) ** 2
    misfit = float(np.max(np.abs(model / factors - 1)))
    return fmin, rn, gopt, bopt, misfit


def chapter_parameters(gopt, bopt, cgg, freq):
    """A and B of equation 29 of the chapter "Design of CMOS UWB LNA", section 4.2.

    The chapter writes the optimum noise impedance of the inductively
    degenerated common-source stage as
    Zopt = A/(w*Cgs1) - B/(j*w*Cgs1) - j*w*Ls, with A and B depending only on
    the MOS noise parameters. Ls adds only -j*w*Ls, so for the device alone
    Zopt = 1/(Gopt + j*Bopt) gives A = w*Cgs1*Re(Zopt) and
    B = w*Cgs1*Im(Zopt). Cgs1 is taken as the measured Cgg with the drain held
    at its bias, the input capacitance that M1 shows under its cascode. A does
    not depend on width, since Re(Zopt) scales as 1/W and Cgg as W. The
    chapter's equation 31 then sets M1's noise-optimal width by
    w0*Cgs1*R_IN = A, and its equation 38 compares A*g3 with b/g2.
    """
    zopt = 1 / (np.asarray(gopt) + 1j * np.asarray(bopt))
    omega_c = 2 * np.pi * np.asarray(freq) * np.asarray(cgg)
    return omega_c * zopt.real, omega_c * zopt.imag


def gate_voltages_for(sweep, densities):
    """VGS of each target density from a VGS sweep, by interpolation in log current."""
    # Current per width in A/m is numerically uA/um
    vgs = np.abs(sweep["vgs"])
    density = np.abs(sweep["current"]) / WIDTH
    usable = density > 0.1 * DENSITY_LOW
    vgs, density = vgs[usable], density[usable]
    if vgs.size < 10 or not np.all(np.diff(density) > 0):
        raise TableError("drain current does not rise steadily with VGS in the sweep")
    reachable = densities[densities <= density[-1]]
    if reachable.size < MIN_ROWS:
        raise TableError(f"only {reachable.size} densities are reachable below |VGS| = {VGS_LIMIT} V")
    return reachable, np.interp(np.log(reachable), np.log(density), vgs)


def read_runs(folder, name, columns, rows):
    data = read_wrdata(pathlib.Path(folder) / name, columns)
    found = next(iter(data.values())).size
    if found != rows:
        raise TableError(f"{name} holds {found} rows, expected {rows}")
    return data


def small_signal(folder, count):
    bias = read_runs(folder, "bias.txt", ["scale", "id"], count)
    gate = read_runs(folder, "gate.txt", ["freq", "ig.re", "ig.im", "id.re", "id.im"], count)
    drain = read_runs(folder, "drain.txt", ["freq", "id.re", "id.im"], count)
    omega = 2 * np.pi * SMALL_SIGNAL_FREQ
    drain_current = np.abs(bias["id"])
    gm = np.abs(gate["id"].real)
    cgg = np.abs(gate["ig"].imag) / omega
    gds = np.abs(drain["id"].real)
    return drain_current, gm, cgg, gds


def noise_parameters(folder, count, temperature):
    """Noise parameters at every bias and noise frequency, shape (4, count, NOISE_POINTS)."""
    sources = len(SOURCE_IMPEDANCES)
    data = read_runs(folder, "noise.txt", ["freq", "inoise"], count * sources * NOISE_POINTS)
    freq = np.linspace(NOISE_START, NOISE_STOP, NOISE_POINTS)
    if not np.allclose(data["freq"].reshape(count, sources, NOISE_POINTS), freq, rtol=1e-9):
        raise TableError("noise.txt frequencies differ from the requested sweep")
    inoise = data["inoise"].reshape(count, sources, NOISE_POINTS)

    elements = [source_elements(impedance) for impedance in SOURCE_IMPEDANCES]
    admittances = np.array([source_admittance(element, freq) for element in elements])
    factors = np.array(
        [[noise_factor(inoise[row, k], elements[k][0], temperature) for k in range(sources)] for row in range(count)]
    )

    result = np.zeros((4, count, NOISE_POINTS))
    worst = 0.0
    for row in range(count):
        for point in range(NOISE_POINTS):
            *parameters, misfit = fit_noise_parameters(admittances[:, point], factors[row, :, point])
            result[:, row, point] = parameters
            worst = max(worst, misfit)
    if worst > NOISE_FIT_TOLERANCE:
        raise TableError(f"noise factors miss the four-parameter model by {worst:.2g}")
    return freq, result, worst


def sweep(device, corner, temperature, run_folder):
    """Run folder and gate voltages of the target densities."""
    model, sign = DEVICES[device]
    folder = ngspice.prepare_folder(pathlib.Path(run_folder) / f"{device}_{corner}")
    for stale in ("sweep.txt", "bias.txt", "gate.txt", "drain.txt", "noise.txt"):
        (folder / stale).unlink(missing_ok=True)
    ngspice.run(sweep_deck(device, corner, temperature), "sweep", folder)
    data = read_wrdata(folder / "sweep.txt", ["vgs", "current"])
    densities, magnitudes = gate_voltages_for(data, np.geomspace(DENSITY_LOW, DENSITY_HIGH, DENSITY_POINTS))
    print(
        f"tables: {model} {corner} swept, {densities.size} densities from {densities[0]:.3g} to {densities[-1]:.3g} uA/um",
        flush=True,
    )
    return folder, sign * magnitudes


def build_rows(folder, gate_voltages, temperature):
    count = len(gate_voltages)
    drain_current, gm, cgg, gds = small_signal(folder, count)
    freq, noise, misfit = noise_parameters(folder, count, temperature)
    at_noise = int(np.argmin(np.abs(freq - NOISE_FREQ)))
    if abs(freq[at_noise] - NOISE_FREQ) > 1.0:
        raise TableError(f"the noise sweep has no point at {NOISE_FREQ:g} Hz")
    fmin, rn, gopt, bopt = noise[:, :, at_noise]
    a, b = chapter_parameters(gopt, bopt, cgg, NOISE_FREQ)

    density = drain_current / WIDTH
    width_um = WIDTH * 1e6
    rows = []
    for k in range(count):
        rows.append(
            {
                "density_uA_per_um": density[k],
                "vgs_V": gate_voltages[k],
                "id_mA": drain_current[k] * 1e3,
                "gm_over_id_per_V": gm[k] / drain_current[k],
                "ft_GHz": gm[k] / (2 * np.pi * cgg[k]) / 1e9,
                "cgg_fF_per_um": cgg[k] / width_um * 1e15,
                "gds_uS_per_um": gds[k] / width_um * 1e6,
                "fmin_dB": 10 * np.log10(fmin[k]),
                "rn_ohm": rn[k],
                "gopt_mS": gopt[k] * 1e3,
                "bopt_mS": bopt[k] * 1e3,
                "a_eq29": a[k],
                "b_eq29": b[k],
            }
        )
    noise_rows = []
    for k in range(count):
        for point, f in enumerate(freq):
            noise_rows.append(
                {
                    "density_uA_per_um": density[k],
                    "freq_GHz": f / 1e9,
                    "fmin_dB": 10 * np.log10(noise[0, k, point]),
                    "rn_ohm": noise[1, k, point],
                    "gopt_mS": noise[2, k, point] * 1e3,
                    "bopt_mS": noise[3, k, point] * 1e3,
                }
            )
    return rows, noise_rows, misfit


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" for name in columns])


def table_path(folder, device, corner, noise=False):
    model, _ = DEVICES[device]
    suffix = "_noise" if noise else ""
    return pathlib.Path(folder) / f"{model}_{corner}{suffix}.csv"


def read_table(path, columns=COLUMNS):
    """Read a table written by this module into {column: numpy array}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing, so run make tables first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != list(columns):
        raise TableError(f"{path}: header differs from {','.join(columns)}")
    if len(rows) < 3:
        raise TableError(f"{path}: fewer than two data rows")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise TableError(f"{path} line {number}: {len(row)} fields, expected {len(columns)}")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise TableError(f"{path} line {number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in numbers):
            raise TableError(f"{path} line {number}: non-finite field")
        values.append(numbers)
    array = np.array(values)
    return {name: array[:, k] for k, name in enumerate(columns)}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m orthoband.tables", description=__doc__)
    parser.add_argument("folder", help="output folder for the CSV tables")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--run-folder", help="folder for the ngspice decks (default FOLDER/ngspice)")
    options = parser.parse_args(arguments)

    out_folder = pathlib.Path(options.folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    run_folder = pathlib.Path(options.run_folder) if options.run_folder else out_folder / "ngspice"
    start = time.monotonic()

    try:
        # Sweep both devices, then run their small-signal and noise decks side by side
        folders = {}
        for device in DEVICES:
            folders[device] = sweep(device, options.corner, TEMPERATURE_C, run_folder)
        jobs = []
        for device, (folder, gate_voltages) in folders.items():
            jobs.append((f"{device}_small_signal", small_signal_deck(device, options.corner, TEMPERATURE_C, gate_voltages), folder))
            jobs.append((f"{device}_noise", noise_deck(device, options.corner, TEMPERATURE_C, gate_voltages), folder))
        ngspice.run_many(jobs)

        for device, (folder, gate_voltages) in folders.items():
            rows, noise_rows, misfit = build_rows(folder, gate_voltages, TEMPERATURE_C)
            path = table_path(out_folder, device, options.corner)
            write_csv(path, COLUMNS, rows)
            write_csv(table_path(out_folder, device, options.corner, noise=True), NOISE_COLUMNS, noise_rows)
            print(f"tables: {path} written, {len(rows)} rows, noise fit within {misfit:.1e}", flush=True)
    except (ngspice.NgspiceError, TableError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    children = os.times()
    print(
        f"tables: done in {time.monotonic() - start:.1f} s, ngspice CPU {children.children_user + children.children_system:.1f} s",
        flush=True,
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
