#!/usr/bin/env python3
"""trim_tc: temperature coefficient of V_REF after one trim at 27 C (box method, -40 to 125 C)."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kakvolt.measure import box_tc_ppm, nearest_code  # noqa: E402
from kakvolt.spice import read_wrdata, run_ngspice_until_fallback  # noqa: E402
from op_guess import guess_temperature  # noqa: E402

BITS = 5
CODES = np.arange(2**BITS)
MID_CODE = 2 ** (BITS - 1)
TARGET_V = 1.2
TRIM_TEMP = 27.0
TEMPS = np.arange(-40.0, 125.0 + 1.0, 5.0)
RECORD_TEMPS = {"m40": -40.0, "85": 85.0, "105": 105.0, "125": 125.0}
VO_FLOOR_V = 1.0
# A point that two sweeps solve from different starting guesses may differ by the
# Newton tolerance, but never by a different mismatch draw or a different solution.
REPEAT_TOLERANCE_V = 20e-6

# The header's reltol=1e-4 lets V_REF settle up to 0.8 mV away from the solution,
# depending on the starting guess (tt, code 18, 27 and 125 C), which is more than the
# whole TC budget. These tolerances give the same V_REF to 1 uV from any start.
# With 1024 Q1 units of about 1 nA each, abstol=1e-15 stopped the temperature sweep at tt on
# 'timestep too small' (trouble in xq1_1 at 15 C).
TOLERANCES = "reltol=1e-6 vntol=1e-8 abstol=1e-14"

# In a true operating point F sits at VDD and the injector is off. A transient that stopped
# before the start-up faded leaves F low, so the gap from VDD to F is checked at every point.
STARTUP_GAP_V = 0.2

# VR must sit at its divider's ratio to VO, which it leaves when the pass device runs out of
# headroom or the rail's loop is lost
RAIL_RATIO = 1.8
RAIL_TOLERANCE = 0.02

# Each sweep starts at a fresh operating point, found by Newton from the nodesets. On the
# extracted core Newton fails there for some mismatch samples while it solves at the
# neighbouring points: tt sample 4 found none at 25 and 26 C and solved directly at 27, 28
# and 30 C, and a temperature sweep from 27 C passed 25 C without trouble. A few samples
# (tt samples 13 and 21) find none at 27 C at any code. Where Newton fails, ngspice falls
# back to a transient from zero, which ran for ten minutes and more on the extracted core.
# So each start is first tried as an operating point alone, by Newton only at each start
# of these fixed lists, and a run is stopped as soon as it falls back; the sweeps start from
# the first try that did not. The lists bound the runs. Gmin stepping, tried as well before,
# took minutes at each start where Newton had failed. Every npn13G2 unit starts Newton off
# (benches/npn_initially_off.ngs): from ngspice's usual start Newton cycles on single units
# at 20 C and above (failure notes, Newton fails on single npn13G2 units from their initial
# junction state).
NEWTON = "optran 1 0 0 1n 10n 0"
OFF_SCRIPT = "source benches/npn_initially_off.ngs"
CODE_STARTS = (MID_CODE, MID_CODE - 2, MID_CODE + 2)
# The temperature sweep starts at the grid's point nearest the guesses' temperature, then at
# its neighbours: 25, 30, 20, 35 and 15 C from the tt guesses (27 C)
TEMP_TRIES = 5
# The guesses at 2.7 V and 3.6 V were taken at -40 C and 125 C, and Newton found no operating
# point at 27 C from them at ff (3.6 V). There each code is reached from the guesses'
# temperature by an inner temperature sweep in steps of at most MAX_TEMP_STEP, the code being the
# outer sweep, and only the points at 27 C are read (failure notes, The trim at 27 C from
# guesses taken at 125 C).
MAX_TEMP_STEP = 50.0


class BenchError(Exception):
    pass


# Trim code to pin levels

def code_bits(code, bits=BITS):
    """Bits of a trim code, most significant first (TRIM4 down to TRIM0)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"trim code {code!r} is not a whole number")
    if not 0 <= code < 2**bits:
        raise ValueError(f"trim code {code} lies outside 0 to {2**bits - 1}")
    return tuple((int(code) >> bit) & 1 for bit in reversed(range(bits)))


def pin_levels(code, vdd, bits=BITS):
    return [vdd * bit for bit in code_bits(code, bits)]


