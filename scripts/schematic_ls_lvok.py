"""Label-style schematics of bgr_ls and bgr_lvok"""
import sys

from xschem_text import emit

GENERATOR = "scripts/schematic_ls_lvok.py"


def level_shifter():
    ports = [("iopin", "vdd"), ("iopin", "vdd_lv"), ("iopin", "vss"), ("ipin", "in"),
             ("opin", "out"), ("opin", "out_b"), ("ipin", "lsoff")]
    notes = [
        "lsoff opens both halves of the latch as it forces latch_b high and latch low, so the forced state draws no current.",
        "Without lsoff the latch keeps its last state when vdd_lv is removed. bgr_lvok raises lsoff in that case.",
    ]
    n, p, c = "nmos", "pmos", "cap"
    devices = [
        # input inverter on vdd_lv
        (p, "M1", "l=0.4u w=2u", ["vdd_lv", "in", "in_b", "vdd_lv"], "W/L 2/0.4: wide because VSG is only 1.08 V at ss -40 C"),
        (n, "M2", "l=0.45u w=1u", ["in_b", "in", "vss", "vss"], "W/L 1/0.45: loads only the gate of M5"),
        # latch pull-downs
        (n, "M3", "l=0.45u w=4u", ["latch_b", "in", "pull_mid", "vss"], "W/L 4/0.45: sinks about 10x M7 at 1.08 V, ss -40 C"),
        (n, "M4", "l=0.45u w=4u", ["pull_mid", "lsoff_b", "vss", "vss"], "W/L 4/0.45: full gate drive, little drop under M3"),
        (n, "M5", "l=0.45u w=4u", ["latch", "in_b", "vss", "vss"], "W/L 4/0.45: as M3, against M8"),
        # force b low
        (n, "M6", "l=0.45u w=1u", ["latch", "lsoff", "vss", "vss"], "W/L 1/0.45: fights M8 only while M9 turns off"),
        # latch pull-ups
        (p, "M7", "l=4u w=0.5u", ["vdd", "latch", "latch_b", "vdd"], "W/L 0.5/4: 10 uA at full VSG, weak so the pull-downs win"),
        (p, "M8", "l=4u w=0.5u", ["pull_up", "latch_b", "latch", "vdd"], "W/L 0.5/4: as M7"),
        (p, "M9", "l=0.4u w=1u", ["vdd", "lsoff", "pull_up", "vdd"], "W/L 1/0.4: opens the latch pull-up while lsoff is high"),
        # lsoff inverter
        (p, "M10", "l=0.4u w=1u", ["vdd", "lsoff", "lsoff_b", "vdd"], "W/L 1/0.4: drives the gate of M4 only"),
        (n, "M11", "l=0.45u w=0.5u", ["lsoff_b", "lsoff", "vss", "vss"], "W/L 0.5/0.45: drives the gate of M4 only"),
        # output drivers
        (p, "M12", "l=0.4u w=2u", ["vdd", "latch_b", "out", "vdd"], "W/L 2/0.4: drives 20 fF of mux gate plus the route"),
        (n, "M13", "l=0.45u w=1u", ["out", "latch_b", "vss", "vss"], "W/L 1/0.45: balances M12"),
        (p, "M14", "l=0.4u w=2u", ["vdd", "latch", "out_b", "vdd"], "W/L 2/0.4: as M12"),
        (n, "M15", "l=0.45u w=1u", ["out_b", "latch", "vss", "vss"], "W/L 1/0.45: balances M14"),
        # wire loads
        (c, "Cw1", "value=10f", ["out", "vss"], "wire estimate"),
        (c, "Cw2", "value=10f", ["out_b", "vss"], "wire estimate"),
        (c, "Cw3", "value=20f", ["in", "vss"], "wire estimate"),
    ]
    return emit("1.2 V to 3.3 V level shifter", GENERATOR, notes, ports, [(None, devices)])


def lockout():
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vdd_lv"), ("ipin", "vg"),
             ("ipin", "pd"), ("opin", "lsoff")]
    notes = [
        "The sense device is the same hv NMOS as the shifter pull-downs, so the trip point follows their threshold.",
        "In power-down vg is at vdd and M1 is off. M3 then holds det low and pd alone drives lsoff.",
    ]
    n, p, c = "nmos", "pmos", "cap"
    devices = [
        # vdd_lv sense
        (p, "M1", "l=8u w=1u", ["vdd", "vg", "det", "vdd"], "W/L 1/8: 1/32 of the unit mirror, 0.15 uA at 27 C"),
        (n, "M2", "l=1u w=1u", ["det", "vdd_lv", "vss", "vss"], "W/L 1/1: sinks 0.15 uA with vdd_lv near 0.6 V at tt"),
        (n, "M3", "l=0.45u w=0.5u", ["det", "pd", "vss", "vss"], "W/L 0.5/0.45: holds det low in power-down"),
        # nor of pd and det
        (p, "M4", "l=0.4u w=2u", ["vdd", "pd", "nor_mid", "vdd"], "W/L 2/0.4: series pair of the NOR"),
        (p, "M5", "l=0.4u w=2u", ["nor_mid", "det", "lsoff_b", "vdd"], "W/L 2/0.4: series pair of the NOR"),
        (n, "M6", "l=0.45u w=0.5u", ["lsoff_b", "pd", "vss", "vss"], "W/L 0.5/0.45: drives the gates of M8 and M9"),
        (n, "M7", "l=0.45u w=0.5u", ["lsoff_b", "det", "vss", "vss"], "W/L 0.5/0.45: as M6"),
        # lsoff driver
        (p, "M8", "l=0.4u w=4u", ["vdd", "lsoff_b", "lsoff", "vdd"], "W/L 4/0.4: drives four shifters and the route"),
        (n, "M9", "l=0.45u w=2u", ["lsoff", "lsoff_b", "vss", "vss"], "W/L 2/0.45: balances M8"),
        # wire loads
        (c, "Cw1", "value=50f", ["lsoff", "vss"], "wire estimate"),
        (c, "Cw2", "value=10f", ["vg", "vss"], "wire estimate"),
    ]
    return emit("vdd_lv lock-out", GENERATOR, notes, ports, [(None, devices)])


if __name__ == "__main__":
    root = sys.argv[1]
    with open(f"{root}/cells/bgr_ls.sch", "w") as handle:
        handle.write(level_shifter())
    with open(f"{root}/cells/bgr_lvok.sch", "w") as handle:
        handle.write(lockout())
