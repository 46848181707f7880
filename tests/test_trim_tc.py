import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kakvolt.measure import box_tc_ppm, nearest_code
from kakvolt.spice import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "benches" / "trim_tc.py"

_spec = importlib.util.spec_from_file_location("trim_tc", SCRIPT)
trim_tc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_tc)

# The trim_tc_*.txt cases are the five wrdata files of one trim_tc run with the
# extracted core at tt (3.3 V), where code 16 came out nearest 1.2 V. Each sweep comes in
# two halves from its starting point: codes from 16 up and down, temperatures from 25 C.
VDD = 3.3
CODE = 16


def _garble(tmp_path, case, edit):
    text = (CASES / case).read_text()
    path = tmp_path / case
    path.write_text(edit(text))
    return path


def _garble_half(tmp_path, sweep, half, edit):
    """The two halves of a sweep's case, with the one that half names edited."""
    paths = {name: CASES / f"trim_tc_{sweep}_{name}.txt" for name in ("up", "down")}
    paths[half] = _garble(tmp_path, paths[half].name, edit)
    return paths["up"], paths["down"]


def _drop_row(text, first_field):
    lines = text.splitlines(keepends=True)
    return "".join(line for line in lines if not re.match(rf"\s*{re.escape(first_field)}\s", line))


def _set_field(text, first_field, column, value):
    lines = text.splitlines(keepends=True)
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] == first_field:
            fields[column] = value
            lines[number] = "  ".join(fields) + "\n"
    return "".join(lines)


# Code bits and pin levels

@pytest.mark.parametrize(
    "code, bits",
    [(0, (0, 0, 0, 0, 0)), (1, (0, 0, 0, 0, 1)), (16, (1, 0, 0, 0, 0)), (21, (1, 0, 1, 0, 1)), (31, (1, 1, 1, 1, 1))],
)
def test_code_bits(code, bits):
    assert trim_tc.code_bits(code) == bits
    assert trim_tc.code_bits(np.int64(code)) == bits


@pytest.mark.parametrize("code", [-1, 32, 1.0, 17.5, True, "3", None])
def test_code_bits_rejects(code):
    with pytest.raises(ValueError):
        trim_tc.code_bits(code)


def test_pin_levels():
    assert trim_tc.pin_levels(21, 3.3) == [3.3, 0.0, 3.3, 0.0, 3.3]
    assert trim_tc.pin_levels(0, 2.7) == [0.0] * 5


def test_split_expressions_follow_code_bits():
    # The B sources see v(code) a little off the whole number when the sweep rounds,
    # so each code is tried on both sides
    def evaluate(expression, code):
        text = expression.replace("{vdd}", "1").replace("v(code)", repr(code)).replace("floor", "math.floor")
        return eval(text, {"math": math})

    expressions = trim_tc.split_expressions()
    assert len(expressions) == 5
    for code in range(32):
        for offset in (-1e-3, 0.0, 1e-3):
            levels = tuple(evaluate(expression, code + offset) for expression in expressions)
            assert levels == trim_tc.code_bits(code)


# Sweep scales and the VO check

def test_check_scale_accepts_both_ends():
    trim_tc.check_scale(np.arange(-40.0, 126.0, 5.0), trim_tc.TEMPS, "temps")
    assert trim_tc.TEMPS[0] == -40 and trim_tc.TEMPS[-1] == 125 and trim_tc.TEMPS.size == 34


@pytest.mark.parametrize(
    "found",
    [np.arange(-40.0, 121.0, 5.0), np.arange(-35.0, 126.0, 5.0), np.arange(-40.0, 126.0, 2.5), np.arange(-40.0, 131.0, 5.0), []],
)
def test_check_scale_rejects(found):
    with pytest.raises(trim_tc.BenchError):
        trim_tc.check_scale(found, trim_tc.TEMPS, "temps")


def test_check_vo_passes_above_floor():
    trim_tc.check_vo([0, 1, 2], [1.2, 1.01, 1.0001], "codes")


@pytest.mark.parametrize("vo", [[1.2, 0.99, 1.2], [1.2, 1.0, 1.2], [1.2, np.nan, 1.2], [0.3, 0.3, 0.3]])
def test_check_vo_rejects(vo):
    with pytest.raises(trim_tc.BenchError, match="VO is not above 1 V"):
        trim_tc.check_vo([0, 1, 2], vo, "codes")


def test_check_vo_rejects_length_mismatch():
    with pytest.raises(trim_tc.BenchError):
        trim_tc.check_vo([0, 1, 2], [1.2, 1.2], "codes")


