"""Model of VREF(T) and the model bench's measurement"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "model.py"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "scripts")]

import bgr_model  # noqa: E402
import model as bench  # noqa: E402
import model_records  # noqa: E402
import tc  # noqa: E402

TEMPERATURES = bench.TEMPERATURES
CELL = list(bench.CELL_VALUES)


# Synthetic core with known terms

NF = 1.02
OFFSET = 0.1e-3
GAIN = 7.7
MULTIPLIER = 1.16
LADDER_UNIT = 600.0
DIVIDER_UNIT = 12.9e3


def three_zero_vref(temperature):
    """1.2 V plus 1e-10 V/C^4 times the integral from 30 C of (T + 10)(T - 30)(T - 80)."""
    antiderivative = np.polyint(np.poly([-10.0, 30.0, 80.0]))
    return 1.2 + 1e-10 * (np.polyval(antiderivative, temperature) - np.polyval(antiderivative, 30.0))


def synthetic_core(vref=three_zero_vref):
    """A core whose curve with Ia and Ib off is vref(T), built from the model's own equation."""
    temperature = TEMPERATURES
    thermal = bgr_model.thermal_voltage(temperature)
    i_out = 5e-6 * (temperature + 273.15) / 300.15
    delta_vbe = NF * thermal * np.log(8)
    x = 0.70 - 1.6e-3 * (temperature - 27)
    v_r1 = delta_vbe - OFFSET
    r2b = vref(temperature) - GAIN * v_r1
    vbe = r2b / MULTIPLIER
    r2a = r2b + 7.75 * LADDER_UNIT * i_out
    return bgr_model.Core(temperature=temperature, vref=vref(temperature), vbe=vbe, x=x, y=x - OFFSET,
                          q2=x - delta_vbe, r2a=r2a, r2b=r2b, i_out=i_out,
                          divider_unit=np.full_like(temperature, DIVIDER_UNIT),
                          ladder_unit=np.full_like(temperature, LADDER_UNIT), code=32)


def zero_currents():
    return np.zeros_like(TEMPERATURES), np.zeros_like(TEMPERATURES)


def test_grid_reaches_both_ends():
    assert TEMPERATURES[0] == -40.0 and TEMPERATURES[-1] == 125.0
    assert 27.0 in TEMPERATURES and len(TEMPERATURES) == 19


def test_curve_without_currents_is_the_core():
    core = synthetic_core()
    solution = bgr_model.solve(core, *zero_currents())
    assert np.allclose(solution.vref, core.vref, rtol=0, atol=1e-12)
    assert np.allclose(solution.scale, 1.0, rtol=0, atol=1e-12)
    assert np.allclose(core.emission, NF, rtol=1e-12)
    assert np.allclose(core.gain, GAIN, rtol=1e-12) and np.allclose(core.multiplier, MULTIPLIER, rtol=1e-12)
    assert np.allclose(core.offset, OFFSET, rtol=1e-9)


def test_three_zero_curve():
    core = synthetic_core()
    vref = bgr_model.solve(core, *zero_currents()).vref

    # Extremes sit at both ends and at the three roots, which lie on the grid
    extremes = three_zero_vref(np.array([-40.0, -10.0, 30.0, 80.0, 125.0]))
    expected = (extremes.max() - extremes.min()) / three_zero_vref(27.0) / 165.0 * 1e6
    assert expected == pytest.approx(4.9666, abs=1e-3)
    assert tc.box_ppm(TEMPERATURES, vref) == pytest.approx(expected, rel=1e-6)
    assert tc.count_zeros(vref) == 3


def test_current_sensitivities():
    core = synthetic_core()
    ia, ib = zero_currents()
    index = core.at(27.0)
    thermal = bgr_model.thermal_voltage(27.0)
    i_leg = core.i_out[index]
    v_r1 = core.v_r1[index]
    i_q3 = core.i_q3[index]

    # dVREF/dI from the small-signal equations: the leg current moves by NF VT / (I V_R1) a unit
    # of current, and VREF by M NF VT I_out / I3 plus G V_R1 a unit of that scale
    expected = NF * thermal / (i_leg * v_r1) * (MULTIPLIER * NF * thermal * i_leg / i_q3 + GAIN * v_r1)
    into_x, out_of_q2 = bgr_model.sensitivity(core, ia, ib, 27.0)
    assert into_x > 0 and out_of_q2 > 0
    assert into_x == pytest.approx(expected, rel=2e-3)
    assert out_of_q2 == pytest.approx(expected, rel=2e-3)


def test_large_current_against_bisection():
    core = synthetic_core()
    fraction = 0.02
    ia, ib = fraction * core.i_out, np.zeros_like(TEMPERATURES)
    solution = bgr_model.solve(core, ia, ib)

    # Solve s V_R1 = NF VT ln(8 (s + a) / s) - Vos at 125 C by bisection
    index = core.at(125.0)
    thermal = bgr_model.thermal_voltage(125.0)
    low, high = 0.5, 1.5
    for _ in range(200):
        middle = 0.5 * (low + high)
        residual = middle * core.v_r1[index] - (NF * thermal * np.log(8 * (middle + fraction) / middle) - OFFSET)
        low, high = (middle, high) if residual < 0 else (low, middle)
    assert solution.scale[index] == pytest.approx(low, rel=1e-9)
    assert solution.scale[index] > 1 + 0.9 * fraction * thermal / core.v_r1[index]


