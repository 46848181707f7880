"""Tests of benches/loop_dc_post.py on written sweeps with known crossings."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_dc_post.py"

spec = importlib.util.spec_from_file_location("loop_dc_post", SCRIPT)
loop_dc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_dc_post)


def _write(folder, gap_of_vsg, start=1.0, low=0.4, high=1.6, step=0.01):
    """Both halves as loop_dc.sp writes them, from the working point down and up."""
    for name, gap, end, sign in (("loop_dc_down.txt", "gap_down", low, -1), ("loop_dc_up.txt", "gap_up", high, 1)):
        vsg = np.arange(start, end + sign * step / 2, sign * step)
        rows = [f"v-sweep {gap} v(x1.vo)"]
        rows += [f"{v:.6e} {gap_of_vsg(v):.6e} {1.2 * v:.6e}" for v in vsg]
        (folder / name).write_text("\n".join(rows) + "\n")


def test_one_crossing(tmp_path, capsys):
    _write(tmp_path, lambda v: 1.05 - v)
    assert loop_dc_post.main(["post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "loop_crossings = 1" in out
    assert "VSG6 = 1.0500 V" in out


def test_three_crossings_in_order(tmp_path, capsys):
    _write(tmp_path, lambda v: (v - 0.6) * (v - 1.05) * (v - 1.4))
    assert loop_dc_post.main(["post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "loop_crossings = 3" in out
    places = [float(line.split("=")[1].split()[0]) for line in out.splitlines() if line.startswith("crossing")]
    assert places == pytest.approx([0.6, 1.05, 1.4], abs=1e-6)


def test_crossings_sign_either_way():
    vsg = np.linspace(0.4, 1.6, 121)
    rising = loop_dc_post.crossings(vsg, vsg - 1.0)
    falling = loop_dc_post.crossings(vsg, 1.0 - vsg)
    assert rising == pytest.approx([1.0]) and falling == pytest.approx([1.0])
    assert loop_dc_post.crossings(vsg, vsg + 1.0) == []


def test_halves_from_different_points(tmp_path, capsys):
    _write(tmp_path, lambda v: 1.05 - v)
    text = (tmp_path / "loop_dc_up.txt").read_text().splitlines()
    text[1] = "1.100000e+00" + text[1][12:]
    (tmp_path / "loop_dc_up.txt").write_text("\n".join(text) + "\n")
    assert loop_dc_post.main(["post", str(tmp_path)]) == 1
    assert "not at one point" in capsys.readouterr().err


@pytest.mark.parametrize("edit", ["missing", "garbled", "nan"])
def test_bad_input_fails(tmp_path, capsys, edit):
    _write(tmp_path, lambda v: 1.05 - v)
    path = tmp_path / "loop_dc_down.txt"
    if edit == "missing":
        path.unlink()
    elif edit == "garbled":
        path.write_text("v-sweep gap_down\n1 2 3\n")
    else:
        lines = path.read_text().splitlines()
        fields = lines[3].split()
        fields[1] = "nan"
        lines[3] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    assert loop_dc_post.main(["post", str(tmp_path)]) == 1
    assert "loop_dc_post:" in capsys.readouterr().err
