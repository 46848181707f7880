#!/usr/bin/env python3
"""Closed-loop states of the core loop from the opened-loop dc sweep that loop_dc.sp writes."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kakvolt.spice import read_wrdata  # noqa: E402

HALVES = (("loop_dc_down.txt", "gap_down"), ("loop_dc_up.txt", "gap_up"))


class PostError(Exception):
    pass


def read_half(path, gap):
    try:
        data = read_wrdata(path, ncols=3, vectors=["v-sweep", gap, "v(x1.vo)"])
    except (OSError, ValueError) as error:
        raise PostError(f"cannot read {pathlib.Path(path).name}: {error}") from None
    return np.real(data["v-sweep"]), np.real(data[gap]), np.real(data["v(x1.vo)"])


def join(down, up):
    """One sweep in rising VSG from the half swept down and the half swept up."""
    if down[0][0] != up[0][0]:
        raise PostError(f"the halves start at {down[0][0]:g} and {up[0][0]:g} V, not at one point")
    joined = [np.concatenate([d[::-1], u[1:]]) for d, u in zip(down, up)]
    if np.any(np.diff(joined[0]) <= 0):
        raise PostError("the sweep does not rise through the joined halves")
    return joined


def crossings(vsg, gap):
    """VSG values where the returned VSG equals the driven one, by linear interpolation."""
    vsg = np.asarray(vsg, dtype=float)
    gap = np.asarray(gap, dtype=float)
    if vsg.shape != gap.shape or vsg.size < 2:
        raise PostError("the sweep needs two points or more, one gap for each")
    if not np.all(np.isfinite(gap)):
        raise PostError("the gap has points that are not numbers")
    found = []
    for k in np.flatnonzero(gap[:-1] * gap[1:] <= 0):
        if gap[k] == gap[k + 1]:
            continue
        found.append(vsg[k] + (vsg[k + 1] - vsg[k]) * gap[k] / (gap[k] - gap[k + 1]))
    return sorted(set(found))


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        down, up = (read_half(folder / name, gap) for name, gap in HALVES)
        vsg, gap, vo = join(down, up)
        points = crossings(vsg, gap)
    except PostError as error:
        print(f"loop_dc_post: {error}", file=sys.stderr)
        return 1

    print(f"loop_crossings = {len(points)}")
    for point in points:
        print(f"crossing at VSG6 = {point:.4f} V, VO = {np.interp(point, vsg, vo):.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
