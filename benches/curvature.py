#!/usr/bin/env python3
"""V_REF after trim over temperature at tt, with the curvature branch and with R3 left open."""

import csv
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
COPY = ROOT / "build" / "curvature" / "r3_open"
RUN = pathlib.Path("build/signoff/kakvolt.sim.trim_tc/spec/trim_tc/tt")
PARTS = ["cells", "benches", "kakvolt", "signoff"]


def trim_tc(project):
    result = subprocess.run(
        ["signoff", "sim", "signoff/kakvolt.toml", "trim_tc", "--corner", "tt", "--samples", "0"],
        cwd=project, capture_output=True, text=True,
    )
    print(result.stdout.strip())
    # signoff sim exits 1 when a row is missed, which the copy with R3 open is expected to
    # do; the run itself must still have printed every figure as a number
    if result.returncode not in (0, 1) or "trim_tc tt:" not in result.stdout:
        sys.exit(f"trim_tc failed in {project}:\n{result.stdout}\n{result.stderr}")
    line = result.stdout.split("trim_tc tt:")[1].split("\n")[0]
    try:
        figures = {name: float(value) for name, value in (item.split("=") for item in line.replace(" ", "").split(","))}
    except ValueError:
        sys.exit(f"trim_tc in {project} printed no figures: {line.strip()}")
    if "tc_ppm" not in figures:
        sys.exit(f"trim_tc in {project} printed no tc_ppm: {line.strip()}")
    with open(project / RUN / "vref_temp.csv") as table:
        rows = list(csv.DictReader(table))
    temps = np.array([float(row["temp_c"]) for row in rows])
    vref = np.array([float(row["vref_v"]) for row in rows])
    return figures, temps, vref


def main():
    # copy with R3 open
    shutil.rmtree(COPY, ignore_errors=True)
    COPY.mkdir(parents=True)
    for part in PARTS:
        shutil.copytree(ROOT / part, COPY / part)
    with open(ROOT / "benches" / "r3_open.patch") as patch:
        subprocess.run(["patch", "-p1", "-s"], stdin=patch, cwd=COPY, check=True)

    with_r3, temps, vref_with = trim_tc(ROOT)
    without_r3, temps_open, vref_without = trim_tc(COPY)
    if not np.array_equal(temps, temps_open):
        sys.exit("the two sweeps ran at different temperatures")

    table = ROOT / "doc" / "curvature.csv"
    with open(table, "w") as out:
        out.write("# made by benches/curvature.py (make curvature), schematic, tt, after trim at 27 C\n")
        out.write("temp_c,vref_corrected_v,vref_r3_open_v\n")
        for temp, a, b in zip(temps, vref_with, vref_without):
            out.write(f"{temp:g},{a:.7f},{b:.7f}\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(temps, vref_with * 1e3, label=f"with curvature branch, {with_r3['tc_ppm']:.1f} ppm/C")
    axes.plot(temps, vref_without * 1e3, label=f"R3 open, {without_r3['tc_ppm']:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF after trim at 27 C, schematic, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "curvature.png")
    print(f"with R3: {with_r3}")
    print(f"R3 open: {without_r3}")


if __name__ == "__main__":
    main()
