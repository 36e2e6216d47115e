# dabchick-ref

dabchick-ref is a 1.2 V bandgap reference hard macro for IHP SG13G2 on a 3.0 V to 3.6 V supply, built from sg13_hv MOS, npn13G2 and rppd. Its core sums a scaled VBE and a PTAT voltage, and two small currents bend VREF(T) so that dVREF/dT crosses zero three times between -40 C and 125 C (multiple-point curvature compensation, after the article "Bandgap Reference Design by Means of Multiple Point Curvature Compensation", section 4). One 27 C trim of R2 sets VREF. The macro has a start-up kicker, a power-down pin, a six-bit trim ladder and an analog test multiplexer behind 1.2 V to 3.3 V level shifters.

Every analog block is transistors. bgr_core is drawn in Magic Tcl (`layout/bgr_core.tcl`), and every bench of the macro simulates its extracted netlist; the other leaves are schematics. The serial test register (`rtl/bgr_testreg.sv`) has its Icarus testbench, goes through the kit's stock OpenROAD flow, and drives the level shifters in bgr_top. In the macro bench its RTL runs in Icarus inside ngspice (d_cosim, `cells/bgr_testreg_cosim.spice`), the fallback of the plan, because the synthesised netlist at transistor level stopped that bench's transient (see the design notes). The Python model (`model/bgr_model.py`) takes its parameters from block benches of bgr_core, bgr_inject and bgr_extract and is compared with the macro's VREF(T) at every corner. `signoff/pending` lists every open item.

## Block diagram

```
 vdd ──┬────────────┬─────────────┬──────────────┬───────────────┐
       │ vg, vcp    │             │              │               │
  ┌────┴────┐  ┌────┴─────┐  ┌────┴─────┐   ┌────┴─────┐    ┌────┴─────┐
  │ startup │  │ bgr_core │  │  inject  │   │ extract  │    │ testmux  │── atest (20 pF)
  │ kicker, │─►│ Q1 Q2 Q3 │◄─│ P2 R3 Qa │   │ N1 R4    │    │ hv TGs,  │
  │ pd      │  │ R1 R2    │  │ Qb Pd Pm │   │ replica  │    │ PTAT leg │
  └─────────┘  │ op-amp   │◄─┴──────────┘   └────┬─────┘    └────▲─────┘
               │ mirrors  │◄──── Ia into X       │ Ib out of Q2  │ sel_*, comp_off (3.3 V)
               └─┬──────┬─┘◄─────────────────────┘          ┌────┴─────┐   ┌───────┐
       vref ◄────┘      └──── r2a, r2b ◄── trim ladder      │ 4 level  │◄──│ lvok  │◄─ vdd_lv, pd
                                          trim<5:0> (3.3 V) │ shifters │   └───────┘
                                                            └────▲─────┘
                                    bgr_testreg (1.2 V) ◄── tclk, tdi, tload, rst_n
```

| Leaf (cells/) | Function |
|---|---|
| bgr_core | Q1, Q2 and Q3 as 12, 96 and 4 unit npn13G2 (1:8), Q3 as a VBE multiplier, R1 and the fixed part of R2 from one rppd unit, cascoded PMOS mirror legs, folded two-stage Miller op-amp with a 648 um2 input pair and an rppd load, power-down switches; drawn |
| bgr_startup | pulls vg and vcp down, charges the op-amp's sink gate nb, and holds the op-amp's first-stage output o1 at vdd, while a cascoded unit copy of I_PTAT is below half an uncascoded copy; makes pd_b |
| bgr_inject | Ia into X above a knee where a mirrored 1/32 of I_PTAT meets VBE across R3 (npn13G2 clamp and PMOS mirror); comp_off steers Ia to vss |
| bgr_extract | Ib out of Q2 below a knee where a mirrored 1/24 of I_PTAT meets VBE across R4 (replica-gated NMOS); comp_off feeds Ib from vdd |
| bgr_trim | six binary rppd segments of R2, each shorted by an hv NMOS switch |
| bgr_lvok | holds every level shifter off while pd is high or vdd_lv is below about 0.6 V |
| bgr_ls | 1.2 V to 3.3 V level shifter, four instances |
| bgr_testmux | three hv transmission gates onto atest and a PTAT leg that runs only while selected |

