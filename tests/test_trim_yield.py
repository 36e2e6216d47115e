"""Trim codes for the spread before trim"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trim_yield  # noqa: E402


def write_tables(folder, volts_a_code, at_mid):
    folder.mkdir(parents=True)
    for code in (16, 24, 32, 40):
        (folder / f"tc_trim_{code}.txt").write_text(
            f"# temperature vref\n27 {at_mid - volts_a_code * (code - 32):.9f}\n")


def test_known_line_and_codes(tmp_path):
    write_tables(tmp_path / "t", 1e-3, trim_yield.TRIM_TARGET_V + 10e-3)
    vref_mid, slope = trim_yield.trim_line(tmp_path / "t")
    assert slope == pytest.approx(-1e-3)
    # 10 mV above the target needs ten codes up; 3 sigma of 5 mV is 15 codes either side
    centre, low, high, inside = trim_yield.needed(vref_mid, slope, 5e-3)
    assert centre == pytest.approx(42.0)
    assert (low, high) == pytest.approx((27.0, 57.0))
    assert 0.99 < inside < 1.0

    # below the target the code goes down, and a wide spread falls off the ladder
    write_tables(tmp_path / "u", 1e-3, trim_yield.TRIM_TARGET_V - 40e-3)
    centre, low, high, inside = trim_yield.needed(*trim_yield.trim_line(tmp_path / "u"), 10e-3)
    assert centre == pytest.approx(-8.0)
    assert inside < 0.3


def test_refuses_what_it_cannot_read(tmp_path):
    with pytest.raises(ValueError, match="at least two"):
        (tmp_path / "empty").mkdir()
        trim_yield.trim_line(tmp_path / "empty")

    write_tables(tmp_path / "rising", -1e-3, 1.2)
    with pytest.raises(ValueError, match="rises with the code"):
        trim_yield.trim_line(tmp_path / "rising")

    write_tables(tmp_path / "garbled", 1e-3, 1.2)
    (tmp_path / "garbled" / "tc_trim_8.txt").write_text("27 nan\n")
    with pytest.raises(ValueError, match="not a table"):
        trim_yield.trim_line(tmp_path / "garbled")

    record = tmp_path / "record.txt"
    record.write_text("offset tt mismatch: offset_mv=-1..1(sigma 0.5)\n")
    with pytest.raises(ValueError, match="0 lines"):
        trim_yield.spread_v(record)
    record.write_text("offset tt mismatch: vref_v=1.17..1.22(sigma 0.0086), offset_mv=-1..1(sigma 0.5)\n")
    assert trim_yield.spread_v(record) == pytest.approx(0.0086)
