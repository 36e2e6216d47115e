#!/usr/bin/env python3
"""Tester waveforms that load the macro bench's test words into the serial register"""

import sys
from pathlib import Path

KEY = 0xA5
TCLK_NS = 100
EDGE_NS = 10
LEVELS = ("0", "{vdd_lv}")
SELECTS = {"none": 0, "vbe": 1, "ptat": 2, "vref": 3}

# Each word: falling edge of tload (us), tload's high time (us), select, comp_off
WORDS = [(30, 2, "vbe", 0), (72, 2, "ptat", 0), (114, 2, "vref", 0), (155, 0.2, "vref", 1),
         (185, 0.2, "vref", 0), (205, 0.2, "ptat", 0)]
# rst_n starts high and is pulsed low at the start, and held low while vdd_lv is away and just
# after it returns. The falling edge at 0.5 us is what resets the RTL in its simulator.
RESET_US = [(0.5, 0), (10, 1), (190, 0), (203, 1)]


def pwl(steps, level=0):
    """PWL points of a logic level stepping at the given times, with real edges."""
    points = [f"0 {LEVELS[level]}"]
    for time_ns, value in steps:
        if value != level:
            points += [f"{time_ns:g}n {LEVELS[level]}", f"{time_ns + EDGE_NS:g}n {LEVELS[value]}"]
            level = value
    return " ".join(points)


def main():
    clock, data, load = [], [], []
    for fall_us, high_us, select, comp_off in WORDS:
        code = SELECTS[select]
        bits = [KEY >> shift & 1 for shift in range(7, -1, -1)] + [code >> 1 & 1, code & 1, comp_off]
        rise_ns = (fall_us - high_us) * 1000
        start_ns = rise_ns - TCLK_NS * (len(bits) + 1)
        for index, bit in enumerate(bits):
            at = start_ns + index * TCLK_NS
            data.append((at, bit))
            clock += [(at + TCLK_NS / 2, 1), (at + TCLK_NS, 0)]
        data.append((start_ns + len(bits) * TCLK_NS, 0))
        load += [(rise_ns, 1), (fall_us * 1000, 0)]
    reset = [(time_us * 1000, value) for time_us, value in RESET_US]

    lines = ["* Test words of the macro bench, written by scripts/serial_words.py",
             "* " + ", ".join(f"{select} comp_off={comp_off} applied at {fall_us:g} us" for fall_us, _, select, comp_off in WORDS),
             "* Each input is driven through 1 kOhm with 10 ns edges; tclk stops before tload rises."]
    for name, steps, start in (("tclk", clock, 0), ("tdi", data, 0), ("tload", load, 0), ("rst_n", reset, 1)):
        lines.append(f"V{name} {name}_drive 0 pwl({pwl(steps, start)})")
        lines.append(f"R{name} {name}_drive {name} 1k")
    Path(sys.argv[1]).write_text("\n".join(lines) + "\n")
    print(f"serial_words: wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
