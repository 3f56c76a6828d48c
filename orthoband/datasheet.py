"""Datasheet generator."""

import argparse
import csv
import math
import os
import sys
import tomllib

import numpy as np

from orthoband import extract, plot_wake, post

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
RF_BENCHES = ("ac", "sp", "noise")
# Rows shown with the schematic and the extracted values side by side
RF_ROWS = ("gain", "nf", "s11", "gd", "stability_mu")
WAKE_CORNER = "ss_cold"
WAKE_TPRE = 1
PULSE_CORNER = "tt"
# Shown span of the pulse record, from the decks' time origin
PULSE_SPAN = (118e-9, 123e-9)
Z_REFERENCE = 50.0

# Plot size, 800 x 500 pixels
FIGURE_INCHES = (8.0, 5.0)
FIGURE_DPI = 100

LAYOUT_PICTURE = "layout.png"

INTRODUCTION = """\
orthoband-lna is a power-gated low-noise amplifier macro for the 6 to 10 GHz impulse-radio UWB
receiver on IHP SG13G2. It amplifies the antenna signal into the high-impedance input pair of the
receiver's pulse detector and is switched on only around expected pulses. A clocked sequencer
turns the stages on, precharges their bias nodes and flags the amplifier ready within a guaranteed
time.

The input match is a second-order Chebyshev LC ladder in which M1's gate-source capacitance, in
series with the gate capacitor Cs2, is the series capacitor and its inductive degeneration the
resistive termination. Stage 1 is an sg13_lv cascode with a parallel-resonant load, and stage 2 is
a common-source stage with a PMOS load and a resistive DC bias loop. The core (stages, bias,
headers and capacitors) is drawn; the inductors stay lumped outside it."""

BLOCK_DIAGRAM = """\
             package          macro (orthoband_lna)
 50 ohm ──Lbw 0.5nH──┬── rfin ──Lg──┤Cs2├──┬─ g1      d2 ──┤Cc├── g3 ─┬─ M3/M4 ── vout ──▶ detector
 port                │              │      │ M1─M2 cascode ─┤          Rfb (vout to g3)      input pair
                   Cpad 60fF     LP1 ∥ CP1   │           L3 to vdd1
                                            Ls
 iref ──▶ lna_bias (mirrors, replica) ──▶ vb1 (M1 gate via Rb1), vcas (M2 gate), vbp (M4 gate)
 clk rst_n en tpre[1:0] ──▶ lna_seq ──▶ pwr_n (headers H1, H2), pre (precharge switches), rdy"""

PORTS = """\
| Port | Direction | Description |
|---|---|---|
| `rfin` | input | RF input at the pad, fed from the 50 ohm source through the bond wire |
| `vout` | output | RF output into the detector input pair |
| `iref` | input | 50 µA reference current, sunk by the mirror; keep it flowing at all times, power-down included, since with it opened while the macro is off the wake-up supply current row fails with tpre 1 |
| `clk` | input | 124.8 MHz sequencer clock |
| `rst_n` | input | asynchronous reset, active low |
| `en` | input | enable request, launched on a rising clk edge |
| `tpre1`, `tpre0` | input | precharge length code: 00, 01, 10, 11 give 1, 2, 3, 4 cycles |
| `rdy` | output | high once the amplifier has settled |
| `vdda`, `vddd` | supply | 1.08 to 1.32 V, analog core and sequencer |
| `vss` | ground | one ground for core, sequencer and substrate |"""

CONDITIONS = """\
You supply `vdda` and `vddd` from 1.08 to 1.32 V, sink 50 µA into `iref` at all times, power-down
included, and run `clk` at 124.8 MHz. The RF input sees a 50 ohm source through the bond wire
(0.5 nH) and the 60 fF pad, and `vout` drives the detector's high-impedance input pair directly.
Raise `en` on a rising `clk` edge and wait for `rdy` before you rely on the output; `tpre1` and
`tpre0` set the precharge to 1 to 4 clock cycles. The benches simulate the macro at the four corners below."""

