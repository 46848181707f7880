#!/usr/bin/env python3
"""V_REF after trim at tt, with the curvature branch and on a first-order copy with R3 open."""

import csv
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kakvolt.spice import read_wrdata  # noqa: E402
from kakvolt.vbe import first_order_residue, read_card  # noqa: E402

COPY = ROOT / "build" / "curvature" / "r3_open"
RUN = pathlib.Path("build/signoff/kakvolt.sim.trim_tc/spec/trim_tc/tt")
PARTS = ["cells", "benches", "kakvolt", "signoff", "layout", "Makefile"]
CARD = pathlib.Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib")

TARGET_V = 1.2
MID_CODE = 16
MID_RANGE_C = 42.5
# The copy is centred when its slope at mid range is below this and it trims at mid code
SLOPE_TOLERANCE = 2e-6
ROUNDS = 6
# Q2's 8.8 uA over 128 units at 27 C; the residue moves only with the log of it
Q2_UNIT_A = 8.8e-6 / 128

# Divider: R_A is 20 um units plus XRAF, R_B thirty units, all 1 um wide
RA_UNIT_UM = 20.0
RB_UM = 30 * 20.0
RA_UNIT = re.compile(r"^(XRA_(\d+) (\S+) (\S+) .*)$", re.M)
R2F = re.compile(r"^(XR2F .* l=)([0-9.]+)u", re.M)
RAF = re.compile(r"^(XRAF .* l=)([0-9.]+)u", re.M)
# R2 is seven 20 um units plus XR2F above the trim segments. V(E) across R2 is about
# 0.4 of VB and so of V_REF, and a change of R2 moves V_REF by that share of its relative change.
R2_UNITS_UM = 7 * 20.0
VE_SHARE = 0.4
R2_STEP_UM = 10.0


class CurvatureError(Exception):
    pass


# Runs

def trim_tc(project):
    """Figures, V_REF at mid code, and V_REF over temperature from one trim_tc run at tt."""
    result = subprocess.run(
        ["signoff", "sim", "signoff/kakvolt.toml", "trim_tc", "--corner", "tt", "--samples", "0"],
        cwd=project, capture_output=True, text=True,
    )
    # signoff sim exits 1 when a row is missed, which the R3-open copy does; the bench must
    # still have printed every figure.
    if result.returncode not in (0, 1) or "trim_tc tt:" not in result.stdout:
        raise CurvatureError(f"trim_tc failed in {project}:\n{result.stdout}\n{result.stderr}")
    line = result.stdout.split("trim_tc tt:")[1].split("\n")[0]
    try:
        figures = {name: float(value) for name, value in (item.split("=") for item in line.replace(" ", "").split(","))}
    except ValueError:
        raise CurvatureError(f"trim_tc in {project} printed no figures: {line.strip()}") from None
    for name in ("trim_code", "vref_trim_v", "tc_ppm"):
        if name not in figures:
            raise CurvatureError(f"trim_tc in {project} printed no {name}")
    with open(project / RUN / "vref_temp.csv") as table:
        rows = list(csv.DictReader(table))
    temps = np.array([float(row["temp_c"]) for row in rows])
    vref = np.array([float(row["vref_v"]) for row in rows])
    figures["vref_mid_v"] = mid_code_vref(project / RUN / "code_up.txt")
    return figures, temps, vref


def mid_code_vref(path):
    """V_REF at mid code, the first point of the code sweep's upper half."""
    try:
        sweep = read_wrdata(path, vectors=["v-sweep", "vref"])
        if sweep["v-sweep"][0] != MID_CODE:
            raise ValueError(f"the sweep starts at code {sweep['v-sweep'][0]:g}")
        return float(sweep["vref"][0])
    except (OSError, ValueError, IndexError) as error:
        raise CurvatureError(f"{path}: no V_REF at mid code ({error})") from None


def slope_at(temps, vref, temp):
    fit = np.polyfit(temps - temp, vref, 2)
    return fit[1]


# First-order copy

def set_length(path, pattern, length_um):
    text = path.read_text()
    text, count = pattern.subn(lambda match: f"{match.group(1)}{length_um:.3f}u", text)
    if count != 1:
        raise CurvatureError(f"{path.name}: expected one line to set, found {count}")
    path.write_text(text)


def read_length(path, pattern):
    match = pattern.search(path.read_text())
    if not match:
        raise CurvatureError(f"{path.name}: no line matches {pattern.pattern}")
    return float(match.group(2))


def make_copy():
    shutil.rmtree(COPY, ignore_errors=True)
    COPY.mkdir(parents=True)
    for part in PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, COPY / part)
        else:
            shutil.copy2(source, COPY / part)
    with open(ROOT / "benches" / "r3_open.patch") as patch:
        subprocess.run(["patch", "-p1", "-s"], stdin=patch, cwd=COPY, check=True)


def drop_ra_unit(path):
    """Take the last 20 um unit out of R_A's string, so that its fine part can grow again."""
    text = path.read_text()
    units = RA_UNIT.findall(text)
    if len(units) < 2:
        raise CurvatureError(f"{path.name}: R_A has {len(units)} units left, too few to drop one")
    last, before = units[-1], units[-2]
    text = text.replace(last[0] + "\n", "", 1)
    text = re.sub(rf"\b{re.escape(before[3])}\b", "RAT", text)
    path.write_text(text)
    return len(units) - 1


