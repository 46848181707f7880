"""Figures of merit from ngspice sweeps and waveforms."""

import numbers

import numpy as np


# Input checks

def _vector(name, values, kinds="iuf"):
    array = np.asarray(values)
    if array.dtype.kind not in kinds:
        raise ValueError(f"{name}: expected numbers, got dtype {array.dtype}")
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    array = array.astype(complex if "c" in kinds else float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


def _complex_vector(name, values):
    return _vector(name, values, kinds="iufc")


def _scalar(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: expected a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name}: not finite")
    return value


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def _strictly_increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: not strictly increasing")


# Trim and temperature

def nearest_code(codes, vref, target=1.2):
    """Trim code whose V_REF is nearest target, as (code, vref_at_code).

    Codes can come in any order. Equal distances go to the lower code.
    """
    codes = _vector("codes", codes)
    vref = _vector("vref", vref)
    _same_length(codes=codes, vref=vref)
    target = _scalar("target", target)
    if np.any(codes != np.round(codes)):
        raise ValueError("codes: not whole numbers")
    if np.unique(codes).size != codes.size:
        raise ValueError("codes: a code appears twice")

    distance = np.abs(vref - target)
    best = np.lexsort((codes, distance))[0]
    return int(codes[best]), float(vref[best])


def box_tc_ppm(temps, vref, vnom):
    """Box-method temperature coefficient in ppm/C."""
    temps = _vector("temps", temps)
    vref = _vector("vref", vref)
    _same_length(temps=temps, vref=vref)
    vnom = _scalar("vnom", vnom)
    if vnom <= 0:
        raise ValueError(f"vnom: must be positive, got {vnom}")

    span = temps.max() - temps.min()
    if span <= 0:
        raise ValueError("temps: need at least two distinct temperatures")
    return float((vref.max() - vref.min()) / (vnom * span) * 1e6)


# Start-up

def ramp_t0(t_start, t_ramp, vdd, level=2.7, margin=1e-3):
    """Time at which a 0 to vdd linear supply ramp reaches min(level, vdd - margin)."""
    t_start = _scalar("t_start", t_start)
    t_ramp = _scalar("t_ramp", t_ramp)
    vdd = _scalar("vdd", vdd)
    level = _scalar("level", level)
    margin = _scalar("margin", margin)
    if t_start < 0:
        raise ValueError(f"t_start: negative ({t_start})")
    if t_ramp <= 0:
        raise ValueError(f"t_ramp: must be positive, got {t_ramp}")
    if margin < 0:
        raise ValueError(f"margin: negative ({margin})")
    if vdd <= margin:
        raise ValueError(f"vdd {vdd} V is not above the margin {margin} V")
    if level <= 0:
        raise ValueError(f"level: must be positive, got {level}")

    crossing = min(level, vdd - margin)
    return t_start + t_ramp * crossing / vdd


def settle_time(t, v, t0, final=None, band=0.01):
    """Time from t0 until v last enters the band |v - final| <= band * |final|.

    final defaults to the last sample. The entry is interpolated linearly
    between the last sample outside the band and the next one. A waveform
    already inside the band from t0 on gives 0.0.
    """
    t = _vector("t", t)
    v = _vector("v", v)
    _same_length(t=t, v=v)
    if t.size < 2:
        raise ValueError("t: need at least two samples")
    _strictly_increasing("t", t)
    t0 = _scalar("t0", t0)
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"t0 = {t0} lies outside the waveform, {t[0]} to {t[-1]}")
    final = float(v[-1]) if final is None else _scalar("final", final)
    band = _scalar("band", band)
    if band <= 0:
        raise ValueError(f"band: must be positive, got {band}")
    if final == 0:
        raise ValueError("final is 0 V, so a relative band has no width")

    # Last entry into the band
    half_width = band * abs(final)
    outside = np.abs(v - final) > half_width
    if outside[-1]:
        raise ValueError("waveform ends outside the band, so it never settled")
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    edge = final + half_width if v[last] > final else final - half_width
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    entry = t[last] + fraction * (t[last + 1] - t[last])
    return max(float(entry - t0), 0.0)


# Loop stability

def tian_loop_gain(tv, ti):
    """Loop gain T = (Tv*Ti - 1) / (Tv + Ti + 2) from the two one-sided gains."""
    tv = _complex_vector("tv", tv)
    ti = _complex_vector("ti", ti)
    _same_length(tv=tv, ti=ti)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("Tv + Ti + 2 is zero, so the loop gain is undefined there")
    return (tv * ti - 1) / denominator