MODEL = """\
`model/orthoband_lna.va` stands in for the enabled macro in a receiver simulation: the input
impedance at `rfin`, the band-pass gain into `vout` behind its output impedance, an input-referred
white noise source, a soft output limit, and the enable settling driven by `pwr_n` and `pre`. The
signoff bench `model` fits every parameter at each corner from block runs of the extracted core and
compares the model's 8 GHz gain with the whole macro; its rows are in the tables above.

To use it at a corner:

1. Fit it: `signoff sim signoff/orthoband.toml model --corner tt --out build/model/fit`. The run
   folder `build/model/fit/spec/model/tt/` then holds `model_card.spice` and `orthoband_lna.osdi`.
2. Load the model with `osdi 'PATH/orthoband_lna.osdi'` in your `.spiceinit`, or `pre_osdi` in
   `.control`.
3. Include the card and place the instance where the macro would be, with the bond wire outside:
   `nlna rfin vout pwr_n pre vdda 0 orthoband_fit`.
4. Drive `pwr_n` and `pre` from the sequencer's RTL or netlist, or from sources with its timing.

The model keeps the enabled input impedance when off, compresses only in stage 2, sizes its
noise at 8 GHz, and lets the gain follow the supply current while it wakes. `doc/model.md` gives
its equations, the fit, and its long pulse and compression records."""

STATUS_WORDS = ("met", "missed", "not measured")


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


def need_file(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"{what} is missing: {path}")
    return path


# Configuration

def read_config(path):
    """Corners and [[spec]] rows of the configuration and the file that it includes.

    A row whose figure names no [[bench]] of the configuration is marked as not built, and one
    whose bench has no_corners as cornerless.
    """
    need_file(path, "signoff configuration")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    parts = []
    if "include" in config:
        root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
        included = os.path.join(root, config["include"])
        need_file(included, "included limits file")
        with open(included, "rb") as handle:
            parts.append(tomllib.load(handle))
    parts.append(config)
    corners = [corner for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    for row in rows:
        bench = benches.get(row["figure"].split(".")[0])
        row["built"] = bench is not None
        row["cornerless"] = bool(bench and bench.get("no_corners"))
    names = [corner["name"] for corner in corners]
    for corner in CORNERS:
        if corner not in names:
            raise DatasheetError(f"corner {corner} is not in {path}")
    if not rows:
        raise DatasheetError(f"{path} holds no [[spec]] rows")
    for name in RF_ROWS:
        if name not in [row["name"] for row in rows]:
            raise DatasheetError(f"row {name} is not in {path}")
    say(f"read {len(rows)} rows and {len(corners)} corners from {path}")
    return {corner["name"]: corner for corner in corners}, rows


def row_corners(row):
    """Corners at which a row must have a value: its own list, typical for samples, else all."""
    if "corners" in row:
        return list(row["corners"])
    if row.get("samples"):
        return [CORNERS[0]]
    return list(CORNERS)


# Run records

def read_values(run):
    """signoff's values.csv as {row: {corner: [values]}}."""
    path = need_file(os.path.join(run, "spec", "values.csv"), "values.csv of the run")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(sorted(missing))}")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: value {line['value']!r} is not finite")
            corner = line["where"].split()[0] if line["where"].strip() else ""
            if not corner:
                raise DatasheetError(f"{path} line {number}: no corner in where")
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise DatasheetError(f"{path} holds no values")
    say(f"read {sum(len(v) for row in values.values() for v in row.values())} values of {len(values)} rows from {path}")
    return values


def read_status(run):
    """Status of each row in signoff's table.md, by the row's text."""
    path = need_file(os.path.join(run, "spec", "table.md"), "table.md of the run")
    status = {}
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path} has no Row and Status columns")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: row {line!r} has {len(cells)} cells, expected {len(header)}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def status_text(text, where):
    """met, missed or not measured, with (stretch) kept."""
    for word in STATUS_WORDS:
        if text.startswith(word):
            return word + (" (stretch)" if "(stretch)" in text else "")
    raise DatasheetError(f"status {text!r} of {where} is not one that this generator knows")


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise DatasheetError(f"no {bench} run at corner {corner}: {folder} is missing")
    return folder


