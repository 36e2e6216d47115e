Design notes
============

Each note gives a failure met while the first cut was built, its cause and its fix. Figures are from ngspice runs of the schematics at the corner named.

Core flat point
---------------
The first output leg (R2/R1 of 7.5, Ra/Rb of 0.14) rose by 0.14 mV/K at tt, 117 ppm/C. The PTAT term was too large for the kit's VBE slope. R1 became 11.55 kOhm and Ra/Rb 0.17, which made the uncompensated curve flat near 35 C at 1.198 V (13 ppm/C).

Second DC solution at full current
----------------------------------
With the op-amp's second stage loaded by an NMOS sink mirrored from vg, the operating point at -40 C converged to VREF = 3.17 V with vg at 0.74 V. The sink and vg form a positive-feedback loop: a lower vg gives more sink current, which pulls vg lower, and at the rail the sink beats the PMOS stage. The load is now an rppd resistor (590 kOhm) with an NMOS that opens it in power-down. The same change removed the operating-point failures at 125 C.

Power-down current through the load
-----------------------------------
The resistor load drew 5.6 uA in power-down, because vg is pulled to vdd there. MRL, an NMOS in series with the load on pd_b, brought the power-down current back to leakage (0.7 nA at 125 C, tt).

Long hv MOS devices
-------------------
An hv NMOS with L = 100 um returned NaN from the PSP model and stopped every operating point. Every device stays at or below L = 50 um, and weak devices are made narrow rather than longer.

npn13G2 self-heating
--------------------
With the model's self-heating on, the operating point of the core at 125 C failed in gmin and source stepping. At 3.5 uW an npn13G2 unit heats by about 0.05 K (rth near 13 kK/W), so every npn13G2 carries selft=0. xschem's symbol drops that attribute, so each instance overrides the symbol's format.

Hot-end injector
----------------
A PMOS P1 gated one replica VSG below x cannot be built with hv devices. Their threshold (0.6 V to 0.8 V) exceeds VBE at 125 C (0.58 V), so the gate would have to sit below vss. The injector now compares the mirrored current with V(n)/R3 on an npn13G2 diode (Qa), and Qb with a PMOS mirror returns the excess into x as Ia. No MOS threshold enters the knee.

Floating node with the compensation off
---------------------------------------
The first injector switched its mirror off at the top with comp_off, which left node n and the mirror's inner node floating. The operating point then failed in every stepping method. comp_off then shorted n to vss with an NMOS. That fix left other nodes floating and was replaced (see "Compensation off by steering" below).

Injector avalanche
------------------
Qb's collector sat one VSG below vdd, about 2.7 V above its emitter against the card's vce_max of 1.6 V, and the model's avalanche multiplied Ia with the supply (about 2 mV of VREF per volt at 125 C, by hand). An NMOS cascode on vcp (Nc) now holds Qb's collector near 1.2 V.

Extractor replica current
-------------------------
The extractor's replica bias (25 nA to 41 nA) always flowed into q2, and above the knee N1 conducted backwards with the replica's gate voltage, so Ib was negative over the whole range. The replica bias is now 10 nA, and a matched mirror (P6, N6, N7) draws it back out of q2. R4 was retuned from 4.6 MOhm to 3.9 MOhm for the cold knee. The unit bench (benches/unit/extract.sp at tt) now gives Ib of 26 nA out of q2 at -40 C and a knee near -14 C. Above the knee N1 still conducts backwards, 12 nA at 27 C and 17 nA at 125 C into q2, which the trim and the tuning of R3 and R4 absorb at tt but which is not yet understood at the corners.

Sweep accuracy
--------------
At ngspice's default reltol of 1e-3, VREF alternated by 250 uV between neighbouring points of a temperature sweep, which is more than the whole compensated curve. Every DC and AC bench uses reltol=1e-5, vntol=1e-8 and abstol=1e-12. reltol=1e-6 fails to converge at 125 C.

Sweep jumps and unsettled knee nodes
------------------------------------
The DC temperature sweep of the whole macro at slow_cold jumped by up to 2 mV between neighbouring points, which counted dozens of zeros and gave 103 ppm/C. At single sweep points Newton failed on a singular matrix at nodes where an rppd resistor carries no current (the idle PTAT leg of the test multiplexer, the Miller resistor's node cz). ngspice then fell back to gmin and source stepping and to a transient operating point, which left node n of the injector (3.3 MOhm) unsettled by up to 40 mV. A 1 TOhm shunt on every node (ngspice's rshunt, in the [spice] options of the sign-off configuration) keeps the matrix regular, and the sweep at slow_cold is now smooth (4.3 ppm/C). The shunt draws 1.2 pA from vref and changes the current in R3 by 3 ppm. The same change let the whole-macro transient at slow_cold pass the removal of vdd_lv, where it had stopped with "timestep too small".

Kicker on at the fast corner (closed by the rework below)
--------------------------------------------------------
At ff, 3.6 V and below about -28 C, the start-up pull-down MNL (0.5/50 um with the full supply on its gate) sinks more than the sense device's I_PTAT, so s falls, the kicker turns on and pulls the loop off balance (VREF +34 mV at -40 C). This gives the 171 ppm/C at fast_hot. Three fixes were tried, each with the three tc corners run through the whole macro.

- A sense device of two units (16/2 um) removed the fault at fast_hot (13 ppm/C before trim), but the initial operating point at tt then failed in gmin and source stepping, and psrr and loop at slow_cold lost their operating point.
- Three stacked pull-downs (about 1 uA) kept tt and slow_cold at 2.0 ppm/C and 4.3 ppm/C and start-up within 3.6 us, but the sweep at fast_hot lost its operating point.
- A pull-down gated from vcp instead of pd_b removed the fault in the sweeps, but the enable transient at slow_cold stopped with "timestep too small" at the pd edge.

