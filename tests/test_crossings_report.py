import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))

from report import ReportError, read_report, read_rows, read_values, render  # noqa: E402

VALUES = """row,where,value,unit,netlist
psrr_10k,tt,61.25,dB,schematic
psrr_10k,ff_hot_lv,44.5,dB,schematic
"""

REPORT = {
    "verdict": "FAIL",
    "checks": {"spec": {"status": "fail", "items": [
        {"name": "psrr_10k", "status": "fail", "text": "44.5 dB (at least 45) at ff_hot_lv"},
        {"name": "idd", "status": "pass", "text": "38 uA"},
    ]}},
}


def _write(tmp_path, values=VALUES, report=REPORT):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    return tmp_path / "values.csv", tmp_path / "report.json"


def test_values_and_misses_reach_the_page(tmp_path):
    values_path, report_path = _write(tmp_path)
    rows = {"psrr_10k": {"name": "psrr_10k", "min": 45, "unit": "dB"}}
    corners = [{"name": "ff_hot_lv", "process": "ff", "vdd": 2.7, "temp": 125, "res": "bcs"}]
    text = render(read_values(values_path), read_report(report_path), rows, corners, "abc1234", "2026-12-25")
    assert "psrr_10k (at least 45 dB)" in text
    assert "61.25 dB" in text and "44.5 dB" in text
    assert "- psrr_10k: 44.5 dB (at least 45) at ff_hot_lv" in text
    # a passing row is no miss
    assert "- idd" not in text
    assert "2.7 V" in text and "res bcs" in text


def test_no_misses_says_so(tmp_path):
    report = {"verdict": "PASS", "checks": {"spec": {"status": "pass", "items": [
        {"name": "psrr_10k", "status": "pass", "text": "61 dB"}]}}}
    values_path, report_path = _write(tmp_path, report=report)
    rows = {"psrr_10k": {"name": "psrr_10k", "min": 45, "unit": "dB"}}
    text = render(read_values(values_path), read_report(report_path), rows, [], "abc1234", "2026-12-25")
    assert "None: every row held" in text


def test_the_locked_and_own_rows_are_read_through_the_includes():
    rows, corners = read_rows("crossings/kakvolt_crossings.toml")
    assert rows["psrr_10k"]["min"] == 45
    assert rows["pm_rail"]["min"] == 55
    assert rows["supply_hysteresis"]["max"] == 1
    names = [corner["name"] for corner in corners]
    assert "tt" in names and "ff_hot_lv" in names


def test_a_single_include_is_read_as_a_list_of_one(tmp_path):
    inner = tmp_path / "inner.toml"
    inner.write_text('[[spec]]\nname = "pm_rail"\nmin = 55\n')
    outer = tmp_path / "outer.toml"
    outer.write_text(f'include = "{inner}"\n[[spec]]\nname = "own"\nmax = 1\n')
    rows, _ = read_rows(outer)
    assert sorted(rows) == ["own", "pm_rail"]


def test_a_value_that_is_no_number_fails(tmp_path):
    values_path, _ = _write(tmp_path, values=VALUES.replace("61.25", "sixty"))
    with pytest.raises(ReportError, match="not a number"):
        read_values(values_path)


def test_a_short_line_fails(tmp_path):
    values_path, _ = _write(tmp_path, values=VALUES + "psrr_10k,ss_cold\n")
    with pytest.raises(ReportError, match="missing"):
        read_values(values_path)


def test_missing_files_and_garbled_report_fail(tmp_path):
    with pytest.raises(ReportError):
        read_values(tmp_path / "none.csv")
    with pytest.raises(ReportError):
        read_report(tmp_path / "none.json")
    _, report_path = _write(tmp_path, report="{not json")
    with pytest.raises(ReportError, match="not JSON"):
        read_report(report_path)
    _, report_path = _write(tmp_path, report={"verdict": "PASS", "checks": {}})
    with pytest.raises(ReportError, match="no spec check"):
        read_report(report_path)


def test_a_row_the_configuration_lacks_fails(tmp_path):
    values_path, report_path = _write(tmp_path)
    with pytest.raises(ReportError, match="lacks"):
        render(read_values(values_path), read_report(report_path), {}, [], "abc1234", "2026-12-25")

