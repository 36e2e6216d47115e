#!/usr/bin/env python3
"""Point logs with known answers for the tc tests"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "benches"))
import tc  # noqa: E402

TEMPERATURES = tc.sweep_temperatures()
NOTE = "* written by tests/cases/make_tc_cases.py"


def three_zero_curve(temperature):
    """1.2 V plus 1e-10 V/C^4 times the integral from 30 C of (T + 15)(T - 30)(T - 80)."""
    antiderivative = np.polyint(np.poly([-15.0, 30.0, 80.0]))
    return 1.2 + 1e-10 * (np.polyval(antiderivative, temperature) - np.polyval(antiderivative, 30.0))


def line_curve(temperature):
    """Falls by 50 uV/C from 1.20335 V at -40 C."""
    return 1.20335 - 50e-6 * (temperature + 40.0)


def ripple_curve(temperature):
    """A parabola with its vertex at 30 C and 0.08 uV of alternating ripple."""
    sign = np.where(np.arange(len(temperature)) % 2 == 0, 1.0, -1.0)
    return 1.2 + 1e-9 * (temperature - 30.0) ** 2 + 0.08e-6 * sign


def log_lines(temperatures, values):
    lines = [NOTE]
    for temperature, value in zip(temperatures, values):
        lines += [f"point {temperature:g}", "Doing analysis at TEMP", f"vref_point = {value}"]
    return lines


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"make_tc_cases: wrote {name}")


def main():
    for name, curve in (("tc_three_zeros.log", three_zero_curve), ("tc_line.log", line_curve),
                        ("tc_ripple.log", ripple_curve)):
        write(name, log_lines(TEMPERATURES, [f"{value:.10e}" for value in curve(TEMPERATURES)]))

    values = [f"{value:.10e}" for value in three_zero_curve(TEMPERATURES)]
    write("tc_short.log", log_lines(TEMPERATURES[:20], values[:20]))
    write("tc_nan.log", log_lines(TEMPERATURES, values[:15] + ["nan"] + values[16:]))
    write("tc_nonnumeric.log", log_lines(TEMPERATURES, values[:15] + ["1.2000x31e+00"] + values[16:]))

    # A point whose operating point failed prints no value
    failed = log_lines(TEMPERATURES, values)
    failed.remove(f"vref_point = {values[15]}")
    write("tc_failed_point.log", failed)


if __name__ == "__main__":
    main()
