"""Tests of benches/supply_step_post.py on written waveforms with known answers."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kakvolt.spice import read_prints

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "supply_step_post.py"

spec = importlib.util.spec_from_file_location("supply_step_post", SCRIPT)
supply_step_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_step_post)

NAMES = ["sup", "vref", "vo", "cas", "vr", "hold", "c1", "c2", "cp", "c3", "cd"]
T_UP = 150e-6
T_DOWN = 230e-6
EDGE = 1e-6
T_END = 310e-6
TIMES_TEXT = f"t_up_s {T_UP:g}\nt_down_s {T_DOWN:g}\nedge_s {EDGE:g}\nv_low_v 2.7\nv_high_v 3.6\n"

# VREF dips by 50 mV at each edge and comes back with TAU, so it re-enters the 1% band
# (12 mV) TAU * ln(50 / 12) after the edge
TAU = 4e-6
DIP = 0.05


def _supply(t):
    corners_t = [0, 1e-6, 11e-6, T_UP, T_UP + EDGE, T_DOWN, T_DOWN + EDGE, T_END]
    corners_v = [0, 0, 2.7, 2.7, 3.6, 3.6, 2.7, 2.7]
    return np.interp(t, corners_t, corners_v)


def _waves(t, dips=(T_UP, T_DOWN)):
    sup = _supply(t)
    vref = np.full_like(t, 1.2)
    for at in dips:
        after = t >= at
        vref[after] -= DIP * np.exp(-(t[after] - at) / TAU)
    columns = {
        "sup": sup,
        "vref": vref,
        "vo": vref + 0.001,
        "cas": np.full_like(t, 2.2),
        "vr": np.full_like(t, 2.16),
        "hold": sup.copy(),
    }
    for name in ("c1", "c2", "cp", "c3", "cd"):
        columns[name] = np.full_like(t, 1.3)
    return columns


def _time():
    return np.linspace(100e-6, T_END, 21001)


def _write(folder, t, columns, times_text=TIMES_TEXT):
    header = " time" + "".join(f" {name}" for name in NAMES)
    rows = [" ".join(f"{value:.10e}" for value in [t[k]] + [columns[name][k] for name in NAMES]) for k in range(t.size)]
    (folder / "supply_step.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    (folder / "supply_step_times.txt").write_text(times_text)
    return folder


def _run(folder):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, cwd=ROOT,
        env={"PATH": "/usr/bin:/bin"},
    )


def _peak(columns, t, name, at, value):
    columns[name][np.argmin(np.abs(t - at))] = value


def test_recovery_and_dip_of_each_step(tmp_path):
    t = _time()
    result = _run(_write(tmp_path, t, _waves(t)))
    assert result.returncode == 0, result.stderr
    values = read_prints(result.stdout)
    expected = TAU * np.log(DIP / (0.01 * 1.2)) * 1e6
    assert values["up_recover_us"] == pytest.approx(expected, abs=0.05)
    assert values["down_recover_us"] == pytest.approx(expected, abs=0.05)
    assert values["up_vref_dev_mv"] == pytest.approx(DIP * 1e3, abs=0.01)
    assert values["vref_before_v"] == pytest.approx(1.2)
    assert values["vc_max_v"] == pytest.approx(1.3)
    assert values["hold_falls"] == 0


def test_a_quiet_step_recovers_at_once(tmp_path):
    t = _time()
    result = _run(_write(tmp_path, t, _waves(t, dips=())))
    assert result.returncode == 0, result.stderr
    values = read_prints(result.stdout)
    assert values["up_recover_us"] == 0
    assert values["down_vref_dev_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("up_peak, down_peak", [(1.68, 1.41), (1.41, 1.68)])
def test_highest_collector_from_either_step(tmp_path, up_peak, down_peak):
    t = _time()
    columns = _waves(t)
    _peak(columns, t, "c3", T_UP + 0.8e-6, up_peak)
    _peak(columns, t, "cd", T_DOWN + 2e-6, down_peak)
    result = _run(_write(tmp_path, t, columns))
    assert result.returncode == 0, result.stderr
    values = read_prints(result.stdout)
    assert values["vc_max_v"] == pytest.approx(1.68)
    assert values["up_vc_max_v"] == pytest.approx(up_peak)
    assert values["down_vc_max_v"] == pytest.approx(down_peak)
    assert ("c3" if up_peak > down_peak else "cd") in result.stdout.splitlines()[-1]


def test_collector_peak_of_the_power_up_is_not_counted(tmp_path):
    t = _time()
    columns = _waves(t)
    _peak(columns, t, "c1", 120e-6, 1.9)
    result = _run(_write(tmp_path, t, columns))
    assert result.returncode == 0, result.stderr
    assert read_prints(result.stdout)["vc_max_v"] == pytest.approx(1.3)


def test_hold_falls_in_each_step(tmp_path):
    t = _time()
    columns = _waves(t)
    columns["hold"][(t > T_UP + 2e-6) & (t < T_UP + 20e-6)] = 0.0
    columns["hold"][(t > T_DOWN + 3e-6) & (t < T_DOWN + 5e-6)] = 0.2
    columns["hold"][(t > T_DOWN + 9e-6) & (t < T_DOWN + 12e-6)] = 0.2
    result = _run(_write(tmp_path, t, columns))
    assert result.returncode == 0, result.stderr
    values = read_prints(result.stdout)
    assert values["up_hold_falls"] == 1
    assert values["down_hold_falls"] == 2
    assert values["hold_falls"] == 3


def test_hold_low_across_the_second_edge_counts_once(tmp_path):
    t = _time()
    columns = _waves(t)
    columns["hold"][(t > T_DOWN - 5e-6) & (t < T_DOWN + 5e-6)] = 0.0
    result = _run(_write(tmp_path, t, columns))
    assert result.returncode == 0, result.stderr
    values = read_prints(result.stdout)
    assert values["up_hold_falls"] == 1
    assert values["down_hold_falls"] == 0


def test_hold_falls_against_a_moving_supply():
    # half the supply is the threshold at every sample, so 1.5 V falls at 3.6 V and not at 2.7 V
    supply = np.array([2.7, 2.7, 3.6, 3.6, 3.6])
    hold = np.array([2.7, 1.5, 1.5, 1.5, 3.6])
    assert supply_step_post.hold_falls(hold, supply) == 1
    assert supply_step_post.hold_falls(hold[:2], supply[:2]) == 0


def test_hold_low_before_the_steps_fails(tmp_path):
    t = _time()
    columns = _waves(t)
    columns["hold"][t < T_UP] = 0.0
    result = _run(_write(tmp_path, t, columns))
    assert result.returncode != 0
    assert "HOLD is low before" in result.stderr


def test_unsettled_reference_before_the_steps_fails(tmp_path):
    t = _time()
    columns = _waves(t)
    columns["vref"] += np.where(t < T_UP, 0.01 * np.sin(2 * np.pi * t / 5e-6), 0)
    result = _run(_write(tmp_path, t, columns))
    assert result.returncode != 0
    assert "had not settled" in result.stderr


def test_reference_that_never_comes_back_fails(tmp_path):
    t = _time()
    columns = _waves(t)
    columns["vref"][t > T_DOWN + 2e-6] = 0.1
    result = _run(_write(tmp_path, t, columns))
    assert result.returncode != 0
    assert "never settled" in result.stderr


def test_supply_that_misses_its_level_fails(tmp_path):
    t = _time()
    columns = _waves(t)
    columns["sup"] = np.where(t > T_UP, 3.3, columns["sup"])
    assert _run(_write(tmp_path, t, columns)).returncode != 0


@pytest.mark.parametrize(
    "times_text",
    [
        "",
        TIMES_TEXT.replace("edge_s 1e-06\n", ""),
        TIMES_TEXT.replace("edge_s 1e-06", "edge_s x"),
        TIMES_TEXT.replace("v_high_v 3.6", "v_high_v 2.0"),
        TIMES_TEXT.replace("edge_s 1e-06", "edge_s 9e-05"),
        TIMES_TEXT + "t_up_s 1e-4\n",
    ],
)
def test_garbled_times_file_fails(tmp_path, times_text):
    t = _time()
    assert _run(_write(tmp_path, t, _waves(t), times_text)).returncode != 0


def test_missing_waves_fail(tmp_path):
    (tmp_path / "supply_step_times.txt").write_text(TIMES_TEXT)
    result = _run(tmp_path)
    assert result.returncode != 0
    assert "supply_step.txt" in result.stderr


def test_garbled_waves_fail(tmp_path):
    t = _time()
    folder = _write(tmp_path, t, _waves(t))
    lines = (folder / "supply_step.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    (folder / "supply_step.txt").write_text("\n".join(lines) + "\n")
    assert _run(folder).returncode != 0


def test_run_that_ends_early_fails(tmp_path):
    t = _time()
    keep = t < T_DOWN + 0.5e-6
    columns = {name: values[keep] for name, values in _waves(t).items()}
    result = _run(_write(tmp_path, t[keep], columns))
    assert result.returncode != 0