The start-up cell was then reworked (see "Start-up kicker rework").

Trim range under mismatch (first cut)
-------------------------------------
In 11 of the 20 mismatch samples of tc_mismatch the trim search ends at code 000000 or 111111, with VREF at 27 C up to 35 mV from the target (1.233 V at code 111111). The spread before trim is therefore much larger than the 3.7 mV sigma of the offset budget. The largest contributors are not identified yet. The small subthreshold mirrors of the curvature cells (1/8 um, 0.5/50 um and 2/4 um devices at 10 nA to 150 nA) are the first suspects.

Trim ladder switches
--------------------
The closed switches of the first cut's ladder (66 um each) added up to 268 Ohm at ss, 3.0 V and 125 C, 0.31% of R2, against a budget of 0.06%. The hv NMOS has an on-resistance of about 3.2 kOhm um there, with its source near 0.8 V. Each switch is now 440/0.45 um in 80 fingers, and the six closed switches of code 111111 add 43 Ohm (0.049% of R2) at ss, 3.0 V, 125 C, and 0.059% at the worst crossing, ss with bcs passives at 125 C (benches/unit/trim.sp through scripts/spice_run). Their leakage at 125 C is 0.075 nA, and the phase margin at fast_hot stayed at 47.9 deg.

Start-up pull-down strength
---------------------------
MNL was meant to sink about 1 uA, but a W/L of 0.01 with the full supply on its gate sinks about 3 uA. This cost 3 uA of supply current and caused the fast-corner fault above. The rework removed MNL.

Testbench traps
---------------
- A failed ngspice measure keeps its old value, so every measure that another line uses is checked, and helper measures are printed to /dev/null because ngspice prints every measure as a figure.
- ngspice's echo drops commas.
- A measure name of 20 characters or more runs into its "=" in the log.
- A loop variable named temp in a control block clashes with the temp option.
- The power-down operating point of the macro converges only through ngspice's transient fallback, and an .ic on atest is lost that way. The macro bench charges atest with a tester current pulse instead.

Start-up kicker rework
----------------------

The kicker compares two currents that are both mirrored from vg. MS, one 24/6 um unit of the core mirror, carries a copy of I_PTAT into s through the cascode MCS (8/1 um on vcp). MR, a 6/6 um quarter unit, feeds the NMOS mirror MND and MNS (4/8 um in two fingers), which sinks half of an uncascoded unit's current from s. A weak leg (MW1 and MW2, two 0.15/50 um PMOS on pd) adds 0.1 uA to 0.35 uA to the sink, so a dead core with vg at vdd still pulls s low and the kicker fires. A core whose cascode gate vcp is still near vdd also keeps s low, because MCS then starves the sensed leg (see "Kicker released before the cascodes opened"). benches/unit/startup.sp gives the ratio of sink to sensed current at each crossing in doc/runs/crossings.txt. The notes below give the failures met while the first rework was built.

Sense devices of the old unit
-----------------------------
The unfinished attempt sized MS at 8/2 um and MR at 2/2 um, the unit of the first cut. The core's mirror unit is now 24/6 um, and a sense device of another length does not copy I_PTAT over the corners. MS and MR now use the core's length (24/6 um and 6/6 um).

Kick too strong for the loop
----------------------------
With the first cut's kick devices (1/1 um, about 260 uA) the sense released vg only after it had fallen to about 1.8 V, because s and the NOR take some 10 ns to respond. The core then overshot, and within about 1 us the op-amp drove vg back to within 0.3 V of vdd, so the kicker fired again. At tt and at ff, -40 C the enable transient stopped with "timestep too small" in Q1, while vcp was pulled to 0 V and x was driven to -0.6 V. A 1/4 um kick (about 60 uA) settled at most crossings but locked into a relaxation oscillation at ff, -40 C, 3.6 V (218 kicks in 40 us, VREF 0.41 V). MKG and MKC are now 0.5/10 um (about 15 uA), so vg falls by a few V/us and the sense releases it near its threshold. A 0.5/20 um kick settled more slowly (8.3 us at ff, -40 C, 3.6 V).

Re-kicks at the cold fast corner
--------------------------------
With the 0.5/10 um kick the core still collapses after the first kick at ff, -40 C, 3.6 V, and the kicker fires four more times before VREF settles (6.9 us against the 10 us limit). The loop, not the release threshold, drives vg back up. An extra sink of 0.15/50 um gated by k, which raised the release threshold to about 2 uA while kicking, still gave four kicks and 6.6 us, so it was not kept.

Operating point with the unit arrays
------------------------------------
With Q1, Q2 and Q3 built from unit instances, the operating point of the powered-down macro fails at tt and at ff, -40 C in Q1, in source stepping and in the transient fallback. It also fails with every source at 0 V. The start-up and supply testbenches now ramp vdd from 0 V in power-down over 0.5 us and skip the operating point (uic), with the enable edge at 1 us as before. The psrr operating point failed at ss, -40 C. A .nodeset near the running core (vg at vdd - 1.0 V, vcp at vdd - 1.35 V, VREF at 1.2 V, x and y at 0.65 V) lets it converge at every corner and crossing. The nodeset only starts Newton, so the bench still prints the sense headroom and k of the solution it found.

