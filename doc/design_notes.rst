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
The first injector switched its mirror off at the top with comp_off, which left node n and the mirror's inner node floating. The operating point then failed in every stepping method. comp_off now shorts n to vss with an NMOS, so every node stays defined.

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

Kicker on at the fast corner (open)
-----------------------------------
At ff, 3.6 V and below about -28 C, the start-up pull-down MNL (0.5/50 um with the full supply on its gate) sinks more than the sense device's I_PTAT, so s falls, the kicker turns on and pulls the loop off balance (VREF +34 mV at -40 C). This gives the 171 ppm/C at fast_hot. Three fixes were tried, each with the three tc corners run through the whole macro.

- A sense device of two units (16/2 um) removed the fault at fast_hot (13 ppm/C before trim), but the initial operating point at tt then failed in gmin and source stepping, and psrr and loop at slow_cold lost their operating point.
- Three stacked pull-downs (about 1 uA) kept tt and slow_cold at 2.0 ppm/C and 4.3 ppm/C and start-up within 3.6 us, but the sweep at fast_hot lost its operating point.
- A pull-down gated from vcp instead of pd_b removed the fault in the sweeps, but the enable transient at slow_cold stopped with "timestep too small" at the pd edge.

The design keeps the single pull-down on pd_b until the start-up cell is reworked.

Trim range under mismatch (open)
--------------------------------
In 11 of the 20 mismatch samples of tc_mismatch the trim search ends at code 000000 or 111111, with VREF at 27 C up to 35 mV from the target (1.233 V at code 111111). The spread before trim is therefore much larger than the 3.7 mV sigma of the offset budget. The largest contributors are not identified yet. The small subthreshold mirrors of the curvature cells (1/8 um, 0.5/50 um and 2/4 um devices at 10 nA to 150 nA) are the first suspects.

Trim ladder switches (open)
---------------------------
The closed switches of the ladder add up to 268 Ohm at ss, 3.0 V and 125 C, 0.31% of R2, against a budget of 0.06%. The hv NMOS has an on-resistance of about 3.2 kOhm um there, so the budget needs about 385 um a switch. The first cut uses 66 um a switch.

Start-up pull-down strength
---------------------------
MNL was meant to sink about 1 uA, but a W/L of 0.01 with the full supply on its gate sinks about 3 uA. This costs 3 uA of supply current and is the cause of the fast-corner fault above.

Testbench traps
---------------
- A failed ngspice measure keeps its old value, so every measure that another line uses is checked, and helper measures are printed to /dev/null because ngspice prints every measure as a figure.
- ngspice's echo drops commas.
- A measure name of 20 characters or more runs into its "=" in the log.
- A loop variable named temp in a control block clashes with the temp option.
- The power-down operating point of the macro converges only through ngspice's transient fallback, and an .ic on atest is lost that way. The macro bench charges atest with a tester current pulse instead.

Start-up kicker rework
======================

The kicker now compares two currents that are both mirrored from vg. MS, one 24/6 um unit of the core mirror, carries a copy of I_PTAT into s. MR, a 6/6 um quarter unit, feeds the NMOS mirror MND and MNS, which sinks a quarter of that current from s. A weak leg (MW1 and MW2, two 0.15/50 um PMOS on pd) adds 0.1 uA to 0.35 uA to the sink, so a dead core with vg at vdd still pulls s low and the kicker fires. The release threshold is therefore about 4/3 of that leg's current, and in the running state the sink stays between 0.27 and 0.34 of the sensed current over every process corner at -40 C and 125 C, 3.0 V and 3.6 V (benches/unit/startup.sp). s then sits 28 mV to 45 mV below vdd, so the NOR that drives k draws no shoot-through. The notes below give the failures met while the rework was built.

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

Kicker held off by the op-amp (open)
------------------------------------
At tt, -40 C the first operating point of the psrr bench converged to a second solution: VREF at 0 V, s at 0 V, k at vdd, vcp at 0.5 V and vg at 2.98 V. The op-amp's first-stage output o1 sits at 0.37 V there, so MPS sources more than the 15 uA of MKG and holds vg near vdd while the kicker stays on (35 uA from vdd). The AC sweep's own operating point gave 46.8 dB at 10 kHz, in line with the neighbouring crossings, so it most likely found the running core. ngspice does not show which state that operating point took, so a psrr figure could come from the stuck state unnoticed. No transient reached it (enable edge, 1 us and 1 ms supply ramps at every corner and crossing). In the enable runs o1 starts at vdd, because MD3 precharges it in power-down. A kick that always beats MPS needs an estimated 70 uA (by hand, MPS at full gate drive), which brings back the re-kick oscillation described above. The kicker therefore still needs a way to hold the second stage off while it kicks, or a kick into a node other than vg.