The leaves are xschem schematics. `cells/bgr_top.spice` is hand-written SPICE that joins them (`bgr_macro`), ties the op-amp output to the mirror gate line (`bgr_analog`, with the level shifters' 1.2 V inputs as pins), and adds the test register (`bgr_top`). The macro bench simulates bgr_top. The other benches simulate bgr_analog with those inputs held low through 1 kOhm, as the register holds them in reset, so the register's simulator does not run in them. `cells/bgr_core.sch` is written by `scripts/schematic_core.py`, and `cells/bgr_ls.sch` and `cells/bgr_lvok.sch` by `scripts/schematic_ls_lvok.py`. The other schematics are hand-written text.

## Layout

![bgr_core as drawn](doc/bgr_core_layout.png)

`make layout` draws bgr_core from `layout/bgr_core.tcl` into build/layout/bgr_core.gds (38471 um2, 273.3 um by 140.8 um). The MOS of the mirror and the op-amp face one routing channel from above, and the npn array and the resistor rows face it from below. The mirror legs are interdigitated A B C C B A, the op-amp's loads and sinks are A B B A quads between dummies, and the input pair is a cross-coupled quad with dummy fingers and a substrate ring. The npn units form a 9 by 18 array with a ring of dummies (collector and emitter on vss, base open; see the design notes, "Newton and the dummy npn units"), Q1's 12 units in its centre, Q3's 4 units at the corners of the active units, Q2 around them and substrate stripes inside. R1's units sit between the halves of R2, and Ra's between the halves of Rb, all joined alike on Metal1, with y forced and sensed at R1's top head and R1's foot joined to Q2 on a TopMetal1 strap. `make extract` writes the netlist that the macro's benches simulate. The picture is written by `layout/picture.py` (`make doc/bgr_core_layout.png`).

`make rc` extracts bgr_core with wire resistance outside CI, prints the wiring in series with R1, R2, Ra and Rb and runs tc at tt on that netlist with the metal's temperature coefficient on every wire (doc/runs/rc_wiring.txt). CI extracts capacitance only.

## Pins

| Pin | Domain | Function |
|---|---|---|
| vdd, vss | 3.0 V to 3.6 V | supply and ground |
| vdd_lv | 1.08 V to 1.32 V, or absent | level-shifter inputs |
| pd | 3.3 V CMOS | high powers the macro down, the falling edge enables it |
| trim5 to trim0 | 3.3 V CMOS, static | R2 trim code, a set bit shortens R2, 100000 is mid range |
| vref | analog out | 1.1965 V after trim at 27 C, 5 pF load, about 100 kOhm output resistance, DC load at most 0.9 nA |
| atest | analog | test pin, 20 pF, open after reset, in power-down and with vdd_lv absent |
| tclk, tdi, tload, rst_n | 1.2 V CMOS | serial test interface (see the datasheet for the register map) |

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit dda876a on 2026-12-26 with HOME an empty folder, which ended SIGNOFF PASS on both configurations in 14.1 minutes on 8 cores, except where a row names another run. bgr_core is simulated from its extracted layout in every row (build/extracted/bgr_core_selft0.spice); the other leaves are schematics, and the test register is its RTL (d_cosim). signoff labels these rows "on the schematic", because only bgr_core of the configuration's cells has a layout. The trim target is 1.196496 V, the typical corner's VREF at 27 C with code 100000 on the extracted core.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Box coefficient after trim (ppm/C) | 30 at tt, 50 at corners | 2.35 (code 32) | 1.51 (code 41) | 4.35 (code 27) | met |
| Box coefficient, 20 trimmed mismatch samples (ppm/C) | 100 | worst 24.84, codes 13 to 46 | | | met |
| Zeros of dVREF/dT | 3 (stretch) | 4 | 4 | 2 | met at tt; two of the four come from a 1.8 uV step that the start-up cell's leakage makes near 27 C (design notes, "Curves from a neighbouring solution") |
| Box coefficient with Ia and Ib off (ppm/C) | reported | 9.70 | 10.85 | 10.24 | |
| Start-up from pd to 0.1%, 5 pF, code 100000, pd falling 0.5 us after the supply ramp (us) | 10 | 4.32 | 4.65 | 4.26 | met; worst crossing 5.14 |
| Start-up from a dead core, supply up (us) | 10 (project) | 7.39 | 8.98 | 6.32 | met; worst crossing 9.06 |
| Start-up from a 1 us supply ramp, pd low (us) | 10 | 3.60 | 4.37 | 4.06 | met; worst crossing 4.73 |
| VREF peak after the enable edge, 5 pF, from a full power-down (V) | 1.32 (project) | 1.201 | 1.204 | 1.203 | met; 1.222 worst crossing |
| VREF peak out of a dead core (V) | 1.32 (project) | 1.197 | 1.202 | 1.191 | met; 1.206 worst crossing |
| VREF peak after a 1 us supply ramp from every node at 0 V (V) | 1.32 (project) | 1.199 | 1.204 | 1.217 | met; 1.217 worst crossing, 1.220 after a 1 ms ramp |
| Kicker sense below vdd while running (V) | 0.2 (project) | 0.092 | 0.076 | 0.120 | met at every crossing |
| PSRR at 10 kHz (dB) | 40 | 51.6 | 51.0 | 51.5 | met; 46.0 to 57.4 over the crossings |
| VREF output resistance (kOhm) | reported | 97.8 | 108.1 | 88.8 | 108.1 worst over the crossings |
| Supply current (uA) | 50 | 30.7 | | | met; 22.2 to 44.1 over the crossings |
| Power-down current at 125 C (uA) | 0.5 | | | 0.0090 worst | met |
| Phase margin, 5 pF (deg) | 45 | 63.7 | 66.3 | 58.7 | met; 56.7 to 69.0 over the crossings |
| Loop crossover, 5 pF (kHz) | 400 at slow_cold (design target) | 904 | 933 | 825 | met; 629 lowest over the crossings |
| Op-amp offset, sigma of 100 samples (mV) | 0.5 | 0.456 | | | met; 0.465 over 300 samples (`make offset300`) |
| VREF before trim, sigma of 100 samples (mV) | 7.2 (stretch) | 8.08 | | | missed, listed; 9.18 over 300 samples |
| VREF of the whole macro, test words entered serially (V) | 1.14 to 1.26 | 1.1965 | 1.2018 | 1.1909 | met, every test-mux check passed |
| Output noise, 10 Hz to 100 kHz, from .noise (uVrms) | 200 (stretch) | 149 | 133 | 171 | met |
| Model against the transistors' VREF(T), code 100000 (mV) | 0.5 | 0.033 | 0.023 | 0.034 | met (model and extracted core) |
| Model's box coefficient after its own trim (ppm/C) | 10 (project) | 2.47 | 1.32 | 4.80 | met (model) |
| Test register bench failures, unknown outputs after reset | 0 | 0, 0 | | | met (RTL in Icarus) |
| Register flow: worst slack, routing violations | 0 ns, 0 | 0.165 ns (hold, fast corner), 0 | | | met |
| VREF of the drawn core alone (V), `signoff/bgr_core.toml` | 1.14 to 1.26 | 1.1971 | 1.2001 | 1.1899 | met, with DRC and LVS (38471 um2) |

The datasheet, doc/datasheet.md, gives these figures as a user would read them, with the curves.

## Use on a fresh machine

Install the Python packages that the benches and the model use:

    python3 -m pip install -r requirements.txt

Run the macro at the typical corner, printing the trimmed VREF, its box coefficient and the whole-macro bench:

    make tt

Run the tests of the project's own measurement code:

    make test

CI runs `bash .ci/run`, which installs the Python packages, netlists the schematics, draws and extracts bgr_core (`make layout extract`), runs `make test` and then `signoff run` on every configuration in `signoff/`. `make extract` writes build/extracted/bgr_core_selft0.spice, Magic's netlist of the drawn core with selft=0 on every npn13G2 as in the schematic, and every bench of signoff/bandgap.toml simulates the core from it. `make units` runs the leaf testbenches in benches/unit at the three corners, `make r7` writes its recorded run in doc/runs, and `make datasheet-plots` draws the datasheet's curves from the run folders of the last `signoff run` (or `SIM=folder`).

## Verification

The project needs `signoff`, the sign-off tool installed on these machines, with ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/bandgap.toml` runs every bench of `benches/` at the corners of the locked limits (tt, slow_cold and fast_hot) and the 20 mismatch samples, and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

| Bench | Deck or command | Figures |
|---|---|---|
| tc | benches/tc.py: binary trim search at 27 C, then single operating points every 5 K from -40 C to 125 C and at 27 C with Ia and Ib on, and every 10 K with them off (not for mismatch samples); each point's Newton starts from its neighbour's solution, and a point where Newton alone fails starts afresh | box_ppm, zeros, box_off_ppm, code, vref_trim_v |
| offset | benches/offset.sp: settled power-up transient at code 100000 | offset_mv (x - y), vref_v before trim |
| startup | benches/startup.sp | settle_us, vref_peak_v |
| dead | benches/dead.sp: transient from a forced dead core, supply up and pd low | dead_vref_v, dead_settle_us, dead_peak_v |
| ramp | benches/ramp.sp: pd low, vdd ramped in 1 ms and in 1 us | ramp_slow_us, ramp_fast_us, ramp_slow_peak_v, ramp_fast_peak_v |
| psrr | benches/psrr.sp, run by benches/seeded.py from every net of a first operating point | psrr_10k_db, vg_track_db, rout_kohm, sense_headroom_v, kick_v |
| supply | benches/supply.sp | idd_ua, ipd_ua |
| loop | benches/loop.sp, Tian probe between vgo and vg, run by benches/seeded.py | pm_deg, ugf_khz |
| macro | benches/macro.sp, test words entered serially through the register (benches/macro_words.sp, written by scripts/serial_words.py), vdd_lv removed with a select set | vref_v, printed only if every test-mux check passes |
| noise | benches/noise.sp, run by benches/seeded.py | vn_uvrms |
| core | benches/core.sp in signoff/bgr_core.toml: the drawn core with its start-up cell and the ladder at code 100000 | vref_v |
| logic | benches/logic.py: Icarus runs the self-checking testbench benches/logic/bgr_testreg_tb.sv of the test register | failures, x_after_reset |
| model | benches/model.py: core bench (bgr_core among its neighbours, Ia and Ib steered off), injector and extractor benches on the core's bias, the Python model (model/bgr_model.py), and the whole macro's single operating points at code 100000 every 10 K from -40 C to 125 C | err_mv, model_box_ppm, model_code, model_vn_uvrms |
| flow | benches/flow.py: the stock OpenROAD flow of the kit on bgr_testreg (flow/config.mk, flow/bgr_testreg.sdc), then OpenSTA at the slow and fast library corners with a 5% derate | worst_slack_ns, drc_violations |

Planted faults check that sign-off catches a designer's slip: `tests/faults/q3_corner_column.patch` puts the right-hand Q3 units of the layout into the dummy ring (caught by LVS), `tests/faults/startup_sink_unit.patch` draws the start-up sink as a whole mirror unit (caught by the supply current row), `tests/faults/testreg_long_word.patch` lets the test register load a word with extra bits in front (caught by the logic bench), and `tests/faults/inject_r3_width.patch` draws R3 of the injector in the core's rppd width, so Ia never starts (caught by the model's box coefficient, row model_tc).

The project writes no check of its own for the kit's LU.b rule or the wide-metal spacing rules, because signoff's DRC runs the kit's KLayout deck, which holds them. Of the cells only bgr_core is drawn, so that DRC has run on bgr_core alone (`signoff run signoff/bgr_core.toml`).

`make crossings` runs every unit testbench once at the crossings of the specification's ranges (doc/runs/crossings.txt), `make model-records` records the model's trimmed box coefficient over 1000 mismatch draws beside tc's 20 samples, and its output noise with the main contributors (doc/runs/model_records.txt). `make f3` records the sigma of the trimmed box coefficient with one block's mismatch at a time (doc/runs/f3_attribution.txt), `make offset300` records the 300-sample offset run (doc/runs/offset_300.txt), and `make trim-yield` reads the tc runs of the last sign-off and that record and writes the codes that 3 sigma of the spread before trim needs at each corner (doc/runs/trim_yield.txt).

Python packages come from PyPI (`requirements.txt`), and `.ci/run` installs them.
