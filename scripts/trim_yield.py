"""Trim codes that the spread before trim needs at each corner"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from tc import BITS, TRIM_TARGET_V  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
MID_CODE = 1 << (BITS - 1)
TRIM = re.compile(r"^tc_trim_(\d+)\.txt$")
SPREAD = re.compile(r"\bvref_v=\S+\(sigma ([0-9.eE+-]+)\)")


def spread_v(record):
    """Sigma of VREF before trim from the offset bench's record"""
    found = [float(match.group(1)) for match in map(SPREAD.search, Path(record).read_text().splitlines()) if match]
    if len(found) != 1:
        raise ValueError(f"{record}: {len(found)} lines give the sigma of vref_v, expected one")
    return found[0]


def trim_line(folder):
    """VREF at 27 C against the code over the codes that tc's search visited: (VREF at mid code, volts a code)"""
    points = []
    for path in Path(folder).iterdir():
        match = TRIM.match(path.name)
        if match:
            table = np.loadtxt(path, ndmin=2)
            if table.shape[1] != 2 or not np.all(np.isfinite(table)):
                raise ValueError(f"{path} is not a table of temperature and VREF")
            points.append((int(match.group(1)), table[-1, 1]))
    if len(points) < 2:
        raise ValueError(f"{folder} holds {len(points)} trim tables of tc, at least two are needed")
    codes, vref = np.array(points).T
    slope, offset = np.polyfit(codes, vref, 1)
    if slope >= 0:
        raise ValueError(f"{folder}: VREF rises with the code, a set bit must shorten R2")
    return offset + slope * MID_CODE, slope


def needed(vref_mid, slope, sigma, k=3.0):
    """Codes that bring the mean part and the parts at -k and +k sigma to the trim target, and the
    share of a normal spread whose code lies inside the ladder"""
    centre = MID_CODE + (TRIM_TARGET_V - vref_mid) / slope
    width = abs(sigma / slope)
    low, high = sorted((centre - k * width, centre + k * width))
    phi = lambda value: 0.5 * (1 + math.erf(value / math.sqrt(2)))
    inside = phi((2 ** BITS - 0.5 - centre) / width) - phi((-0.5 - centre) / width)
    return centre, low, high, inside


def main(run, record, output):
    sigma = spread_v(record)
    lines = [f"# written by scripts/trim_yield.py from the tc runs in {run} and the spread in {record}",
             f"# VREF before trim {1e3 * sigma:.2f} mV sigma (tt, taken for every corner); trim target {TRIM_TARGET_V} V",
             f"{'corner':10} {'vref_mid_v':>10} {'mv_a_code':>9} {'code':>6} {'code_-3s':>8} {'code_+3s':>8} {'in_range':>8}"]
    for corner in CORNERS:
        folder = Path(run) / "spec" / "tc" / corner
        print(f"trim_yield: reading {folder}", file=sys.stderr)
        vref_mid, slope = trim_line(folder)
        centre, low, high, inside = needed(vref_mid, slope, sigma)
        lines.append(f"{corner:10} {vref_mid:10.5f} {-1e3 * slope:9.3f} {centre:6.1f} {low:8.1f} {high:8.1f} "
                     f"{100 * inside:7.2f}%")
    text = "\n".join(lines) + "\n"
    Path(output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: trim_yield.py SIGNOFF_RUN_FOLDER OFFSET_RECORD OUTPUT")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"trim_yield: {error}")
