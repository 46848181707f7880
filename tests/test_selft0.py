import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import selft0  # noqa: E402

EXTRACTED = (Path(__file__).parent / "cases" / "extracted_core.spice").read_text()


def test_every_unit_gets_selft_and_nothing_else_moves():
    lines = EXTRACTED.splitlines(keepends=True)
    out, count = selft0.add_selft(lines)
    assert count == 2
    assert out[4] == "X176 C1 VB eq1 VSS npn13g2 nx=1 selft=0\n"
    assert out[5] == "X177 C2 VB E VSS npn13g2 nx=1 selft=0\n"
    assert [line for i, line in enumerate(out) if i not in (4, 5)] == [
        line for i, line in enumerate(lines) if i not in (4, 5)
    ]


def test_netlist_without_npn_fails():
    lines = [line for line in EXTRACTED.splitlines(keepends=True) if "npn13g2" not in line]
    with pytest.raises(ValueError):
        selft0.add_selft(lines)


def test_selft_already_set_fails():
    lines = EXTRACTED.replace("X177 C2 VB E VSS npn13g2 nx=1", "X177 C2 VB E VSS npn13g2 nx=1 selft=1")
    with pytest.raises(ValueError):
        selft0.add_selft(lines.splitlines(keepends=True))


def test_missing_input_fails(tmp_path):
    with pytest.raises(OSError):
        selft0.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