def split_expressions(bits=BITS):
    """B-source expressions that split v(code) into pin levels, as in the trim_span bench."""
    expressions = []
    for bit in reversed(range(bits)):
        high = f"floor(v(code) / {2**bit} + 0.01)"
        if bit == bits - 1:
            expressions.append(f"{{vdd}} * {high}")
        else:
            expressions.append(f"{{vdd}} * ({high} - 2 * floor(v(code) / {2 ** (bit + 1)} + 0.01))")
    return expressions


# Deck text

def netlist(header, cells, top, guesses):
    lines = [
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{top}"',
        f".temp {TRIM_TEMP:g}",
        f".option {TOLERANCES}",
        "",
        "* supply and trim pins through source impedances",
        "vsup sup 0 {vdd}",
        "rsup sup vdd 10",
        f"vcode code 0 {MID_CODE}",
    ]
    for pin, expression in zip(range(BITS - 1, -1, -1), split_expressions()):
        lines.append(f"bt{pin} p{pin} 0 v = {expression}")
    for pin in range(BITS - 1, -1, -1):
        lines.append(f"rt{pin} p{pin} trim{pin} 1k")
    pins = " ".join(f"trim{pin}" for pin in range(BITS - 1, -1, -1))
    lines += [
        f"x1 vdd 0 vref {pins} kakvolt",
        "rload vref 0 240k",
        "cload vref 0 20p",
        "",
        f'.include "{guesses}"',
    ]
    return "\n".join(lines)


def _save(file_name, with_code=False):
    pins = " ".join(f"p{pin}" for pin in range(BITS - 1, -1, -1))
    code = ["let code = v(code)"] if with_code else []
    return [
        *code,
        "let vref = v(vref)",
        "let vo = v(x1.vo)",
        "let fgap = v(vdd) - v(x1.fade)",
        *(f"let p{pin} = v(p{pin})" for pin in range(BITS - 1, -1, -1)),
        f"let vrgap = v(x1.vr) / v(x1.vo) - {RAIL_RATIO:g}",
        f"wrdata {file_name} {'code ' if with_code else ''}vref vo fgap {pins} vrgap",
    ]


# Every sweep runs in two halves that start from the nodesets at mid code or at 25 C.
# A sweep that starts cold at code 0 fails to converge on some mismatch samples
# (tt, seed 3), while the same sample converges from mid code down to code 0.
def temp_path(from_temp):
    """The inner temperature sweep from the guesses' temperature to 27 C, or none from 27 C."""
    span = TRIM_TEMP - from_temp
    if abs(span) < 1e-9:
        return ""
    steps = int(np.ceil(abs(span) / MAX_TEMP_STEP))
    return f"temp {from_temp:g} {TRIM_TEMP:g} {span / steps:.10g} "


def code_sweep_line(start, stop, from_temp):
    step = 1 if stop >= start else -1
    return f"dc {temp_path(from_temp)}vcode {start} {stop} {step}"


def code_deck(title, body, start=CODE_STARTS[0], optran=NEWTON, from_temp=TRIM_TEMP):
    nested = bool(temp_path(from_temp))
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        optran,
        OFF_SCRIPT,
        code_sweep_line(start, CODES[-1], from_temp),
        *_save("code_up.txt", with_code=nested),
        code_sweep_line(start, CODES[0], from_temp),
        *_save("code_down.txt", with_code=nested),
        ".endc",
    ]
    return "\n".join([f"* {title}", body, "", *control, ".end", ""])


def _step_towards(start, code):
    return 1 if code >= start else -1


def trim_path(start, code, from_temp=TRIM_TEMP):
    """The dc line from the code sweep's start to the picked code, the way the code sweep went."""
    return code_sweep_line(start, code, from_temp)


def temp_starts(from_temp, count=TEMP_TRIES):
    """Starts of the temperature sweep: the grid's points nearest the guesses' temperature."""
    return tuple(float(t) for t in sorted(TEMPS, key=lambda t: (abs(t - from_temp), t))[:count])


