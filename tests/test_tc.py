"""tc bench measurement"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "tc.py"
STANDIN = CASES / "tc_standin_top.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
FIGURES = ["code", "vref_trim_v", "box_ppm", "box_off_ppm", "zeros"]
# A mismatch sample skips the uncompensated curve
SAMPLE_FIGURES = ["code", "vref_trim_v", "box_ppm", "zeros"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")

sys.path.insert(0, str(ROOT / "benches"))
import tc  # noqa: E402

TEMPERATURES = tc.sweep_temperatures()


# Curves with known answers

def three_zero_curve(temperature):
    """1.2 V plus 1e-10 V/C^4 times the integral from 30 C of (T + 15)(T - 30)(T - 80)."""
    antiderivative = np.polyint(np.poly([-15.0, 30.0, 80.0]))
    return 1.2 + 1e-10 * (np.polyval(antiderivative, temperature) - np.polyval(antiderivative, 30.0))


def read_case(name, temperatures=None):
    """VREF of a point log from tests/cases, in the order of the grid."""
    temperatures = TEMPERATURES if temperatures is None else temperatures
    solved = tc.parse_points((CASES / name).read_text(), temperatures, name)
    return np.array([solved[t] for t in temperatures])


def test_sweep_grid():
    assert len(TEMPERATURES) == 35
    assert TEMPERATURES[0] == -40.0 and TEMPERATURES[-1] == 125.0
    assert 27.0 in TEMPERATURES
    assert np.allclose(np.diff(TEMPERATURES[TEMPERATURES != 27.0]), 5.0)


def test_coarse_grid_reaches_both_ends():
    # 165 K is not a whole number of 10 K steps, so 125 C must be added
    coarse = tc.grid(10.0)
    assert coarse[0] == -40.0 and coarse[-1] == 125.0
    assert 120.0 in coarse and 27.0 in coarse and len(coarse) == 19


def test_three_zeros():
    vref = read_case("tc_three_zeros.log")
    assert np.allclose(vref, three_zero_curve(TEMPERATURES), rtol=0, atol=1e-9)

    # Extremes sit at the ends and at the roots, which lie on the grid
    extremes = three_zero_curve(np.array([-40.0, -15.0, 30.0, 80.0, 125.0]))
    expected = (extremes.max() - extremes.min()) / three_zero_curve(27.0) / 165.0 * 1e6
    assert expected == pytest.approx(5.171, abs=1e-3)
    assert tc.box_ppm(TEMPERATURES, vref) == pytest.approx(expected, rel=1e-3)
    assert tc.count_zeros(vref) == 3


def test_monotonic_line():
    vref = read_case("tc_line.log")
    assert tc.box_ppm(TEMPERATURES, vref) == pytest.approx(50e-6 / 1.2 * 1e6, rel=1e-3)
    assert tc.count_zeros(vref) == 0

    # A rising line has the same positive box
    rising = 2.4 - vref
    assert tc.box_ppm(TEMPERATURES, rising) == pytest.approx(50e-6 / 1.2 * 1e6, rel=1e-3)
    assert tc.count_zeros(rising) == 0


def test_ripple_below_noise_floor():
    vref = read_case("tc_ripple.log")
    assert tc.count_zeros(vref) == 1
    assert tc.count_zeros(vref, noise=0.0) > 1


def test_box_rejects_reference_outside_sweep():
    with pytest.raises(tc.MeasurementError):
        tc.box_ppm(TEMPERATURES[20:], three_zero_curve(TEMPERATURES[20:]))


# Trim pick and search

@pytest.mark.parametrize("lower, upper, chosen", [
    (1.2004, 1.1998, 33),
    (1.2001, 1.1995, 32),
])
def test_pick_closest_both_orders(lower, upper, chosen):
    assert tc.pick_closest(1.2, [(32, lower), (33, upper)])[0] == chosen
    assert tc.pick_closest(1.2, [(33, upper), (32, lower)])[0] == chosen


def synthetic_vref(code):
    """Falls with the code in unequal steps, as a ladder with switch resistance does."""
    return 1.26 - 1.9e-3 * code - 0.6e-3 * (code % 2) - 0.3e-3 * (code % 8 == 0)


def test_synthetic_vref_is_decreasing():
    assert all(synthetic_vref(code + 1) < synthetic_vref(code) for code in range(63))


@pytest.mark.parametrize("fraction", [0.1, 0.3, 0.7, 0.9])
def test_search_lands_on_closest_code(fraction):
    for code in range(63):
        target = synthetic_vref(code) - fraction * (synthetic_vref(code) - synthetic_vref(code + 1))
        calls = []

        def measure(trial):
            calls.append(trial)
            return synthetic_vref(trial)

        found, vref = tc.search_code(measure, target)
        best = min(range(64), key=lambda candidate: abs(synthetic_vref(candidate) - target))
        assert (found, vref) == (best, synthetic_vref(best)), f"target {target}"
        assert len(set(calls)) <= 8


@pytest.mark.parametrize("target, expected", [(1.3, 0), (synthetic_vref(0) - 1e-4, 0), (1.0, 63), (synthetic_vref(63) + 1e-4, 63)])
def test_search_reaches_end_codes(target, expected):
    assert tc.search_code(synthetic_vref, target)[0] == expected


# Missing and garbled output

@pytest.mark.parametrize("name", ["tc_short.log", "tc_nonnumeric.log", "tc_nan.log"])
def test_bad_output_fails(name):
    with pytest.raises(tc.MeasurementError):
        tc.parse_points((CASES / name).read_text(), TEMPERATURES, name)


def test_failed_point_is_left_out():
    solved = tc.parse_points((CASES / "tc_failed_point.log").read_text(), TEMPERATURES)
    assert len(solved) == len(TEMPERATURES) - 1 and TEMPERATURES[15] not in solved


def test_run_without_points_solves_none():
    assert tc.parse_points("Error: the deck stopped before its control section\n", TEMPERATURES) == {}


def test_wrong_grid_fails():
    text = (CASES / "tc_three_zeros.log").read_text()
    with pytest.raises(tc.MeasurementError):
        tc.parse_points(text, TEMPERATURES + 1.0)
    with pytest.raises(tc.MeasurementError):
        tc.parse_points(text, np.array([27.0]))


def test_value_outside_point_fails():
    with pytest.raises(tc.MeasurementError):
        tc.parse_points("vref_point = 1.2\npoint 27\n", np.array([27.0]))


# Runs of the script

def write_header(path, seed=None, mos="mos_tt"):
    """A header as signoff writes it for the typical corner, with mismatch libraries for a seed."""
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_tt{end}", "MOShv": f"{mos}{end}", "RES": f"res_typ{end}", "CAP": f"cap_typ{end}",
                "HBT": f"hbt_typ{end}", "DIO": "dio_tt"}
    lines = [f"* tt{f' sample {seed}' * bool(seed)}"]
    lines += [f".lib {MODELS}/corner{kind}.lib {section}" for kind, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", f".option seed={seed or 1}", ".temp 27", ".param vdd=3.3",
              ".param vdd_lv=1.2"]
    path.write_text("\n".join(lines) + "\n")


def run_script(folder, *options, seed=None, mos="mos_tt", signoff=True):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if signoff:
        write_header(folder / "header.spice", seed, mos)
        (folder / "cells.spice").write_text("* no leaf cells in the stand-in\n")
        environment |= {"SIGNOFF_DIR": str(folder / "work"), "SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                        "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_VDD_LV": "1.2", "SIGNOFF_SEED": str(seed or "")}
    done = subprocess.run([sys.executable, str(SCRIPT), "--top", str(STANDIN), *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    return done


def figures_of(stdout, expected=FIGURES):
    pairs = [FIGURE_LINE.match(line).groups() for line in stdout.splitlines() if FIGURE_LINE.match(line)]
    names = [name for name, _ in pairs]
    assert len(stdout.splitlines()) == len(pairs) and sorted(names) == sorted(expected), stdout
    return {name: float(value) for name, value in pairs}


def test_script_outside_signoff_fails(tmp_path):
    done = run_script(tmp_path, signoff=False)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


def test_standin_end_to_end(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert figures["code"] == int(figures["code"]) and 0 <= figures["code"] <= 63
    assert figures["zeros"] == int(figures["zeros"]) >= 0
    assert figures["box_ppm"] > 0 and figures["box_off_ppm"] > 0
    assert abs(figures["vref_trim_v"] - tc.TRIM_TARGET_V) < 5e-3


def test_standin_mismatch_keeps_draw(tmp_path):
    results = []
    for seed in (3, 4):
        folder = tmp_path / f"sample{seed}"
        folder.mkdir()
        done = run_script(folder, "--keep", seed=seed)
        assert done.returncode == 0, done.stderr
        figures = figures_of(done.stdout, SAMPLE_FIGURES)

        # Trim and curve are separate runs, so they agree only if they share one draw
        table = np.loadtxt(folder / "work" / f"tc_points_{int(figures['code']):02d}_comp_on.txt")
        assert np.interp(27.0, table[:, 0], table[:, 1]) == pytest.approx(figures["vref_trim_v"], abs=1e-9)
        results.append(figures)
    assert results[0]["vref_trim_v"] != results[1]["vref_trim_v"]


def test_forced_code(tmp_path):
    done = run_script(tmp_path, "--code", "63")
    assert done.returncode == 0, done.stderr
    assert figures_of(done.stdout)["code"] == 63
    assert done.stderr.count("gives VREF") == 1


def test_failed_simulation_prints_nothing(tmp_path):
    done = run_script(tmp_path, mos="mos_none")
    assert done.returncode != 0
    assert done.stdout == ""


# Seeds from a neighbouring solution

def test_open_bases_are_the_dummies():
    assert tc.open_bases((CASES / "tc_open_bases.spice").read_text()) == {"well_1", "well_2"}


# An operating point in ngspice's ASCII raw layout, written here by hand, and one cut short after its variables
SEED_OP = (
    'Date: Fri Dec 25 12:00:00  2026\n'
    'Plotname: Operating Point\n'
    'Flags: real\n'
    'No. Variables: 9\n'
    'No. Points: 1\n'
    'Variables:\n'
    '\t0\tv(vdd)\tvoltage\n'
    '\t1\tv(vref)\tvoltage\n'
    '\t2\tv(xdut.xmacro.xcore.net_9_32_n10_81)\tvoltage\n'
    '\t3\tv(xdut.xmacro.xcore.well_1)\tvoltage\n'
    '\t4\tv(xdut.xmacro.xstartup.k)\tvoltage\n'
    '\t5\tv(n.xdut.xmacro.xcore.x0.nr1#i1)\tvoltage\n'
    '\t6\tv(xdut.xmacro.xcore.x9.s1)\tvoltage\n'
    '\t7\tv(pd)\tvoltage\n'
    '\t8\ti(vvdd)\tcurrent\n'
    'Values:\n'
    ' 0\t3.3\n'
    '\t1.1964959\n'
    '\t0.0955\n'
    '\t0.0003\n'
    '\t2.6e-12\n'
    '\t1.2\n'
    '\t2.5e-141\n'
    '\t0\n'
    '\t-3.0e-05\n'
)
SEED_SHORT = (
    'Plotname: Operating Point\n'
    'Flags: real\n'
    'No. Variables: 3\n'
    'No. Points: 1\n'
    'Variables:\n'
    '\t0\tv(vdd)\tvoltage\n'
    '\t1\tv(vref)\tvoltage\n'
    '\t2\ti(vvdd)\tcurrent\n'
    'Values:\n'
    ' 0\t3.3\n'
)


def test_seed_holds_named_nets(tmp_path):
    raw, target = tmp_path / "point.raw", tmp_path / "point.nodeset"
    raw.write_text(SEED_OP)
    tc.write_seed(raw, target, tc.open_bases((CASES / "tc_open_bases.spice").read_text()))
    # no net that the extraction named, no net near 0 V, no internal node, open base or current
    assert target.read_text().splitlines() == [".nodeset v(vdd)=3.3", ".nodeset v(vref)=1.1964959"]
    assert tc.Bench.seed_of(27.0, target) == (27.0, target)


def test_short_operating_point_fails(tmp_path):
    raw = tmp_path / "point.raw"
    raw.write_text(SEED_SHORT)
    with pytest.raises(tc.MeasurementError):
        tc.write_seed(raw, tmp_path / "point.nodeset", {"well_1"})
    assert tc.Bench.seed_of(27.0, tmp_path / "point.nodeset") is None


@pytest.mark.parametrize("note, fallback", [
    ("Note: Starting source stepping", True),
    ("Warning: source stepping failed\nNote: Transient op started", True),
    ("Note: Starting dynamic gmin stepping", True),
    ("Note: No compatibility mode selected!", False),
])
def test_newton_only_notes(note, fallback):
    assert bool(tc.FALLBACK_NOTE.search(note)) == fallback