def test_currents_beyond_the_leg_fail():
    core = synthetic_core()
    with pytest.raises(bgr_model.ModelError):
        bgr_model.solve(core, np.zeros_like(TEMPERATURES), 1.1 * core.i_out)


def test_offset_tilts_the_trimmed_curve():
    core = synthetic_core(lambda temperature: np.full_like(temperature, 1.1966))
    ia, ib = zero_currents()
    box, _ = model_records.trimmed_box((core, ia, ib), bgr_model.Shifts())
    tilted, _ = model_records.trimmed_box((core, ia, ib), bgr_model.Shifts(offset=0.5e-3))
    assert box < 0.5
    assert 8 < tilted < 14


# Trim and worst picks

def test_ladder_units():
    assert bgr_model.ladder_units(0) == 15.75
    assert bgr_model.ladder_units(32) == 7.75
    assert bgr_model.ladder_units(63) == 0.0


@pytest.mark.parametrize("fraction", [0.3, 0.7])
def test_trim_picks_the_closer_code(fraction):
    core = synthetic_core()
    ia, ib = zero_currents()
    vref = bgr_model.vref_at(core, ia, ib, 27.0)
    assert np.all(np.diff(vref) < 0)
    for code in (5, 31, 32, 50):
        target = vref[code] - fraction * (vref[code] - vref[code + 1])
        chosen, value = bgr_model.trim(core, ia, ib, target)
        assert chosen == (code if fraction < 0.5 else code + 1)
        assert value == pytest.approx(vref[chosen], abs=1e-12)


@pytest.mark.parametrize("model, reference, error, index", [
    ([1.2003, 1.1996, 1.2], [1.2, 1.2, 1.2], 0.4e-3, 1),
    ([1.1996, 1.2003, 1.2], [1.2, 1.2, 1.2], 0.4e-3, 0),
    ([1.2, 1.2, 1.2], [1.2003, 1.1996, 1.2], 0.4e-3, 1),
])
def test_largest_error_both_orders(model, reference, error, index):
    assert bgr_model.largest_error(model, reference) == pytest.approx((error, index), abs=1e-12)


def test_largest_error_needs_equal_curves():
    with pytest.raises(bgr_model.ModelError):
        bgr_model.largest_error([1.2, 1.2], [1.2])
    with pytest.raises(bgr_model.ModelError):
        bgr_model.largest_error([1.2, np.nan], [1.2, 1.2])


# Noise

FREQUENCY = np.logspace(1, 5, 41)


def test_white_and_flicker_noise():
    white = np.full_like(FREQUENCY, 10e-9)
    assert bgr_model.integrate(FREQUENCY, white) == pytest.approx(10e-9 * np.sqrt(1e5 - 10), rel=1e-9)
    flicker = 1e-6 / np.sqrt(FREQUENCY)
    assert bgr_model.integrate(FREQUENCY, flicker) == pytest.approx(1e-6 * np.sqrt(np.log(1e4)), rel=1e-9)


@pytest.mark.parametrize("order", [("pair", "R1"), ("R1", "pair")])
def test_noise_shares_both_orders(order):
    densities = {"pair": np.full_like(FREQUENCY, 40e-9), "R1": np.full_like(FREQUENCY, 30e-9)}
    total, shares = bgr_model.output_noise(FREQUENCY, {name: densities[name] for name in order})
    assert total == pytest.approx(50e-9 * np.sqrt(1e5 - 10), rel=1e-9)
    assert [name for name, _ in shares] == ["pair", "R1"]


def test_noise_needs_rising_frequencies():
    with pytest.raises(bgr_model.ModelError):
        bgr_model.integrate(FREQUENCY[::-1], np.full_like(FREQUENCY, 1e-9))


def test_noise_groups():
    roles = bench.core_roles(CASES / "model_core_devices.spice")
    assert roles["x1"] == roles["x2"] == "R1"
    assert roles["x3"] == "R2, fixed part" and roles["x4"] == "dummy rppd units"
    assert roles["x5"] == "Q1" and roles["x6"] == "Q2"
    assert roles["x7"] == "op-amp input pair" and roles["x8"] == "mirror legs MP1 and MP2"
    assert roles["x9"] == "power-down switches" and roles["x10"] == roles["x11"] == "Miller zero Rz"

    # A device's own sources must not count twice
    one, two, three = (np.full(3, value) for value in (3e-9, 4e-9, 7e-9))
    vectors = {"frequency": np.array([10.0, 100.0, 1000.0]), "onoise_spectrum": np.full(3, 9.5e-9),
               "onoise_n.xcore.x1.nr1": one, "onoise_n.xcore.x1.nr1_body thermal noise": one,
               "onoise_n.xcore.x2.nr1": two, "onoise_q.xcore.x5.qnpn13g2": three,
               "onoise_q.xcore.x5.qnpn13g2_ic": three, "onoise_n.xtrim.xr5_1.nr1": one}
    groups = bench.group_noise(vectors, roles)
    assert set(groups) == {"R1", "Q1", "trim ladder"}
    assert groups["R1"] == pytest.approx(np.full(3, 5e-9))
    assert groups["Q1"] == pytest.approx(three) and groups["trim ladder"] == pytest.approx(one)


