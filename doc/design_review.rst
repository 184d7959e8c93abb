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
