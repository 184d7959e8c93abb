Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing
case that they worked by hand, with the fix taken into the plan and the test or run that now covers it. Cases
R10 to R15 come from a second reading of the plan; each was checked against the design as built, and the last
column says what was run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Negative polarity by swapping INP and INN: at p = 0.999 phase I leaves -36.9 mV, the DAC then adds the
       negated test level and the state runs to the rail (k saturates at 1023 instead of about 31).
     - high
     - The test level keeps its sign on the pins. POL = 1 crosses the input mux in the charging cycles
       (SEL_IN = 01), and phase II uses the reference as in the positive run.
     - Model leaktest at both polarities, the logic bench's negative-polarity case, and one negative-polarity
       phase II on transistors at tt (make kcount-negative).
   * - R2
     - The shortest phase I is 4096 cycles, about 6,100 s of CPU a corner before the first phase II bit.
     - high
     - CHARGE = 0 skips phase I. The count bench presets Ci to the model's charged state and enters phase II
       directly.
     - kcount bench, and the logic bench case that compares direct entry with the full sequence.
   * - R3
     - Switch resistance was left out of the settling budget: with 40 ns of Ron Cs in each phi2 switch, 0.1 %
       takes 556 to 823 ns against 400 ns.
     - high
     - At most 5 kohm in series in phi2 at slow_cold, gm of at least 50 uS, 15 uA for the OTA.
     - ota_step on pavleak_core with its real switches, drivers and clock generator, and sc_ron.
   * - R4
     - With equal sense and refresh capacitors the common-mode error only halves at each refresh, so from the
       power-down state two refreshes leave 50 to 190 mV against 10 mV.
     - high
     - The CMFB is preset in PD, so the output common mode starts near VCM.
     - wake and wake_slow at both release edges, and cm_loop.
   * - R5
     - Release on a rising CLK edge puts decisions at 0, 1.0 and 2.0 us; with the bias valid only at 1.5 us the
       first valid decision comes at 2.01 us.
     - medium
     - Bias and common mode settle within 0.9 us, and the wake rows sweep the release edge.
     - wake and wake_slow, at = {edge = [0, 1]}.
   * - R6
     - A carry gap of 1.9 trim steps (70 uV) at 105 C leaves an offset 35 uV from the nearest code.
     - medium
     - No step between adjacent codes above 50 uV at any corner and sample, with thermometer-coded upper bits.
     - offset_trimmed with 8 samples at every corner, and trim_range's largest step.
   * - R7
     - At A0 = 5000 a 30 uV residual offset gives k+ = 280, so a 160-cycle count run ends too early.
     - medium
     - The count run stops at DONE, with a cap of 320 cycles.
     - kcount.
   * - R8
     - The solver's refusal accepted nearly every pair: (31, 1023) and (600, 600) both fit a p in range with a
       charged state beyond 0.4 V.
     - medium
     - Refuse a saturated count, a pair with no root, and a fitted charged state beyond 0.4 V.
     - tests/test_solver.py with (31, 1023), (1023, 1023) and (600, 600).
   * - R9
     - CLK keeps running in PD, and 33 flip-flops of the kit draw about 0.8 uA against the whole 500 nA.
     - high
     - The clock generator and the sequencer gate CLK off in PD.
     - ipd at fast and 105 C with CLK toggling (the sequencer's cells are not in it yet, see signoff/pending).
   * - R10
     - A sign search of the trim can leave a whole step (50 uV) of offset. At 60 dB and 105 C the POL = 1 run
       then enters phase II above the threshold, its first bit is 1, the counts are 73 and 12, and the solver
       returns p = 0.99927 instead of 0.9990 with none of its refusals applying.
     - high
     - The tester's trim search compares the final code with its neighbour across zero and keeps the one with
       the smaller count mismatch. The sequencer reports the first bit of phase II (FIRST), and the tester
       rejects a run whose first bit does not match POL. The transistor trim bench keeps the least offset of
       the final code and its neighbours.
     - tests/test_trim_search.py; the trim bench (offset_trimmed).
   * - R11
     - PD during a test only gated the sequencer's clock, so after wake-up the modulator stayed in phase I with
       SEL_REF = 01, and a PD in phase II resumed the count from a reset integrator and reported a false K.
     - high
     - PD resets the sequencer asynchronously to normal mode, with SEL_IN and SEL_REF at 00 and DONE cleared.
     - Logic bench cases for PD during phase I and during phase II.
   * - R12
     - With a zero test level (a trim bit) phase II never crosses, K saturates, and DONE never rises, so a
       tester that waits for DONE hangs on the first trim bit.
     - medium
     - Saturation of K sets K_OVF and DONE and ends phase II as a bit change does.
     - Logic bench case with a zero test level.
   * - R13
     - Folded-cascode gain rises by about 8 dB from 105 C to -40 C and by 2 to 5 dB more in slow mode. An OTA
       that just meets 60 dB at slow can reach 78 dB at fast in slow mode, where the charged state is 535 mV,
       and no row held the upper bound.
     - medium
     - A project row ota_gain_max holds the greatest gain over +-0.4 V at 74 dB at every corner and both
       speeds.
     - ota_gain_max (signoff/pending lists it while it is missed).
   * - R14
     - The trim range shrinks by about 28 % in slow mode, because the pair's gm/ID rises there, so a trim sized
       for +-6 mV in fast mode covers only +-4.3 mV in slow mode.
     - medium
     - The trim benches report the worst of both speeds: the range at its smallest and the step at its
       largest.
     - trim_range and trim_step.
   * - R15
     - Neither phase I nor the crossed input is run on transistors, so a drive cell that decodes SEL_IN = 01 as
       straight passes every row, while on silicon k- repeats k+.
     - medium
     - The drive's decode of every SEL_IN, SEL_REF and BIT state is checked on transistors (drive_decode). A
       whole-circuit bench that runs 33 phase I cycles at each POL against the model is not built yet.
     - drive_decode; the phase I bench is in signoff/pending.

Review of the first cut
-----------------------

The first cut as landed was reviewed by reading every cell, the whole-modulator benches and their logs, and
the pending list. The findings FC1 to FC10 below carry the same failing case as the review; the fix and the
test or run are this project's. Figures name their run in runs/ or in README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The output common mode sat 6 to 11 mV off VCM, since the VBCM replica's NMOS ran at other drain
       voltages than the OTA's, and it was 35 to 128 mV off for five decisions after a falling-edge release.
     - high
     - A half-circuit replica in pavleak_bias with an input device on VCM (a new port), folding source,
       tail copy, both cascodes and sink at the OTA's densities. The pair no longer sits strongly inverted
       in PD (folding nodes held at VDDA), the phases start after the CMFB preset with a whole phase 1, and
       the refresh caps hold their phase 2 charge through the preset.
     - wake at every corner and edge, which prints cm_static_mv (0.2 to 5.7 mV in runs/wake_fast.md,
       attempt 7); wake_slow. The common mode is within 9 mV of VCM at every decision after the start;
       wake_fast stays in signoff/pending for ITRIM (FC2).
   * - FC2
     - The trim reference's gate line, about 18 pF, reached 1 % of its current 2.2 us after release, and
       the wake bench did not look at it.
     - high
     - The wake bench checks IBIAS, ITRIM, VCN, VCP and VBCM, read at the end of the phase before each
       strobe, where the phase change's kick on the lines has passed. A 2.7 pF kick from PDB moves the gate lines'
       charge at release, and the reference runs 1056 units at 3 uA, 1.5 times faster than 528 at 1.5 uA.
       ITRIM still sets the wake time on a rising-edge release; runs/wake_fast.md gives the bound of this
       array and the change that would meet it.
     - wake; trim_wake (project row, the differential trim current within 1 % at full code, pending).
   * - FC3
     - The trim was searched on the bare OTA, without the switches' charge and leakage.
     - high
     - benches/trim.sp searches on the clocked modulator with the input grounded and the feedback at VCM,
       and fits each code's offset from the state's drift. The count bench takes its code from that search.
       After the FC1 replica the trim reference was re-ratioed to 1.5 uA and then 3 uA into twice the units,
       which holds trim_range at slow_cold.
     - offset_trimmed with 8 samples at every corner; trim_range; runs/offset_trimmed.md.
   * - FC4
     - A thermometer carry with mismatch stepped by about 0.46 LSB sigma on top of the nominal step, and
       trim_step had no samples.
     - medium
     - A cascoded array of 0.5 x 10 um units with 0.5 x 1 um cascode fingers, and 8 samples on trim_step.
     - trim_step with 8 samples (project row). It is missed at slow even on nominal devices; runs/trim_step.md
       holds five attempts and the analysis that this array cannot meet it with the range set at slow_cold.
   * - FC5
     - The count bench could not start at ss -40 C.
     - high
     - benches/kcount.py starts in PD, charges Ci on transistors with the feedback zeroed, reads the state
       that the first phase II strobe decides on and hands it to the model, with the comparator threshold
       and the integrator's transfer gain of the same run. Every state is read at the settled end of phi2,
       since the outputs dip by 12 % at the strobe (the failure note on the count bench's state read).
     - kcount at every corner.
   * - FC6
     - The model's count left out the comparator threshold; kcount ran on nominal devices only.
     - medium
     - The model takes the threshold and the gain measured in the same run. Mismatch samples are run outside
       CI, since each takes about 41 minutes of one core (2448 s at tt).
     - runs/kcount.md (4 samples at tt, recorded); the mismatch row is listed in signoff/pending.
   * - FC7
     - In PD the bias shunted the PMU's 1 uA to VSS, and ipd counted two supplies only.
     - medium
     - Nothing shunts IBIAS in PD: the pin rises to the PMU source's compliance and the IP draws no bias
       current. The rig's PMU source is a PMOS mirror with real compliance, and ipd counts every pin. The
       datasheet states what the IP needs from the PMU in PD.
     - ipd at fast and 105 C.
   * - FC8
     - Operating points converged only by ngspice's transient fallback, since nodes floated in PD.
     - medium
     - Both plates of Cs sit at VCM in PD, the folding nodes at VDDA, the OTA's tail and sink gates at VSS,
       and the start latch carries a nodeset at its PD levels. ota_loop and cm_loop set CMC by a DC servo
       in one operating point, where a bisection of operating points fell back at ss -40 C; cm_loop also
       gives every node a 1 Tohm shunt, without which one point failed on the reduced extraction. sc_ron, a static
       bench whose instances leave cap plates with every switch open by construction, gives every node a
       100 Gohm shunt, which moves its figures by less than 0.04 %.
     - Every bench's log; signoff notes a fallback.
   * - FC9
     - Split supplies, VDDA and VDDD apart within 1.08 to 1.32 V, were never tried.
     - medium
     - Run outside CI (crossings/crossings.toml, make crossings): mean128 converts at both splits (+0.5 FS
       with VDDD low not measured: the rig's PMU node stops the solver), but ipd at ff 105 C read 1109 nA
       with VDDD high and 3356 nA with VDDA high, since logic levels crossed the domains. The trim and the
       CMFB make their own PD on VDDA, the bias's SPEEDB inverter moved to VDDD, and the comparator's
       output inverters are cut by PD: ipd then reads 462.6 and 379.6 nA (commit 61509a4).
     - doc/crossings.md; signoff/pending (crossings).
   * - FC10
     - A decision taken under the CMFB preset would count as valid.
     - low
     - The wake bench calls a decision valid only with the preset off at it and at every later one.
     - wake.

Review of the drawn core
------------------------

The drawn core as landed (bias, OTA, CMFB and switched-capacitor network drawn and extracted, the trim drawn
and judged in signoff/core.toml) was reviewed by reading every cell, the whole-modulator benches and the rig,
the count bench, the trim search, the runs records, the pending list and the configurations, with a CI rerun
and one whole-modulator deck rerun short with ngspice's accounting. The findings DC1 to DC9 below carry the
same failing case as the review; the fix and the test or run are this project's. DC1 and DC2 are taken up by
the work on the trim referred to gm, after the model, the flow and the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC1
     - The trim's current is mirrored from IBIAS while the pair's gm follows n kT/q: its range at slow is 1.86
       times that at slow_cold, its step cannot fall below about 44 uV at slow, and its 1,056 nA units put
       13 pF on lines that settle in 2.5 us at slow.
     - high
     - Open. The trim referred to gm (a poly string across FS into scaled copies of the input pair) is the
       next work on the trim, after the model, the flow and the planted faults.
     - Not yet: signoff/pending (trim_step, trim_wake, wake_fast, and offset_trimmed at slow and at ff 105 C).
   * - DC2
     - The sequencer's cells sit on a live VDDD in PD, which would take the power-down budget several times
       over; ipd passes only because the bench has no sequencer.
     - high
     - Open. A header in pavleak on the sequencer's supply, driven by PD, comes with the synthesised
       sequencer, in the same later work as DC1.
     - Not yet: signoff/pending (ipd-sequencer).
   * - DC3
     - The trim search's windows were never reset, so the drift carried -(1 - p) y of states of 14 to 18 mV,
       13 to 17 uV at 60.7 dB; window 1 started one cycle after a large code change.
     - high
     - Each window starts near zero: a return cycle transfers minus the state through the straight mux just
       before it, and a code change gets a settle cycle of its own before that (the failure note on the trim
       window's start). The final code and its neighbours must start within 1 mV of zero, or the bench
       fails; at tt they started within 0.15 mV.
     - offset_trimmed at every corner with 8 samples; one slow sample with window 0 forced to a far code
       (runs/offset_trimmed.md, run 6).
   * - DC4
     - The 128-bit mean reads whole bits only, so at -0.5, 0 and +0.5 FS an input-referred error under about
       2 mV reads 0 %FS.
     - medium
     - benches/mean128.py prints the residue mean, (sum of d + (y128 - y0)/g)/128, from the settled states
       at the start and after the 128th transfer, held by the project row conversion_residue to the plan's
       0.8 %FS.
     - conversion_residue (the same runs as conversion); tests/test_mean128.py, with an input 2.5 mV off a
       round level that reads 1 %FS, and a wrong sign or factor of 2 that the known sequences catch.
   * - DC5
     - The wake bench's 1 % windows were fixed gate voltages from tt, and the reference was the level at the
       last decision, which a slow line has not reached.
     - medium
     - The PMU's current steps by 1 % after the judged window, and each line's window is its move under that
       step at the corner; the run goes on three periods, and the last two decisions must agree within a
       tenth of the window, else the bench fails.
     - wake at every corner and edge, printing window_nb_mv, window_itrim_mv, window_vcn_mv, window_vcp_mv
       and window_vbcm_mv.
   * - DC6
     - The count bench fitted its model's gain on the run it compared with, which hid a 12 % state-reading
       error at three corners.
     - medium
     - The model takes the gain from the extracted Cs/Ci, p from a leak run of the core, the offset from
       the bench's own trim search and the comparator threshold from a search at the comparator's inputs,
       all inside the same command bench at the corner; a tracking gain more than 2 % off Cs/Ci fails the
       bench.
     - kcount at every corner; tests/test_kcount.py (a state read at the strobe fails the gain check).
   * - DC7
     - ota_loop and cm_loop froze the switches in phi2 only.
     - medium
     - Both loops run in phi1 and in phi2 at both speeds and print each phase; ota_pm and cm_pm take the worse.
     - ota_pm and cm_pm (pm_phi1_deg and pm_phi2_deg in each run).
   * - DC8
     - CI needed 85 to 113 of its 120 minutes, and the rig's PMU node stopped runs with a timestep too small.
     - high
     - The rig's PMU is its output law with compliance to its supply, with no loop of capacitors and an ideal
       source (the PMU gate-line failure note); each whole-modulator deck states its cycles; integration
       settings by A/B (runs/ci_time.md); the count bench from block parameters.
     - CI's own duration and runs/ci_time.md; no run of it stops.
   * - DC9
     - The sequencer reached the drive through an ideal 50 ns delay.
     - low
     - d_cosim's outputs switch a clock-to-output after their clock (0.13 to 0.45 ns from the kit's Liberty,
       following VDDD), through 0.2 ns bridges. A code may move only on the edge that starts its phase's
       half period or inside the other half; the logic bench's check of that rule flagged 575 moves of the
       old sequencer, which was mended: the next SEL_IN is chosen at the falling edge and registered at the
       rising one, SEL_REF registered at the falling edge.
     - logic_bench (the timing rule on every code edge) and the count and wake runs through the sequencer.
   * - ipd codes
     - ipd ran at trim code 256 only, while codes 255 and 511 drew 508 and 518 nA at ff 105 C through the
       decode's cells on VDDD.
     - low
     - A header cuts the decode's supply in PD.
     - ipd_codes (codes 255 and 511).
   * - pd pulls
     - Each trim source's power-down pull leaked about 0.8 unit into it at ff 105 C: residuals up to 72.40 uV.
     - high
     - Pulls removed; the unit's own leakage holds the node in PD.
     - offset_trimmed_hot, 8 samples at ff 1.32 V 105 C.