def core_netlist(folder):
    """'extracted' or 'schematic', from the lna_core heading of the run's cells.spice."""
    path = need_file(os.path.join(folder, "cells.spice"), "cells.spice of the run")
    with open(path) as handle:
        for line in handle:
            if line.startswith("* lna_core"):
                return "extracted" if "extracted" in line else "schematic"
    raise DatasheetError(f"{path} has no lna_core heading, so its netlist is unknown")


def check_netlist(folder, expected):
    found = core_netlist(folder)
    if found != expected:
        raise DatasheetError(f"{folder} simulates lna_core from its {found} netlist, but this run must be {expected}")


def simulated_temperature(folder):
    """The .temp of the run's deck, in C."""
    path = need_file(os.path.join(folder, "run.sp"), "run.sp of the run")
    found = []
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if tokens and tokens[0].lower() == ".temp":
                found.append(tokens[1:])
    if len(found) != 1 or len(found[0]) != 1:
        raise DatasheetError(f"{path} must hold one .temp line with one value, found {len(found)}")
    try:
        return float(found[0][0])
    except ValueError:
        raise DatasheetError(f"{path}: .temp {found[0][0]!r} is not a number") from None


def read_record(bench, folder):
    try:
        return post.read_bench(bench, folder)
    except (post.PostError, ValueError) as error:
        raise DatasheetError(f"{bench} record in {folder}: {error}") from None


class Run:
    """One signoff run folder: its values, statuses and RF curves at the four corners."""

    def __init__(self, folder, netlist):
        if not os.path.isdir(folder):
            raise DatasheetError(f"run folder {folder} is missing")
        self.folder = folder
        self.netlist = netlist
        say(f"reading the {netlist} run {folder}")
        self.values = read_values(folder)
        self.status = read_status(folder)
        self.curves = {corner: self.read_curves(corner) for corner in CORNERS}

    def read_curves(self, corner):
        folders = {bench: bench_folder(self.folder, bench, corner) for bench in RF_BENCHES}
        for folder in folders.values():
            check_netlist(folder, self.netlist)
        ac = read_record("ac", folders["ac"])
        sp = read_record("sp", folders["sp"])
        noise = read_record("noise", folders["noise"])
        temp = simulated_temperature(folders["noise"])
        try:
            curves = {
                "ac_freq": ac["frequency"],
                "gain_db": 20.0 * np.log10(np.abs(ac["h"])),
                "delay_ps": extract.group_delay(ac["frequency"], ac["h"]) * 1e12,
                "sp": sp,
                "noise_freq": noise["frequency"],
                "nf_db": 10.0 * np.log10(extract.noise_factor(noise["inoise"], post.R_SOURCE, temp)),
                "temp": temp,
            }
        except ValueError as error:
            raise DatasheetError(f"{self.netlist} run at {corner}: {error}") from None
        if not np.all(np.isfinite(curves["nf_db"])):
            raise DatasheetError(f"{self.netlist} run at {corner}: the noise factor is not positive at some point")
        return curves

    def worst(self, row, corner):
        """The row's worst value at the corner over its samples and sweeps."""
        name = row["name"]
        found = self.values.get(name, {}).get(corner)
        if not found:
            raise DatasheetError(f"the {self.netlist} run {self.folder} has no value of row {name} at {corner}")
        return min(found) if "min" in row else max(found)

    def row_status(self, row):
        about = row.get("about", row["name"])
        if about not in self.status:
            raise DatasheetError(f"table.md of {self.folder} has no row {about!r}")
        return status_text(self.status[about], f"row {row['name']} in {self.folder}")


# Formatting

