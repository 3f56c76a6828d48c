"""The compiled Verilog-A model against its own equations in Python."""

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from orthoband import model_fit
from orthoband.wrdata import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "orthoband_lna.va"

CARD = {
    "c_shunt": 140e-15, "l_shunt": 1.7e-9, "r_shunt": 9.0, "l_gate": 0.3e-9, "c_gate": 250e-15,
    "r_series": 90.0, "l_series": 1.3e-9, "c_series": 170e-15, "f_norm": 10e9,
    "a0_1": 0.64, "a1_1": 0.16, "b0_1": 0.1, "b1_1": 0.3,
    "a0_2": 1.21, "a1_2": 0.55, "b0_2": -0.2, "b1_2": 0.5,
    "a0_3": 0.05, "a1_3": 0.6, "b0_3": 0.02, "b1_3": 0.4,
    "a0_4": 4.0, "a1_4": 1.0, "b0_4": 0.3, "b1_4": -0.1,
    "v_limit": 100.0, "v_out_dc": 0.6, "r_out": 250.0, "c_out": 120e-15, "noise_density": 4e-19,
    "level_precharge": 0.5, "tau_precharge": 1e-9, "tau_release": 0.5e-9, "tau_off": 0.8e-9,
    "share_tail": 0.1, "tau_tail": 12e-9, "v_switch_width": 0.03, "i_supply": 9e-3, "i_off": 1e-6,
}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("model_va")
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "orthoband_lna.osdi")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{folder / 'orthoband_lna.osdi'}'\n")
    (folder / "card.spice").write_text(model_fit.model_card("card", CARD))
    print(f"model compiled in {folder}")
    return folder


def simulate(folder, name, body):
    deck = folder / f"{name}.cir"
    deck.write_text(f"* {name}\n.include card.spice\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log


def test_input_impedance_and_open_gain(folder):
    print("ac: input impedance and open-circuit gain")
    simulate(folder, "ac", """
iprobe 0 rfin dc 0 ac 1
vpower pwr_n 0 0
vprecharge pre 0 0
vsupply vdda 0 1.2
n1 rfin vout pwr_n pre vdda 0 card
.control
ac lin 57 2e9 16e9
set wr_singlescale
let gain = v(vout)/v(rfin)
wrdata ac.txt v(rfin) gain
.endc""")
    data = read_wrdata(folder / "ac.txt", ["freq", "z.re", "z.im", "gain.re", "gain.im"])
    names = model_fit.INPUT_NAMES
    expected_z = model_fit.input_impedance(data["freq"], *(CARD[name] for name in names))
    assert np.max(np.abs(data["z"] / expected_z - 1)) < 1e-6
    sections = [tuple(CARD[f"{key}_{n}"] for key in ("a0", "a1", "b0", "b1")) for n in range(1, 5)]
    expected_gain = model_fit.section_response(data["freq"], sections, CARD["f_norm"])
    assert np.max(np.abs(data["gain"] / expected_gain - 1)) < 1e-6


def test_output_impedance(folder):
    simulate(folder, "zout", """
vin rfin 0 0
iout 0 vout dc 0 ac 1
vpower pwr_n 0 0
vprecharge pre 0 0
vsupply vdda 0 1.2
n1 rfin vout pwr_n pre vdda 0 card
.control
ac lin 15 2e9 16e9
set wr_singlescale
wrdata zout.txt v(vout)
.endc""")
    data = read_wrdata(folder / "zout.txt", ["freq", "z.re", "z.im"])
    expected = 1 / (1 / CARD["r_out"] + 2j * math.pi * data["freq"] * CARD["c_out"])
    assert np.max(np.abs(data["z"] / expected - 1)) < 1e-6


def test_input_noise(folder):
    print("noise: input-referred density")
    simulate(folder, "noise", """
vin rfin 0 dc 0 ac 1
vpower pwr_n 0 0
vprecharge pre 0 0
vsupply vdda 0 1.2
n1 rfin vout pwr_n pre vdda 0 card
.control
noise v(vout) vin lin 3 6e9 10e9
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc""")
    data = read_wrdata(folder / "noise.txt", ["freq", "inoise"])
    assert np.allclose(data["inoise"] ** 2, CARD["noise_density"], rtol=1e-4)


def test_settling_follows_pwr_n_and_pre(folder):
    print("transient: supply current through enable, precharge and disable")
    simulate(folder, "settle", """
vin rfin 0 0
vpower pwr_n 0 PWL(0 1.2 2n 1.2 2.1n 0 70n 0 70.1n 1.2)
vprecharge pre 0 PWL(0 0 2n 0 2.1n 1.2 10n 1.2 10.1n 0)
vsupply vdda 0 1.2
n1 rfin vout pwr_n pre vdda 0 card
.control
tran 20p 80n 0 20p
linearize
set wr_singlescale
let idd = -i(vsupply)
wrdata settle.txt idd v(pwr_n) v(pre) v(vout)
.endc""")
    data = read_wrdata(folder / "settle.txt", ["time", "idd", "pwr_n", "pre", "vout"])
    names = model_fit.SETTLE_NAMES
    share = model_fit.settling_response(data["time"], data["pwr_n"], data["pre"], 1.2, CARD["v_switch_width"],
                                        *(CARD[name] for name in names))
    expected = CARD["i_off"] + CARD["i_supply"] * share
    assert np.max(np.abs(data["idd"] - expected)) < 0.01 * CARD["i_supply"]
    settled = np.argmin(np.abs(data["time"] - 69e-9))
    assert data["vout"][settled] == pytest.approx(CARD["v_out_dc"] * share[settled], rel=1e-3)
    assert abs(data["idd"][-1] - CARD["i_off"]) < 1e-3 * CARD["i_supply"]