PSRR and the operating-point tolerance
--------------------------------------
At tt the psrr figure came out at 45.1 dB or 43.5 dB at 10 kHz (75.5 dB or 49.2 dB at DC) depending on where Newton started, with VREF 16 uV apart, which is inside reltol=1e-5. With reltol=1e-7 both starting points give 44.5 dB at 10 kHz and 53.3 dB at DC. The figure at 10 kHz is therefore known to about 1.5 dB. The lowest crossing, ss, 125 C, 3.0 V, gives 40.9 dB against the 40 dB limit.

Kicker held off by the op-amp (closed by MKO, below)
----------------------------------------------------
At tt, -40 C the first operating point of the psrr bench converged to a second solution: VREF at 0 V, s at 0 V, k at vdd, vcp at 0.5 V and vg at 2.98 V. The op-amp's first-stage output o1 sits at 0.37 V there, so MPS sources more than the 15 uA of MKG and holds vg near vdd while the kicker stays on (35 uA from vdd). The AC sweep's own operating point gave 46.8 dB at 10 kHz, in line with the neighbouring crossings, so it most likely found the running core. ngspice does not show which state that operating point took, so a psrr figure could come from the stuck state unnoticed. No transient reached it (enable edge, 1 us and 1 ms supply ramps at every corner and crossing). In the enable runs o1 starts at vdd, because MD3 precharges it in power-down. A kick that always beats MPS needs an estimated 70 uA (by hand, MPS at full gate drive), which brings back the re-kick oscillation described above. The kicker therefore still needs a way to hold the second stage off while it kicks, or a kick into a node other than vg.

Unit arrays and the drawn core
------------------------------
The notes below were met while Q1, Q2 and Q3 became arrays of unit instances, the op-amp was sized for offset, and bgr_core was drawn. Runs are ``signoff sim signoff/bandgap.toml BENCH`` at the corner named, on the schematic unless the extracted core is named.

No operating point at -40 C with 112 unit npn13G2
-------------------------------------------------
With Q1 to Q3 as 112 instances and every rppd resistor as a chain of units, the startup bench at slow_cold stopped at its first time point ("trouble with xq1_1") and every bench with an operating point failed at slow_cold in gmin stepping, source stepping and the transient fallback. In power-down the diode tops x and q2 and the folding nodes fa and fb were held by nothing but 108 off npn units. MD7 to MD10 (1/0.5 um on pd) now hold them at vss, which let the startup bench settle at slow_cold (3.38 us). The enabled operating point still needed help: the [spice] options skip gmin stepping (gminsteps=0) and the benches with an operating point carry a .nodeset near the running core.

Loop margin with the larger input pair
--------------------------------------
The 648 um2 pair and the longer folding sinks and loads cut the phase margin at tt from 78 deg to 25 deg. A sweep of variants showed both the pair and the sinks to matter, and the load mirror's pole moved onto the crossover with L = 16 um (20 deg at fast_hot). The Miller capacitor grew from 25 um to 30 um a side and the nulling resistor from 26 kOhm to 180 kOhm, above 1/gm of MPS, so its zero leads the phase at the crossover (70 deg at tt, 75 deg at slow_cold, 60 deg at fast_hot on the schematic). The loop bench also resets the circuit before each AC run: started from the last solution, source stepping failed and the transient fallback gave a different operating point and a wrong margin.

False solutions in DC temperature sweeps
----------------------------------------
The DC temperature sweep of the whole macro took false solutions. With Ia and Ib off, VREF alternated by 4 mV to 40 mV between neighbouring points, and with a .nodeset in the deck the compensated curve did the same. Tighter tolerances, other pivoting, more iterations and finer steps (down to 0.25 K) did not help, and ngspice accepted the points without a warning. Under mismatch the compensated sweep gave VREF from -0.69 V to 1.21 V in one sample, which the tc bench caught by comparing the sweep with single operating points at -40 C and 125 C. Single operating points from a reset circuit agreed with each other, so tc now solves every point of a curve on its own (5 K steps and 27 C) and reads VREF from a power-up transient at that temperature, once it has settled to 10 uV, where a point finds no operating point.

Compensation off by steering
----------------------------
With comp_off, the cells shorted the injector's knee node and the extractor's gate node to vss. This left high-impedance nodes (the Ia mirror's diode node, Qb's collector) near a threshold, and Pm leaked up to 100 nA into x. Both cells now keep running with comp_off set: Ia goes to vss through Ndump instead of into x through Non, and Ib comes from vdd through Pdump instead of from q2 through Non. The extractor's replica current and its return mirror run in both states, so comp_off removes only Ia and Ib. Pdump is weak, because it shares its gate with Non and both conduct during an edge of comp_off_b (see "Charge from Pdump at the comp_off edge").

Knees after the change to unit arrays
-------------------------------------
With 96 units in Q2, VBE of q2 is about 64 mV lower than with 8, and the extractor's knee fell below -28 C (benches/unit/extract.sp with the stand-in at Q2's current density). R4 went from 7500 um to 6300 um (knee near 0 C, Ib 43 nA at -40 C). The injector's knee sat at 37 C with 74 nA of Ia at 125 C, which raised the whole hot half. R3 went from 6500 um to 5400 um and Pd:Pm became 3:2 (knee near 68 C, Ia 35 nA at 125 C). tc at tt went from 18.9 ppm/C to 4.2 ppm/C.

Second DC solution with the kicker on
-------------------------------------
Single operating points at tt landed at some temperatures in a state with VREF at 0 V. With the core dead the op-amp has no bias, its first-stage output o1 settles near 0.4 V, and the second stage MPS sources more than the 15 uA of the kick, so vg stays near vdd with k on. No transient reached this state. MKO (1/0.5 um PMOS in bgr_startup, gate on the sense node s) now holds o1 at vdd whenever s is low, so MPS is off while the kicker runs. o1 became a port of bgr_core and bgr_startup. After the change no single operating point of tc at the three corners gave VREF below 1 V.

