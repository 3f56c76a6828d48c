"""Datasheet generator tests."""

import math
import shutil

import numpy as np
import pytest

from orthoband import datasheet
from test_post import write_bench
from test_pulse import uwb_pulse

K = 1.380649e-23
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
TEMPS = {"tt": 27.0, "ss_hot": 85.0, "ss_cold": -40.0, "ff_hot": 85.0}
DELAY = 100e-12
NOISE_FACTOR = 2.0

# A small configuration with the rows the generator names, a single-corner row,
# a row swept over tpre, a row of a bench with no corner and a row whose bench is not built
CONFIG = """\
[[bench]]
name = "ac"

[[bench]]
name = "sp"

[[bench]]
name = "noise"

[[bench]]
name = "pulse"

[[bench]]
name = "power"

[[bench]]
name = "wake"

[[bench]]
name = "logic"
no_corners = "Icarus runs at no corner"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
about = "Voltage gain"
min = 18
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
about = "Noise figure"
max = 5.5
unit = "dB"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
about = "Input reflection S11"
max = -7
unit = "dB"

[[spec]]
name = "gd"
figure = "ac.gd_var_ps"
about = "Group delay variation"
max = 60
unit = "ps"

[[spec]]
name = "stability_mu"
figure = "sp.mu_min"
about = "Least mu"
min = 1
unit = ""

[[spec]]
name = "function"
figure = "pulse.gain_db"
about = "UWB pulse energy gain"
min = 18
unit = "dB"

[[spec]]
name = "power"
figure = "power.power_mw"
about = "Supply power"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "wake_current"
figure = "wake.idd_error_pct"
about = "Supply current error"
max = 2
unit = "%"
at = {tpre = [1, 4]}

[[spec]]
name = "logic_bench"
figure = "logic.bench_failures"
about = "Sequencer bench failures"
max = 0
unit = ""
corners = ["tt"]

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
about = "Model gain error"
max = 1
unit = "dB"
"""

ABOUT = {
    "gain": "Voltage gain",
    "nf": "Noise figure",
    "s11": "Input reflection S11",
    "gd": "Group delay variation",
    "stability_mu": "Least mu",
    "function": "UWB pulse energy gain",
    "power": "Supply power",
    "wake_current": "Supply current error",
    "logic_bench": "Sequencer bench failures",
}


def values_for(netlist):
    """values.csv lines: the gain differs between the runs, so that the columns can be told apart."""
    gain = 20.0 if netlist == "extracted" else 22.0
    lines = []
    for corner in CORNERS:
        lines += [
            f"gain,{corner},{gain},dB,schematic",
            f"nf,{corner},3.01,dB,schematic",
            f"s11,{corner},-13.98,dB,schematic",
            f"gd,{corner},0.5,ps,schematic",
            f"stability_mu,{corner},1.25,,schematic",
            f"function,{corner},23.4,dB,schematic",
            f"wake_current,{corner} tpre=1,0.17,%,schematic",
            f"wake_current,{corner} tpre=4,0.02,%,schematic",
        ]
    lines.append("power,tt,10.97,mW,schematic")
    lines.append("logic_bench,tt,0.0,,configured")
    return lines


def write_corner(run, corner, netlist):
    heading = "* lna_core, extracted by Magic" if netlist == "extracted" else "* lna_core"
    for bench in ("ac", "sp", "noise"):
        folder = run / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{heading}\n.subckt lna_core a b\n.ends\n")
        (folder / "run.sp").write_text(f"* bench {bench}\n.temp {TEMPS[corner]:g}\n.end\n")
    freq = np.linspace(6.5e9, 9.5e9, 61)
    h = 10.0 * np.exp(-2j * np.pi * freq * DELAY)
    write_bench(run / "spec" / "ac" / corner, "ac", {"frequency": freq, "h": h})
    freq = np.linspace(0.1e9, 20e9, 50)
    ones = np.ones(freq.size)
    write_bench(
        run / "spec" / "sp" / corner,
        "sp",
        {"frequency": freq, "s11": 0.2 * ones, "s21": 5.0 * ones, "s12": 1e-3 * ones, "s22": 0.3 * ones},
    )
    freq = np.linspace(6.5e9, 9.5e9, 31)
    kelvin = TEMPS[corner] + 273.15
    density = 4 * K * kelvin * 50 + 4 * K * 290 * 50 * (NOISE_FACTOR - 1)
    write_bench(run / "spec" / "noise" / corner, "noise", {"frequency": freq, "inoise": math.sqrt(density) * np.ones(freq.size)})