def temp_deck(title, body, code, start=None, optran=NEWTON, trim_from=(NEWTON, CODE_STARTS[0]), from_temp=TRIM_TEMP):
    # The trim point is reached from the code sweep's start as the code sweep reached it,
    # with the same operating-point method, so that it repeats the code sweep's value.
    # ngspice puts a swept source back to its netlist value after the sweep, so the
    # code is set with alter before the temperature sweeps.
    trim_optran, trim_start = trim_from
    start = temp_starts(TRIM_TEMP)[0] if start is None else start
    step = TEMPS[1] - TEMPS[0]
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        trim_optran,
        OFF_SCRIPT,
        trim_path(trim_start, code, from_temp),
        *_save("trim_point.txt", with_code=bool(temp_path(from_temp))),
        f"alter vcode dc = {code}",
        optran,
        f"dc temp {start:g} {TEMPS[-1]:g} {step:g}",
        *_save("temp_up.txt"),
        f"dc temp {start:g} {TEMPS[0]:g} {-step:g}",
        *_save("temp_down.txt"),
        ".endc",
    ]
    return "\n".join([f"* {title}", body, "", *control, ".end", ""])


# Checks on sweep output

def check_scale(found, expected, what):
    found = np.asarray(found, dtype=float)
    if found.shape != expected.shape or not np.allclose(found, expected, rtol=0, atol=1e-9):
        raise BenchError(f"{what}: the sweep ran {found.size} points, not {expected[0]:g} to {expected[-1]:g} ({expected.size})")


def _bad_points(scale, values, good, what, name):
    """Sweep points where good(values) is false, as a count and a short list."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.shape != values.shape:
        raise BenchError(f"{what}: {scale.size} sweep points but {values.size} values of {name}")
    bad = np.flatnonzero(~good(values))
    return bad.size, ", ".join(f"{scale[k]:g} ({values[k]:.4g} V)" for k in bad[:8])


def check_vo(scale, vo, what, floor=VO_FLOOR_V):
    count, points = _bad_points(scale, vo, lambda values: values > floor, what, "VO")
    if count:
        raise BenchError(f"{what}: VO is not above {floor:g} V at {count} points: {points}")


def check_startup_off(scale, fgap, what, limit=STARTUP_GAP_V):
    count, points = _bad_points(scale, fgap, lambda values: values < limit, what, "VDD - F")
    if count:
        raise BenchError(
            f"{what}: the start-up injector is not off (VDD - F not below {limit:g} V) at {count} points: {points}"
        )


def check_rail(scale, vrgap, what, tolerance=RAIL_TOLERANCE):
    count, points = _bad_points(scale, vrgap, lambda values: np.abs(values) <= tolerance, what, "VR/VO - ratio")
    if count:
        raise BenchError(f"{what}: VR is not in regulation (VR/VO off its ratio by more than {tolerance:g}) at {count} points: {points}")


def check_pins(codes, data, vdd, what):
    codes = np.asarray(codes, dtype=float)
    for index, pin in enumerate(range(BITS - 1, -1, -1)):
        expected = np.array([pin_levels(int(round(code)), vdd)[index] for code in codes])
        if not np.allclose(data[f"p{pin}"], expected, rtol=0, atol=1e-6 * max(vdd, 1.0)):
            raise BenchError(f"{what}: the level of TRIM{pin} does not follow the code")


def join_halves(up_path, down_path, scale):
    """One sweep from its two halves, in rising order of the scale."""
    read = _read_codes if scale == "v-sweep" else (lambda path: _read(path, scale))
    up = read(up_path)
    down = read(down_path)
    if up[scale][0] != down[scale][0]:
        raise BenchError(f"the halves of the {scale} start at {down[scale][0]:g} and {up[scale][0]:g}, not at one point")
    for name in ("vref", "vo"):
        if abs(up[name][0] - down[name][0]) > REPEAT_TOLERANCE_V:
            raise BenchError(f"the halves of the {scale} start from different solutions ({name})")
    return {name: np.concatenate([down[name][::-1], up[name][1:]]) for name in up}


def at_trim_temp(data, temp=TRIM_TEMP):
    """The points of a nested code sweep at the trim temperature, with the code as the scale v-sweep.

    Each code is reached by an inner temperature sweep, whose last point is at the trim
    temperature; the points on the way there are left out.
    """
    temps = np.asarray(data["temp-sweep"], dtype=float)
    keep = np.abs(temps - temp) < 1e-6
    if not keep.any():
        raise BenchError(f"the code sweep has no point at {temp:g} C")
    out = {name: np.asarray(column)[keep] for name, column in data.items() if name not in ("temp-sweep", "code")}
    out["v-sweep"] = np.asarray(data["code"], dtype=float)[keep]
    return out


def _read_codes(path):
    """A code sweep's file: a plain sweep of the codes, or a nested one read at 27 C."""
    try:
        first = Path(path).read_text().split(None, 1)[:1]
    except OSError as error:
        raise BenchError(f"cannot read {Path(path).name}: {error}") from None
    if first != ["temp-sweep"]:
        return _read(path, "v-sweep")
    names = ["temp-sweep", "code", "vref", "vo", "fgap", *(f"p{pin}" for pin in range(BITS - 1, -1, -1)), "vrgap"]
    try:
        data = read_wrdata(path, ncols=len(names), vectors=names)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {Path(path).name}: {error}") from None
    return at_trim_temp(data)


