import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kakvolt.measure import phase_margin, tian_from_runs
from kakvolt import spice
from kakvolt.spice import error_lines, fell_back, read_prints, read_wrdata, run_ngspice, run_ngspice_until_fallback

CASES = Path(__file__).parent / "cases"

# The case files come from an RC low-pass (1 kohm, 1 uF) driven by V1 at
# node in. ngspice 45 wrote them with wr_vecnames set, and with
# wr_singlescale set for all but ac_pairs.txt.
TAU = 1e-3


def _low_pass(freq):
    return 1 / (1 + 2j * np.pi * freq * TAU)


def _run_folder(tmp_path):
    # A missing ngspice must fail these tests, not skip them
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


def _write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# read_wrdata

def test_wrdata_single_scale_complex():
    data = read_wrdata(CASES / "ac_single.txt", ncols=7, vectors=["v(out)", "i(v1)"])
    assert list(data) == ["frequency", "v(out)", "v(in)", "i(v1)"]
    assert data["frequency"].dtype == float
    assert np.allclose(data["frequency"], np.logspace(1, 3, 5), rtol=1e-8)
    assert np.allclose(data["v(out)"], _low_pass(data["frequency"]), rtol=1e-7)
    assert np.allclose(data["v(in)"], 1.0)


def test_wrdata_branch_current_flows_plus_to_minus():
    # i(v1) is counted from + to - inside V1, so it is minus the current V1 delivers
    data = read_wrdata(CASES / "ac_single.txt")
    delivered = (data["v(in)"] - data["v(out)"]) / 1e3
    assert np.allclose(data["i(v1)"], -delivered, rtol=1e-7)


def test_wrdata_scale_per_vector():
    pairs = read_wrdata(CASES / "ac_pairs.txt", ncols=6)
    single = read_wrdata(CASES / "ac_single.txt")
    assert list(pairs) == ["frequency", "v(out)", "v(in)"]
    for name in pairs:
        assert np.array_equal(pairs[name], single[name])


def test_wrdata_transient_real():
    data = read_wrdata(CASES / "tran_single.txt", vectors=["time", "v(out)", "v(in)"])
    assert all(values.dtype == float for values in data.values())
    assert np.allclose(data["v(in)"], data["time"] / 1e-3, rtol=1e-7)
    assert data["time"][-1] == 1e-3
    assert data["v(out)"][-1] == pytest.approx(math.exp(-1), abs=1e-3)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        " time v(out)\n",
        " 0.0 1.0\n 1.0 2.0\n",
        " time v(out)\n 0.0 1.0\n 1.0\n",
        " time v(out)\n 0.0 1.0\n 1.0 2.0 3.0\n",
        " time v(out)\n 0.0 1.0\n 1.0 2,0\n",
        " time v(out)\n 0.0 nan\n",
        " frequency v(a) v(a) frequency v(b) v(b)\n 1 0 0 1 0 0\n 2 0 0 3 0 0\n",
        " frequency v(a) v(a) v(a)\n 1 0 0 0\n",
        " frequency v(a) - v(b) v(a) - v(b)\n 1 0.5 0.1\n",
    ],
)
def test_wrdata_rejects(tmp_path, text):
    path = _write(tmp_path, "bad.txt", text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_wrdata_rejects_wrong_count_or_missing_vector():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "ac_single.txt", ncols=5)
    with pytest.raises(ValueError):
        read_wrdata(CASES / "ac_single.txt", vectors=["v(out)", "v(vref)"])


# read_prints

NGSPICE_OUTPUT = """\
No. of Data Rows : 511
vmax                =  9.884226e-01 at=  5.000000e-06
trise               =  2.360718e-06 targ=  2.843905e-06 trig=  4.831865e-07
vv = 5.319109e-04
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vc = 1.500000e-01,-2.000000e-02
ival = 3
Reference value :  5.83935e-09
"""


def test_read_prints():
    values = read_prints(NGSPICE_OUTPUT)
    assert values == {
        "vmax": 0.9884226,
        "trise": 2.360718e-06,
        "vv": 5.319109e-04,
        "vc": complex(0.15, -0.02),
        "ival": 3.0,
    }


def test_read_prints_repeat():
    assert read_prints("a = 1.0\na = 1.000000e+00\n") == {"a": 1.0}
    with pytest.raises(ValueError):
        read_prints("a = 1.0\nb = 2.0\na = 1.1\n")
    with pytest.raises(ValueError):
        read_prints("a = nan\n")


