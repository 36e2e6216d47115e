"""Wiring in series with the core resistors"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import wires  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wires_rc.spice"
R1_ONLY = [("R1", (7.2, 1.0), "y", "q2", 2)]


def rows(path):
    return {name: (joins, ends, contacts) for name, _, joins, ends, contacts, _ in
            wires.report(wires.Extraction(path), R1_ONLY)}


def test_known_network():
    joins, ends, contacts = rows(CASE)["R1"]
    # the join is 30 Ohm, the dead end of 1 MOhm carries nothing
    assert joins == pytest.approx(30.0)
    # y: 50 Ohm from the branch point to R1, the sense branch carries nothing; the foot 70 Ohm;
    # x is sensed beyond its Q1 node through 8 + 100 Ohm that carry nothing
    assert ends == pytest.approx(50.0 + 70.0)
    assert contacts == pytest.approx(2 * 2 * 4.5)


def test_sense_on_the_current_path_counts(tmp_path):
    # the pair's gate on the MC2 side: all 60 Ohm from there to R1 is in series
    moved = tmp_path / "moved.spice"
    moved.write_text(CASE.read_text().replace("Rw2 y__c y__b 20", "Rw2 y__a y__b 20"))
    assert rows(moved)["R1"][1] == pytest.approx(60.0 + 70.0)

    # x sensed on MC1's side of its Q1 node: the 4 Ohm carries the current and comes off R1
    moved_x = tmp_path / "moved_x.spice"
    moved_x.write_text(CASE.read_text().replace("Rw8 x x__c 8", "Rw8 x__a x__c 8"))
    assert rows(moved_x)["R1"][1] == pytest.approx(50.0 + 70.0 - 4.0)


def test_parallel_paths_halve(tmp_path):
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(CASE.read_text().replace("Rw6 q2__e q2 70", "Rw6 q2__e q2 70\nRw10 q2__e q2 70"))
    assert rows(doubled)["R1"][1] == pytest.approx(50.0 + 35.0)


def test_temperature_coefficient_on_every_wire(tmp_path):
    target = tmp_path / "tc1.spice"
    assert wires.with_temperature_coefficient(CASE, target) == 9
    lines = [line for line in target.read_text().splitlines() if line.startswith("Rw")]
    assert all(line.endswith(" tc1=0.00353") for line in lines)


def test_refuses_what_it_cannot_read(tmp_path):
    no_wires = tmp_path / "no_wires.spice"
    no_wires.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("Rw")))
    with pytest.raises(ValueError, match="not a resistance extraction"):
        wires.Extraction(no_wires)

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("Rw4 n1__a n1__b 30", "Rw4 n1__a 30"))
    with pytest.raises(ValueError, match="two nodes and a value"):
        wires.Extraction(garbled)

    short = tmp_path / "short.spice"
    short.write_text(CASE.read_text().replace("X4 n1__b q2__e vss rppd l=7.2u", "X4 n1__b q2__e vss rppd l=5u"))
    with pytest.raises(ValueError, match="chain from y"):
        rows(short)

    cut = tmp_path / "cut.spice"
    cut.write_text(CASE.read_text().replace("Rw6 q2__e q2 70", ""))
    with pytest.raises(ValueError, match="not joined by wires"):
        rows(cut)