def read_code_sweep(up_path, down_path, vdd):
    data = join_halves(up_path, down_path, "v-sweep")
    check_scale(data["v-sweep"], CODES.astype(float), "code sweep")
    check_vo(data["v-sweep"], data["vo"], "code sweep")
    check_startup_off(data["v-sweep"], data["fgap"], "code sweep")
    check_rail(data["v-sweep"], data["vrgap"], "code sweep")
    check_pins(data["v-sweep"], data, vdd, "code sweep")
    return data["v-sweep"], data["vref"]


def read_trim_point(path, code, vdd, start=None):
    """V_REF at the picked code, the last point of the path from the code sweep's start."""
    start = code if start is None else start
    data = _read_codes(path)
    step = _step_towards(start, code)
    check_scale(data["v-sweep"], np.arange(start, code + step, step, dtype=float), "trim point")
    check_vo(data["v-sweep"], data["vo"], "trim point")
    check_startup_off(data["v-sweep"], data["fgap"], "trim point")
    check_rail(data["v-sweep"], data["vrgap"], "trim point")
    check_pins(data["v-sweep"], data, vdd, "trim point")
    return float(data["vref"][-1])


def read_temp_sweep(up_path, down_path, code, vdd):
    data = join_halves(up_path, down_path, "temp-sweep")
    check_scale(data["temp-sweep"], TEMPS, "temperature sweep")
    check_vo(data["temp-sweep"], data["vo"], "temperature sweep")
    check_startup_off(data["temp-sweep"], data["fgap"], "temperature sweep")
    check_rail(data["temp-sweep"], data["vrgap"], "temperature sweep")
    check_pins(np.full(TEMPS.size, float(code)), data, vdd, "temperature sweep")
    return data["temp-sweep"], data["vref"], data["vo"]


def _read(path, scale):
    names = [scale, "vref", "vo", "fgap", *(f"p{pin}" for pin in range(BITS - 1, -1, -1)), "vrgap"]
    try:
        return read_wrdata(path, ncols=len(names), vectors=names)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {Path(path).name}: {error}") from None


def check_temperature(log, what, temp=TRIM_TEMP):
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not found:
        raise BenchError(f"{what}: ngspice reported no analysis temperature")
    if any(abs(value - temp) > 1e-6 for value in found):
        raise BenchError(f"{what}: ran at {sorted(found)} C, not {temp:g} C")


def value_at(temps, vref, temp):
    hits = np.flatnonzero(np.abs(np.asarray(temps) - temp) < 1e-9)
    if hits.size != 1:
        raise BenchError(f"the temperature sweep has no single point at {temp:g} C")
    return float(vref[hits[0]])


# Run folder

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, so run this bench through signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    top = Path.cwd() / "cells" / "kakvolt.spice"
    guesses = Path.cwd() / "benches" / "operating_point.inc"
    for path in (header, cells, top, guesses):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} is missing")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return header, cells, top, guesses, folder, vdd


def simulate(folder, name, text):
    """Run one deck; return its log and whether an analysis fell back to a transient.

    A run that falls back is stopped there, so its log ends at the fallback's note.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        log, notes, fallback = run_ngspice_until_fallback(deck.name, folder)
    except RuntimeError as error:
        (folder / f"{name}.log").write_text(str(error) + "\n")
        raise BenchError(str(error)) from None
    (folder / f"{name}.log").write_text(log + notes)
    return log, fallback


def probe_deck(title, body, code, temp, optran):
    """The operating point alone at a sweep's starting code and temperature."""
    control = [".control", optran, OFF_SCRIPT, f"alter vcode dc = {code}", f"option temp={temp:g}", "op", ".endc"]
    return "\n".join([f"* {title}", body, "", *control, ".end", ""])


