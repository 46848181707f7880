import math

import numpy as np
import pytest

from kakvolt.measure import (
    box_tc_ppm,
    gain_margin,
    nearest_code,
    phase_margin,
    ramp_t0,
    settle_time,
    tian_from_runs,
    tian_loop_gain,
)


# nearest_code

def test_nearest_code_first_and_last():
    codes = np.arange(5)
    assert nearest_code(codes, [1.2004, 1.210, 1.220, 1.230, 1.240]) == (0, 1.2004)
    assert nearest_code(codes, [1.160, 1.170, 1.180, 1.190, 1.1999]) == (4, 1.1999)


def test_nearest_code_any_order():
    assert nearest_code([9, 3, 6], [1.25, 1.2012, 1.1990]) == (6, 1.1990)
    assert nearest_code([6, 3, 9], [1.1990, 1.2012, 1.25]) == (6, 1.1990)


def test_nearest_code_tie_goes_to_lower_code():
    assert nearest_code([7, 2], [0.25, 0.75], target=0.5) == (2, 0.75)
    assert nearest_code([2, 7], [0.75, 0.25], target=0.5) == (2, 0.75)


@pytest.mark.parametrize(
    "codes, vref",
    [
        ([], []),
        ([0, 1], [1.2]),
        ([0, 1], [1.2, np.nan]),
        ([0, 0], [1.19, 1.21]),
        ([0, 1.5], [1.19, 1.21]),
        (None, [1.2]),
        (["a", "b"], [1.19, 1.21]),
    ],
)
def test_nearest_code_rejects(codes, vref):
    with pytest.raises(ValueError):
        nearest_code(codes, vref)


# box_tc_ppm

def test_box_tc_parabola():
    temps = np.arange(-40.0, 125.0 + 1e-9, 2.5)
    curvature = 2e-6
    vref = 1.2 - curvature * (temps - 42.5) ** 2
    expected = curvature * 82.5**2 / (1.2 * 165.0) * 1e6
    assert box_tc_ppm(temps, vref, 1.2) == pytest.approx(expected, rel=1e-12)
    assert box_tc_ppm(temps[::-1], vref[::-1], 1.2) == pytest.approx(expected, rel=1e-12)
    assert box_tc_ppm(temps, vref, 2.4) == pytest.approx(expected / 2, rel=1e-12)


@pytest.mark.parametrize(
    "temps, vref, vnom",
    [
        ([27.0, 27.0], [1.2, 1.21], 1.2),
        ([27.0], [1.2], 1.2),
        ([-40.0, 125.0], [1.2], 1.2),
        ([-40.0, 125.0], [1.2, 1.21], 0.0),
        ([-40.0, 125.0], [1.2, 1.21], -1.2),
        ([-40.0, np.nan], [1.2, 1.21], 1.2),
        ([-40.0, 125.0], [1.2, 1.21], np.nan),
    ],
)
def test_box_tc_rejects(temps, vref, vnom):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, vref, vnom)


# ramp_t0

def test_ramp_t0_above_level():
    assert ramp_t0(1e-6, 1e-3, 3.3) == pytest.approx(1e-6 + 1e-3 * 2.7 / 3.3, rel=1e-12)


def test_ramp_t0_ramp_ends_at_level():
    assert ramp_t0(1e-6, 1e-6, 2.7) == pytest.approx(1e-6 + 1e-6 * 2.699 / 2.7, rel=1e-12)


@pytest.mark.parametrize(
    "args",
    [
        (0.0, 1e-6, 1e-3),
        (0.0, 1e-6, 0.0),
        (0.0, 0.0, 3.3),
        (0.0, -1e-6, 3.3),
        (np.nan, 1e-6, 3.3),
        (-1e-6, 1e-6, 3.3),
    ],
)
def test_ramp_t0_rejects(args):
    with pytest.raises(ValueError):
        ramp_t0(*args)


# settle_time

def test_settle_exponential():
    tau = 2e-6
    t_start = 5e-6
    t = np.linspace(0.0, t_start + 20 * tau, 20001)
    v = np.where(t > t_start, 1.2 * (1 - np.exp(-(t - t_start) / tau)), 0.0)
    expected = tau * math.log(100)
    assert settle_time(t, v, t_start, final=1.2) == pytest.approx(expected, rel=1e-4)
    assert settle_time(t, v, t_start) == pytest.approx(expected, rel=1e-4)
    fine = settle_time(t, v, t_start, final=1.2, band=0.001)
    assert fine == pytest.approx(tau * math.log(1000), rel=1e-4)


