#!/usr/bin/env python3
"""Start-up figures from the waveforms and ramp that benches/startup.sp writes."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kakvolt.measure import ramp_t0, settle_time  # noqa: E402
from kakvolt.spice import read_named_values, read_transient  # noqa: E402

WAVES = "startup.txt"
RAMP = "startup_ramp.txt"
RAMP_NAMES = ("ramp_start_s", "ramp_s", "supply_v")
COLLECTORS = {
    "c1": "x1.c1",
    "c2": "x1.c2",
    "cp": "x1.xbias.cp",
    "c3": "x1.xcurv.c3",
    "cd": "x1.cd",
}

# A final value is only trusted when VREF stayed this close to it over the last stretch
FLAT_WINDOW = 20e-6
FLAT_BAND = 1e-3


class PostError(Exception):
    pass


def read_ramp(path):
    """The ramp start, ramp time and supply that the deck used, as a dict."""
    try:
        return read_named_values(path, RAMP_NAMES)
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise PostError(str(error)) from None


def check_environment(ramp, environment):
    """Refuse a ramp file that disagrees with the conditions signoff set for this run."""
    for name, key in (("supply_v", "SIGNOFF_VDD"), ("ramp_s", "SIGNOFF_RAMP")):
        if key not in environment:
            continue
        try:
            expected = float(environment[key])
        except ValueError:
            raise PostError(f"{key}={environment[key]!r} is not a number") from None
        if not math.isclose(ramp[name], expected, rel_tol=1e-6):
            raise PostError(f"{name} = {ramp[name]:g} in the ramp file, but {key} = {expected:g}")


def read_waves(path):
    try:
        return read_transient(path, ["sup", "vref", "vo", "cas", "vr", "s4", "hold", *COLLECTORS])
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise PostError(str(error)) from None


def releases(hold, vdd):
    """How often HOLD rises through half the supply; a power-up that goes through once gives 1."""
    high = np.asarray(hold) > vdd / 2
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def figures(waves, ramp):
    """The start-up figures as a dict, plus where the highest collector voltage was."""
    t = waves["time"]
    vref = waves["vref"]
    vdd = ramp["supply_v"]

    # The source must end at the supply that the ramp file names
    if abs(waves["sup"][-1] - vdd) > 1e-3:
        raise PostError(f"the supply source ends at {waves['sup'][-1]:.4f} V, not {vdd:g} V")

    t0 = ramp_t0(ramp["ramp_start_s"], ramp["ramp_s"], vdd)
    if t[-1] < t0 + FLAT_WINDOW:
        raise PostError(f"the run ends at {t[-1] * 1e6:.2f} us, too soon after t0 = {t0 * 1e6:.2f} us")

    # Settled at the end
    final = vref[-1]
    tail = vref[t >= t[-1] - FLAT_WINDOW]
    drift = np.max(np.abs(tail - final))
    if drift > FLAT_BAND * abs(final):
        raise PostError(
            f"VREF still moves by {drift * 1e3:.2f} mV over the last {FLAT_WINDOW * 1e6:.0f} us, "
            "so its final value is not settled"
        )
    try:
        settle = settle_time(t, vref, t0)
    except ValueError as error:
        raise PostError(f"settle time: {error}") from None

    # VR follows the supply until HOLD is released, so its settling counts from t0 as VREF's
    # does, in a band of 1% of its own final value
    try:
        vr_settle = settle_time(t, waves["vr"], t0)
    except ValueError as error:
        raise PostError(f"VR settle time: {error}") from None

    # Highest collector
    peaks = {name: float(np.max(waves[name])) for name in COLLECTORS}
    worst = max(peaks, key=peaks.get)
    at = float(t[np.argmax(waves[worst])])

    values = {
        "t_settle_us": settle * 1e6,
        "vref_final_v": float(final),
        "vc_max_v": peaks[worst],
        "vo_max_v": float(np.max(waves["vo"])),
        "cas_max_v": float(np.max(waves["cas"])),
        "vr_max_v": float(np.max(waves["vr"])),
        "s4_max_v": float(np.max(waves["s4"])),
        "vr_settle_us": vr_settle * 1e6,
        "vr_final_v": float(waves["vr"][-1]),
    }
    values.update({f"{name}_max_v": peak for name, peak in peaks.items()})
    values["hold_releases"] = releases(waves["hold"], vdd)
    return values, (COLLECTORS[worst], at)


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        ramp = read_ramp(folder / RAMP)
        check_environment(ramp, os.environ)
        values, (node, at) = figures(read_waves(folder / WAVES), ramp)
    except PostError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"highest collector: {node} at {at * 1e6:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