# Reading the sweeps

CODE_UP = CASES / "trim_tc_code_up.txt"
CODE_DOWN = CASES / "trim_tc_code_down.txt"
TEMP_UP = CASES / "trim_tc_temp_up.txt"
TEMP_DOWN = CASES / "trim_tc_temp_down.txt"
VREF_TRIM = 1.2000594433


# The trim_tc_ff_*.txt cases are the code sweep and the trim point of one trim_tc run at
# ff_hot (3.6 V) with the extracted core: each code reached by an inner temperature sweep
# from 125 C through 76 C to 27 C. Code 15 came out nearest 1.2 V.
FF_UP = CASES / "trim_tc_ff_code_up.txt"
FF_DOWN = CASES / "trim_tc_ff_code_down.txt"
FF_TRIM = CASES / "trim_tc_ff_trim_point.txt"
VDD_FF = 3.6


@pytest.mark.parametrize(
    "up, down, vdd, code, vref_trim",
    [(CODE_UP, CODE_DOWN, VDD, CODE, VREF_TRIM), (FF_UP, FF_DOWN, VDD_FF, 15, 1.1995464771)],
)
def test_code_sweep_cases(up, down, vdd, code, vref_trim):
    codes, vref = trim_tc.read_code_sweep(up, down, vdd)
    assert np.array_equal(codes, np.arange(32))
    assert np.all(np.diff(vref) < 0)
    assert nearest_code(codes, vref) == (code, pytest.approx(vref_trim, abs=1e-10))


def test_code_sweep_halves_swapped_fail():
    # the halves go in a fixed order; swapped, the codes no longer run 0 to 31
    with pytest.raises(trim_tc.BenchError, match="code sweep"):
        trim_tc.read_code_sweep(CODE_DOWN, CODE_UP, VDD)


def test_trim_point_case():
    vref = trim_tc.read_trim_point(CASES / "trim_tc_trim_point.txt", CODE, VDD)
    assert vref == pytest.approx(1.2000594433, abs=1e-10)
    with pytest.raises(trim_tc.BenchError):
        trim_tc.read_trim_point(CASES / "trim_tc_trim_point.txt", CODE + 1, VDD)


def test_nested_code_sweep_reads_27_c():
    _, vref = trim_tc.read_code_sweep(FF_UP, FF_DOWN, VDD_FF)
    # read at 27 C, not at 125 C or 76 C, where code 16 gives 1.19595 and 1.19685 V
    assert vref[16] == pytest.approx(1.1977974452, abs=1e-10)
    assert trim_tc.read_trim_point(FF_TRIM, 15, VDD_FF, start=16) == pytest.approx(1.1995464771, abs=1e-10)


def _drop_nested_row(text, temp, code):
    lines = text.splitlines(keepends=True)
    return "".join(
        line for line in lines
        if not (len(line.split()) > 1 and line.split()[0] == temp and line.split()[1] == code)
    )


