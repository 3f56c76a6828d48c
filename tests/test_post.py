"""Bench post script tests."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from orthoband import post
from test_group_delay import rlc_bandpass, rlc_delay
from test_pulse import uneven_time, uwb_pulse
from test_wake import settling, settling_mean, settling_tone_amplitude

ROOT = pathlib.Path(__file__).resolve().parent.parent
K = 1.380649e-23


def write_bench(folder, bench, vectors):
    """Write a file in the layout that the bench table gives, as ngspice formats it."""
    file_name, columns, _ = post.BENCHES[bench]
    table = []
    for column in columns.split():
        if column.endswith(".re"):
            table.append(np.real(vectors[column[:-3]]))
        elif column.endswith(".im"):
            table.append(np.imag(vectors[column[:-3]]))
        else:
            table.append(np.asarray(vectors[column], dtype=float))
    rows = np.column_stack(table)
    lines = [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in rows]
    (folder / file_name).write_text("\n".join(lines) + "\n")


def run_post(bench, folder, monkeypatch, capsys, temp=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures, captured


def test_ac(tmp_path, monkeypatch, capsys):
    freq = np.linspace(6e9, 10e9, 401)
    inductance = 2e-9
    capacitance = 1 / ((2 * np.pi * 8e9) ** 2 * inductance)
    values = (60.0, inductance, capacitance)
    write_bench(tmp_path, "ac", {"frequency": freq, "h": 12.0 * rlc_bandpass(freq, *values)})

    status, figures, _ = run_post("ac", tmp_path, monkeypatch, capsys)

    assert status == 0
    inside = freq[(freq >= 6.5e9) & (freq <= 9.5e9)]
    gain = 20 * np.log10(np.abs(12.0 * rlc_bandpass(inside, *values)))
    delay = rlc_delay(inside, *values)
    assert figures["gain_min_db"] == pytest.approx(gain.min(), abs=1e-4)
    assert figures["gd_var_ps"] == pytest.approx((delay.max() - delay.min()) * 1e12, rel=1e-3)


def test_sp(tmp_path, monkeypatch, capsys):
    freq = np.linspace(0.1e9, 20e9, 200)
    ones = np.ones(freq.shape)
    write_bench(tmp_path, "sp", {"frequency": freq, "s11": 0.5 * ones, "s21": 2.0 * ones, "s12": 0.1 * ones, "s22": 0.3 * ones})

    status, figures, _ = run_post("sp", tmp_path, monkeypatch, capsys)

    # Swapping S11 with S22 would move mu to 1.27
    assert status == 0
    assert figures["s11_max_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["mu_min"] == pytest.approx(0.75 / 0.525, rel=1e-5)


def test_noise(tmp_path, monkeypatch, capsys):
    freq = np.linspace(6e9, 10e9, 41)
    kelvin = 85 + 273.15
    inoise = np.full(freq.shape, math.sqrt(4 * K * kelvin * 80.0))
    write_bench(tmp_path, "noise", {"frequency": freq, "inoise": inoise})

    status, figures, _ = run_post("noise", tmp_path, monkeypatch, capsys, temp=85)

    assert status == 0
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(1 + kelvin * 30 / (290 * 50)), abs=1e-4)


def test_noise_needs_temperature(tmp_path, monkeypatch, capsys):
    freq = np.linspace(6e9, 10e9, 41)
    write_bench(tmp_path, "noise", {"frequency": freq, "inoise": np.full(freq.shape, 1.2e-9)})

    status, figures, captured = run_post("noise", tmp_path, monkeypatch, capsys)

    assert status == 1
    assert not figures
    assert "SIGNOFF_TEMP" in captured.err
    assert len(captured.err.strip().splitlines()) == 1


def wake_record(rdy_rise=82.5e-9, edge=81.82e-9):
    """Settling current and tone, a supply dip and a current peak, rdy rising inside its burst."""
    time = uneven_time(250e-9, 2e-12, 21)
    time = np.append(time[time < 250e-9], 250e-9)
    idd = settling(time, 8.9e-3, 1.0, 30e-9)
    vout = 0.5 + settling(time, 0.1, 0.6, 40e-9) * np.sin(2 * np.pi * 8e9 * time)
    ia = 7.98e-3 * (1 + 0.5 * np.exp(-(((time - 19e-9) / 0.5e-9) ** 2)))
    vdda = 1.0792 - 0.012 * np.exp(-(((time - 18e-9) / 0.5e-9) ** 2))
    rdy = np.clip((time - rdy_rise) / 50e-12 + 0.5, 0.0, 1.0)
    bursts = [(106.5e-9, 110.5e-9), (edge - 1e-9, edge + 3.5e-9), (246.5e-9, 250.5e-9)]
    tone = np.zeros(time.shape)
    for start, stop in bursts:
        tone[(time >= start) & (time <= stop)] = 1.0
    return {
        "time": time,
        "idd": idd,
        "vout": vout,
        "ia": ia,
        "vdda": vdda,
        "rdy": rdy,
        "pre": np.where((time > 18.5e-9) & (time < 26.5e-9), 1.0, 0.0),
        "tone": tone,
        "ready": np.full(time.shape, edge),
        "vb1": np.full(time.shape, 0.74),
        "g1": np.full(time.shape, 0.74),
    }


def test_wake(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, "wake", wake_record())

    status, figures, captured = run_post("wake", tmp_path, monkeypatch, capsys)

    assert status == 0, captured.err
    current_check = settling_mean(8.9e-3, 1.0, 30e-9, 108e-9, 110e-9)
    current_final = settling_mean(8.9e-3, 1.0, 30e-9, 248e-9, 250e-9)
    tone_check = settling_tone_amplitude(0.1, 0.6, 40e-9, 8e9, 108e-9, 110e-9)
    tone_final = settling_tone_amplitude(0.1, 0.6, 40e-9, 8e9, 248e-9, 250e-9)
    assert figures["idd_error_pct"] == pytest.approx((1 - current_check / current_final) * 100, rel=1e-3)
    assert figures["gain_error_db"] == pytest.approx(-20 * math.log10(tone_check / tone_final), rel=2e-3)
    # Settling over the window that starts at rdy's rise, 82.5 ns
    current_ready = settling_mean(8.9e-3, 1.0, 30e-9, 82.5e-9, 84.5e-9)
    tone_ready = settling_tone_amplitude(0.1, 0.6, 40e-9, 8e9, 82.5e-9, 84.5e-9)
    assert figures["idd_error_rdy_pct"] == pytest.approx((1 - current_ready / current_final) * 100, rel=1e-3)
    assert figures["gain_error_rdy_db"] == pytest.approx(-20 * math.log10(tone_ready / tone_final), rel=2e-3)
    assert figures["droop_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["peak_ratio"] == pytest.approx(1.5, rel=1e-4)
    assert "rdy rose at 82.500 ns" in captured.out


@pytest.mark.parametrize("rdy_rise", [81.5e-9, 83.5e-9, 90e-9])
def test_wake_fails_when_rdy_misses_its_burst(tmp_path, monkeypatch, capsys, rdy_rise):
    # Too little tone before the rise, or a window running past the burst
    write_bench(tmp_path, "wake", wake_record(rdy_rise=rdy_rise))

    status, figures, captured = run_post("wake", tmp_path, monkeypatch, capsys)

    assert status == 1
    assert not figures
    assert "outside the burst" in captured.err
    assert len(captured.err.strip().splitlines()) == 1


def test_wake_fails_without_rdy(tmp_path, monkeypatch, capsys):
    record = wake_record()
    record["rdy"] = np.zeros(record["time"].shape)
    write_bench(tmp_path, "wake", record)

    status, figures, captured = run_post("wake", tmp_path, monkeypatch, capsys)

    assert status == 1
    assert not figures
    assert "never rise" in captured.err


def pulse_record(stop, pulses):
    """Output on a 0.52 V bias with each pulse scaled and delayed."""
    time = uneven_time(stop, 2e-12, 31)
    time = np.append(time[time < stop], stop)
    vout = np.full(time.shape, 0.52)
    vin_half = np.zeros(time.shape)
    for centre, scale in pulses:
        vin_half += 0.01 * uwb_pulse(time, centre)
        vout += scale * 0.01 * uwb_pulse(time, centre + 0.6e-9)
    return {"time": time, "vout": vout, "vin_half": vin_half}


def test_pulse(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, "pulse", pulse_record(126e-9, [(120e-9, 7.0)]))
    status, figures, _ = run_post("pulse", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(7.0), abs=5e-3)


@pytest.mark.parametrize("first, second", [(10.0, 7.0), (7.0, 10.0)])
def test_duty_takes_lower_window(tmp_path, monkeypatch, capsys, first, second):
    write_bench(tmp_path, "duty", pulse_record(266e-9, [(120e-9, first), (260e-9, second)]))
    status, figures, captured = run_post("duty", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(7.0), abs=5e-3)
    assert "pulse 2" in captured.out


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_file_fails_with_one_line(tmp_path, monkeypatch, capsys, bench):
    status, figures, captured = run_post(bench, tmp_path, monkeypatch, capsys, temp=27)
    assert status == 1
    assert not figures
    assert "missing" in captured.err
    assert len(captured.err.strip().splitlines()) == 1


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_unparsable_value_fails_with_one_line(tmp_path, monkeypatch, capsys, bench):
    file_name, columns, _ = post.BENCHES[bench]
    width = len(columns.split())
    good = " ".join(["1.0"] * width)
    bad = " ".join(["1.0"] * (width - 1) + ["-nan(ind)"])
    (tmp_path / file_name).write_text(f"{good}\n{bad}\n")

    status, figures, captured = run_post(bench, tmp_path, monkeypatch, capsys, temp=27)

    assert status == 1
    assert not figures
    assert "line 2" in captured.err
    assert len(captured.err.strip().splitlines()) == 1


def test_unknown_bench_is_a_usage_error(capsys):
    assert post.main(["nokit"]) == 2
    assert post.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_command_line(tmp_path):
    freq = np.linspace(6e9, 10e9, 41)
    write_bench(tmp_path, "noise", {"frequency": freq, "inoise": np.full(freq.shape, math.sqrt(4 * K * 300.15 * 80.0))})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")

    result = subprocess.run(
        [sys.executable, "-m", "orthoband.post", "noise"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    assert "nf_max_db = " in result.stdout

    environment["SIGNOFF_DIR"] = str(tmp_path / "absent")
    result = subprocess.run(
        [sys.executable, "-m", "orthoband.post", "noise"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1


def test_wake_plot(tmp_path, capsys):
    pytest.importorskip("matplotlib")
    from orthoband import plot_wake

    write_bench(tmp_path, "wake", wake_record())
    output = tmp_path / "plot" / "wake.png"

    assert plot_wake.main([str(tmp_path), str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = capsys.readouterr().out
    assert "pre falls at 26.50 ns" in printed
    assert "rdy rises at 82.50 ns" in printed


@pytest.mark.parametrize("name", ["ss_cold_tpre_1", "ss_cold_tpre_1.0"])
def test_wake_plot_finds_signoff_run_folder(tmp_path, name):
    from orthoband import plot_wake

    inner = tmp_path / "spec" / "wake" / name
    inner.mkdir(parents=True)
    write_bench(inner, "wake", wake_record())
    assert plot_wake.run_folder(str(tmp_path), "ss_cold", 1) == str(inner)


@pytest.mark.parametrize("change", ["missing", "no_pre"])
def test_wake_plot_fails_without_record(tmp_path, capsys, change):
    from orthoband import plot_wake

    if change == "no_pre":
        record = wake_record()
        record["pre"] = np.zeros(record["time"].shape)
        write_bench(tmp_path, "wake", record)
        pytest.importorskip("matplotlib")
    status = plot_wake.main([str(tmp_path), str(tmp_path / "wake.png")])
    assert status == 1
    assert not (tmp_path / "wake.png").exists()
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
