# dabchick-ref datasheet

dabchick-ref is a 1.2 V bandgap voltage reference for IHP SG13G2, delivered as a hard macro for a 3.0 V to 3.6 V supply. It holds VREF within a few ppm/C from -40 C to 125 C after one trim at 27 C, because two small currents bend its temperature curve so that dVREF/dT crosses zero at several temperatures (multiple-point curvature compensation). It wakes in a few microseconds from power-down, and a serial test register can connect VBE, the PTAT node or VREF to a test pin and switch the compensation off.

## Pins

| Pin | Domain | Function |
|---|---|---|
| vdd, vss | 3.0 V to 3.6 V | supply and ground |
| vdd_lv | 1.08 V to 1.32 V, or absent | supply of the test register and the level shifters' inputs |
| pd | 3.3 V CMOS | high powers the macro down; VREF starts on the falling edge |
| trim5 to trim0 | 3.3 V CMOS, static | R2 trim code; a set bit shortens R2; 100000 is mid range |
| vref | analog output | 1.1965 V after trim, for a load of 5 pF; about 100 kOhm output resistance, so a DC load of at most 0.9 nA |
| atest | analog | test pin, 20 pF; open after reset, in power-down and with vdd_lv absent |
| tclk, tdi, tload, rst_n | 1.2 V CMOS | serial test interface |

## Operation

Tie pd low to run the macro. VREF is valid within 10 us of the falling edge of pd, and within 10 us of a supply ramp with pd held low. In power-down the macro draws only leakage and every test gate is open. Drive the trim pins with the code found at production test (see Trim) and keep them static. Hold rst_n low, or leave vdd_lv absent, when the test interface is not used.

## Electrical characteristics

The figures come from the sign-off run of one `.ci/run` on a clean clone of commit dda876a. The corners are tt (3.3 V, 27 C), slow_cold (ss MOS, wcs passives and HBT, 3.0 V, -40 C) and fast_hot (ff MOS, bcs passives and HBT, 3.6 V, 125 C), and crossings are -40 C and 125 C at 3.0 V and 3.6 V at each corner. Every figure is from transistors with bgr_core extracted from its layout and the other blocks from their schematics, except those marked model. Min and max are over the corners, and over the crossings where a crossing is named.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| VREF, trimmed | 27 C, code closest to the target | | 1.1965 | | V |
| VREF, code 100000 | corners | 1.1909 | 1.1965 | 1.2018 | V |
| Box coefficient after trim | -40 C to 125 C, corners | 1.51 | 2.35 | 4.35 | ppm/C |
| Box coefficient after trim | tt, 20 mismatch samples | 0.67 | | 24.84 | ppm/C |
| Box coefficient with Ia and Ib off | corners, same codes | 9.70 | 9.70 | 10.85 | ppm/C |
| Start-up from the falling edge of pd | 5 pF, to 0.1%, code 100000, pd falling 0.5 us after the supply ramp, corners and crossings | 2.90 | 4.32 | 5.14 | us |
| Start-up from a 1 us supply ramp | pd low, corners and crossings | 2.56 | 3.60 | 4.73 | us |
| Start-up from a dead core | supply up, pd low, corners and crossings | 5.12 | 7.39 | 9.06 | us |
| VREF peak during start-up | 5 pF, from a full power-down, a dead core or a 1 us ramp with every node at 0 V, corners and crossings | | 1.201 | 1.222 | V |
| VREF peak after a 1 ms supply ramp | pd low, corners and crossings | | 1.197 | 1.220 | V |
| PSRR at 10 kHz | corners and crossings | 46.0 | 51.6 | 57.4 | dB |
| VREF output resistance | corners and crossings | 88.8 | 97.8 | 108.1 | kOhm |
| DC load on VREF for 0.1 mV | corners and crossings | | | 0.93 | nA |
| Supply current, enabled | tt | | 30.7 | | uA |
| Supply current, enabled | corners and crossings | 22.2 | | 44.1 | uA |
| Supply current, power-down | 125 C, corners | | | 0.0090 | uA |
| Output noise, 10 Hz to 100 kHz | estimated from .noise, corners | 133 | 149 | 171 | uVrms |
| Loop phase margin | 5 pF on VREF, corners and crossings | 56.7 | 63.7 | 69.0 | deg |
| Op-amp offset, sigma | tt, 100 samples (300 samples: 0.465) | | 0.456 | | mV |
| VREF before trim, sigma | tt, 100 samples (300 samples: 9.18) | | 8.08 | | mV |
| Trim code | corners; 20 mismatch samples | 27; 13 | 32 | 41; 46 | |
| Model against transistors, VREF(T) | code 100000, corners (model) | 0.023 | | 0.034 | mV |

