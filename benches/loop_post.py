#!/usr/bin/env python3
"""Phase and gain margin from the two Tian runs that a loop deck writes to loop.txt."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kakvolt.measure import gain_margin, phase_margin, tian_from_runs  # noqa: E402
from kakvolt.spice import read_wrdata  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "loop.txt")
    names = list(data)
    if len(names) != 4:
        sys.exit(f"loop.txt: expected frequency and three vectors, got {names}")
    freq = np.real(data[names[0]])
    vx, vy, i_probe = (data[name] for name in names[1:])
    gain = tian_from_runs(vx, vy, i_probe)
    pm, f_cross = phase_margin(freq, gain)
    gain_10k = np.abs(np.interp(np.log10(1e4), np.log10(freq), np.abs(gain)))
    print(f"pm_deg = {pm:.3f}")
    print(f"f_cross_khz = {f_cross / 1e3:.3f}")
    # The buffer loop's phase may stay above -180 degrees through the sweep, which
    # leaves no gain margin to print, and its phase margin still stands.
    try:
        gm, f_180 = gain_margin(freq, gain)
    except ValueError as error:
        print(f"loop_post: no gain margin: {error}", file=sys.stderr)
    else:
        print(f"gm_db = {gm:.2f}")
        print(f"f_180_khz = {f_180 / 1e3:.1f}")
    print(f"gain_dc_db = {20 * np.log10(np.abs(gain[0])):.2f}")
    print(f"gain_10k_db = {20 * np.log10(gain_10k):.2f}")


if __name__ == "__main__":
    main()
