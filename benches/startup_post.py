#!/usr/bin/env python3
"""Start-up figures from the waveforms and ramp that benches/startup.sp writes."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kakvolt.measure import ramp_t0, settle_time  # noqa: E402
from kakvolt.spice import read_wrdata  # noqa: E402

WAVES = "startup.txt"
RAMP = "startup_ramp.txt"
RAMP_NAMES = ("ramp_start_s", "ramp_s", "supply_v")
COLLECTORS = {
    "c1": "x1.c1",
    "c2": "x1.c2",
    "cp": "x1.xbias.cp",
    "c3": "x1.xcurv.c3",
    "cd": "x1.xcore.cd",
}

# A final value is only trusted when VREF stayed this close to it over the last stretch
FLAT_WINDOW = 20e-6
FLAT_BAND = 1e-3


class PostError(Exception):
    pass


def read_ramp(path):
    """The ramp start, ramp time and supply that the deck used, as a dict."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None

    ramp = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in RAMP_NAMES:
            raise PostError(f"{path} line {number}: expected 'name value', got {line.strip()!r}")
        name, word = fields
        if name in ramp:
            raise PostError(f"{path}: {name} appears twice")
        try:
            value = float(word)
        except ValueError:
            raise PostError(f"{path} line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise PostError(f"{path}: {name} is {word}")
        ramp[name] = value

    missing = [name for name in RAMP_NAMES if name not in ramp]
    if missing:
        raise PostError(f"{path}: no {', '.join(missing)}")
    return ramp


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
    vectors = ["time", "sup", "vref", "vo", "cas", *COLLECTORS]
    try:
        waves = read_wrdata(path, vectors=vectors)
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise PostError(str(error)) from None
    if any(np.iscomplexobj(waves[name]) for name in vectors):
        raise PostError(f"{path}: a transient holds no complex vectors")
    if np.any(np.diff(waves["time"]) <= 0):
        raise PostError(f"{path}: time is not strictly increasing")
    return waves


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
    }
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
