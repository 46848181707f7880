"""Tests of benches/startup_post.py on written waveforms with known answers."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "startup_post.py"

spec = importlib.util.spec_from_file_location("startup_post", SCRIPT)
startup_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_post)

NAMES = ["sup", "vref", "vo", "cas", "vr", "s4", "hold", "c1", "c2", "cp", "c3", "cd"]
RAMP_START = 1e-6


def _ramp_text(ramp=1e-6, vdd=3.3, start=RAMP_START):
    return f"ramp_start_s {start:g}\nramp_s {ramp:g}\nsupply_v {vdd:g}\n"


def _waves(t, vref, vdd=3.3, ramp=1e-6, peaks=None):
    """Columns as startup.sp writes them; each collector holds 1.3 V but where peaks says.

    VR and S4 follow the supply until HOLD rises at VR_RELEASE after the ramp's end, and
    VR then falls to VR_FINAL with the time constant VR_TAU.
    """
    sup = np.clip((t - RAMP_START) / ramp, 0, 1) * vdd
    release = RAMP_START + ramp + VR_RELEASE
    vr = np.where(t < release, sup, VR_FINAL + (vdd - VR_FINAL) * np.exp(-(t - release) / VR_TAU))
    columns = {
        "sup": sup,
        "vref": vref,
        "vo": vref + 0.001,
        "cas": np.full_like(t, 2.2),
        "vr": vr,
        "s4": vr - 0.2,
        "hold": np.where(t < release, 0.0, sup),
    }
    for name in ("c1", "c2", "cp", "c3", "cd"):
        columns[name] = np.full_like(t, 1.3)
    for name, (at, value) in (peaks or {}).items():
        columns[name][np.argmin(np.abs(t - at))] = value
    return columns


def _wrdata_text(t, columns):
    header = " time" + "".join(f" {name}" for name in NAMES)
    rows = [" ".join(f"{value:.10e}" for value in [t[k]] + [columns[name][k] for name in NAMES]) for k in range(t.size)]
    return header + "\n" + "\n".join(rows) + "\n"


def _folder(tmp_path, t, columns, ramp_text):
    (tmp_path / "startup.txt").write_text(_wrdata_text(t, columns))
    (tmp_path / "startup_ramp.txt").write_text(ramp_text)
    return tmp_path


def _run(folder, environment=None):
    env = {"PATH": "/usr/bin:/bin"} | (environment or {})
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, env=env, cwd=ROOT
    )


def _figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


VR_RELEASE = 1e-6
VR_FINAL = 2.16
VR_TAU = 2e-6


# A first-order rise of VREF to 1.2 V that starts 2 us after the supply reaches 2.7 V.
# The supply ramps 0 to 3.3 V in 1 us from 1 us, so it crosses 2.7 V at 1.818 us, and
# VREF enters the 1% band for good at t0 + 2 us + tau * ln(100).
TAU = 3e-6


T0 = RAMP_START + 1e-6 * 2.7 / 3.3


def _rise(t, t0, delay=2e-6, final=1.2):
    return np.where(t > t0 + delay, final * (1 - np.exp(-(t - t0 - delay) / TAU)), 0.0)


def _rise_folder(tmp_path, ramp_text=None, points=24001, peaks=None):
    """A run folder with the first-order rise on a 1 us ramp to 3.3 V."""
    t = np.linspace(0, 120e-6, points)
    waves = _waves(t, _rise(t, T0), peaks=peaks)
    return _folder(tmp_path, t, waves, _ramp_text() if ramp_text is None else ramp_text)


def test_first_order_rise(tmp_path):
    folder = _rise_folder(tmp_path)
    result = _run(folder, {"SIGNOFF_VDD": "3.3", "SIGNOFF_RAMP": "1e-06"})
    assert result.returncode == 0, result.stderr
    values = _figures(result.stdout)
    expected = 2e-6 + TAU * np.log(100)
    assert values["t_settle_us"] == pytest.approx(expected * 1e6, abs=0.02)
    assert values["vref_final_v"] == pytest.approx(1.2, abs=1e-6)
    assert values["vc_max_v"] == pytest.approx(1.3)
    assert values["cas_max_v"] == pytest.approx(2.2)
    assert values["hold_releases"] == 1


def test_vr_peak_and_settling(tmp_path):
    # VR leaves 3.3 V at 1 us past the ramp's end and enters 1% of 2.16 V after
    # VR_TAU * ln(1.14 / 0.0216)
    folder = _rise_folder(tmp_path)
    result = _run(folder)
    assert result.returncode == 0, result.stderr
    values = _figures(result.stdout)
    release = RAMP_START + 1e-6 + VR_RELEASE
    expected = release + VR_TAU * np.log((3.3 - VR_FINAL) / (0.01 * VR_FINAL)) - T0
    assert values["vr_settle_us"] == pytest.approx(expected * 1e6, abs=0.02)
    assert values["vr_max_v"] == pytest.approx(3.3, abs=1e-6)
    assert values["vr_final_v"] == pytest.approx(VR_FINAL, abs=1e-6)
    assert values["s4_max_v"] == pytest.approx(3.1, abs=1e-6)


def test_every_collector_peak(tmp_path):
    peaks = {"c1": (5e-6, 1.41), "c2": (6e-6, 1.42), "cp": (7e-6, 1.43), "c3": (8e-6, 1.44), "cd": (9e-6, 1.45)}
    result = _run(_rise_folder(tmp_path, peaks=peaks))
    assert result.returncode == 0, result.stderr
    values = _figures(result.stdout)
    for name, (_, peak) in peaks.items():
        assert values[f"{name}_max_v"] == pytest.approx(peak)
    assert values["vc_max_v"] == pytest.approx(1.45)


def test_hold_restart_counts_twice(tmp_path):
    t = np.linspace(0, 120e-6, 24001)
    columns = _waves(t, _rise(t, T0))
    columns["hold"][(t > 10e-6) & (t < 12e-6)] = 0.0
    result = _run(_folder(tmp_path, t, columns, _ramp_text()))
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout)["hold_releases"] == 2


def test_ramp_that_ends_at_2v7(tmp_path):
    # ss_cold: the supply ends at 2.7 V, so t0 is where it reaches 2.7 V - 1 mV
    t = np.linspace(0, 120e-6, 24001)
    t0 = RAMP_START + 1e-6 * (2.7 - 1e-3) / 2.7
    folder = _folder(tmp_path, t, _waves(t, _rise(t, t0), vdd=2.7), _ramp_text(vdd=2.7))
    result = _run(folder)
    assert result.returncode == 0, result.stderr
    expected = 2e-6 + TAU * np.log(100)
    assert _figures(result.stdout)["t_settle_us"] == pytest.approx(expected * 1e6, abs=0.02)


def test_settled_before_t0_gives_zero(tmp_path):
    # 1 ms ramp: VREF is inside the band long before the supply reaches 2.7 V
    ramp = 1e-3
    t = np.linspace(0, RAMP_START + ramp + 100e-6, 40001)
    vref = np.where(t > 100e-6, 1.2, 0.0)
    folder = _folder(tmp_path, t, _waves(t, vref, ramp=ramp), _ramp_text(ramp=ramp))
    result = _run(folder)
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout)["t_settle_us"] == 0


@pytest.mark.parametrize("first, second", [("c1", "cd"), ("cd", "c1")])
def test_highest_collector_in_either_order(tmp_path, first, second):
    folder = _rise_folder(tmp_path, peaks={first: (5e-6, 1.45), second: (9e-6, 1.38)})
    result = _run(folder)
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout)["vc_max_v"] == pytest.approx(1.45)
    assert startup_post.COLLECTORS[first] in result.stdout


def test_late_excursion_counts(tmp_path):
    # a dip out of the band at 60 us moves the settling time past it
    t = np.linspace(0, 120e-6, 24001)
    t0 = T0
    vref = _rise(t, t0)
    vref[(t > 60e-6) & (t < 61e-6)] = 1.15
    folder = _folder(tmp_path, t, _waves(t, vref), _ramp_text())
    result = _run(folder)
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout)["t_settle_us"] == pytest.approx((61e-6 - t0) * 1e6, abs=0.02)


def test_unsettled_end_fails(tmp_path):
    t = np.linspace(0, 120e-6, 24001)
    vref = 1.2 + 0.01 * np.sin(2 * np.pi * t / 10e-6)
    folder = _folder(tmp_path, t, _waves(t, vref), _ramp_text())
    result = _run(folder)
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_ramp_disagreeing_with_signoff_fails(tmp_path):
    folder = _rise_folder(tmp_path)
    result = _run(folder, {"SIGNOFF_RAMP": "0.001"})
    assert result.returncode != 0
    assert "SIGNOFF_RAMP" in result.stderr


@pytest.mark.parametrize(
    "ramp_text",
    ["", "ramp_start_s 1e-06\nramp_s 1e-06\n", "ramp_start_s 1e-06\nramp_s x\nsupply_v 3.3\n", "ramp 1e-6\n"],
)
def test_garbled_ramp_file_fails(tmp_path, ramp_text):
    folder = _rise_folder(tmp_path, ramp_text=ramp_text)
    assert _run(folder).returncode != 0


def test_missing_waves_fail(tmp_path):
    (tmp_path / "startup_ramp.txt").write_text(_ramp_text())
    result = _run(tmp_path)
    assert result.returncode != 0
    assert "startup.txt" in result.stderr


def test_garbled_waves_fail(tmp_path):
    folder = _rise_folder(tmp_path, points=2001)
    text = (folder / "startup.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 3)
    (folder / "startup.txt").write_text("\n".join(text) + "\n")
    assert _run(folder).returncode != 0


def test_supply_short_of_its_value_fails(tmp_path):
    t = np.linspace(0, 120e-6, 24001)
    t0 = T0
    columns = _waves(t, _rise(t, t0))
    columns["sup"] = columns["sup"] * 0.9
    folder = _folder(tmp_path, t, columns, _ramp_text())
    assert _run(folder).returncode != 0