# Error markers

@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector nope",
        "ERROR: fatal error in ngspice, exit(1)",
        "error: unknown parameter",
        "Error on line 3 or its substitute:",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-21",
        "tran simulation(s) aborted",
        "Warning from checkvalid: vector nope is not available or has zero length.",
    ],
)
def test_error_marker_found(line):
    text = f"Circuit: check\n{line}\nNote: Simulation executed from .control section\n"
    assert error_lines(text) == [line]


def test_error_marker_ignores_normal_output():
    text = NGSPICE_OUTPUT + (
        "warning, can't find model 'nomodel' from line\n"
        "error = 1.0e-03\n"
        "Note: Simulation executed from .control section\n"
    )
    assert error_lines(text) == []


# run_ngspice

DIVIDER = """\
* divider
V1 in 0 DC 1
R1 in out 1k
R2 out 0 3k
.control
op
print v(out)
{extra}
.endc
.end
"""


def test_run_ngspice_returns_stdout(tmp_path):
    run_folder = _run_folder(tmp_path)
    deck = _write(run_folder, "ok.cir", DIVIDER.format(extra=""))
    values = read_prints(run_ngspice(deck, run_folder, timeout=30))
    assert values["v(out)"] == pytest.approx(0.75, rel=1e-6)


@pytest.mark.parametrize(
    "extra, message",
    [
        ("print v(nope)", "not available"),
        ("wrdata out.txt v(nope)", "no such vector"),
        ("meas op vm find v(out)", "Error: measure"),
    ],
)
def test_run_ngspice_raises_on_error_marker(tmp_path, extra, message):
    run_folder = _run_folder(tmp_path)
    deck = _write(run_folder, "bad.cir", DIVIDER.format(extra=extra))
    with pytest.raises(RuntimeError, match=message):
        run_ngspice(deck, run_folder, timeout=30)


def test_run_ngspice_raises_on_exit_code(tmp_path):
    run_folder = _run_folder(tmp_path)
    text = "* missing include\n.include nokit.lib\nR1 a 0 1k\n.op\n.end\n"
    deck = _write(run_folder, "include.cir", text)
    with pytest.raises(RuntimeError):
        run_ngspice(deck, run_folder, timeout=30)


def test_run_ngspice_timeout(tmp_path):
    run_folder = _run_folder(tmp_path)
    deck = _write(run_folder, "long.cir", DIVIDER.format(extra="tran 1p 1 0 1p"))
    with pytest.raises(RuntimeError, match="ran past"):
        run_ngspice(deck, run_folder, timeout=0.3)


# Tian probe in ngspice

TIAN_DECK = """\
* Tian probe on a two-pole amplifier loop
E1 e1 0 0 y 1000
R1 e1 n1 1k
C1 n1 0 1u
E2 e2 0 n1 0 1
Rout e2 x 10k
Vprobe y x DC 0 AC 1
Iinj 0 x DC 0 AC 0
Rload y 0 10k
Cload y 0 0.5n
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 10meg
wrdata run1.txt v(x) v(y)
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 1 10meg
wrdata run2.txt i(vprobe)
.endc
.end
"""


def test_tian_against_ngspice(tmp_path):
    run_folder = _run_folder(tmp_path)
    deck = _write(run_folder, "tian.cir", TIAN_DECK)
    run_ngspice(deck, run_folder, timeout=60)
    run1 = read_wrdata(run_folder / "run1.txt", vectors=["frequency", "v(x)", "v(y)"])
    run2 = read_wrdata(run_folder / "run2.txt", vectors=["frequency", "i(vprobe)"])
    freq = run1["frequency"]
    assert np.array_equal(freq, run2["frequency"])

    # Gain 1000 with a pole at 1000 rad/s, then the 10k/10k divider with its
    # pole at 1 / (5k * 0.5n) = 4e5 rad/s
    s = 2j * np.pi * freq
    expected = 500 / ((1 + s / 1e3) * (1 + s / 4e5))
    loop = tian_from_runs(run1["v(x)"], run1["v(y)"], run2["i(vprobe)"])
    assert np.all(np.abs(loop - expected) <= 1e-6 * np.abs(expected) + 1e-8)

    # The voltage ratio alone is far off because the break is loaded on both sides
    assert abs(-run1["v(x)"][0] / run1["v(y)"][0]) == pytest.approx(1001, rel=1e-3)

    # |T| = 1 is a quadratic in w^2
    a, b, c = 1 / (1e3 * 4e5) ** 2, 1 / 1e3**2 + 1 / 4e5**2, 1 - 500**2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected_pm = 180 - math.degrees(math.atan(w / 1e3) + math.atan(w / 4e5))
    pm, f_cross = phase_margin(freq, loop)
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert f_cross == pytest.approx(w / (2 * math.pi), rel=0.01)