def write_wake(run, netlist):
    folder = run / "spec" / "wake" / "ss_cold_tpre_1"
    folder.mkdir(parents=True)
    heading = "* lna_core, extracted by Magic" if netlist == "extracted" else "* lna_core"
    (folder / "cells.spice").write_text(f"{heading}\n")
    time = np.linspace(0.0, 251e-9, 2511)
    on = time > 10e-9
    settle = np.where(on, 1 - np.exp(-(time - 10e-9) / 20e-9), 0.0)
    pre = ((time > 16e-9) & (time < 27e-9)).astype(float)
    rdy = (time > 82e-9).astype(float)
    write_bench(
        folder,
        "wake",
        {
            "time": time,
            "idd": 9e-3 * settle,
            "vout": 0.6 * settle,
            "ia": 9e-3 * settle,
            "vdda": 1.08 - 0.005 * settle,
            "rdy": rdy,
            "pre": pre,
            "tone": np.zeros(time.size),
            "ready": 82e-9 * np.ones(time.size),
            "vb1": 0.5 * settle,
            "g1": 0.5 * settle,
        },
    )


def write_pulse(run, netlist):
    folder = run / "spec" / "pulse" / "tt"
    folder.mkdir(parents=True)
    heading = "* lna_core, extracted by Magic" if netlist == "extracted" else "* lna_core"
    (folder / "cells.spice").write_text(f"{heading}\n")
    time = np.linspace(0.0, 126e-9, 25201)
    vin_half = 2e-3 * uwb_pulse(time, 120e-9)
    write_bench(folder, "pulse", {"time": time, "vout": 0.6 + 14.8 * 2e-3 * uwb_pulse(time, 120.1e-9), "vin_half": vin_half})


def write_run(run, netlist):
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values_for(netlist)) + "\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for about in ABOUT.values():
        table.append(f"| {about} | x | 1 | | tt | 1 | 1 | met on the schematic |")
    (run / "spec" / "table.md").write_text("\n".join(table) + "\n")
    for corner in CORNERS:
        write_corner(run, corner, netlist)
    if netlist == "extracted":
        write_wake(run, netlist)
        write_pulse(run, netlist)


@pytest.fixture
def project(tmp_path):
    """Two synthetic runs, a configuration and the layout picture beside the document."""
    write_run(tmp_path / "extracted", "extracted")
    write_run(tmp_path / "schematic", "schematic")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "config.toml").write_text(CONFIG)
    (tmp_path / "doc").mkdir()
    # The generator only links the picture, so any file stands in for it
    (tmp_path / "doc" / "layout.png").write_bytes(b"layout")
    return tmp_path


def generate(project, extracted=None, schematic=None):
    return datasheet.main(
        [
            str(extracted or project / "extracted"),
            str(schematic or project / "schematic"),
            "--out",
            str(project / "doc" / "datasheet.md"),
            "--plots",
            str(project / "doc" / "datasheet"),
            "--touchstone",
            str(project / "touchstone"),
            "--config",
            str(project / "signoff" / "config.toml"),
        ]
    )


