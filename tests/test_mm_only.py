"""mm_only netlist copies"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mm_only.py"
CELLS = ROOT / "tests" / "cases" / "mm_only_cells.spice"


def switched(tmp_path, *arguments, netlist=CELLS):
    """Instance names that got mm_ok=0 in the copy."""
    output = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, SCRIPT, netlist, output, *arguments], capture_output=True, text=True)
    if run.returncode:
        raise RuntimeError(run.stderr)
    lines = output.read_text().splitlines()
    assert [line.replace(" mm_ok=0", "") for line in lines] == netlist.read_text().splitlines()
    return {line.split()[0] for line in lines if line.endswith(" mm_ok=0")}


def test_block_keeps_its_mismatch(tmp_path):
    assert switched(tmp_path, "block_a") == {"X0", "X1", "X2"}
    assert switched(tmp_path, "block_b") == {"XM1", "XM2", "XQ1", "XR1", "XC1"}


def test_none_switches_every_device(tmp_path):
    assert switched(tmp_path, "none") == {"XM1", "XM2", "XQ1", "XR1", "XC1", "X0", "X1", "X2"}


def test_kinds_inside_the_block(tmp_path):
    assert switched(tmp_path, "block_a", "--kinds", "npn,rppd") == {"XM1", "XM2", "XC1", "X0", "X1", "X2"}
    assert switched(tmp_path, "block_b", "--kinds", "mos") == {"X1", "X2", "XM1", "XM2", "XQ1", "XR1", "XC1"}


def test_refuses_what_it_cannot_follow(tmp_path):
    with pytest.raises(RuntimeError, match="no subcircuit"):
        switched(tmp_path, "block_c")
    with pytest.raises(RuntimeError, match="unknown kind"):
        switched(tmp_path, "block_a", "--kinds", "diode")

    unknown = tmp_path / "unknown.spice"
    unknown.write_text(CELLS.read_text().replace("rppd l=50u", "rhigh l=50u"))
    with pytest.raises(RuntimeError, match="unknown device rhigh"):
        switched(tmp_path, "block_a", netlist=unknown)

    continued = tmp_path / "continued.spice"
    continued.write_text(CELLS.read_text().replace(" ng=1 m=1\nXM2", "\n+ ng=1 m=1\nXM2"))
    with pytest.raises(RuntimeError, match="continuation"):
        switched(tmp_path, "block_a", netlist=continued)