def number(value):
    if value == 0.0:
        return "0"
    size = abs(value)
    if size >= 100:
        return f"{value:.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 1:
        return f"{value:.3f}"
    return f"{value:.3g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row:
        text = f"≥ {row['min']:g}"
    elif "max" in row:
        text = f"≤ {row['max']:g}"
    else:
        raise DatasheetError(f"row {row['name']} has neither min nor max")
    if unit:
        text += f" {unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def shown_path(path):
    """A path under the working folder as relative, else as given."""
    relative = os.path.relpath(os.path.abspath(path))
    return path if relative.startswith("..") else relative


# Plots

def pyplot_module():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    pyplot_module().close(figure)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise DatasheetError(f"figure {path} was not written")
    say(f"wrote {path}")
    return path


def frequency_plot(path, title, ylabel, extracted, schematic, pick, limit=None):
    """One figure, the four corners overlaid: the extracted run solid, the schematic run dashed."""
    pyplot = pyplot_module()
    figure, axis = pyplot.subplots(figsize=FIGURE_INCHES)
    low, high = math.inf, -math.inf
    for corner in CORNERS:
        freq, values = pick(extracted.curves[corner])
        line = axis.plot(freq / 1e9, values, linewidth=1.3, label=f"{corner}, extracted")[0]
        low, high = min(low, freq[0]), max(high, freq[-1])
        freq, values = pick(schematic.curves[corner])
        axis.plot(freq / 1e9, values, linewidth=0.9, linestyle="--", color=line.get_color(), label=f"{corner}, schematic")
        low, high = min(low, freq[0]), max(high, freq[-1])
    if limit is not None:
        axis.axhline(limit, color="black", linewidth=1.0, linestyle=":", label="limit")
    # Shade the band where the sweep runs wider
    if low < post.BAND[0] or high > post.BAND[1]:
        axis.axvspan(post.BAND[0] / 1e9, post.BAND[1] / 1e9, color="0.92", zorder=0)
        title += f" ({post.BAND[0] / 1e9:g} to {post.BAND[1] / 1e9:g} GHz shaded)"
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    return save(figure, path)


def pulse_plot(path, run, gain):
    folder = bench_folder(run.folder, "pulse", PULSE_CORNER)
    check_netlist(folder, run.netlist)
    data = read_record("pulse", folder)
    window = post.PULSE_WINDOWS[0]
    time = data["time"]
    try:
        baseline = extract.window_mean(time, data["vout"], window["baseline"])
    except ValueError as error:
        raise DatasheetError(f"pulse record in {folder}: {error}") from None
    shown = (time >= PULSE_SPAN[0]) & (time <= PULSE_SPAN[1])
    if np.count_nonzero(shown) < 2:
        raise DatasheetError(f"pulse record in {folder} holds no points over the pulse")
    pyplot = pyplot_module()
    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES)
    t_ns = time[shown] * 1e9
    axes[0].plot(t_ns, data["vin_half"][shown] * 1e3, linewidth=1.0, color="tab:grey")
    axes[0].set_ylabel("half EMF (mV)")
    axes[1].plot(t_ns, (data["vout"][shown] - baseline) * 1e3, linewidth=1.0, color="tab:blue")
    axes[1].set_ylabel("vout from its baseline (mV)")
    axes[1].set_xlabel("time from the deck's origin, en rises at 10 ns (ns)")
    axes[0].set_title(f"UWB pulse at {PULSE_CORNER}, {run.netlist} core: energy gain {gain:.2f} dB")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    return save(figure, path)


def wake_plot(path, run):
    try:
        folder = plot_wake.run_folder(run.folder, WAKE_CORNER, WAKE_TPRE)
    except ValueError as error:
        raise DatasheetError(f"wake record: {error}") from None
    check_netlist(folder, run.netlist)
    try:
        plot_wake.plot(folder, path, f"Wake-up at {WAKE_CORNER}, tpre {WAKE_TPRE}, through 1 nH of supply wire")
    except (ValueError, KeyError) as error:
        raise DatasheetError(f"wake plot from {folder}: {error}") from None
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise DatasheetError(f"figure {path} was not written")
    return path