def test_settle_overshoot_takes_last_entry():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert settle_time(t, [0.0, 1.2, 1.0, 1.0], 0.0) == pytest.approx(1.95)
    assert settle_time(t, [0.0, 1.2, 1.0, 1.0], 0.5) == pytest.approx(1.45)


def test_settle_undershoot_takes_lower_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert settle_time(t, [0.0, 1.2, 0.9, 1.0, 1.0], 0.0) == pytest.approx(2.9)


def test_settle_negative_final():
    t = np.array([0.0, 1.0, 2.0])
    assert settle_time(t, [0.0, -1.0, -1.0], 0.0) == pytest.approx(0.99)


def test_settled_before_t0_is_zero():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert settle_time(t, [0.0, 1.0, 1.0, 1.0], 2.0) == 0.0
    assert settle_time(t, [1.0, 1.0, 1.0, 1.0], 0.0) == 0.0


@pytest.mark.parametrize(
    "t, v, t0, final",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.5], 0.0, 1.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 2.5, None),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], -0.5, None),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.0, None),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 1.0], 0.0, None),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.0, None),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, None),
        ([0.0, 1.0, 2.0], [1.0, 0.0, 0.0], 0.0, None),
        ([], [], 0.0, None),
    ],
)
def test_settle_rejects(t, v, t0, final):
    with pytest.raises(ValueError):
        settle_time(t, v, t0, final=final)


# Tian loop gain

def _probe_runs(amplifier, r_out, z_load):
    """Run outputs of an inverting amplifier with output resistance driving z_load."""
    # Run 1: v(y) - v(x) = 1 and v(x) = -v(y) * (amplifier + r_out / z_load)
    vy = 1 / (1 + amplifier + r_out / z_load)
    vx = vy - 1
    # Run 2: 1 A into x splits into the driver and the load
    v = 1 / ((1 + amplifier) / r_out + 1 / z_load)
    i_probe = -v / z_load
    return vx, vy, i_probe


def test_tian_matches_bilateral_divider():
    s = 2j * np.pi * np.logspace(0, 7, 50)
    amplifier = 1000 / (1 + s / 1e3)
    r_out = 10e3
    z_load = 10e3 / (1 + s * 10e3 * 0.5e-9)
    expected = amplifier * z_load / (r_out + z_load)
    loop = tian_from_runs(*_probe_runs(amplifier, r_out, z_load))
    assert np.allclose(loop, expected, rtol=1e-9, atol=0)

    tv = amplifier + r_out / z_load
    ti = (1 + amplifier) * z_load / r_out
    assert np.allclose(tian_loop_gain(tv, ti), expected, rtol=1e-9, atol=0)


def test_tian_unilateral_limit():
    tv = np.array([100.0, 3.0 - 4.0j])
    assert np.allclose(tian_loop_gain(tv, np.full(2, 1e12)), tv, rtol=1e-9)


@pytest.mark.parametrize(
    "tv, ti",
    [([1.0, 2.0], [1.0]), ([np.nan], [1.0]), ([], []), ([-1.0], [-1.0]), (["x"], [1.0])],
)
def test_tian_loop_gain_rejects(tv, ti):
    with pytest.raises(ValueError):
        tian_loop_gain(tv, ti)


@pytest.mark.parametrize(
    "vx, vy, i_probe",
    [
        ([1.0], [0.0], [1.0]),
        ([1.0], [1.0], [0.0]),
        ([1.0, 2.0], [1.0], [1.0]),
        ([1.0], [np.nan], [1.0]),
    ],
)
def test_tian_from_runs_rejects(vx, vy, i_probe):
    with pytest.raises(ValueError):
        tian_from_runs(vx, vy, i_probe)


# phase_margin

def _two_pole(a0, p1, p2, freq):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def _two_pole_margin(a0, p1, p2):
    # |T(jw)| = 1 is a quadratic in w^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - a0**2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2)), w / (2 * math.pi)