def tian_from_runs(vx, vy, i_probe):
    """Loop gain from the two probe runs at a break from driver side x to load side y.

    Convention: run 1 has "Vprobe y x DC 0 AC 1", run 2 has "Iinj 0 x DC 0 AC 1"
    with Vprobe at AC 0, and i_probe = i(Vprobe) flows from y to x inside the
    source, so Tv = -v(x)/v(y) and Ti = -(1 + i_probe)/i_probe.
    """
    vx = _complex_vector("vx", vx)
    vy = _complex_vector("vy", vy)
    i_probe = _complex_vector("i_probe", i_probe)
    _same_length(vx=vx, vy=vy, i_probe=i_probe)
    if np.any(vy == 0):
        raise ValueError("vy: zero in run 1, so Tv is undefined")
    if np.any(i_probe == 0):
        raise ValueError("i_probe: zero in run 2, so Ti is undefined")

    # The load takes i_y = -i_probe and the driver delivers i_x = i_y - 1 into x
    tv = -vx / vy
    ti = -(1 + i_probe) / i_probe
    return tian_loop_gain(tv, ti)


def phase_margin(freq, T):
    """Phase margin and unity-gain frequency of a negative-feedback loop gain T.

    Returns (pm_deg, f_cross_hz) at the first frequency where |T| falls
    through 1. Magnitude is interpolated log-log, phase linearly in log f.
    """
    freq = _vector("freq", freq)
    T = _complex_vector("T", T)
    _same_length(freq=freq, T=T)
    if freq.size < 2:
        raise ValueError("freq: need at least two points")
    if freq[0] <= 0:
        raise ValueError("freq: must be positive")
    _strictly_increasing("freq", freq)

    magnitude = np.abs(T)
    if magnitude[0] <= 1:
        raise ValueError(f"|T| = {magnitude[0]:.4g} at the lowest frequency, not above 1")
    # A loop gain that starts near the negative real axis means the probe
    # polarity or the Tian signs are swapped, so we refuse it instead of
    # reporting a margin near 0 or 360 degrees.
    if T[0].real <= 0:
        raise ValueError("T is not near positive real at the lowest frequency")

    # First fall through unity
    below = np.flatnonzero(magnitude[1:] <= 1)
    if below.size == 0:
        raise ValueError("|T| never falls through 1 in the sweep")
    k = below[0]
    log_mag = np.log(magnitude[k : k + 2])
    log_freq = np.log(freq[k : k + 2])
    fraction = log_mag[0] / (log_mag[0] - log_mag[1])
    f_cross = float(np.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0])))

    # Phase at the crossing
    phase = np.degrees(np.unwrap(np.angle(T)))
    phase_cross = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180.0 + phase_cross), f_cross


def gain_margin(freq, T):
    """Gain margin in dB of a negative-feedback loop gain T, and where it is read.

    Returns (gm_db, f_hz) at the phase crossover above the unity-gain frequency
    where |T| comes nearest to 1: every frequency where the phase, unwrapped
    from near 0 at the lowest frequency, passes -180 degrees or another odd
    multiple of it. Magnitude is interpolated log-log and phase linearly in
    log f, as in phase_margin. A sweep whose phase never gets there raises,
    so that a short sweep is not read as an infinite margin.
    """
    _, f_cross = phase_margin(freq, T)
    freq = _vector("freq", freq)
    T = _complex_vector("T", T)

    log_freq = np.log(freq)
    log_mag = np.log(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))

    # Phase crossovers, in units of 180 degrees past -180
    turns = (phase + 180.0) / 360.0
    margins = []
    for k in range(freq.size - 1):
        if freq[k + 1] <= f_cross:
            continue
        step = np.floor(turns[k + 1]) - np.floor(turns[k])
        if step == 0:
            continue
        level = np.floor(max(turns[k], turns[k + 1]))
        fraction = (level - turns[k]) / (turns[k + 1] - turns[k])
        f_180 = float(np.exp(log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k])))
        if f_180 <= f_cross:
            continue
        gain = log_mag[k] + fraction * (log_mag[k + 1] - log_mag[k])
        margins.append((float(-20.0 * gain / np.log(10.0)), f_180))

    if not margins:
        raise ValueError("the phase never reaches -180 degrees above the crossover in the sweep")
    return min(margins)