Op-amp offset
-------------
The first sizing of the op-amp for offset (pair 36/9 um, four devices, sinks 10/30 um, loads 2/8 um) gave 0.62 mV sigma over 100 samples at tt, above the 0.5 mV of the specification. The pair's W/L was raised to 16 (72/4.5 um, same area), which raises its gm and lowers the share of the sinks and loads, and gave 0.47 mV. Longer loads (2/16 um) were tried as well, but took the phase margin at fast_hot to 20 deg.

Self-heating lost in extraction
-------------------------------
Magic's netlist of bgr_core has no selft=0 on the npn13G2 units, so the kit's default self-heating applies, which the schematic switches off. layout/selft.py writes a copy of signoff's extraction with selft=0 on every npn13G2, which the configurations name as the extracted netlist, and signoff's own extraction cannot carry it, which is listed as a tool item. The copy was first made because no operating point was found with the default self-heating. On the netlist with open dummy bases that failure was not reproduced: the core bench at the three corners and the supply bench at tt and slow_cold with their crossings converge with selft=0 on every unit, on the active units only, on the dummies only and on none, and VREF moves by 0.1 mV between them (signoff sim with core_extracted set to each variant, run while the core was redrawn). The earlier text blamed the dummies, which these runs do not support.

Phase margin on the extracted core
----------------------------------
With the pair at W/L 16, the extracted core first gave 44.8 deg at fast_hot. Removing capacitance from single nets in copies of the extraction showed o1 (with the 180 kOhm nulling resistor) and da to cost most of the margin, because o1, vgo and da ran about 300 um side by side on Metal4. Moving MD1, MD3 and MD4 beside the load and reordering the tracks took fast_hot to 47.9 deg. A larger Miller capacitor (34 um a side) was tried, but the layout's straps do not follow the capacitor's size, so LVS and DRC failed, and it was not kept.

Layout rule errors from the kit's generator
-------------------------------------------
The generator's gate pads on the 0.5 um devices (MD1 to MD10, MRL) are under the Metal2 minimum area (M2.d), so the script lengthens them. A Metal1 strip joining the guard rings came within 0.185 um of the gate pads (M1.e), so the strip now sits 0.3 um below the rings and touches them only at their corners.

Charge from Pdump at the comp_off edge
--------------------------------------
With Pdump at 0.5/10 um, the macro bench's transient stopped with "timestep too small" at 185 us, the falling edge of comp_off, at tt and slow_cold. As Pdump turned off, the charge of its 5 um2 channel was released onto ib, which rose to 4.6 V, above vdd, and the step could not follow it. Pdump is now 0.5/2 um. It is still weak against Non, and the macro bench runs through at tt, slow_cold and fast_hot (``signoff sim signoff/bandgap.toml macro``, every check passed).

VREF while comp_off is toggled
------------------------------
The macro bench sets comp_off at 155 us and clears it at 185 us while the core runs. VREF moves by at most 16.3 mV at tt, 35.0 mV at slow_cold and 7.3 mV at fast_hot after an edge, and it is back within 5 uV of its value before the toggle about 10 us after the clearing edge (``signoff sim signoff/bandgap.toml macro`` at the three corners, figures comp_toggle_mv and comp_toggle_return_mv). The dip comes from the step of Ia and Ib into the loop, so comp_off is a test control, and VREF must not be used for about 10 us after it changes.

Operating points that took minutes
----------------------------------
The tc curves at slow_cold took 28 minutes of the CI run on the extracted core, most of the run's length. Where Newton and source stepping failed, ngspice's transient fallback with its default of 100 ns steps over 10 us and no ramp ran for minutes a point and then failed, and gmin stepping, tried next, found 30 of the 50 points it was given. Every operating point of tc and psrr now sets that fallback to ramp the sources over 5 us and run to 20 us in 20 ns steps (optran), and gmin stepping is no longer tried. tc at slow_cold then took 4.5 minutes with the same figures (2.72 ppm/C at code 41), and psrr at ff, -40 C, 3.6 V, which had found no operating point, gave 70.3 dB. Newton alone never converged on the macro, even from the exact solution as a nodeset or with 1000 iterations, so every operating point went through source stepping (about 2.5 s). The cause was found later in the dummy npn units (see "Newton and the dummy npn units").

Sources at zero after the ramped fallback
-----------------------------------------
With the ramped transient fallback, psrr at ff, -40 C, 3.6 V gave 70.3 dB at 10 kHz and 154 dB at 1 Hz, a rejection that fell by 20 dB a decade. The bench's operating point was the running core (VREF 1.194 V), but in ngspice every analysis that follows a ramped fallback in the same circuit runs with its sources at zero. A second operating point at 3.59 V returned 0 V on every node without a note, and the AC sweep linearised the unpowered macro, which passes vdd to vref through capacitance alone. psrr now resets the circuit before the AC sweep, which then finds its own operating point by the same steps (50.7 dB at 10 kHz, 72.1 dB at 1 Hz), and it gives no figure above 120 dB at 1 Hz. tc resets before every point, so each point is the first analysis after a reset.

Trimmed box coefficient under mismatch
--------------------------------------
The trim removes the errors of the npn units and rppd, which are PTAT, but not the constant errors of the core's MOS (op-amp offset, mirror legs), which it turns into a tilt. The box of a mismatch sample therefore follows the part of its code shift that the MOS cause, and the curvature cells add about 2 ppm/C at most (``make f3``, doc/runs/f3_attribution.txt). The small weak-inversion mirrors of the curvature cells, first suspected for F3, add nothing measurable.

