"""Schematic of bgr_core"""
import sys

from xschem_text import emit

GENERATOR = "scripts/schematic_core.py"

# Unit counts, shared with the layout script
Q1_UNITS = 12
Q2_UNITS = 8 * Q1_UNITS
Q3_UNITS = 4
R1_UNITS = 6
R2_UNITS = 44
RA_UNITS = 7
RB_UNITS = 43
RL_UNITS = 23
RZ_UNITS = 10
# npn array of the layout: 7 rows of 16 active units inside a ring of dummies
ARRAY_ROWS = 7
ARRAY_COLUMNS = 16
DUMMY_UNITS = (ARRAY_ROWS + 2) * (ARRAY_COLUMNS + 2) - Q1_UNITS - Q2_UNITS - Q3_UNITS

# rppd units, w = 1 um
CORE_UNIT = "w=1e-6 l=7.2e-6"
DIVIDER_UNIT = "w=1e-6 l=50e-6"
LOAD_UNIT = "w=0.5e-6 l=50e-6"

# Miller capacitor, one cmim square, side in um
CC_SIDE = 30.0


def chain(prefix, count, top, bottom, params, comment):
    """count rppd units in series from top to bottom"""
    nets = [top] + [f"{prefix.lower()}_{index}" for index in range(1, count)] + [bottom]
    return [("rppd", f"{prefix}_{index + 1}", f"{params} body=vss", [nets[index], nets[index + 1]],
             comment if index == 0 else None) for index in range(count)]


def array(prefix, count, collector, base, comment):
    return [("npn", f"{prefix}_{index + 1}", "Nx=1 selft=0", [collector, base, "vss", "vss"],
             comment if index == 0 else None) for index in range(count)]


def dummies(count):
    """The ring of dummy units round the array: collector and emitter on vss, each base open. With all three
    terminals on vss the kit's VBIC unit never converges in Newton, so every operating point of the macro
    went through source stepping, whatever its initial guess."""
    return [("npn", f"QD_{index + 1}", "Nx=1 selft=0", ["vss", None, "vss", "vss"],
             f"QD: {count} dummy units of the array's ring, base open" if index == 0 else None)
            for index in range(count)]


