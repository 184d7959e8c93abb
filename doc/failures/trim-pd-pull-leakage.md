# Trim: power-down pulls leaked into every source at ff 105 C

- Seen: offset_trimmed's bench at ff 1.32 V 105 C, 8 samples, gave 30.50, 55.29, 8.11, 72.40, 34.41, 1.44,
  14.95 and 57.27 uV at the best code, five of eight over the 30 uV row (`signoff sim signoff/pavleak.toml
  trim --corner fast --at temp=105 --samples 8` on commit 7fe8aeb, trim schematic, the other leaves
  extracted). In sample 4 codes 232 to 234 stepped by 154.6 and 87.9 uV. The trim bench on nominal devices
  there read a largest step of 870.39 uV. The locked row runs the fast corner at -40 C only, where nothing leaks.
- Cause: each of the 14 sources had a pull from the node between its unit and its cascode to VSS, gated by PD
  (0.5 x 2 um). They were there to fix that node's level in PD. At ff 105 C each one leaked about 0.8 of the
  5 nA unit while converting, and that current followed its source's steering whatever the source's weight.
  So TRIM0 weighed about 1.8 units, and the midscale carry ran backwards.
- Fix: the pulls are gone from the schematic and the layout. In PD the unit and its cascode are both off, and
  the unit's own leakage holds the node near VSS. DRC was clean and LVS matched (`signoff run
  signoff/core.toml --only drc,lvs`). The reduced extraction holds 124 devices in place of 138.
- Figures after the fix (runs/offset_trimmed.md, run 9): the largest step on nominal devices at ff 1.32 V
  105 C is 127.93 uV, below the slow mode's mean step of 132 uV. The 8 samples there read 35.51 uV at worst,
  two of eight over 30 uV. That is the step now: the fast-mode range of 20.06 mV each way gives a mean step of
  78 uV, and the best code can sit up to half a step off.
- The operating point in power-down converged in every sample at slow_cold and fast.
- Side effect: ngspice draws mismatch in device order, so 14 fewer devices give every sample a new draw. The
  new draw at slow reads 30.94 uV in sample 2 (steps of 62.3 and 66.8 uV), against 29.66 uV at worst before.
- Trim bench: slow sample 1 stopped 3.05 us in, with a timestep too small at the IBIAS net, at gear's default
  trtol of 7. It stopped there in the CI run of ae6c7d1 too. A copy cut at 3.3 us stopped the same way, and ran
  through at trtol 5 and at reltol 5e-5. The trim bench now sets trtol 5. At slow its runs took 419 to 469 s
  against 422 to 455 s at trtol 7, and samples 2 to 8 moved by at most 0.06 uV. Sample 1 read 20.32 uV. In the
  CI run of a951865, fast sample 7 then stopped at trtol 5 (the failure note on the gear stall at the mirror gate).