FIGURES = {
    "gain": "gain.png",
    "nf": "noise_figure.png",
    "s11": "s11.png",
    "gd": "group_delay.png",
    "wake": f"wake_{WAKE_CORNER}_tpre{WAKE_TPRE}.png",
    "pulse": f"pulse_{PULSE_CORNER}.png",
}


def figure_paths(folder):
    return {key: os.path.join(folder, name) for key, name in FIGURES.items()}


def row_named(rows, name):
    for row in rows:
        if row["name"] == name:
            return row
    raise DatasheetError(f"the configuration has no row {name}")


def plots(paths, extracted, schematic, rows):
    for path in set(os.path.dirname(path) for path in paths.values()):
        os.makedirs(path or ".", exist_ok=True)
    frequency_plot(
        paths["gain"],
        "Voltage gain, vout over half the source EMF",
        "gain (dB)",
        extracted,
        schematic,
        lambda curves: (curves["ac_freq"], curves["gain_db"]),
        row_named(rows, "gain")["min"],
    )
    frequency_plot(
        paths["nf"],
        "Noise figure, referred to 290 K",
        "noise figure (dB)",
        extracted,
        schematic,
        lambda curves: (curves["noise_freq"], curves["nf_db"]),
        row_named(rows, "nf")["max"],
    )
    frequency_plot(
        paths["s11"],
        "Input reflection S11 at the 50 ohm port",
        "S11 (dB)",
        extracted,
        schematic,
        lambda curves: (curves["sp"]["frequency"], 20.0 * np.log10(np.maximum(np.abs(curves["sp"]["s11"]), 1e-15))),
        row_named(rows, "s11")["max"],
    )
    frequency_plot(
        paths["gd"],
        "Group delay of vout over half the source EMF",
        "group delay (ps)",
        extracted,
        schematic,
        lambda curves: (curves["ac_freq"], curves["delay_ps"]),
    )
    wake_plot(paths["wake"], extracted)
    pulse_plot(paths["pulse"], extracted, extracted.worst(row_named(rows, "function"), PULSE_CORNER))


# Touchstone

def touchstone(folder, run):
    import skrf

    os.makedirs(folder, exist_ok=True)
    written = []
    for corner in CORNERS:
        sp = run.curves[corner]["sp"]
        s = np.empty((sp["frequency"].size, 2, 2), dtype=complex)
        s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = sp["s11"], sp["s12"], sp["s21"], sp["s22"]
        comments = (
            f"orthoband-lna at {corner}, lna_core {run.netlist}, from {shown_path(bench_folder(run.folder, 'sp', corner))}\n"
            "Port 1 is the 50 ohm source ahead of the bond wire and pad; port 2 is vout behind a 1 nF DC block,\n"
            "with the detector input pair loading vout."
        )
        network = skrf.Network(
            frequency=skrf.Frequency.from_f(sp["frequency"], unit="Hz"),
            s=s,
            z0=Z_REFERENCE,
            name=f"orthoband_{corner}",
            comments=comments,
        )
        path = os.path.join(folder, f"orthoband_{corner}.s2p")
        network.write_touchstone(filename=path)
        if not os.path.isfile(path):
            raise DatasheetError(f"Touchstone file {path} was not written")
        say(f"wrote {path} ({sp['frequency'].size} points)")
        written.append(path)
    return written


# Document

def rf_table(extracted, schematic, rows):
    lines = []
    for name in RF_ROWS:
        row = next(row for row in rows if row["name"] == name)
        for run in (schematic, extracted):
            cells = [row["about"], limit_text(row), run.netlist]
            cells += [number(run.worst(row, corner)) for corner in CORNERS]
            cells.append(run.row_status(row))
            lines.append(cells)
    return table(["Row", "Limit", "Core"] + list(CORNERS) + ["Status"], lines)