def test_writes_datasheet(project, capsys):
    assert generate(project) == 0
    print(capsys.readouterr().out)

    text = (project / "doc" / "datasheet.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by orthoband/datasheet.py")
    assert str(project / "extracted") in text.splitlines()[3]
    assert str(project / "schematic") in text.splitlines()[3]
    # Schematic and extracted gain side by side
    assert "| Voltage gain | ≥ 18 dB | schematic | 22.00 | 22.00 | 22.00 | 22.00 | met |" in text
    assert "| Voltage gain | ≥ 18 dB | extracted | 20.00 | 20.00 | 20.00 | 20.00 | met |" in text
    # Worst over tpre, a single-corner row, and the unmeasured row
    assert "| Supply current error | ≤ 2 % | 0.17 | 0.17 | 0.17 | 0.17 | met |" in text
    assert "| Supply power | ≤ 12 mW | 10.97 | — | — | — | met |" in text
    assert "| Sequencer bench failures | ≤ 0 | 0 | met |" in text
    assert "- Model gain error" in text
    assert "![lna_core](layout.png)" in text
    assert "## Verilog-A model" in text and "nlna rfin vout pwr_n pre vdda 0 orthoband_fit" in text

    # Plots at 800 x 500, the wake plot as plot_wake draws it
    from matplotlib import image

    for name in ("gain", "noise_figure", "s11", "group_delay", "pulse_tt"):
        assert f"(datasheet/{name}.png)" in text
        assert image.imread(project / "doc" / "datasheet" / f"{name}.png").shape[:2] == (500, 800)
    assert (project / "doc" / "datasheet" / "wake_ss_cold_tpre1.png").stat().st_size > 0

    # Touchstone at every corner, 50 ohm, the records' S-parameters
    import skrf

    for corner in CORNERS:
        network = skrf.Network(str(project / "touchstone" / f"orthoband_{corner}.s2p"))
        np.testing.assert_allclose(network.z0, 50.0)
        np.testing.assert_allclose(network.s[:, 1, 0], 5.0)
        np.testing.assert_allclose(network.s[:, 0, 1], 1e-3)
        assert network.f[0] == pytest.approx(0.1e9)


def test_curves_reuse_the_extractors(project):
    run = datasheet.Run(str(project / "extracted"), "extracted")
    for corner in CORNERS:
        curves = run.curves[corner]
        np.testing.assert_allclose(curves["delay_ps"], DELAY * 1e12, rtol=1e-6)
        np.testing.assert_allclose(curves["gain_db"], 20.0, rtol=1e-6)
        # Noise figure referred to 290 K whatever the corner's temperature
        np.testing.assert_allclose(curves["nf_db"], 10 * math.log10(NOISE_FACTOR), rtol=1e-5)
        assert curves["temp"] == TEMPS[corner]


def test_missing_corner_fails(project, capsys):
    shutil.rmtree(project / "extracted" / "spec" / "ac" / "ss_cold")

    assert generate(project) == 1
    error = capsys.readouterr().err
    assert "no ac run at corner ss_cold" in error
    assert not (project / "doc" / "datasheet.md").exists()


def test_missing_value_fails(project, capsys):
    path = project / "schematic" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("nf,ff_hot,")))

    assert generate(project) == 1
    error = capsys.readouterr().err
    assert "has no value of row nf at ff_hot" in error
    assert not (project / "doc" / "datasheet.md").exists()


def test_missing_record_fails(project, capsys):
    (project / "extracted" / "spec" / "sp" / "tt" / "sp.txt").unlink()

    assert generate(project) == 1
    assert "sp.txt is missing" in capsys.readouterr().err


def test_missing_wake_record_fails(project, capsys):
    shutil.rmtree(project / "extracted" / "spec" / "wake")

    assert generate(project) == 1
    assert "no wake.txt" in capsys.readouterr().err
    assert not (project / "doc" / "datasheet.md").exists()


def test_row_missing_from_table_fails(project, capsys):
    path = project / "extracted" / "spec" / "table.md"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "Supply power" not in line))

    assert generate(project) == 1
    assert "has no row 'Supply power'" in capsys.readouterr().err


def test_runs_given_the_wrong_way_round_fail(project, capsys):
    assert generate(project, extracted=project / "schematic", schematic=project / "extracted") == 1
    assert "must be extracted" in capsys.readouterr().err