def core():
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("opin", "vref"), ("opin", "vbe"), ("iopin", "x"),
             ("iopin", "y"), ("iopin", "q2"), ("iopin", "vg"), ("iopin", "vgo"), ("iopin", "vcp"),
             ("iopin", "r2a"), ("iopin", "r2b"), ("ipin", "pd"), ("ipin", "pd_b"), ("iopin", "o1"),
             ("iopin", "nb")]
    notes = [
        "Every npn13G2 and rppd unit is its own instance, because the kit draws mismatch once an instance and Nx does not average it.",
        "The layout adds dummy rppd units at the row ends, tied to vss.",
    ]
    n, p = "nmos", "pmos"

    legs = [
        (p, "MP1", "l=6u w=24u", ["vdd", "vg", "m1", "vdd"], "24/6: W/L of the 8/2 unit, 144 um2 for 0.25% current sigma"),
        (p, "MC1", "l=1u w=8u", ["m1", "vcp", "x", "vdd"], "8/1 cascode: holds m1 against x, y, vref swings"),
        (p, "MP2", "l=6u w=24u", ["vdd", "vg", "m2", "vdd"], "matched to MP1"),
        (p, "MC2", "l=1u w=8u", ["m2", "vcp", "y", "vdd"], None),
        (p, "MP3", "l=6u w=24u", ["vdd", "vg", "m3", "vdd"], "output leg, matched to MP1"),
        (p, "MC3", "l=1u w=8u", ["m3", "vcp", "vref", "vdd"], None),
    ]

    bipolars = (array("Q1", Q1_UNITS, "x", "x", f"Q1: {Q1_UNITS} units, selft=0 (0.05 K at 3.5 uW)")
                + array("Q2", Q2_UNITS, "q2", "q2", f"Q2: {Q2_UNITS} units, 1:8")
                + array("Q3", Q3_UNITS, "r2b", "vbe", f"Q3: {Q3_UNITS} units of the VBE multiplier")
                + dummies(DUMMY_UNITS))

    resistors = (chain("R1", R1_UNITS, "y", "q2", CORE_UNIT, "R1: I_PTAT from NF VT ln 8")
                 + chain("R2", R2_UNITS, "vref", "r2a", CORE_UNIT, "R2 fixed part, same unit as R1")
                 + chain("Ra", RA_UNITS, "r2b", "vbe", DIVIDER_UNIT, "Ra/Rb sets the flat point at 1.2 V")
                 + chain("Rb", RB_UNITS, "vbe", "vss", DIVIDER_UNIT, "Rb: 1.5 uA of the output leg"))

    input_stage = [
        (p, "MPT", "l=6u w=9.6u", ["vdd", "vg", "mt", "vdd"], "tail 0.4 of a unit, 2 uA"),
        (p, "MCT", "l=1u w=3.2u", ["mt", "vcp", "tail", "vdd"], None),
        (p, "MPA_1", "l=4.5u w=72u", ["tail", "x", "fa", "tail"], "pair 648 um2 a side as a cross-coupled quad, 0.18 mV; W/L 16 for gm"),
        (p, "MPB_1", "l=4.5u w=72u", ["tail", "y", "fb", "tail"], None),
        (p, "MPB_2", "l=4.5u w=72u", ["tail", "y", "fb", "tail"], None),
        (p, "MPA_2", "l=4.5u w=72u", ["tail", "x", "fa", "tail"], None),
    ]

    fold = [
        (p, "MPLA", "l=8u w=2u", ["vdd", "da", "da", "vdd"],
         "2/8 at 1 uA: low gm/Id; 2/12 cut the offset but put the mirror pole at the crossover on the drawn core"),
        (p, "MPLB", "l=8u w=2u", ["vdd", "da", "o1", "vdd"], None),
        (n, "MNCA", "l=1u w=4u", ["da", "ncas", "fa", "vss"], "4/1 fold cascode, low VGS"),
        (n, "MNCB", "l=1u w=4u", ["o1", "ncas", "fb", "vss"], None),
        (n, "MNSA", "l=50u w=10u", ["fa", "nb", "vss", "vss"], "10/50 sink 2 uA: low gm/Id and 500 um2, L at the hv limit"),
        (n, "MNSB", "l=50u w=10u", ["fb", "nb", "vss", "vss"], None),
    ]

    second = [
        (p, "MPS", "l=4u w=4u", ["vdd", "o1", "vgo", "vdd"],
         "W/L 4x MPLB: 4 uA at zero systematic offset; L = 4u keeps o1's capacitance off the Rz pole"),

        (n, "MRL", "l=0.5u w=1u", ["rl", "pd_b", "vss", "vss"], "opens the load in power-down"),
        ("cmim", "Cc", f"w={CC_SIDE}e-6 l={CC_SIDE}e-6", ["vgo", "cz"], "Miller, about 1.35 pF"),

    ]

    second += chain("RL", RL_UNITS, "vgo", "rl", LOAD_UNIT,
                    "590k load in 23 units. A load mirrored from vg latches the core at full current.")
    second += chain("Rz", RZ_UNITS, "cz", "o1", LOAD_UNIT,
                    "257k nulling resistor in 10 units, above 1/gm of MPS, so its zero leads the phase at the crossover")

    bias = [
        (p, "MPNB", "l=6u w=9.6u", ["vdd", "vg", "nb", "vdd"], "0.4 unit, 2 uA, uncascoded so nb rises with the kick"),
        (n, "MNB", "l=50u w=10u", ["nb", "nb", "vss", "vss"], "a whole sink at 2 uA"),
        (p, "MPNC", "l=6u w=4.8u", ["vdd", "vg", "ncas", "vdd"], None),
        (n, "MNNC", "l=24u w=1u", ["ncas", "ncas", "vss", "vss"], "1/24 at 1 uA: ncas 1.36 V, sinks keep 0.55 V"),
        (n, "MNV", "l=50u w=5u", ["vcp", "nb", "vss", "vss"], "half of a sink, 1 uA"),
        (p, "MPV", "l=8u w=1u", ["vdd", "vcp", "vcp", "vdd"], "1/8 at 1 uA: vcp 1.45 V below vdd"),
    ]

    power_down = [
        (p, "MD1", "l=0.5u w=1u", ["vdd", "pd_b", "vgo", "vdd"], "small: only leakage paths in power-down"),
        (p, "MD2", "l=0.5u w=1u", ["vdd", "pd_b", "vcp", "vdd"], None),
        (p, "MD3", "l=0.5u w=1u", ["vdd", "pd_b", "o1", "vdd"], None),
        (p, "MD4", "l=0.5u w=1u", ["vdd", "pd_b", "da", "vdd"], None),
        (n, "MD5", "l=0.5u w=1u", ["nb", "pd", "vss", "vss"], None),
        (n, "MD6", "l=0.5u w=1u", ["ncas", "pd", "vss", "vss"], None),
        (n, "MD7", "l=0.5u w=1u", ["x", "pd", "vss", "vss"],
         "holds the diode tops low in power-down, where 108 off npn units left them undefined at -40 C"),
        (n, "MD8", "l=0.5u w=1u", ["q2", "pd", "vss", "vss"], None),
        (n, "MD9", "l=0.5u w=1u", ["fa", "pd", "vss", "vss"], None),
        (n, "MD10", "l=0.5u w=1u", ["fb", "pd", "vss", "vss"], None),
    ]

    sections = [("mirror legs", legs), ("bipolars, 1:8", bipolars), ("core resistors, rppd w=1u", resistors),
                ("op-amp input stage", input_stage), ("folded cascode and PMOS load", fold),
                ("second stage and compensation", second), ("bias legs", bias),
                ("power-down switches", power_down)]
    return emit("bgr_core", GENERATOR, notes, ports, sections, columns=8)


if __name__ == "__main__":
    root = sys.argv[1]
    with open(f"{root}/cells/bgr_core.sch", "w") as handle:
        handle.write(core())