def other_tables(run, rows):
    """Rows at the corners, rows of benches with no corner, and rows with no bench."""
    measured = []
    cornerless = []
    pending = []
    for row in rows:
        if row["name"] in RF_ROWS:
            continue
        if not row["built"]:
            if row["name"] in run.values:
                raise DatasheetError(f"row {row['name']} has values but its bench is not in the configuration")
            pending.append(row)
            continue
        status = run.row_status(row)
        if status == "not measured":
            raise DatasheetError(f"row {row['name']} has a bench but was not measured in {run.folder}")
        expected = row_corners(row)
        if row["cornerless"]:
            if len(expected) != 1:
                raise DatasheetError(f"row {row['name']} has a bench with no corner but runs at {len(expected)} corners")
            cornerless.append([row["about"], limit_text(row), number(run.worst(row, expected[0])), status])
            continue
        cells = [row["about"], limit_text(row)]
        for corner in CORNERS:
            cells.append(number(run.worst(row, corner)) if corner in expected else "—")
        cells.append(status)
        measured.append(cells)
    return (
        table(["Row", "Limit"] + list(CORNERS) + ["Status"], measured),
        table(["Row", "Limit", "Value", "Status"], cornerless) if cornerless else "",
        pending,
    )


def corner_table(corners):
    lines = []
    for name in CORNERS:
        corner = corners[name]
        passives = corner.get("res", "typical")
        lines.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return table(["Corner", "Process", "vdda, vddd", "Temperature", "Passives (res, cap)"], lines)


def link(document, path):
    return os.path.relpath(os.path.abspath(path), os.path.dirname(os.path.abspath(document)))