# The transient fallback of the operating point

def test_fell_back_reads_the_note():
    assert fell_back("Note: Starting dynamic gmin stepping\nNote: Transient op started\n")
    assert not fell_back("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert not fell_back("")


@pytest.mark.parametrize("optran, falls_back", [("optran 1 0 0 1n 10n 0", False), ("optran 0 0 0 1n 10n 0", True)])
def test_run_until_fallback_reports_it(tmp_path, optran, falls_back):
    # with no Newton iteration, no gmin and no source stepping, only the transient is left
    run_folder = _run_folder(tmp_path)
    deck = _write(run_folder, "fallback.cir", DIVIDER.format(extra="").replace(".control\n", f".control\n{optran}\n"))
    stdout, notes, fallback = run_ngspice_until_fallback(deck, run_folder)
    assert fallback is falls_back and fell_back(notes) is falls_back
    if not falls_back:
        assert read_prints(stdout)["v(out)"] == pytest.approx(0.75, rel=1e-6)


def test_run_until_fallback_stops_the_transient(tmp_path):
    # a fallback transient of 1 s in 1 ps steps would run for hours; the run stops at its note
    run_folder = _run_folder(tmp_path)
    text = DIVIDER.format(extra="").replace(".control\n", ".control\noptran 0 0 0 1p 1 0\n")
    deck = _write(run_folder, "long_fallback.cir", text)
    _, notes, fallback = run_ngspice_until_fallback(deck, run_folder)
    assert fallback and notes.rstrip().endswith("Transient op started")


def test_run_until_fallback_raises_on_errors(tmp_path):
    run_folder = _run_folder(tmp_path)
    deck = _write(run_folder, "bad.cir", DIVIDER.format(extra="print v(nope)"))
    with pytest.raises(RuntimeError, match="not available"):
        run_ngspice_until_fallback(deck, run_folder)
    deck = _write(run_folder, "include.cir", "* missing include\n.include nokit.lib\nR1 a 0 1k\n.op\n.end\n")
    with pytest.raises(RuntimeError, match="exited with"):
        run_ngspice_until_fallback(deck, run_folder)


def test_read_transient_checks_time(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time a\n0 1\n1e-6 2\n2e-6 3\n")
    waves = spice.read_transient(path, ["a"])
    assert list(waves["a"]) == [1, 2, 3]
    path.write_text(" time a\n0 1\n2e-6 2\n1e-6 3\n")
    with pytest.raises(ValueError, match="strictly increasing"):
        spice.read_transient(path, ["a"])
    path.write_text(" time a a\n0 1 0\n1e-6 2 1\n")
    with pytest.raises(ValueError, match="complex"):
        spice.read_transient(path, ["a"])
    path.write_text(" time a\n0 1\n1e-6 2\n")
    with pytest.raises(ValueError, match="no vector b"):
        spice.read_transient(path, ["a", "b"])


def test_read_named_values(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("x 1.5\n\ny -2e-6\n")
    assert spice.read_named_values(path, ("x", "y")) == {"x": 1.5, "y": -2e-6}
    for text, message in (
        ("x 1.5\n", "no y"),
        ("x 1.5\nx 2\ny 1\n", "twice"),
        ("x 1.5\ny one\n", "not a number"),
        ("x 1.5\ny 1\nz 3\n", "expected 'name value'"),
        ("x 1.5 2\ny 1\n", "expected 'name value'"),
        ("x nan\ny 1\n", "x is nan"),
    ):
        path.write_text(text)
        with pytest.raises(ValueError, match=message):
            spice.read_named_values(path, ("x", "y"))
    with pytest.raises(OSError):
        spice.read_named_values(tmp_path / "missing.txt", ("x",))
