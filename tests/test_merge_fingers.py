import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def run(cells, out, name="cell"):
    return subprocess.run([sys.executable, str(SCRIPT), "--cells", str(cells), "--out", str(out), name],
                          capture_output=True, text=True)


def lines(path):
    return [line for line in path.read_text().splitlines() if line.startswith("X")]


def test_identical_fingers_merge(tmp_path):
    result = run(CASES, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "7 fingers in 4 instances" in result.stdout
    merged = lines(tmp_path / "cell.spice")
    assert "X0 a g vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.98 as=2.03 pd=7.28 ps=14.58" in merged
    assert "X1 a g vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.98 as=0.98 pd=7.28 ps=7.28 m=2 mult=2" in merged
    assert "X2 vss g a vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.98 as=0.98 pd=7.28 ps=7.28 m=2 mult=2" in merged
    assert "X5 b g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.4 as=1.4 pd=10.28 ps=10.28 m=2 mult=2" in merged


def test_other_lines_kept(tmp_path):
    assert run(CASES, tmp_path).returncode == 0
    text = (tmp_path / "cell.spice").read_text()
    assert text.startswith("* cell, extracted by Magic\n")
    for line in ("X7 a b vss sky130_fd_pr__res_high_po_5p73 l=0.79", "X8 a b vss sky130_fd_pr__res_high_po_5p73 l=0.79",
                 "X9 a vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20", "Cw0 a b 1.2e-15", "Cw1 g vss 3.4e-16", ".ends"):
        assert line in text.splitlines()


@pytest.mark.parametrize("bad", ["R1 a b 100", "X1 a g vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15",
                                 "X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.98 pd=7.28 as=0.98 ps=7.28 w=7 l=0.15 w7"])
def test_unread_line_fails(tmp_path, bad):
    (tmp_path / "in").mkdir()
    text = (CASES / "cell.spice").read_text().replace(".ends", bad + "\n.ends")
    (tmp_path / "in" / "cell.spice").write_text(text)
    result = run(tmp_path / "in", tmp_path / "out")
    assert result.returncode != 0
    assert not (tmp_path / "out" / "cell.spice").exists()


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path, tmp_path / "out")
    assert result.returncode != 0
    assert "no such extracted netlist" in result.stderr