def document(out, extracted, schematic, corners, rows, figures, touchstone_folder):
    """The datasheet's Markdown text."""
    layout = os.path.join(os.path.dirname(os.path.abspath(out)), LAYOUT_PICTURE)
    need_file(layout, "layout picture")
    others, cornerless, pending = other_tables(extracted, rows)
    ext = f"`{shown_path(extracted.folder)}`"
    sch = f"`{shown_path(schematic.folder)}`"
    temps = ", ".join(f"{corner} {extracted.curves[corner]['temp']:g} C" for corner in CORNERS)
    text = [
        "<!-- Generated by orthoband/datasheet.py from signoff runs; edit the generator, not this file. -->",
        "# orthoband-lna datasheet",
        "",
        f"This datasheet is generated by `orthoband/datasheet.py` from the extracted run {ext} and the "
        f"schematic run {sch}. To make it again, run `make datasheet`.",
        "",
        "## What it is",
        "",
        INTRODUCTION,
        "",
        "```",
        BLOCK_DIAGRAM,
        "```",
        "",
        "## Ports",
        "",
        PORTS,
        "",
        "## Operating conditions",
        "",
        CONDITIONS,
        "",
        corner_table(corners),
        "",
        "## RF results, schematic and extracted",
        "",
        f"The extracted figures come from the run {ext}, in which lna_core is simulated from its extraction "
        f"with the lumped inductors, the package and the sequencer's kit cells around it. The schematic figures "
        f"come from the run {sch}, the same benches with lna_core from its schematic. Each figure is the worst "
        f"at its corner over {post.BAND[0] / 1e9:g} to {post.BAND[1] / 1e9:g} GHz "
        f"(mu over {post.MU_BAND[0] / 1e9:g} to {post.MU_BAND[1] / 1e9:g} GHz).",
        "",
        rf_table(extracted, schematic, rows),
        "",
        "signoff's own table says \"on the schematic\" for every row of both runs, because the lumped passives "
        "and the sequencer's cells have no layout; the Core column says which netlist of lna_core each run used.",
        "",
        "## Other results, extracted",
        "",
        f"Every other row comes from the extracted run {ext}. The loop, mirror and op benches open the circuit "
        "inside the core or probe its devices, so they run on the schematic. A row swept over tpre or drawn over "
        "mismatch samples shows its worst value at each corner, and a dash marks a corner at which the row is not run. "
        "A row run at every supply and temperature corner of the range shows under tt, ss_hot and ff_hot its worst "
        "over 1.08 to 1.32 V and -40 to 85 C at that process, so ss_hot stands for ss_cold too. "
        "The supply power and power-down rows count the current of `vdda` and `vddd`; the reference's 50 µA flows "
        "into `iref` beside it.",
        "",
        others,
        "",
    ]
    if cornerless:
        text += [
            "Rows from benches that no process, supply or temperature corner bears on have one value each:",
            "",
            cornerless,
            "",
        ]
    if pending:
        text += ["These rows have no bench in the configuration yet, so they have no figure:", ""]
        text += [f"- {row['about']}" for row in pending]
        text += [""]
    text += [
        "## Frequency response",
        "",
        f"Each plot overlays the four corners, solid from the extracted run and dashed from the schematic run. "
        f"The noise figure is referred to 290 K from the noise at each corner's own temperature ({temps}). "
        f"The group delay is -dφ/dω of vout over half the source EMF.",
        "",
        f"![Gain]({link(out, figures['gain'])})",
        "",
        f"![Noise figure]({link(out, figures['nf'])})",
        "",
        f"![S11]({link(out, figures['s11'])})",
        "",
        f"![Group delay]({link(out, figures['gd'])})",
        "",
        "## Wake-up",
        "",
        f"The plot shows the wake-up at {WAKE_CORNER} with tpre {WAKE_TPRE}, the shortest precharge, from the "
        f"extracted run: the supply current through 1 nH of supply wire, vdda inside the macro, and the bias "
        f"nodes vb1 and g1, each with its final value dashed.",
        "",
        f"![Wake-up]({link(out, figures['wake'])})",
        "",
        "## UWB pulse response",
        "",
        f"The plot shows one UWB pulse at {PULSE_CORNER} after wake-up, from the extracted run: half the source "
        f"EMF above and vout, less its baseline before the pulse, below.",
        "",
        f"![UWB pulse]({link(out, figures['pulse'])})",
        "",
        "## S-parameters",
        "",
        f"`make datasheet` writes the S-parameters of the extracted run at each corner to "
        f"`{shown_path(touchstone_folder)}/orthoband_CORNER.s2p` (Touchstone, {Z_REFERENCE:g} ohm on both ports, "
        f"{post.MU_BAND[0] / 1e9:g} to {post.MU_BAND[1] / 1e9:g} GHz). Port 1 is the source ahead of the bond wire "
        "and pad, and port 2 is vout behind a 1 nF DC block, with the detector input pair loading vout. "
        "These files are not committed.",
        "",
        "## Layout",
        "",
        "The drawn core, lna_core, without the lumped inductors:",
        "",
        f"![lna_core]({link(out, layout)})",
        "",
        "## Verilog-A model",
        "",
        MODEL,
        "",
    ]
    return "\n".join(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet, its plots and Touchstone files from signoff runs.")
    parser.add_argument("run", help="signoff run folder with lna_core extracted (every bench at the four corners)")
    parser.add_argument("schematic_run", help="signoff run folder of ac, sp and noise with lna_core on its schematic")
    parser.add_argument("--out", default="doc/datasheet.md", help="Markdown file to write")
    parser.add_argument("--plots", default="doc/datasheet", help="folder for the PNG plots")
    parser.add_argument("--touchstone", default="build/datasheet", help="folder for the .s2p files")
    parser.add_argument("--config", default="signoff/orthoband.toml", help="signoff configuration of the rows")
    options = parser.parse_args(arguments)
    try:
        corners, rows = read_config(options.config)
        extracted = Run(options.run, "extracted")
        schematic = Run(options.schematic_run, "schematic")
        # Tables first, so that a missing value stops the run before any file is written
        figures = figure_paths(options.plots)
        text = document(options.out, extracted, schematic, corners, rows, figures, options.touchstone)
        plots(figures, extracted, schematic, rows)
        touchstone(options.touchstone, extracted)
        os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
        with open(options.out, "w") as handle:
            handle.write(text)
        say(f"wrote {options.out}")
    except (DatasheetError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"datasheet: error: entry {error} is missing", file=sys.stderr)
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