def tries(starts):
    """Every start by Newton only."""
    return [(NEWTON, start) for start in starts]


def first_direct(attempts, falls_back, what):
    """The first (optran, start) for which falls_back is false; each is tried once, in order."""
    for optran, start in attempts:
        if not falls_back(optran, start):
            return optran, start
        print(f"trim_tc: the {what} from {start:g} by Newton fell back to a transient operating point", file=sys.stderr)
    listed = ", ".join(f"{start:g}" for start in dict.fromkeys(start for _, start in attempts))
    raise BenchError(f"the {what} fell back to a transient operating point from every start ({listed})")


def sweep(folder, name, text, what):
    log, fallback = simulate(folder, name, text)
    if fallback:
        raise BenchError(f"the {what} fell back to a transient operating point at a point after its probed start")
    return log


def write_table(path, temps, vref, vo):
    rows = ["temp_c,vref_v,vo_v"] + [f"{t:g},{v:.9f},{o:.9f}" for t, v, o in zip(temps, vref, vo)]
    path.write_text("\n".join(rows) + "\n")


# Bench

def run():
    header, cells, top, guesses, folder, vdd = environment()
    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ.get("SIGNOFF_SEED", "")
    where = corner + (f" sample {seed}" if seed else "")
    body = netlist(header, cells, top, guesses)

    def probe(optran, code, temp):
        title = f"trim_tc operating point at code {code}, {temp:g} C, {where}"
        return simulate(folder, "probe", probe_deck(title, body, code, temp, optran))[1]

    # Trim at 27 C, from the temperature of the guesses at this supply
    from_temp = guess_temperature(vdd)
    code_probe = lambda optran, start: probe(optran, start, from_temp)  # noqa: E731
    code_optran, code_start = first_direct(tries(CODE_STARTS), code_probe, "code sweep")
    title = f"trim_tc code sweep at 27 C from code {code_start}, {where}"
    deck = code_deck(title, body, code_start, code_optran, from_temp)
    log = sweep(folder, "code_sweep", deck, "code sweep")
    check_temperature(log, "code sweep")
    codes, vref_codes = read_code_sweep(folder / "code_up.txt", folder / "code_down.txt", vdd)
    code, vref_trim = nearest_code(codes, vref_codes, TARGET_V)

    # Temperature sweep at the picked code
    temp_probe = lambda optran, start: probe(optran, code, start)  # noqa: E731
    optran, start = first_direct(tries(temp_starts(from_temp)), temp_probe, "temperature sweep")
    title = f"trim_tc temperature sweep at code {code} from {start:g} C, {where}"
    deck = temp_deck(title, body, code, start, optran, trim_from=(code_optran, code_start), from_temp=from_temp)
    sweep(folder, "temp_sweep", deck, "temperature sweep")
    repeat = read_trim_point(folder / "trim_point.txt", code, vdd, start=code_start)
    if abs(repeat - vref_trim) > REPEAT_TOLERANCE_V:
        raise BenchError(
            f"code {code} gives {vref_trim:.6f} V in the code sweep but {repeat:.6f} V in the "
            "temperature deck, so the two decks did not simulate the same circuit"
        )
    temps, vref_temps, vo_temps = read_temp_sweep(folder / "temp_up.txt", folder / "temp_down.txt", code, vdd)
    write_table(folder / "vref_temp.csv", temps, vref_temps, vo_temps)
    tc = box_tc_ppm(temps, vref_temps, vref_trim)

    print(f"trim_code = {code}")
    print(f"vref_trim_v = {vref_trim:.7f}")
    print(f"tc_ppm = {tc:.4f}")
    for label, temp in RECORD_TEMPS.items():
        print(f"vref_{label}_v = {value_at(temps, vref_temps, temp):.7f}")


def main():
    try:
        run()
    except (BenchError, ValueError) as error:
        sys.exit(f"error: trim_tc: {error}")


if __name__ == "__main__":
    main()