# Block bench output

def test_points_of_a_block_log():
    points = bench.parse_values((CASES / "model_points.log").read_text(), [-40.0, 27.0, 125.0], CELL)
    assert sorted(points) == [-40.0, 125.0]
    assert points[-40.0] == {"cell_on": 3.4150026344e-08, "cell_off": 2.7371165413e-11}
    assert points[125.0]["cell_off"] == 1.0540618043e-11


@pytest.mark.parametrize("name", ["model_points_missing.log", "model_points_nan.log", "model_points_garbled.log"])
def test_bad_block_output_fails(name):
    with pytest.raises(tc.MeasurementError):
        bench.parse_values((CASES / name).read_text(), [-40.0, 27.0, 125.0], CELL, name)


def test_block_log_on_other_temperatures_fails():
    text = (CASES / "model_points.log").read_text()
    with pytest.raises(tc.MeasurementError):
        bench.parse_values(text, [-40.0, 27.0], CELL)
    with pytest.raises(tc.MeasurementError):
        bench.parse_values(text + "point 125\n", [-40.0, 27.0, 125.0], CELL)
    with pytest.raises(tc.MeasurementError):
        bench.parse_values("cell_on = 1e-9\npoint 27\n", [27.0], CELL)


def test_block_log_without_points_solves_none():
    assert bench.parse_values("Error: the deck stopped before its control section\n", [27.0], CELL) == {}


def test_garbled_spectrum_and_raw_fail(tmp_path):
    with pytest.raises(tc.MeasurementError):
        bench.read_spectrum(CASES / "model_spectrum_garbled.txt")
    with pytest.raises(tc.MeasurementError):
        bench.read_spectrum(tmp_path / "missing.txt")
    # a noise run in ngspice's ASCII raw layout, written here by hand and cut short
    short = tmp_path / "noise_short.raw"
    short.write_text(
        'Date: none\n'
        'Plotname: Noise Spectral Density Curves\n'
        'Flags: real\n'
        'No. Variables: 3\n'
        'No. Points: 2\n'
        'Variables:\n'
        '\t0\tfrequency\tfrequency grid=3\n'
        '\t1\tinoise_spectrum\tvoltage-density\n'
        '\t2\tonoise_spectrum\tvoltage-density\n'
        'Values:\n'
        ' 0\t1.000000000000000e+01\n'
        '\t7.020917993736599e-02\n'
        '\t8.747572590000000e-06\n'
        '\n'
        ' 1\t1.258925411794167e+01\n'
        '\t6.5e-02\n'
    )
    with pytest.raises(tc.MeasurementError):
        bench.read_raw(short)


def test_core_without_output_current_fails():
    core = synthetic_core()
    curves = {name: getattr(core, name) for name in ("vref", "vbe", "x", "y", "q2", "r2a", "r2b", "i_out")}
    curves |= {"divider_current": bench.UNIT_V / core.divider_unit, "ladder_current": bench.UNIT_V / core.ladder_unit}
    assert np.allclose(bench.core_of(TEMPERATURES, curves).vref, core.vref)
    with pytest.raises(bgr_model.ModelError):
        bench.core_of(TEMPERATURES, curves | {"i_out": np.zeros_like(TEMPERATURES)})
    with pytest.raises(tc.MeasurementError):
        bench.core_of(TEMPERATURES, {name: value for name, value in curves.items() if name != "q2"})


# Mismatch records

def test_constant_and_ptat_parts():
    absolute = (TEMPERATURES + 273.15) / 300.15
    assert model_records.fit_constant_ptat(TEMPERATURES, 0.2e-3 + 0.5e-3 * absolute) == pytest.approx((0.2e-3, 0.5e-3))
    with pytest.raises(model_records.RecordError):
        model_records.sigmas_of([dict.fromkeys([name for name, _, _ in model_records.MODES], 0.0)])


# Runs of the script

def write_header(path):
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = ["* tt"] + [f".lib {MODELS}/corner{kind}.lib {section}" for kind, section in sections.items()]
    lines += [".option seed=1", ".temp 27", ".param vdd=3.3", ".param vdd_lv=1.2"]
    path.write_text("\n".join(lines) + "\n")


def run_script(folder, signoff=True):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if signoff:
        write_header(folder / "header.spice")
        (folder / "cells.spice").write_text("* no leaf cells\n")
        environment |= {"SIGNOFF_DIR": str(folder / "work"), "SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    return done


def test_script_outside_signoff_fails(tmp_path):
    done = run_script(tmp_path, signoff=False)
    assert done.returncode != 0 and done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_blocks_print_nothing(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "no operating point of the core bench" in done.stderr
