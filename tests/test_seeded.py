"""Deck runner of the small-signal benches"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import seeded  # noqa: E402
from tc import MeasurementError  # noqa: E402

DECK = """Title line
.include cells/bgr_top.spice
.include "/abs/elsewhere.spice"
V1 a 0 1
.control
op
print v(a)
.endc
.end
"""


def test_split_keeps_the_circuit_and_the_control_block():
    circuit, control = seeded.split_deck(DECK)
    assert "Title line" not in circuit
    assert f'.include "{ROOT}/cells/bgr_top.spice"' in circuit
    assert '.include "/abs/elsewhere.spice"' in circuit
    assert "V1 a 0 1" in circuit and ".control" not in circuit
    assert control == ["op", "print v(a)"]


def test_every_bench_deck_splits():
    for name in ("psrr", "loop", "noise"):
        circuit, control = seeded.split_deck((ROOT / "benches" / f"{name}.sp").read_text())
        assert "Xdut" in circuit and control


def test_refuses_a_deck_it_cannot_run(tmp_path):
    with pytest.raises(MeasurementError, match="no .control"):
        seeded.split_deck(DECK.replace(".control\n", ""))
    with pytest.raises(MeasurementError, match="before its .control"):
        seeded.split_deck("Title\n.endc\n.control\n.end\n")

    own = tmp_path / "own.sp"
    own.write_text(DECK.replace("op\n", "optran 1 0 1 20n 20u 5u\nop\n"))
    with pytest.raises(MeasurementError, match="sets its own optran"):
        seeded.figures(own, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_runs_only_under_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seeded.main([str(ROOT / "benches" / "psrr.sp")]) == 1
    assert "not set" in capsys.readouterr().err