@pytest.mark.parametrize("p2", [2 * np.pi * 1e5, 2 * np.pi * 1e6, 2 * np.pi * 1e7])
def test_phase_margin_two_pole(p2):
    a0, p1 = 1000.0, 2 * np.pi * 100.0
    freq = np.logspace(0, 9, 9 * 20 + 1)
    pm, f_cross = phase_margin(freq, _two_pole(a0, p1, p2, freq))
    expected_pm, expected_f = _two_pole_margin(a0, p1, p2)
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert f_cross == pytest.approx(expected_f, rel=0.01)


def test_phase_margin_unwraps_past_180():
    # Three poles put the phase below -180 before the crossing
    freq = np.logspace(0, 9, 9 * 40 + 1)
    s = 2j * np.pi * freq
    p = 2 * np.pi * 1e4
    loop = 100 / (1 + s / p) ** 3
    w = p * math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(w / p))
    pm, f_cross = phase_margin(freq, loop)
    assert expected < 0
    assert pm == pytest.approx(expected, abs=0.5)
    assert f_cross == pytest.approx(w / (2 * math.pi), rel=0.01)


def test_phase_margin_takes_first_crossing():
    freq = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    loop = np.array([10.0, 10.0 * np.exp(-0.25j * np.pi), 0.1 * np.exp(-0.75j * np.pi), 5.0, 0.1])
    pm, f_cross = phase_margin(freq, loop)
    assert f_cross == pytest.approx(10.0 * 10**0.5)
    assert pm == pytest.approx(90.0)


@pytest.mark.parametrize(
    "freq, loop",
    [
        ([1.0, 10.0, 100.0], [10.0, 5.0, 2.0]),
        ([1.0, 10.0, 100.0], [0.5, 0.2, 0.1]),
        ([1.0, 100.0, 10.0], [10.0, 0.1, 1.0]),
        ([1.0, 10.0, 10.0], [10.0, 1.0, 0.1]),
        ([1.0, 10.0, 100.0], [10.0, np.nan, 0.1]),
        ([1.0, 10.0, 100.0], [10.0, 0.1]),
        ([0.0, 10.0, 100.0], [10.0, 1.0, 0.1]),
        ([1.0, 10.0, 100.0], [-10.0, -1.0, -0.1]),
        ([], []),
    ],
)
def test_phase_margin_rejects(freq, loop):
    with pytest.raises(ValueError):
        phase_margin(freq, loop)


# gain_margin

def _three_poles(gain, f_pole=1e3, points_per_decade=40):
    freq = np.logspace(0, 7, 7 * points_per_decade + 1)
    s = 1j * freq / f_pole
    return freq, gain / (1 + s) ** 3


def test_gain_margin_three_equal_poles():
    # Three equal poles reach -180 degrees at sqrt(3) times the pole, where |T| is gain / 8
    freq, loop = _three_poles(4.0)
    margin, f_180 = gain_margin(freq, loop)
    assert margin == pytest.approx(20 * math.log10(2), abs=0.02)
    assert f_180 == pytest.approx(1e3 * math.sqrt(3), rel=1e-3)

    margin, _ = gain_margin(*_three_poles(2.0))
    assert margin == pytest.approx(20 * math.log10(4), abs=0.02)


def test_gain_margin_takes_the_nearest_crossover():
    # A delay adds -180 degrees crossovers at -540 and beyond; the first one is the nearest
    freq, loop = _three_poles(4.0)
    delayed = loop * np.exp(-2j * np.pi * freq * 20e-6)
    margin, f_180 = gain_margin(freq, delayed)
    assert f_180 < 1e3 * math.sqrt(3)
    assert 0 < margin < 20 * math.log10(2)


@pytest.mark.parametrize(
    "freq, loop",
    [
        # two poles never reach -180 degrees
        (np.logspace(0, 7, 281), 100 / (1 + 2j * np.pi * np.logspace(0, 7, 281) / 1e3) ** 2),
        # inverted probe
        (_three_poles(4.0)[0], -_three_poles(4.0)[1]),
        # garbled sweep
        (_three_poles(4.0)[0][::-1], _three_poles(4.0)[1]),
        (_three_poles(4.0)[0], np.where(np.arange(281) == 150, np.nan, _three_poles(4.0)[1])),
        (_three_poles(4.0)[0][:-1], _three_poles(4.0)[1]),
    ],
)
def test_gain_margin_rejects(freq, loop):
    with pytest.raises(ValueError):
        gain_margin(freq, loop)