Test register at transistor level
---------------------------------
The register was first synthesised by Yosys onto the kit's standard cells (66 cells, 22 flip-flops) and simulated at transistor level inside the macro bench. The transient stopped with "timestep too small" at tclk or tdi during the first or second word, at tt, also with the register alone on its rail, with Gear or trapezoidal integration, default tolerances, no rshunt, a 1 Ohm or 1 kOhm source and 2 pF on each input. A single flip-flop and 15 flip-flops on one clock ran through, so the cause was not found. The register alone also took 4 minutes for 70 us of the bench. The macro bench now runs the RTL in Icarus inside ngspice (d_cosim), the fallback that the plan allows, and bgr_top joins it to the level shifters.

Test register clocked twice through the bridge
----------------------------------------------
With an input bridge that has an unknown band (0.36 V to 0.84 V), every edge of tclk passed through the unknown state, and the RTL counted each rising edge twice, once into and once out of it. The count reached 15 on an 11-bit word and every word was rejected. The bridge now switches at 0.6 V with no unknown band. The RTL's reset also needs a falling edge of rst_n, because the simulator starts its registers unknown, so the macro bench starts rst_n high and pulls it low at 0.5 us.

Kicker released before the cascodes opened
------------------------------------------
The dead-core bench (benches/dead.sp: vg and vcp at vdd, o1, VREF and the core nodes at 0 V, supply up and pd low) took 12.2 us at tt and 12.6 us at slow_cold, 125 C, 3.6 V against the 10 us limit. The sense compared an uncascoded unit copy at vg with a quarter of it, so the kick stopped as soon as vg fell a threshold below vdd. In a dead core the Miller capacitor holds about vdd, and as the kick pulls vg down it drags o1 low, so the second stage holds vg near its running value. vcp was still near vdd - Vt, because MNV is fed from nb, which charges slowly, and the cascodes and the op-amp's tail barely conducted. MS now feeds s through the cascode MCS on vcp, and MNS sinks half of an uncascoded unit, so a core whose cascodes stay shut keeps s low and is kicked again. The dead core then starts in 5.6 us at tt and at most 7.5 us over the corners and crossings (``signoff sim signoff/bandgap.toml dead``), start-up from pd takes at most 6.2 us, and the supply current rises by about 1.4 uA. s now sits up to 0.12 V below vdd, and MKO at 1/0.5 um leaked enough into o1 to raise VREF by 0.2 mV at 125 C, so MKO is now 1/2 um.

lvok bench at ff and -40 C
--------------------------
benches/unit/lvok.sp stopped with "timestep too small" at 44.5 us at ff, -40 C, on its stand-in vg (a diode-connected PMOS on a behavioural source). The stall was numerical, at the falling edge of lsoff under trapezoidal integration: copies with the ramp end or vdd moved slightly ran through with the same trip points, and the cell behaved smoothly at the edge. The bench now uses Gear integration, as the macro benches do, and keeps abstol=1e-15 so that the fA power-down currents stay resolved.

Op-amp offset against the design target
---------------------------------------
With one group's mismatch on at a time (scripts/mismatch_groups.py, 40 samples at tt on the schematic), the PMOS loads, the NMOS sinks and the input pair give 0.33, 0.31 and 0.28 mV of offset sigma, and the rest of the op-amp almost nothing. Three attempts at the 0.4 mV target followed, each over 100 samples (doc/runs/offset_attempts.txt). Longer sinks alone gave 0.409 mV. Longer sinks and loads needed a larger Miller capacitor for the mirror pole of the loads, and gave 0.338 and 0.331 mV on the schematic and 0.387 mV on the extracted core. That capacitor took 3 to 5 dB off PSRR at 10 kHz, down to 40.75 dB at slow_cold, 125 C, 3.0 V, so the attempt was not taken. A Miller capacitor above 30 um a side must be drawn as several squares, because Magic's generator stops there. MPS scaled with longer loads lost its gm and the phase margin (20 to 29 deg), and loads narrower than 2 um gain nothing, because the kit's width sigma is absolute.

Loop margin at the crossings and the second offset attempt
----------------------------------------------------------
The first cut's loop had 47.0 deg on the schematic and 44.4 deg on the extracted core at fast_hot, 125 C, 3.0 V, against a design target of 55 deg at every corner and crossing (row loop_pm_crossings). A larger nulling resistor alone raised the hot margin but took the crossover up to the pole that Rz forms with o1, so the cold crossings at 3.6 V fell to 54 deg. Most of o1's capacitance was MPS's 64 um2 gate. MPS at a shorter L with the same W/L, 4 times that of MPLB, keeps its current and the zero systematic offset and moves that pole out. With MPS at 4/4 um and Rz of 9 units the lowest margin over tt, ss, ff, fs, sf, slow_cold and fast_hot at the crossings was 62.6 deg on the schematic, the crossover at slow_cold 873 kHz, and PSRR at 10 kHz rose by 1.4 dB.

That margin then paid for the offset. Sinks of 10/50 um (MNB a whole sink at 2 uA, MNV 5/50 um), loads of 2/12 um, MPS at 2/3 um and Rz of 11 units gave 0.454 mV of offset sigma over 100 samples at tt on the schematic, against 0.609 mV for the first cut on the same draw, with at least 55.5 deg and 43.3 dB at every corner and crossing. The Miller capacitor stays at 30 um a side, so PSRR keeps its margin. Loads of 2/14 um lost the margin (43.1 deg at fast_hot, 125 C, 3.0 V) to their mirror pole. The runs are recorded in doc/runs/offset_attempts.txt.