The 300-sample figures are from `make offset300` (doc/runs/offset_300.txt) on the netlist of commit 8dc269f, before nb became a port of the core and of the start-up cell. With 5 pF on vref, VREF rises from a full power-down, a dead core or a first supply ramp with every node at 0 V without overshoot beyond 1.222 V. After a power-down as short as 200 ns, after a supply dip to 1.0 V or a drop to 0 V for 10 us or even 100 us, or with a lighter load on vref, it overshoots well beyond that. The phase margin is with 5 pF on VREF and no DC load. The output resistance and the largest DC load come from the psrr bench, which drives VREF with a small-signal current.

## Trim

VREF is trimmed once, at 27 C and 3.3 V, by the code on trim5 to trim0. A set bit shortens R2, so VREF falls as the code rises, by about 0.73 mV a step, and code 100000 is mid range. The production tester searches the code bit by bit from the top and then compares the code it found with its neighbour, and keeps the code whose VREF lies closest to 1.196496 V, the typical VREF at code 100000. The range is plus and minus 6% of R2, about plus and minus 23 mV of VREF.

VREF before trim spreads by 9.2 mV sigma over mismatch at the typical corner (300 samples, `make offset300`), so at 0.73 mV a step the ladder holds about 2.8 sigma of it. A process corner shifts the untrimmed VREF as well (the code is 41 at slow_cold and 27 at fast_hot). `make trim-yield` (doc/runs/trim_yield.txt) takes that spread at each corner and gives the share of parts whose code lies inside the ladder:

| Corner | Code of the mean part | Codes for plus and minus 3 sigma | Trim yield |
|---|---|---|---|
| tt | 32.1 | -5.8 to 70.0 | 98.86% |
| slow_cold | 41.2 | 2.9 to 79.4 | 95.95% |
| fast_hot | 26.7 | -10.9 to 64.3 | 98.33% |

A part whose code falls outside the ladder is trimmed to the end code and misses the trim target by the rest.

## Test mode

The test register runs from vdd_lv. A low level on rst_n clears every select and comp_off. To change the test state, shift one 11-bit word into tdi, first bit first, on rising edges of tclk, then pulse tload high with tclk stopped. The rising edge of tload opens every test gate, and the falling edge applies the word if it is exactly 11 bits long and carries the entry key. tload's high time is the break before make. A word with a wrong key, or with fewer or more than 11 bits, leaves every select off and keeps comp_off.

| Bits, first shifted first | Field | Values |
|---|---|---|
| 10 to 3 | entry key | 10100101 (0xA5) |
| 2 to 1 | select | 00 none, 01 VBE, 10 PTAT node, 11 VREF onto atest |
| 0 | comp_off | 1 switches Ia and Ib off |

| Timing | Value |
|---|---|
| tclk period, as simulated | 100 ns (10 MHz) |
| tclk idle before tload rises and after it falls | at least one tclk period |
| tload high time (break before make) | at least 100 ns; 200 ns to 2 us in the macro bench |

Closing a gate shares charge between atest and its source, so VREF or VBE dips and recovers with the time constant of its output resistance into the 25 pF on vref and atest. Wait at least ten of those time constants (27 us at VREF's largest output resistance under Electrical characteristics) before you read VREF on atest to 0.1%. Setting or clearing comp_off moves VREF by tens of millivolts for about 10 us, so do not use VREF in that time. Every select opens while pd is high or vdd_lv is absent.

## Compensation off

Setting comp_off switches Ia and Ib off and leaves the plain first-order reference. Its box coefficient after the same trim is 9.7 ppm/C at tt, 10.8 ppm/C at slow_cold and 10.2 ppm/C at fast_hot, against 2.4, 1.5 and 4.3 ppm/C with the compensation on.

## Curves

VREF after trim against temperature at the three corners, with the compensation on (solid) and off (dotted):

![VREF against temperature](vref_corners.png)

Start-up from the falling edge of pd at tt:

![Start-up](startup_tt.png)

PSRR against frequency:

![PSRR](psrr.png)

Output noise density at VREF, estimated from .noise:

![Noise](noise.png)

Box coefficient after trim over the 20 mismatch samples at tt, with each sample's trim code:

![Box over samples](box_samples.png)

The curves are drawn by scripts/plot_datasheet.py (`make datasheet-plots SIM=folder`) from the run folders of the sign-off run named above; the start-up, PSRR and noise curves rerun those runs' decks with their vectors written out.

## Layout

bgr_core is drawn in Magic from layout/bgr_core.tcl (38471 um2, 273.3 um by 140.8 um). The npn units form a common-centroid array with a ring of dummies whose bases are open, R1's units sit between the halves of R2 and Ra's between those of Rb on identical joins, the mirror legs are interdigitated, the op-amp's loads and sinks are quads between dummies, and the input pair is a cross-coupled quad. A resistance extraction puts 5.1 Ohm of metal in series with R1 (0.044%) and 16.4 Ohm with R2 (0.019%), and tc at tt on it keeps code 32 at 4.08 ppm/C (`make rc`, doc/runs/rc_wiring.txt). The other blocks are not drawn yet.

![bgr_core](bgr_core_layout.png)
