#!/usr/bin/env python3
"""Supply-step figures from the waveforms and sequence that benches/supply_step.sp writes."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kakvolt.measure import settle_time  # noqa: E402
from kakvolt.spice import read_named_values, read_transient  # noqa: E402

WAVES = "supply_step.txt"
TIMES = "supply_step_times.txt"
TIME_NAMES = ("t_up_s", "t_down_s", "edge_s", "v_low_v", "v_high_v")
COLLECTORS = ("c1", "c2", "cp", "c3", "cd")

# VREF must sit this close to its value over this stretch before the first step
SETTLED_WINDOW = 20e-6
SETTLED_BAND = 1e-3
# band of the recovery time after each step
RECOVERY_BAND = 0.01
# the supply must be within this of its level at each step and at the end
SUPPLY_TOLERANCE = 5e-3


class PostError(Exception):
    pass


def read_times(path):
    try:
        times = read_named_values(path, TIME_NAMES)
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise PostError(str(error)) from None
    if not 0 < times["edge_s"] < times["t_down_s"] - times["t_up_s"]:
        raise PostError(f"{path}: the edges overlap or have no length")
    if not times["v_low_v"] < times["v_high_v"]:
        raise PostError(f"{path}: v_low_v is not below v_high_v")
    return times


def read_waves(path):
    try:
        return read_transient(path, ["sup", "vref", "vo", "cas", "vr", "hold", *COLLECTORS])
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise PostError(str(error)) from None


def hold_falls(hold, supply):
    """How often HOLD falls through half the supply from one sample to the next."""
    high = np.asarray(hold) > np.asarray(supply) / 2
    return int(np.count_nonzero(high[:-1] & ~high[1:]))


def step_figures(t, waves, start, end, vref_before):
    """Figures of one step, from its edge at start until end (not included)."""
    window = (t >= start) & (t < end)
    if np.count_nonzero(window) < 2:
        raise PostError(f"fewer than two samples from {start * 1e6:.1f} to {end * 1e6:.1f} us")
    tw = t[window]

    # HOLD from the sample before the edge, so that a fall at the edge itself counts
    first = int(np.flatnonzero(window)[0])
    falls = slice(max(first - 1, 0), int(np.flatnonzero(window)[-1]) + 1)

    peaks = {name: float(np.max(waves[name][window])) for name in COLLECTORS}
    worst = max(peaks, key=peaks.get)
    at = float(tw[np.argmax(waves[worst][window])])

    try:
        recovery = settle_time(tw, waves["vref"][window], start, final=vref_before, band=RECOVERY_BAND)
    except ValueError as error:
        raise PostError(f"VREF after the step at {start * 1e6:.1f} us: {error}") from None

    deviation = np.max(np.abs(waves["vref"][window] - vref_before))
    vr_before = float(np.interp(start, t, waves["vr"]))
    return {
        "vc_max_v": peaks[worst],
        "hold_falls": hold_falls(waves["hold"][falls], waves["sup"][falls]),
        "vref_dev_mv": float(deviation * 1e3),
        "recover_us": recovery * 1e6,
        "vr_dev_mv": float(np.max(np.abs(waves["vr"][window] - vr_before)) * 1e3),
        "vo_max_v": float(np.max(waves["vo"][window])),
        "vo_min_v": float(np.min(waves["vo"][window])),
        "cas_max_v": float(np.max(waves["cas"][window])),
    }, (worst, at)


def figures(waves, times):
    """The figures of both steps as a dict, and where the highest collector was."""
    t = waves["time"]
    t_up, t_down = times["t_up_s"], times["t_down_s"]
    v_low, v_high = times["v_low_v"], times["v_high_v"]

    # The source follows the sequence that the times file names
    for at, level in ((t_up, v_low), (t_down, v_high), (t[-1], v_low)):
        supply = float(np.interp(at, t, waves["sup"]))
        if abs(supply - level) > SUPPLY_TOLERANCE:
            raise PostError(f"the supply source is at {supply:.4f} V at {at * 1e6:.1f} us, not {level:g} V")
    if t[-1] <= t_down + times["edge_s"]:
        raise PostError(f"the run ends at {t[-1] * 1e6:.2f} us, before the second edge is over")
    if t[0] > t_up - SETTLED_WINDOW:
        raise PostError("the run holds nothing before the first step")

    # Running and settled before the first step
    before = (t >= t_up - SETTLED_WINDOW) & (t < t_up)
    if np.count_nonzero(before) < 2:
        raise PostError("fewer than two samples in the stretch before the first step")
    vref_before = float(waves["vref"][before][-1])
    drift = np.max(np.abs(waves["vref"][before] - vref_before))
    if drift > SETTLED_BAND * abs(vref_before):
        raise PostError(
            f"VREF moves by {drift * 1e3:.2f} mV over the {SETTLED_WINDOW * 1e6:.0f} us before the "
            "first step, so the reference had not settled"
        )
    if np.any(waves["hold"][before] <= waves["sup"][before] / 2):
        raise PostError("HOLD is low before the first step, so the start-up had not released")

    up, up_worst = step_figures(t, waves, t_up, t_down, vref_before)
    down, down_worst = step_figures(t, waves, t_down, np.inf, vref_before)
    worst = up_worst if up["vc_max_v"] >= down["vc_max_v"] else down_worst

    values = {
        "vc_max_v": max(up["vc_max_v"], down["vc_max_v"]),
        "hold_falls": up["hold_falls"] + down["hold_falls"],
        "vref_before_v": vref_before,
    }
    for name, step in (("up", up), ("down", down)):
        values.update({f"{name}_{key}": value for key, value in step.items()})
    return values, worst


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        times = read_times(folder / TIMES)
        values, (name, at) = figures(read_waves(folder / WAVES), times)
    except PostError as error:
        print(f"supply_step_post: {error}", file=sys.stderr)
        return 1

    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    print(f"highest collector during the steps: {name} at {at * 1e6:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