The loop bench now seeds o1 and, where source stepping fails, falls back to a ramped transient operating point as the psrr bench does. One crossing at -40 C still finds no operating point, and which one moves with the sizes. The stepping stops on a singular matrix at the open base of a dummy npn unit. A .nodeset on the op-amp's inner nets converges there, but those nets are not labelled in the drawn core.

Model of VREF(T)
----------------
The notes below were met while the Python model and its block benches were built (``signoff sim signoff/bandgap.toml model``).

- With tc's ramped transient fallback in the core bench, its .noise gave 195 uVrms against 163 uVrms at the same operating point, and its AC transimpedance from q2 to vref was 26 kOhm against 47 kOhm from two operating points. The noise run leaves that fallback out, and ngspice's default fallback and source stepping both give 163 uVrms.
- Even without it, AC and DC disagree: the AC transimpedance is 43 to 44 kOhm against 47 kOhm from DC, and it moves by 3% with reltol. Every .noise figure of the project, the macro's noise bench included, may carry a few percent of error. Not mended.
- At fast_hot and 10 C a measure of an expression of a current failed after the transient fallback, and the point was lost. The bench measures the currents and divides in Python.
- In a mismatch sample the injector bench found no operating point at -40 C and 0 C, where Qa carries almost no current. Nodesets on the cells' inner nodes let all 19 points solve.
- tc's coarse grid of 10 K stopped at 120 C, because 165 K is not a whole number of steps, so the mismatch samples and the uncompensated curves missed 125 C. The grid now adds both ends.

Newton and the dummy npn units
------------------------------
A single npn13G2 unit with collector, base and emitter on vss (selft=0, alone in a deck) took 666 iterations and source stepping to its operating point, at default tolerances as well as at the project's. The same unit with any one terminal left open converged in 6 to 28 iterations, and a unit with its terminals on a node held by 1 Ohm or by a source did not. Removing the parameters of the kit's VBIC model one at a time (a copy of the model in a scratch deck, not in the project) showed that dropping any of rci, vo or hrcf, the quasi-saturation of the collector, lets Newton converge. The 48 dummy units of the array's ring, all on vss, therefore made every operating point of the macro fall through Newton: from the exact solution of the external nodes as a .nodeset, Newton failed, source stepping took about 1000 iterations (2.5 s), and where that failed the transient fallback took about 7000 (11 s to 20 s). Without the dummies, the same .nodeset converged in 15 iterations.