def centre_copy():
    """Re-centre the copy: R2 for zero slope at mid range at mid code, A for 1.2 V at mid code.

    The slope is read at mid code, from a copy whose V_REF at mid code is 1.2 V, so that the
    trim does not move R2 under the search. R2's fine part follows a secant on the slope and
    A follows V_REF at mid code, which scales with it.
    """
    core = COPY / "cells" / "kv_core.spice"
    divider = COPY / "cells" / "kv_ea.spice"
    r2f = read_length(core, R2F)
    raf = read_length(divider, RAF)
    ra_units = len(RA_UNIT.findall(divider.read_text()))
    history = []
    for _ in range(ROUNDS):
        set_length(core, R2F, r2f)
        set_length(divider, RAF, raf)
        figures, temps, vref = trim_tc(COPY)
        slope = slope_at(temps, vref, MID_RANGE_C)
        history.append((r2f, slope))
        print(f"R3 open, XR2F {r2f:.3f} um, R_A {ra_units} units and XRAF {raf:.3f} um: "
              f"code {figures['trim_code']:.0f}, {figures['vref_mid_v']:.5f} V at mid code, "
              f"slope {slope * 1e6:.2f} uV/C, {figures['tc_ppm']:.2f} ppm/C")
        if abs(slope) < SLOPE_TOLERANCE and figures["trim_code"] == MID_CODE:
            return figures, temps, vref, r2f, raf, ra_units

        # R2 for the slope: secant once two points exist, else a step of 10 um
        if len(history) >= 2 and history[-1][1] != history[-2][1]:
            (r_a, s_a), (r_b, s_b) = history[-2], history[-1]
            r2f = r_b - s_b * (r_b - r_a) / (s_b - s_a)
        else:
            r2f = r2f + R2_STEP_UM
        if r2f <= 0.5:
            raise CurvatureError("the slope would need R2's fine part below 0.5 um; add an R2 unit to the copy")

        # A for 1.2 V at mid code, with R2's new share of V_REF
        r2_total = R2_UNITS_UM + history[-1][0]
        vref_mid = figures["vref_mid_v"] * (1 + VE_SHARE * (r2f - history[-1][0]) / r2_total)
        gain = 1 + (ra_units * RA_UNIT_UM + raf) / RB_UM
        raf = (gain * TARGET_V / vref_mid - 1) * RB_UM - ra_units * RA_UNIT_UM
        while raf <= 0.5:
            ra_units = drop_ra_unit(divider)
            raf += RA_UNIT_UM
    raise CurvatureError(f"the R3-open copy did not centre in {ROUNDS} rounds")


# Output

def main():
    try:
        with_r3, temps, vref_with = trim_tc(ROOT)
        make_copy()
        without_r3, temps_open, vref_without, r2f, raf, ra_units = centre_copy()
        card = read_card(CARD.read_text(errors="replace"))
    except (CurvatureError, OSError, ValueError) as error:
        sys.exit(f"curvature: {error}")
    if not np.array_equal(temps, temps_open):
        sys.exit("curvature: the two sweeps ran at different temperatures")

    box_with = (vref_with.max() - vref_with.min()) * 1e3
    box_without = (vref_without.max() - vref_without.min()) * 1e3
    gain = 1 + (ra_units * RA_UNIT_UM + raf) / RB_UM
    predicted = first_order_residue(temps, Q2_UNIT_A, card, gain=gain, mid_c=MID_RANGE_C) * 1e3

    table = ROOT / "doc" / "curvature.csv"
    with open(table, "w") as out:
        out.write("# made by benches/curvature.py (make curvature), schematic, tt, after trim at 27 C\n")
        out.write(f"# R3-open copy re-centred with XR2F {r2f:.3f} um, R_A {ra_units} units and XRAF {raf:.3f} um\n")
        out.write(f"# box: {box_with:.3f} mV with the branch, {box_without:.3f} mV with R3 open; "
                  f"{predicted:.3f} mV from the card's V_BE(T) (IS, EA, XIS, NF, TNF)\n")
        out.write("temp_c,vref_corrected_v,vref_r3_open_v\n")
        for temp, a, b in zip(temps, vref_with, vref_without):
            out.write(f"{temp:g},{a:.7f},{b:.7f}\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(temps, vref_with * 1e3, label=f"with curvature branch, {with_r3['tc_ppm']:.1f} ppm/C")
    axes.plot(temps, vref_without * 1e3, label=f"R3 open, re-centred, {without_r3['tc_ppm']:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF after trim at 27 C, schematic, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "curvature.png")
    print(f"with R3: code {with_r3['trim_code']:.0f}, {with_r3['tc_ppm']:.2f} ppm/C, box {box_with:.3f} mV")
    print(f"R3 open: code {without_r3['trim_code']:.0f}, {without_r3['tc_ppm']:.2f} ppm/C, box {box_without:.3f} mV")
    print(f"card V_BE(T), first order at A = {gain:.4f}: box {predicted:.3f} mV")


if __name__ == "__main__":
    main()