@pytest.mark.parametrize(
    "edit, message",
    [
        # code 20 loses its point at 27 C: the codes at 27 C no longer run 0 to 31
        (lambda text: _drop_nested_row(text, "2.7000000000e+01", "2.0000000000e+01"), "code sweep"),
        # no point at 27 C at all
        (lambda text: text.replace("2.7000000000e+01", "2.6000000000e+01"), "no point at 27 C"),
        (lambda text: text.replace(" code ", " kode "), "cannot read"),
        (lambda text: text[: len(text) // 2], "cannot read"),
    ],
)
def test_nested_code_sweep_garbled(tmp_path, edit, message):
    up = tmp_path / FF_UP.name
    up.write_text(edit(FF_UP.read_text()))
    with pytest.raises(trim_tc.BenchError, match=message):
        trim_tc.read_code_sweep(up, FF_DOWN, VDD_FF)


def test_nested_points_away_from_27_c_are_left_out():
    data = {
        "temp-sweep": np.array([125.0, 76.0, 27.0, 125.0, 76.0, 27.0]),
        "code": np.array([16.0, 16.0, 16.0, 17.0, 17.0, 17.0]),
        "vref": np.array([1.19, 1.195, 1.2, 1.189, 1.194, 1.199]),
    }
    out = trim_tc.at_trim_temp(data)
    assert out["v-sweep"].tolist() == [16.0, 17.0] and out["vref"].tolist() == [1.2, 1.199]
    assert "temp-sweep" not in out and "code" not in out
    with pytest.raises(trim_tc.BenchError, match="no point at 27 C"):
        trim_tc.at_trim_temp(dict(data, **{"temp-sweep": data["temp-sweep"] + 1.0}))


def test_temp_sweep_case():
    temps, vref, vo = trim_tc.read_temp_sweep(TEMP_UP, TEMP_DOWN, CODE, VDD)
    assert np.array_equal(temps, trim_tc.TEMPS)
    assert box_tc_ppm(temps, vref, VREF_TRIM) == pytest.approx(3.94368, abs=1e-4)
    assert trim_tc.value_at(temps, vref, -40) == pytest.approx(1.1992818449, abs=1e-10)
    assert trim_tc.value_at(temps, vref, 125) == pytest.approx(1.1997787939, abs=1e-10)
    assert np.all(vo > 1.19)
    with pytest.raises(trim_tc.BenchError):
        trim_tc.value_at(temps, vref, 27)


def test_temp_sweep_at_other_vdd_fails():
    with pytest.raises(trim_tc.BenchError, match="TRIM"):
        trim_tc.read_temp_sweep(TEMP_UP, TEMP_DOWN, CODE, 2.7)


# Field numbers: 0 scale, 1 vref, 2 vo, 3 VDD - F, 4 to 8 TRIM4 to TRIM0, 9 VR/VO less the ratio
@pytest.mark.parametrize(
    "half, edit, message",
    [
        ("up", lambda text: _drop_row(text, "1.2500000000e+02"), "temperature sweep"),
        ("down", lambda text: _drop_row(text, "-4.0000000000e+01"), "temperature sweep"),
        ("up", lambda text: _set_field(text, "8.5000000000e+01", 2, "9.9000000000e-01"), "VO is not above"),
        ("down", lambda text: _set_field(text, "-1.0000000000e+01", 3, "1.5000000000e+00"), "injector is not off"),
        ("up", lambda text: _set_field(text, "8.5000000000e+01", 1, "1.19x"), "cannot read"),
        ("up", lambda text: _set_field(text, "8.5000000000e+01", 1, "nan"), "cannot read"),
        ("up", lambda text: _set_field(text, "8.5000000000e+01", 4, "0.0000000000e+00"), "TRIM4"),
        ("up", lambda text: _set_field(text, "8.5000000000e+01", 9, "3.0000000000e-02"), "not in regulation"),
        ("down", lambda text: _set_field(text, "-1.0000000000e+01", 9, "-3.0000000000e-02"), "not in regulation"),
        ("down", lambda text: _set_field(text, "2.5000000000e+01", 1, "1.2100000000e+00"), "different solutions"),
        ("up", lambda text: text.replace(" vo ", " vx "), "cannot read"),
        ("up", lambda text: "\n".join(text.splitlines()[1:]), "cannot read"),
        ("down", lambda text: text[: len(text) // 2], "cannot read"),
        ("down", lambda text: "", "cannot read"),
    ],
)
def test_temp_sweep_garbled(tmp_path, half, edit, message):
    up, down = _garble_half(tmp_path, "temp", half, edit)
    with pytest.raises(trim_tc.BenchError, match=message):
        trim_tc.read_temp_sweep(up, down, CODE, VDD)


@pytest.mark.parametrize(
    "half, edit, message",
    [
        ("up", lambda text: _drop_row(text, "3.1000000000e+01"), "code sweep"),
        ("down", lambda text: _set_field(text, "5.0000000000e+00", 2, "4.0000000000e-01"), "VO is not above"),
        ("down", lambda text: _set_field(text, "5.0000000000e+00", 3, "2.0000000000e+00"), "injector is not off"),
        ("down", lambda text: _set_field(text, "5.0000000000e+00", 8, "0.0000000000e+00"), "TRIM0"),
        ("up", lambda text: text.replace("v-sweep", "temp-sweep"), "cannot read"),
    ],
)
def test_code_sweep_garbled(tmp_path, half, edit, message):
    up, down = _garble_half(tmp_path, "code", half, edit)
    with pytest.raises(trim_tc.BenchError, match=message):
        trim_tc.read_code_sweep(up, down, VDD)


@pytest.mark.parametrize("gap, passes", [([0.0, 0.19, 1e-6], True), ([0.0, 0.2, 0.0], False), ([np.nan, 0, 0], False)])
def test_check_startup_off(gap, passes):
    if passes:
        trim_tc.check_startup_off([0, 1, 2], gap, "codes")
    else:
        with pytest.raises(trim_tc.BenchError, match="injector"):
            trim_tc.check_startup_off([0, 1, 2], gap, "codes")


def test_missing_sweep_file(tmp_path):
    with pytest.raises(trim_tc.BenchError, match="cannot read"):
        trim_tc.read_code_sweep(tmp_path / "code_up.txt", CODE_DOWN, VDD)


# Analysis temperature from the log

def test_check_temperature():
    trim_tc.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "code sweep")
    with pytest.raises(trim_tc.BenchError, match="not 27 C"):
        trim_tc.check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", "code sweep")
    with pytest.raises(trim_tc.BenchError, match="no analysis"):
        trim_tc.check_temperature("No. of Data Rows : 32\n", "code sweep")


# Decks and the run folder

def test_decks_hold_both_sweeps(tmp_path):
    guesses = tmp_path / "operating_point.inc"
    body = trim_tc.netlist(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kakvolt.spice", guesses)
    code = trim_tc.code_deck("trim_tc code sweep", body)
    temp = trim_tc.temp_deck("trim_tc temperature sweep", body, CODE)
    assert code.startswith("* trim_tc code sweep\n") and code.rstrip().endswith(".end")
    assert "\ndc vcode 16 31 1\n" in code and "\ndc vcode 16 0 -1\n" in code
    assert f"\ndc vcode 16 {CODE} 1\n" in temp and f"\nalter vcode dc = {CODE}\noptran 1 0 0 1n 10n 0\ndc temp 25 125 5\n" in temp
    assert "\ndc temp 25 -40 -5\n" in temp
    # Both decks share the netlist text, so a mismatch sample draws the same devices in both
    assert code.split(".control")[0].split("\n", 1)[1] == temp.split(".control")[0].split("\n", 1)[1]
    for line in ("vsup sup 0 {vdd}", "rsup sup vdd 10", "rt0 p0 trim0 1k", "rload vref 0 240k", "cload vref 0 20p"):
        assert line in body.splitlines()
    header_at = body.index("header.spice")
    assert header_at < body.index("cells.spice") < body.index("kakvolt.spice") < body.index(".temp 27")
    # the operating-point guesses are the DC benches' own file, after the netlist
    assert f'.include "{guesses}"' in body.splitlines()
    assert body.index("rload vref") < body.index("operating_point.inc")


def test_temp_sweep_names_and_ends(tmp_path):
    # ngspice must name the scale temp-sweep and land on both ends of the bench's own dc lines
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    sweeps = [line for line in trim_tc.temp_deck("t", "", CODE).splitlines() if line.startswith("dc temp")]
    assert len(sweeps) == 2
    control = "".join(f"{sweep}\nlet vb = v(b)\nwrdata half{k}.txt vb\n" for k, sweep in enumerate(sweeps))
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "* temperature sweep names\nv1 a 0 1\nr1 a b 1k tc1=1e-3\nr2 b 0 1k\n.control\nset wr_singlescale\n"
        f"set wr_vecnames\n{control}.endc\n.end\n"
    )
    run_ngspice(deck.name, tmp_path, timeout=60)
    up = trim_tc.read_wrdata(tmp_path / "half0.txt", vectors=["temp-sweep", "vb"])["temp-sweep"]
    down = trim_tc.read_wrdata(tmp_path / "half1.txt", vectors=["temp-sweep", "vb"])["temp-sweep"]
    trim_tc.check_scale(np.concatenate([down[::-1], up[1:]]), trim_tc.TEMPS, "temps")


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(trim_tc.BenchError, match="SIGNOFF_HEADER"):
        trim_tc.environment()


def test_environment_missing_netlist(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(trim_tc.BenchError, match="cells.spice is missing"):
        trim_tc.environment()


def test_script_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("error: trim_tc:")
    assert "=" not in done.stdout


# Starting points and the transient fallback

def test_decks_start_where_asked(tmp_path):
    code = trim_tc.code_deck("c", "", start=14)
    assert "\ndc vcode 14 31 1\n" in code and "\ndc vcode 14 0 -1\n" in code
    temp = trim_tc.temp_deck("t", "", CODE, start=30.0, optran="optran 1 1 0 1n 10n 0")
    assert "\ndc temp 30 125 5\n" in temp and "\ndc temp 30 -40 -5\n" in temp
    # by Newton alone unless asked, so a failed Newton falls back at once
    assert "\noptran 1 0 0 1n 10n 0\n" in code and "\noptran 1 1 0 1n 10n 0\n" in temp


def test_starts_lie_on_the_sweeps():
    assert len(set(trim_tc.CODE_STARTS)) == len(trim_tc.CODE_STARTS)
    assert set(trim_tc.CODE_STARTS) <= set(trim_tc.CODES.tolist())
    assert trim_tc.CODE_STARTS[0] == 16
    for guess_temp, first in ((27.0, 25.0), (-40.0, -40.0), (125.0, 125.0)):
        starts = trim_tc.temp_starts(guess_temp)
        assert len(set(starts)) == len(starts) == trim_tc.TEMP_TRIES
        assert all(np.any(np.abs(trim_tc.TEMPS - start) < 1e-9) for start in starts)
        assert starts[0] == first
    # nearest first, and of two equally near the lower
    assert trim_tc.temp_starts(27.0) == (25.0, 30.0, 20.0, 35.0, 15.0)
    assert trim_tc.temp_starts(125.0) == (125.0, 120.0, 115.0, 110.0, 105.0)
    assert trim_tc.temp_starts(27.5) == (25.0, 30.0, 20.0, 35.0, 15.0)


def test_temp_path_lands_on_27_c():
    assert trim_tc.temp_path(27.0) == ""
    assert trim_tc.temp_path(125.0) == "temp 125 27 -49 "
    assert trim_tc.temp_path(-40.0) == "temp -40 27 33.5 "
    for from_temp in (125.0, -40.0, 85.0, 0.0):
        _, start, stop, step = trim_tc.temp_path(from_temp).split()
        points = np.arange(float(start), float(stop) + float(step) / 2, float(step))
        assert abs(points[-1] - 27.0) < 1e-9 and abs(float(step)) <= trim_tc.MAX_TEMP_STEP
    assert trim_tc.code_sweep_line(16, 31, 27.0) == "dc vcode 16 31 1"
    assert trim_tc.code_sweep_line(16, 0, 125.0) == "dc temp 125 27 -49 vcode 16 0 -1"


def test_nested_decks_save_the_code(tmp_path):
    code = trim_tc.code_deck("c", "", 16, trim_tc.NEWTON, from_temp=125.0).splitlines()
    assert "dc temp 125 27 -49 vcode 16 31 1" in code and "dc temp 125 27 -49 vcode 16 0 -1" in code
    assert code.count("let code = v(code)") == 2 and any(line.startswith("wrdata code_up.txt code vref") for line in code)
    temp = trim_tc.temp_deck("t", "", 13, 125.0, trim_tc.NEWTON, (trim_tc.NEWTON, 16), from_temp=125.0).splitlines()
    assert "dc temp 125 27 -49 vcode 16 13 -1" in temp and "dc temp 125 125 5" in temp and "dc temp 125 -40 -5" in temp
    # from 27 C the decks are plain sweeps, as the cases were written
    plain = trim_tc.code_deck("c", "").splitlines()
    assert "let code = v(code)" not in plain and "dc vcode 16 31 1" in plain


def test_probe_deck():
    probe = trim_tc.probe_deck("p", "", 14, 30.0, trim_tc.NEWTON)
    assert (
        "\n.control\noptran 1 0 0 1n 10n 0\nsource benches/npn_initially_off.ngs\nalter vcode dc = 14\n"
        "option temp=30\nop\n.endc\n"
    ) in probe


def test_trim_point_follows_the_code_sweep():
    assert trim_tc.trim_path(16, 19) == "dc vcode 16 19 1"
    assert trim_tc.trim_path(16, 13) == "dc vcode 16 13 -1"
    assert trim_tc.trim_path(16, 16) == "dc vcode 16 16 1"
    other = "optran 1 1 0 1n 10n 0"
    temp = trim_tc.temp_deck("t", "", 13, start=30.0, optran=trim_tc.NEWTON, trim_from=(other, 14))
    lines = temp.splitlines()
    at = lines.index("dc vcode 14 13 -1")
    assert lines[at - 2] == other and lines[at - 1] == trim_tc.OFF_SCRIPT
    assert lines.index("alter vcode dc = 13") < lines.index(trim_tc.NEWTON) < lines.index("dc temp 30 125 5")


def _trim_path_file(tmp_path, codes, vrefs):
    rows = ["v-sweep vref vo fgap p4 p3 p2 p1 p0 vrgap"]
    for code, vref in zip(codes, vrefs):
        pins = " ".join(f"{level:g}" for level in trim_tc.pin_levels(code, VDD))
        rows.append(f"{code:g} {vref:.9f} {vref + 0.0005:.9f} 1e-08 {pins} 2e-05")
    path = tmp_path / "trim_point.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("start, code", [(16, 18), (18, 16)])
def test_read_trim_point_takes_the_end_of_the_path(tmp_path, start, code):
    step = 1 if code >= start else -1
    codes = list(range(start, code + step, step))
    vrefs = [1.2 + 0.0015 * (c - 16) for c in codes]
    path = _trim_path_file(tmp_path, codes, vrefs)
    assert trim_tc.read_trim_point(path, code, VDD, start=start) == pytest.approx(1.2 + 0.0015 * (code - 16), abs=1e-9)
    # a path that does not end at the code, or did not start at the code sweep's start, fails
    with pytest.raises(trim_tc.BenchError, match="trim point"):
        trim_tc.read_trim_point(path, code + step, VDD, start=start)
    with pytest.raises(trim_tc.BenchError, match="trim point"):
        trim_tc.read_trim_point(path, code, VDD, start=start - step)


def test_tries_take_each_start_by_newton_in_order():
    assert trim_tc.tries((25.0, 30.0)) == [(trim_tc.NEWTON, 25.0), (trim_tc.NEWTON, 30.0)]
    assert trim_tc.tries((30.0, 25.0)) == [(trim_tc.NEWTON, 30.0), (trim_tc.NEWTON, 25.0)]


def test_decks_start_every_unit_off(tmp_path):
    code = trim_tc.code_deck("c", "").splitlines()
    temp = trim_tc.temp_deck("t", "", CODE).splitlines()
    probe = trim_tc.probe_deck("p", "", CODE, 25.0, trim_tc.NEWTON).splitlines()
    # before the first analysis of each deck
    for lines, first in ((code, "dc vcode"), (temp, "dc vcode"), (probe, "op")):
        at = next(k for k, line in enumerate(lines) if line == first or line.startswith(first + " "))
        assert trim_tc.OFF_SCRIPT in lines[:at]


def test_first_direct_takes_the_first_try_that_does_not_fall_back():
    tried = []

    def falls_back(optran, start):
        tried.append((optran, start))
        return start == 25.0

    attempts = trim_tc.tries((25.0, 30.0, 20.0))
    assert trim_tc.first_direct(attempts, falls_back, "temperature sweep") == (trim_tc.NEWTON, 30.0)
    assert [start for _, start in tried] == [25.0, 30.0]
    # in the other order the first start wins at once
    tried.clear()
    attempts = trim_tc.tries((30.0, 25.0))
    assert trim_tc.first_direct(attempts, falls_back, "temperature sweep") == (trim_tc.NEWTON, 30.0)
    assert len(tried) == 1


def test_first_direct_fails_when_every_try_falls_back():
    tried = []

    def falls_back(optran, start):
        tried.append(start)
        return True

    with pytest.raises(trim_tc.BenchError, match=r"every start \(16, 14\)"):
        trim_tc.first_direct(trim_tc.tries((16, 14)), falls_back, "code sweep")
    assert tried == [16, 14]


@pytest.mark.parametrize("fallback", [False, True])
def test_sweep_fails_on_a_later_fallback(tmp_path, monkeypatch, fallback):
    monkeypatch.setattr(trim_tc, "simulate", lambda folder, name, text: ("log text", fallback))
    if fallback:
        with pytest.raises(trim_tc.BenchError, match="after its probed start"):
            trim_tc.sweep(tmp_path, "code_sweep", "deck", "code sweep")
    else:
        assert trim_tc.sweep(tmp_path, "code_sweep", "deck", "code sweep") == "log text"


@pytest.mark.parametrize("gap, passes", [([0.0, 0.019, -0.019], True), ([0.0, 0.03, 0.0], False), ([0.0, -0.03, 0.0], False), ([np.nan, 0, 0], False)])
def test_check_rail(gap, passes):
    if passes:
        trim_tc.check_rail([25, 30, 35], gap, "temperatures")
    else:
        with pytest.raises(trim_tc.BenchError, match="VR is not in regulation"):
            trim_tc.check_rail([25, 30, 35], gap, "temperatures")


def test_saved_vectors_hold_the_rail():
    lines = trim_tc._save("code_up.txt")
    assert any(line.startswith("let vrgap = v(x1.vr) / v(x1.vo) - 1.8") for line in lines)
    assert lines[-1].split()[-1] == "vrgap"