The dummies now keep collector and emitter on vss and leave the base open (layout/bgr_core.tcl no longer draws the base strap of a dummy; the schematic, written by scripts/schematic_core.py, has the 48 units QD_1 to QD_48 with their bases on xschem's no-connect marker, and LVS matches). An open base sits between two junctions at zero bias and carries no current. The tc bench of commit 7381cd2, run on the new extraction at fast_hot, gave 4.44553 ppm/C and VREF 1.196246 V at the trim point, as in the CI run of commit fabad8a on the old one (4.44553 ppm/C, 1.196246 V); at tt the new bench gives 2.4641 ppm/C against 2.4649 ppm/C. The change moved the extraction's order of the npn instances, so the kit draws a different mismatch for each unit, and a mismatch sample of the same seed is not the same sample as before; the MOS and resistor draws are unchanged. A .nodeset on an open base brings the failure back, so the tc bench leaves those nets out of its seeds.

Curves from a neighbouring solution
-----------------------------------
tc now starts each point's Newton from the solution of the point before it (benches/tc.py): the trim codes from code 100000's solution at 27 C, and each point of a curve from the one 5 K or 10 K nearer 27 C. A seed holds only the named nets away from 0 V (about 80): ngspice's .nodeset costs each iteration time in proportion to the nodes it holds, 48 ms an iteration with the whole solution against about 1 ms without a .nodeset. The seeded run must converge in Newton alone, without source stepping or the transient fallback; where it does not, the point starts afresh as before and the rest of its branch follows afresh. At tt, 33 of the 35 points with Ia and Ib on converged from their neighbour in 20 to 55 iterations.

- The first point of a corner or sample came from ngspice's transient fallback, and there VREF was up to 10 uV off the operating point, because k1 of the start-up cell (between MK1 and MK2, held only by their leakage) and the open atest pin had not settled. Newton from that point's own solution settles it. Some points of the curves of the CI run of commit c423c8c carried the same error: at tt, 15 C stood 7.4 uV above its neighbours' line. The seeded curve at tt agrees with that run to 0.2 uV at 29 of 35 points; it differs by 7.4 uV at 15 C and by 2.1 uV at 25 C and -35 C, and the seeded points lie on a smooth path of k1 and atest.
- With the settled points, the curve at tt counts 4 zeros instead of 2. The two new ones come from a step of 1.8 uV between 25 C and 27 C, where k1 moves fastest (0.47 V to 0.54 V), so they are the start-up cell's leakage and not the curvature cells' work.
- Newton alone failed in some stretches of the hot end, even from that point's own solution: at tt from 95 C to 110 C, in mismatch sample 1 from 70 C to 125 C, and in the fast_hot curve with Ia and Ib off. Gmin stepping from the seed failed there as well; only source stepping found these points. The cause was not found. A seed extrapolated from the last two solutions was tried and failed where the plain neighbour converged.
- A failed step is tried once more through the temperature halfway before the point starts afresh, and once Newton has failed in a branch its fresh points are not settled. The model's core bench was given the same chain (commit a9bba7e): its points at fast_hot failed from the neighbour 10 K away but converged from their own solutions, and with the planted R3 fault Newton failed everywhere, so the faults' model runs took 347 s against 273 s. The core bench went back to its single run of fresh points; the model's macro curve uses tc's chain.
- In the CI run of commit 38f798b, the tc runs of the three corners and 20 samples took 1977 s together (the sum of each run's length) against 4321 s in that of commit fabad8a, and the spec rows 601 s against 1115 s. The runs of benches/tc.py outside signoff quoted in this section used the header and netlist of a signoff run folder and are not kept in doc/runs.

Offset transient
----------------
The offset bench spent most of its 22 s a sample in the start-up after its enable edge at reltol 1e-6 (3200 time steps). At reltol 1e-5 and with vdd ramped over 5 us while pd is low, it takes 1460 steps and 10 s, and the figures of samples 1 and 2 at tt moved by less than 1e-6 mV and 1 uV.

Options after the first on one .options line
---------------------------------------------
ngspice keeps the first value of an option that one .options line gives twice, and a later .options line overrides an earlier one. tc wrote the options of its power-up retry (Gear, reltol 1e-6, vntol 1e-9, abstol 1e-13) after its own reltol 1e-5, vntol 1e-8 and abstol 1e-12 on one line, and the model bench wrote them on a line before its solver's line, so both retries ran at the bench's tolerances with only Gear taking effect. The retries now write their options on a line of their own after the bench's (checked with ngspice's option listing in a scratch deck). The first cut of the seeded points in tc carried reltol 1e-6 the same way, without effect, and it was dropped: the seeded curves above are at reltol 1e-5.

Longer time steps in the supply and ramp benches
------------------------------------------------
The supply bench now takes time steps of at most 100 ns instead of 20 ns: at tt and at four crossings (tt 125 C 3.0 V, slow_cold -40 C 3.6 V, fast_hot -40 C 3.0 V and 125 C 3.6 V) its supply and power-down currents and VREF moved by less than 0.01%, in half the time. The slow ramp of the ramp bench was tried with steps of at most 1 us instead of 200 ns; its figures at three crossings did not move, but in the CI run of commit b3e0c4f three of its twelve crossings stopped at 0.2 ms on a time step too small at node n of the injector (3.3 MOhm), so it went back to 200 ns.


Wire in series with R1
----------------------
The first drawing of bgr_core joined R1's units by Metal3 hops through single vias and took y from the pair's gates. Its resistance extraction put 302 Ohm of wiring in series with R1 (2.61%) against 0.31% on R2, and tc at tt with the metal's temperature coefficient on each wire gave 38.3 ppm/C at code 17 instead of 2.46 ppm/C at code 32 (``make rc`` before the redraw, kept in doc/runs/rc_wiring_before.txt). R1 now sits between R2's halves with the same Metal1 joins and y is forced and sensed at R1's top head, which left 40.6 Ohm (0.35%), nearly all of it between R1's foot and Q2. That path now runs on a 4 um TopMetal1 strap from the foot to the centroid of Q2's tracks, with via arrays at both ends (4.7 Ohm of metal in series with R1, 0.044%, in doc/runs/rc_wiring.txt).

npn terminals in the resistance extraction
------------------------------------------
Magic's resistance extraction does not place the terminals of the npn13G2 units. It ties every unit to the node of its net's label, so the first redraw's figure for R1's foot was the wire to the q2 label at the end of the channel, a wire that carries no current. The x and q2 ports are now labelled on their buses over the centroid of Q1's and Q2's tracks, where the units' current gathers, so the extraction measures the path that the current takes from R1's foot to Q2. The column tracks inside the array are still not in the figure.

Contacts of the resistor heads
------------------------------
Magic rates a 1 um rppd head at 5.0 Ohm (three cuts at 15 Ohm), while the kit's card with postsim=1 leaves 4.5 Ohm to the extraction. The 0.5 Ohm difference appears at every head of R1, R2, Ra and Rb alike, 0.052% of R1 and of R2, so it cancels in R2/R1. layout/wires.py reports it apart from the metal.

Small-signal benches on the transient fallback
----------------------------------------------
psrr, loop and noise found their operating point through ngspice's transient fallback at tt and at the crossings, so some nodes (k1 of the start-up cell, the open atest pin) were left where the transient stopped. benches/seeded.py now runs a first operating point, writes every net of it as the seed of a second run of the deck, and that run must converge by Newton or source stepping. The fallback is cut to 2 ns, and a run that reaches it gives no figure. A seed with only the named nets, as tc uses, failed Newton at 125 C, so the AC benches seed every net.

Start-up overshoot
------------------
The signed-off cell let VREF overshoot to 2.1 V at tt and to 3.2 V at 125 C and 3.6 V after the enable edge, and to 3.0 V out of the dead core (``signoff sim signoff/bandgap.toml startup`` and ``dead`` on the schematic, in scratch run folders). The kick itself leaves vg near its running value. The overshoot comes after it, for two reasons.

- MKO holds o1 at vdd for as long as s is low, so MPS sources nothing, and RL drains vg at about 1 V/us while the op-amp slews o1 down from vdd. Its folded stage pulls o1 down with the current of its sinks, whose gate nb charges slowly, so o1 reaches its running value only after vg has fallen 0.3 V to 0.7 V below its own and the mirror carries two to four times I_PTAT. VREF then discharges its 5 pF through R2 and Q3, which is most of the 0.1% settling.
- After the release vcp rises toward vdd until nb catches up, MCS starves the sensed leg, and the kicker fires again. Each of these kicks pulls vg down by another 50 mV to 100 mV and puts o1 back at vdd.

A reworked kicker was built and is kept in commit 87f358a, but not in the cell. It kicks vg only from a second, uncascoded sense (MS2 6/6 um against MNS2 1/8 um, with its own NOR), so a vcp re-kick no longer moves vg, and while vg is kicked it presets o1 through a diode copy of MPS (MKD 8/8 um, joined to o1 through MKO) that carries the current of a 0.5/15 um NMOS on the kick. o1 is left near its running value at the release.

============================================ =============== ==============
Worst figure over the corners and crossings  Signed-off cell Reworked kicker
============================================ =============== ==============
VREF peak after the enable edge (V)          3.165           1.480
Settling after the enable edge (us)          6.07            5.88
VREF peak out of the dead core (V)           2.981           1.206
Settling out of the dead core (us)           7.32            9.93
VREF peak, 1 us supply ramp, tt (V)          3.032           2.382
============================================ =============== ==============

The figures are on the schematic at the three corners and their crossings. On the extracted core the reworked kicker started the dead core in 10.82 us at slow_cold, 125 C, 3.0 V, and in 10.02 us with a 0.5/20 um preset sink, against the 10 us row, so it was not taken. It still left 1.44 V to 1.48 V at 125 C and 3.6 V after the enable edge and up to 2.45 V after a 1 us supply ramp.

The variants below were scratch runs of the startup and dead decks of those run folders with the cell's netlist replaced, not kept. A preset sink as strong as MKG made MPS source as much as the kick, and a dead core at -40 C stayed near half current for 40 us. A switch in place of MKO that is driven by an inverter from the kick removed the peaks at every crossing tried, but slowed the dead core to 11 us to 19 us, because the op-amp barely moves o1 while the core runs at about half current. A faster first stage during start-up, with its sinks' gate charged from the kicker, was left for later and is the fix below.

The reworked kicker was tried again on the extracted core with the op-amp retuned for the loop and the offset (long sinks, MNB a whole sink at 2 uA). After the enable edge VREF then peaked at 1.52 V at most (fast_hot, 125 C, 3.6 V) and settled within 6.9 us, and out of the dead core it did not overshoot, but the dead core settled only after 10.1 us to 18.3 us at the crossings of slow_cold and after up to 15.8 us at those of tt, against the 10 us row. It was not kept. The run was a scratch copy of the project with the cell of commit 87f358a, ``signoff sim signoff/bandgap.toml startup dead`` at the three corners and their crossings.

Waveforms of the signed-off cell at tt on the extracted core (scratch reruns of the startup deck of the signoff run of commit 8dc269f, with vg, o1, vcp, s and nb written out) show where the time goes. The kick lasts about 0.1 us and leaves vg at its running value (2.35 V), but the op-amp's sink gate nb then needs about 1 us to charge its 1750 um2 of gate from MPNB. Until nb is up the first stage can neither pull o1 down nor hold it, vcp rises toward vdd because MNV is off, and vg falls to 1.7 V while the cascodes are shut. When nb and vcp arrive, the mirror opens with vg 0.6 V too low, and VREF reaches 2.8 V. An extra pull-down on vcp in the start-up cell (0.15/50 um NMOS on pd_b) kept vcp near 1.7 V through that time and removed the dead core's overshoot, but vg still sat 0.4 V low for 1.3 us after the enable edge (peak 2.85 V), and the dead core at slow_cold, 125 C, 3.6 V took 14.4 us. With the reworked kicker it slowed the dead core to 20.1 us, because the core then sat at low current with nb below 0.7 V for 12 us. The overshoot therefore needs nb brought up with the kick. nb is now a port of bgr_core and of the start-up cell, where MKN, a 2/1 um NMOS follower from vdd with its gate on k, charges nb while the kick lasts and is off while the core runs (k at 0 V). On the extracted core VREF now peaks at 1.222 V at most over the corners and crossings after the enable edge, 1.206 V out of the dead core and 1.217 V after a 1 us supply ramp, and it settles within 5.14 us of the enable edge (``signoff sim signoff/bandgap.toml startup dead ramp`` of commit a82efb1 at the three corners and their crossings). The settling misses its design targets by a little: 5.14 us against 5 us at slow_cold, 125 C, 3.6 V, and 4.32 us against 3 us at tt. The dead-core bench had to hold nb, r, k1, w, ncas, fa and fb at their dead values as well, because with MKN in the cell source stepping failed at single crossings of tt and the transient fallback found the running core.

The kicker's sense sits 0.075 V to 0.119 V below vdd while the core runs (psrr bench, ``sense_headroom_v``, at the three corners and their crossings). Its rows allow 0.2 V. At fast_hot, 125 C, 3.6 V, a sink (MNS) 1.5 times its size gives 0.228 V, and at 1.75 times s falls 0.63 V below vdd and the kicker moves VREF by 68 mV (scratch operating points of the psrr deck at that crossing).

Loop margin on the drawn core
-----------------------------
The redrawn core gave 44.4 deg at fast_hot, 125 C, 3.0 V with the first op-amp. MPS went from 8/8 um to 4/4 um, which keeps its W/L and takes most of o1's capacitance off the pole that Rz forms with it, and Rz went from 7 to 10 units. Loads of 2/12 um, tried for the offset, gave 55.5 deg on the schematic but 46.9 deg on the drawn core, because the mirror pole at da moved to the crossover once the wiring was added, and no value of Rz from 9 to 13 units brought it back (doc/runs/offset_attempts.txt). A larger Miller capacitor could not be tried, because the capacitor's straps in layout/bgr_core.tcl missed its plates at 34 um and 36 um (LVS). The kept design gives 56.7 deg at the worst crossing.
