import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import own_extraction  # noqa: E402

EXTRACTED = (Path(__file__).parent / "cases" / "extracted_core.spice").read_text()


def test_every_unit_gets_selft_and_nothing_else_moves():
    lines = EXTRACTED.splitlines(keepends=True)
    out, count = own_extraction.add_selft(lines)
    assert count == 2
    assert out[4] == "X176 C1 VB eq1 VSS npn13g2 nx=1 selft=0\n"
    assert out[5] == "X177 C2 VB E VSS npn13g2 nx=1 selft=0\n"
    assert [line for i, line in enumerate(out) if i not in (4, 5)] == [
        line for i, line in enumerate(lines) if i not in (4, 5)
    ]


def test_netlist_without_npn_fails():
    lines = [line for line in EXTRACTED.splitlines(keepends=True) if "npn13g2" not in line]
    with pytest.raises(ValueError):
        own_extraction.add_selft(lines)


def test_selft_already_set_fails():
    lines = EXTRACTED.replace("X177 C2 VB E VSS npn13g2 nx=1", "X177 C2 VB E VSS npn13g2 nx=1 selft=1")
    with pytest.raises(ValueError):
        own_extraction.add_selft(lines.splitlines(keepends=True))


def test_missing_input_fails(tmp_path):
    with pytest.raises(OSError):
        own_extraction.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))


def test_floating_nets_are_tied_through_1e12():
    lines = EXTRACTED.splitlines(keepends=True)
    out, count = own_extraction.tie_floating(lines)
    assert count == 1
    assert "Rfloat0 net_100_n29 0 1e12\n" in out
    assert "Rfloat0 net_100_n29 0 1e15\n" not in out
    assert len(out) == len(lines)


def test_unexpected_floating_resistor_fails():
    lines = EXTRACTED.replace("Rfloat0 net_100_n29 0 1e15", "Rfloat0 net_100_n29 0 1e9").splitlines(keepends=True)
    with pytest.raises(ValueError):
        own_extraction.tie_floating(lines)


def test_whole_copy_written(tmp_path):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(EXTRACTED)
    own_extraction.main(str(source), str(target))
    text = target.read_text()
    assert text.count("selft=0") == 2 and "0 1e12" in text
