"""Tests of the helpers in benches/curvature.py that read sweeps and edit the R3-open copy."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("curvature", ROOT / "benches" / "curvature.py")
curvature = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(curvature)


# V_REF at mid code from a trim_tc code sweep

def test_mid_code_vref_from_case():
    # the upper half of the trim_tc case starts at code 16 with 1.2000594433 V
    assert curvature.mid_code_vref(CASES / "trim_tc_code_up.txt") == pytest.approx(1.2000594433, abs=1e-10)


def test_mid_code_vref_refuses_other_start(tmp_path):
    # a sweep whose first row is code 17
    lines = (CASES / "trim_tc_code_up.txt").read_text().splitlines()
    with pytest.raises(curvature.CurvatureError, match="mid code"):
        _mid_from_text(tmp_path, "\n".join([lines[0], lines[2]]) + "\n")


def _mid_from_text(folder, text):
    path = folder / "code_up.txt"
    path.write_text(text)
    return curvature.mid_code_vref(path)


@pytest.mark.parametrize("text", ["", " v-sweep vref\n", " v-sweep vref\n 1.6e+01 1.2x\n", " vref\n 1.2\n"])
def test_mid_code_vref_refuses_garbled(tmp_path, text):
    with pytest.raises(curvature.CurvatureError):
        _mid_from_text(tmp_path, text)


def test_mid_code_vref_refuses_missing(tmp_path):
    with pytest.raises(curvature.CurvatureError):
        curvature.mid_code_vref(tmp_path / "code_up.txt")


# Dropping an R_A unit from the copy

DIVIDER = """XRAF RAT VB VSS rppd w=1u l=18.1u b=0 m=1
XRA_1 VO ra_1 VSS rppd w=1u l=20u b=0 m=1
XRA_2 ra_1 ra_2 VSS rppd w=1u l=20u b=0 m=1
XRA_3 ra_2 RAT VSS rppd w=1u l=20u b=0 m=1
"""


def test_drop_ra_unit_relinks_the_string(tmp_path):
    path = tmp_path / "kv_ea.spice"
    path.write_text(DIVIDER)
    assert curvature.drop_ra_unit(path) == 2
    assert path.read_text().splitlines() == [
        "XRAF RAT VB VSS rppd w=1u l=18.1u b=0 m=1",
        "XRA_1 VO ra_1 VSS rppd w=1u l=20u b=0 m=1",
        "XRA_2 ra_1 RAT VSS rppd w=1u l=20u b=0 m=1",
    ]


def test_drop_ra_unit_keeps_one(tmp_path):
    path = tmp_path / "kv_ea.spice"
    path.write_text("XRAF RAT VB VSS rppd w=1u l=18.1u b=0 m=1\nXRA_1 VO RAT VSS rppd w=1u l=20u b=0 m=1\n")
    with pytest.raises(curvature.CurvatureError, match="too few"):
        curvature.drop_ra_unit(path)
