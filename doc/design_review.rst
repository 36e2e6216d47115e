Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and the changed plan was reviewed again before it was built. Each fault they could show is listed with its failing case, its severity, the fix and the test or run that covers it. Runs named here are ``signoff run signoff/bandgap.toml`` on the schematic unless another command is given.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - One VBE plus PTAT is flat near 1.06 V on the kit's card, below the 1.14 V minimum.
     - serious
     - Q3 is a VBE multiplier (Ra/Rb 0.17), so the flat point is 1.198 V.
     - benches/unit/core.sp, a DC temperature sweep of the core with its start-up and ladder at code 100000 and no curvature cells: 1.1968 V, 1.1986 V and 1.1958 V at -40 C, 27 C and 125 C at tt (14.0 ppm/C). tc at tt on the same design: 2.0 ppm/C. macro: 1.1981 V at tt and 1.1925 V at fast_hot.
   * - R2
     - PSRR near 10 dB when vg is held to vss by an NMOS second stage.
     - serious
     - PMOS pair folded into a PMOS load and a PMOS common-source second stage, so vg follows vdd.
     - psrr at every corner: 48.1 dB to 48.7 dB, with vg_track_db within 0.01 dB of 0 dB.
   * - R3
     - Knees five times too steep with k = 0.2.
     - moderate
     - k_a = 1/32 and k_b = 1/24, R3 and R4 tuned for three zeros.
     - tc at the three corners on the extracted core in CI (rows tc_typical and tc_corners). The zeros of dVREF/dT are printed by the stretch row zeros_stretch.
   * - R4
     - Knees that depend on the MOS threshold.
     - moderate
     - Hot knee on an npn13G2 diode, cold knee on a replica-gated NMOS.
     - ``make crossings`` (doc/runs/crossings.txt): benches/unit/inject.sp and extract.sp at six crossings, knees at 57 C to 85 C (Ia) and -14 C to 20 C (Ib); tc at the three corners on the extracted core (see the README's table). The knees move by up to 28 K between corners, more than the plan expected, so the curvature correction is weakest at HBT wcs against rppd bcs.
   * - R5
     - Start-up budget needs a crossover of at least 400 kHz at slow_cold.
     - moderate
     - Miller capacitor of about 1 pF.
     - loop prints crossover and phase margin at every corner (76.8 deg to 79.1 deg, crossover 435 kHz at slow_cold, 493 kHz at tt and 541 kHz at fast_hot), and startup settles in 2.9 us to 3.6 us.
   * - R6
     - Trim range arithmetic.
     - moderate
     - The tc bench prints its code.
     - tc prints code 32 at tt, 41 at slow_cold and 27 at fast_hot on the extracted core, and the project rows trim_code_corners and trim_code_mismatch hold the code between 1 and 62 at every corner and over the 20 samples. tc over 300 samples is not run (listed); VREF before trim over 300 samples (``make offset300``) needs codes 0 to 59 at 0.8 mV a step, one sample at the end code 0.
   * - R7
     - Ladder switch resistance budgeted at its best corner.
     - moderate
     - Budget of 0.06% of R2 at ss, 3.0 V, 125 C. The switches grew from 66 um to 440 um, and six closed switches add 43 Ohm (0.049%) there, 0.059% at the worst crossing (ss with bcs passives).
     - ``make r7`` at tt on the extracted core: 1.03 ppm/C at code 011111 and 2.42 ppm/C at 100000 (doc/runs/r7_tt.txt), against 5.28 and 2.00 ppm/C with the 66 um switches. benches/unit/trim.sp through scripts/spice_run at slow_cold and the crossings for the budget.
   * - R8
     - Offset budget left no room for the load.
     - moderate
     - Sinks and load at gm/Id under 9 /V.
     - The offset bench over 100 samples at tt (project row offset_sigma): 0.47 mV sigma on the schematic core. ``make offset300`` (doc/runs/offset_300.txt): 0.524 mV sigma over 300 samples on the extracted core, above the specification's 0.5 mV, so the 100-sample row reads low (listed).
   * - R9
     - Level shifters keep their state when vdd_lv is removed.
     - moderate
     - bgr_lvok forces every shifter off below about 0.6 V of vdd_lv or with pd high.
     - macro removes vdd_lv with sel_vref set at every corner, slow_cold with vdd_lv at 1.08 V: the gate opens and vref_v is printed.
   * - R10
     - Break-before-make waited for a tclk edge.
     - moderate
     - The rising tload takes the word and opens every gate, and the falling tload applies it, with no tclk after tload. A select closes only once the applied select equals the taken one, so the old select cannot close again after the falling edge.
     - The logic bench (benches/logic/bgr_testreg_tb.sv in Icarus) loads each select with tclk stopped after tload, flags two selects on at once or any select on while tload is high, and counts each select's rising edges.
   * - R11
     - out_b held low in power-down would close every PMOS half.
     - minor
     - Shifters hold out low and out_b at vdd.
     - macro reads every sel and sel_b net while pd is high.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - T1
     - No figure judges the test multiplexer, so swapped selects, a dead shifter or a missing comp_off pass sign-off.
     - moderate
     - The macro bench prints vref_v only if atest settles to each selected source within 1 mV, comp_off pulls the compensation cells' nodes below 20 mV and moves VREF, and every gate is open after reset, with pd high and with vdd_lv absent.
     - macro at every corner, whose checks_failed is held to 0 by the project's own row testmux_checks. A scratch copy of the top level with the lock-out output tied low failed four checks and printed no vref_v (a development run, not kept as a planted fault).

Review of the changed plan
--------------------------

The injector, the second-stage load and the split of vgo from vg changed after the first review. A reviewer who had only the specification and the changed plan reported these faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - C1
     - Qb's collector one VSG below vdd gives about 3.1 V of VCE at fast_hot against vce_max of 1.6 V, and avalanche inflates Ia with the supply.
     - serious
     - NMOS cascode Nc on vcp above Qb.
     - tc at tt with the cascode (2.0 ppm/C). A supply sweep at fast_hot printing Qb's VCE is not run yet.
   * - C2
     - R4 of 4.6 MOhm with k_b = 1/24 puts the cold knee below -40 C, so Ib is zero.
     - serious
     - R4 retuned to 3.9 MOhm, and the replica current is returned out of q2.
     - tc at tt: 3 zeros. benches/unit/extract.sp at tt: Ib 26 nA out of q2 at -40 C, knee near -14 C, and 12 nA to 17 nA backwards above the knee.
   * - C3
     - A resistor load limits how closely vg follows vdd, so 50 dB of PSRR has no basis.
     - minor
     - The design target is read as 45 dB, the limit stays 40 dB.
     - psrr at every corner: 48.1 dB worst.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and rerun from a clean clone. Figures below name their run. "CI" is ``signoff run signoff/bandgap.toml`` on the extracted core, as recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - F1
     - VREF before trim spread by 25 mV sigma over 20 samples, and 11 trim codes ended at 000000 or 111111. Q1 was one npn13G2 instance, and the op-amp offset was 2.4 mV sigma.
     - serious
     - Q1, Q2 and Q3 are arrays of 12, 96 and 4 unit instances, the mirror legs are 144 um2, and the op-amp pair is 648 um2 a side at W/L 16 with 300 um2 sinks.
     - offset over 100 samples at tt (``signoff sim signoff/bandgap.toml offset --corner tt --samples 100 --schematic``): x - y 0.47 mV sigma, VREF before trim 8.5 mV sigma (1.8% design target missed, listed). Rows offset_sigma, vref_spread (stretch), trim_code_mismatch and tc_mismatch in CI.
   * - F2
     - At ff, 3.6 V and -40 C the kicker never turned off. Its sink grew with (vdd - Vt)^2 while I_PTAT fell.
     - serious
     - The sense compares a cascoded unit copy of I_PTAT with half an uncascoded unit copy, both from vg, plus a weak leg for the dead core. MKO holds the op-amp's second stage off while the kicker runs.
     - Rows startup_crossings, psrr_crossings, idd_crossings, ramp_slow and ramp_fast at every corner with -40 C and 125 C, 3.0 V and 3.6 V, in CI. benches/unit/startup.sp at six crossings (doc/runs/crossings.txt). Rows dead_start and dead_start_crossings from a forced dead core.
   * - F3
     - Samples 5 and 11 of tc_mismatch reached 72 and 64 ppm/C with small offsets and mid-range codes.
     - moderate
     - The spread comes from bgr_core's MOS (op-amp offset and mirror legs), whose constant errors the 27 C trim turns into a tilt. With one block's mismatch on at a time, the sigma of the trimmed box over 10 samples is 9.35 ppm/C for bgr_core, 0.56 for bgr_inject and 0.67 for bgr_extract, and within bgr_core 11.57 for the MOS against 0.68 for the npn units and rppd. No device was resized for it, because the worst (39.9 ppm/C with the core's MOS alone) is inside the 60 ppm/C design target. The core's MOS were not split further into op-amp and mirror legs.
     - ``make f3`` at tt, samples 1 to 10 (doc/runs/f3_attribution.txt), and tc_mismatch in CI.
   * - F4
     - The loop bench printed a margin after only echoing that the feedback was positive.
     - moderate
     - pm_deg and ugf_khz are printed only when the gain at 1 Hz is above 0 dB and its phase within 45 deg of negative feedback, and every AC run solves its operating point afresh.
     - loop at every corner in CI.
   * - F5
     - scripts/spice_run kept its own copy of the corners.
     - minor
     - It reads the corners from signoff/bandgap.limits.toml, with crossings set in the environment (CROSS_TEMP, CROSS_PROCESS and so on).
     - ``make crossings`` (doc/runs/crossings.txt), which runs every unit testbench through it.
   * - F6
     - PSRR at ss and 125 C was 44.1 dB, 4 dB above the limit.
     - minor
     - None in the circuit.
     - Row psrr_crossings in CI, on the extracted core.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - P1
     - The rppd second-stage load would draw about 6 uA in power-down.
     - serious as written
     - MRL opens the load on pd_b, as in the first cut.
     - Row ipd at every corner at 125 C, in CI.
   * - P2
     - The trim range held 2.85 sigma, not 3.
     - moderate
     - The spread is budgeted as a share of the PTAT term (1.8% a sigma).
     - Rows trim_code_corners and trim_code_mismatch in CI. VREF before trim over 300 samples (``make offset300``): 8.59 mV sigma, codes 0 to 59 needed.
   * - P3
     - G and M were the values for one Q3 unit.
     - moderate
     - With four Q3 units R2 is 44 units over R1's 6 (G 7.3), and Ra/Rb 7 over 43 units (M 1.16).
     - tc at tt on the extracted core, 1.86 ppm/C (``signoff sim signoff/bandgap.toml tc --corner tt,slow_cold,fast_hot --samples 0``).
   * - P4
     - A 0.46 mV design reads above 0.5 mV in about 28% of 20-sample draws.
     - moderate
     - The offset row takes 100 samples.
     - Row offset_sigma in CI. The 0.4 mV design target is missed after three recorded attempts (doc/runs/offset_attempts.txt, listed).
   * - P5
     - The tilt budget named M where G belongs, and left out the legs.
     - minor
     - Budget restated.
     - tc_mismatch in CI.
   * - P6
     - Q2's units run below the card's stated VBE range.
     - minor
     - Recorded, no change.
     - None beyond the tc rows.

Review of the start-up hold and the compensation steering
---------------------------------------------------------

Two changes of the architecture were read by a reviewer who had only the specification and the changed plan: MKO in the start-up cell, which holds the op-amp's first-stage output o1 at vdd while the sense node is low, and comp_off steering Ia and Ib away from the core instead of starving the cells. The reviewer found the dead-core DC state removed and reported these faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - Enable at slow_cold: with o1 held at vdd until the sense trips, the first stage must slew o1 down by a whole VSG of MPS, about 1 to 2 us that the start-up budget has no line for.
     - moderate
     - None in the circuit. The start-up rows hold the figure.
     - Rows startup and startup_crossings in CI.
   * - S2
     - Nothing in CI would catch a top level that leaves MKO on a dangling o1, because no transient reached the dead state.
     - moderate
     - tc solves every point of its curves as a separate operating point, which found the dead state before the fix.
     - tc at every corner in CI, and the dead-core bench (benches/dead.sp), which forces vg and vcp to vdd and o1 and the core nodes to 0 V with the supply up: rows dead_start and dead_start_crossings.
   * - S3
     - Pdump and Non in the extractor share comp_off_b, so both conduct during its edges and pass 10 uA to 20 uA from vdd into q2.
     - minor
     - Pdump is 0.5/10 um, which limits the overlap to about 1 uA.
     - Not covered by a run: a transient that toggles comp_off while running is not built.

Review of the signed-off macro
------------------------------

After the specification was signed off, the netlists, the layout script, the benches' waveforms and the records were read again and rerun outside CI. The items below are the faults that those runs showed, with the work that closes them. D4, D7 and D8 are covered by the next work on the model and the test register and are open until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - D1
     - A resistance extraction of the first drawing put 302 Ohm of wiring in series with R1 (2.61%) against 0.31% on R2, and tc at tt on it with the metal's temperature coefficient gave 38.3 ppm/C at code 17.
     - serious
     - R1 grouped between R2's halves and Ra between Rb's, on identical Metal1 joins, y forced and sensed at R1's top head, R1's foot joined to Q2's centroid on a TopMetal1 strap with via arrays.
     - ``make rc`` (doc/runs/rc_wiring.txt): 5.1 Ohm of metal in series with R1 (0.044%) and 16.4 Ohm with R2 (0.019%), and Magic's rating of the heads' contacts 0.052% above the card on both; tc at tt code 32 at 4.08 ppm/C against code 32 at 2.35 ppm/C on the capacitance-only extraction.
   * - D2
     - The loop had 44.4 deg at fast_hot, 125 C, 3.0 V on the extracted core, and no row held the margin at the crossings.
     - serious
     - MPS 4/4 um (its W/L at a quarter of the area, which takes o1's capacitance off the Rz pole) and Rz from 7 to 10 units (257 kOhm); a project row holds the margin at every crossing.
     - Rows loop_pm and loop_pm_crossings in CI: 56.7 deg worst (fast_hot, 125 C, 3.0 V) and 629 kHz lowest crossover over the crossings in the signoff run of commit 8dc269f; attempts on the extracted core in doc/runs/offset_attempts.txt.
   * - D3
     - VREF peaked near 2.2 V about 1 us after the enable edge at tt and rang, and no bench measured the peak.
     - serious
     - The overshoot came from the op-amp's sink gate nb, which took about 1 us to charge after the kick while vg fell 0.6 V below its running value. nb is now a port of bgr_core and of the start-up cell, where MKN charges it while the kick lasts (review below). startup, dead and ramp print the peak of VREF, and project rows hold it at 1.32 V at every corner and crossing. Three earlier reworks of the kicker, which presets o1 or held vcp, are in the design notes.
     - Rows startup_peak, dead_peak, ramp_fast_peak and ramp_slow_peak with their crossings, and sense_margin with its crossings: VREF peaks at 1.222 V at most after the enable edge, 1.206 V out of the dead core and 1.217 V after a 1 us ramp; settling within 5.14 us of the enable edge, 9.06 us of the dead core and 4.73 us of the ramp, all met (``signoff sim signoff/bandgap.toml startup dead ramp`` of commit a82efb1 at the three corners and their crossings; psrr and supply unchanged at their crossings).
   * - D4
     - The model's first-order part reads R2/R1, the VBE multiplier and NF back from the macro bench's own node voltages, so it returns that bench's VREF.
     - serious
     - Open: the model takes each term from a bench of its own block or device in the next work.
     - Not yet covered.
   * - D5
     - Op-amp offset 0.524 mV sigma over 300 samples against the specification's 0.5 mV.
     - moderate
     - Sinks 10/50 um, with MNB a whole sink at 2 uA (MPNB 9.6/6 um, MNV 5/50 um). Loads of 2/12 um cut the offset to 0.421 mV but cost 8 deg of margin on the drawn core, so they stayed 2/8 um and the 0.4 mV design target is missed (doc/runs/offset_attempts.txt).
     - ``make offset300`` (doc/runs/offset_300.txt) and row offset_sigma in CI: 0.465 mV over 300 samples and 0.456 mV over 100 (commit 8dc269f).
   * - D6
     - The trim range held less than 3 sigma of the spread before trim at every corner.
     - moderate
     - The codes that 3 sigma needs are recorded at each corner and the datasheet states the trim yield at each corner. The spread itself is still above its 1.8% budget (pending row vref_spread_stretch).
     - ``make offset300`` and ``make trim-yield`` (doc/runs/trim_yield.txt): 9.18 mV sigma before trim over 300 samples; 3 sigma needs codes -5.8 to 70.0 at tt, 2.9 to 79.4 at slow_cold and -10.9 to 64.3 at fast_hot, so 98.86%, 95.95% and 98.33% of parts trim inside the ladder.
   * - D7
     - The register's bench passes a register whose key compare is one bit or four bits wide.
     - moderate
     - Open: every key, every word length and glitches in the next work, with a planted key-width fault.
     - Not yet covered.
   * - D8
     - vdd_lv lost with rst_n high is not simulated, and the register has no power-on reset.
     - moderate
     - Open: the bridge's level follows vdd_lv and the macro bench removes vdd_lv with rst_n high in the next work.
     - Not yet covered.
   * - D9
     - ``make tt`` stopped on a fresh clone, because its target did not depend on the extraction, and the README did not install requirements.txt.
     - serious for a user
     - Every target that simulates depends on ``layout extract``, and the README's setup installs the Python packages.
     - The README's commands in order on a fresh clone with HOME an empty folder: the README's commands in order (the pip install, ``make tt``, ``make test``) on a fresh clone of commit 8dc269f with HOME an empty folder and the machine's own environment: ``make tt`` ran in 6.3 minutes and ``make test`` passed its 81 tests.
   * - D10
     - psrr, loop and noise took their operating point from ngspice's transient fallback.
     - moderate
     - benches/seeded.py solves a first operating point, then runs the deck from every net of it by Newton or source stepping and refuses a transient fallback.
     - psrr, loop and noise in CI, with no fallback note from signoff.
   * - D11
     - The mirror legs were placed in order and the loads and sinks as plain pairs, and the core filled 60485 um2, three times its devices.
     - moderate
     - Mirror ABCCBA, loads and sinks ABBA between dummies, dummy fingers at the quad's ends, a substrate ring round the quad, substrate ties inside the npn array, two tiers round one channel: 38471 um2.
     - signoff run signoff/bgr_core.toml (DRC, LVS, rows) and ``make f3`` (doc/runs/f3_attribution.txt): with the core's MOS mismatch alone the sigma of the trimmed box over 10 samples at tt fell from 11.57 ppm/C to 6.71 ppm/C (worst 39.85 to 20.18), and with every block's mismatch it stayed at 8.3 ppm/C (8.42 before).
   * - D12
     - The selft row blamed the dummy npn units, r7_tt.txt no longer matched tt, the README rounded 28.85 to 28.9 and gave VREF as 1.198 V, and the declined kit-rule script was named only in the README.
     - minor
     - The selft row says what was run, r7 was run again, the README gives the figures as measured, and the declined script has its row in signoff/pending.
     - A read of signoff/pending against the files and ``make r7`` (doc/runs/r7_tt.txt).
   * - D13
     - VREF has about 100 kOhm of output resistance and the datasheet did not say so.
     - minor
     - psrr prints VREF's output resistance, and the datasheet gives it with the largest DC load for 0.1 mV.
     - psrr in CI: 97.8 kOhm at tt and 108.1 kOhm worst over the crossings, so 0.93 nA of DC load moves VREF by 0.1 mV (commit 8dc269f).
   * - D14
     - Overshoot, test-mode recovery and start-up statements lacked load, starting state and code, so a short pd pulse, supply dip, unloaded vref or code 111111 broke them.
     - minor
     - Conditions stated.
     - Recovery alone timed, at slow_cold on a scratch bench.
   * - D15
     - "A supply ramp from 0 V" also fit a running supply dropping to 0 V and back, which overshoots beyond 1.222 V at fast_hot.
     - minor
     - Claim limited to every node at 0 V.
     - None; reported case not rerun.

Review of the start-up kick of nb
---------------------------------

The fix of D3 adds a port nb to bgr_core and bgr_startup and a follower MKN in the start-up cell that charges nb while the kick lasts. The change was read by a reviewer who had only the specification, the plan and the change, and who worked from the kit's cards and scratch decks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - N1
     - MKN takes nb to vdd less its threshold, 1.66 V to 2.15 V, against about 1.0 V while the core runs, so the sinks carry 12 uA to 36 uA during the kick and the first stage may drop I_PTAT and kick again.
     - serious
     - None in the circuit. The kick lasts about 0.1 us and nb falls back through MNB, and the macro's start-up rows show no second kick and no overshoot. A follower limited to nb's running value remains an option if a row moves.
     - benches/unit/startup.sp prints nb_max_v (1.65 V to 2.05 V at the three corners), and the rows startup_peak, dead_peak, ramp_fast_peak, startup_crossings, dead_start_crossings and ramp_fast with their crossings: VREF peaks at 1.222 V at most after the enable edge, 1.206 V out of the dead core and 1.217 V after a 1 us ramp; settling within 5.14 us of the enable edge, 9.06 us of the dead core and 4.73 us of the ramp, all met (``signoff sim signoff/bandgap.toml startup dead ramp`` of commit a82efb1 at the three corners and their crossings; psrr and supply unchanged at their crossings).
   * - N2
     - Only tt and one dead-core crossing were shown, without fast_hot, 3.0 V at -40 C or the ramp.
     - moderate
     - The start-up, dead-core and ramp benches were run at every corner and crossing on the whole analog macro with the extracted core. The 5 us settling design target is missed at one crossing and the 3 us target at tt.
     - ``signoff sim signoff/bandgap.toml startup dead ramp psrr supply`` at the three corners and their crossings: VREF peaks at 1.222 V at most after the enable edge, 1.206 V out of the dead core and 1.217 V after a 1 us ramp; settling within 5.14 us of the enable edge, 9.06 us of the dead core and 4.73 us of the ramp, all met (``signoff sim signoff/bandgap.toml startup dead ramp`` of commit a82efb1 at the three corners and their crossings; psrr and supply unchanged at their crossings).
   * - N3
     - nb becomes a port of the drawn core, so the layout, its extraction, LVS, the core's own row, the resistance record and the benches' instance lines all move.
     - moderate
     - nb is labelled on its track in layout/bgr_core.tcl; the core, model, unit and macro netlists join it.
     - ``make layout extract``, ``signoff run signoff/bgr_core.toml`` (DRC, LVS and core_vref pass, 38471 um2) and ``make rc`` again (doc/runs/rc_wiring.txt).
   * - N4
     - The unit bench loaded nb with 500 kOhm and 3 pF, so it could show neither the current at the ceiling nor the time nb takes to come down.
     - minor
     - nb is loaded with MNB's diode on 2 uA and copies of the gates of MNSA, MNSB and MNV.
     - ``make units`` (benches/unit/startup.sp).
