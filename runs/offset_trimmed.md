# offset_trimmed

The row asks for a residual input-referred offset of at most 30 uV at the best trim code, at every corner with
8 mismatch samples. benches/trim.sp searches on the clocked integrator (the whole modulator with the rig,
input grounded, feedback at analog ground) and fits the offset of each code from the state's drift.

## Run 1, cascoded array with 0.15 um power-down pulls

- Date: 2026-12-24, commit 96001e1.
- Command: `signoff sim signoff/pavleak.toml trim --corner tt,slow,slow_cold,fast --samples 8 --out build/sim/trim -j 2`
- tt, 8 of 8: largest 16.95 uV. slow, 8 of 8: largest 23.85 uV. slow_cold and fast: the operating point
  failed in 2 and 3 of 8 runs.

## Run 2, 0.5 um power-down pulls

- Date: 2026-12-24, commit b39d7ae.
- Command: as run 1.
- The operating point failed again at slow_cold samples 2, 5 and 6 and fast samples 2, 5 and 8.

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| tt | 9.93, 16.12, 0.17, 7.27, 12.47, 2.34, 14.54, 1.87 | 16.12 |
| slow | 1.50, 9.36, 23.89, 16.68, 20.99, 11.63, 1.45, 21.29 | 23.89 |
| slow_cold | 14.25, none, 1.74, 0.37, none, none, 11.19, 12.81 | not measured |
| fast | 12.70, none, 5.93, 7.11, none, 11.74, 14.13, none | not measured |

## Run 3, shunt at 10 Gohm, slow_cold and fast

- Date: 2026-12-24, commit 02890c4.
- Command: `signoff sim signoff/pavleak.toml trim --corner slow_cold,fast --samples 8 --out build/sim/trim_cf -j 2`
- Tried: the bench shunts every node at 10 Gohm in place of the rig's 1 Tohm. Where both runs gave a value,
  the shunt moved the residual by up to 1.6 uV.

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| slow_cold | 12.85, 1.79, 0.05, 1.98, 15.23, none, 12.74, 12.17 | 15.23 of 7 |
| fast | 14.14, 4.19, 3.11, 5.76, 12.66, 14.39, 15.99, 3.21 | 15.99 |

slow_cold sample 6 stopped 0.5 us after release with "timestep too small" on node ibias, so the row is not
measured at every corner yet. tt and slow have not been run with the shunt. Every value measured is under
24 uV, and at each corner the best code has residuals of opposite sign on its two neighbours.

## Run 4, slow, extracted bias, OTA, CMFB and SC network

- Date: 2026-12-25, tree of commit 6b5e9d8 (its cells and benches).
- Command: `signoff sim signoff/pavleak.toml trim --corner slow --samples 8 -j 6 --out build/trim_slow`
- Residuals: 2.39, 29.93, 17.56, 6.35, 16.50, 23.45, 12.38, 30.02 uV (largest 30.02 uV, sample 8, 0.02 uV over
  the row).
- Sample 8's windows: code 249 gives +30.02 uV, 248 gives -34.81 uV and 250 gives +102.94 uV, so its steps are
  64.8 and 72.9 uV and no code lies within 30 uV. Sample 2's steps are 68.9 and 48.9 uV. At slow the
  trim's step is the trim_step row's problem (runs/trim_step.md): with the range held at slow_cold, the step at
  slow cannot fall below about 44 uV in the mean, and a residual up to half the local step is left.
- Nominal (the trim search inside kcount at slow on the same tree): code 256 gives -29.56 uV, 257 gives
  +41.04 uV and 255 -43.79 uV; the midscale carry steps by 70.6 uV.

## Run 5, tt, slow_cold and fast, extracted bias, OTA, CMFB and SC network

- Date: 2026-12-25, tree of commit bf9eb51.
- Command: `signoff sim signoff/pavleak.toml trim --corner tt,slow_cold,fast --samples 8 -j 8 --out build/trim_rest`

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| tt | 4.78, 21.52, 14.81, 2.83, 35.15, 21.82, 25.19, 1.83 | 35.15 (sample 5) |
| slow_cold | 10.88, 0.80, 9.56, none, 28.07, 1.23, 17.32, 10.63 | 28.07 of 7 |
| fast | 12.32, 7.16, 10.51, 8.40, 16.63, 18.81, 16.99, 3.23 | 18.81 |

- tt sample 5: code 265 gives +35.15 uV and 264 gives -63.97 uV, a step of 99.1 uV, so no code lies within
  30 uV. The trim's steps at its carries are the trim_step row's problem (runs/trim_step.md).
- slow_cold sample 4 stopped 10.7 us into the run with a timestep too small at the rig's pmuref.
- fast sample 6 read code 231 at +28.27 uV in window 1, just after the step from code 256, and at -18.81 uV in
  window 4: the first window after a large code change reads the trim current while it still settles (the
  trim_wake row's gate lines). The residual is taken from windows 2 to 4, the final code and its neighbours.

## Run 6, windows from a state near zero, and window 0 forced far from mid code

- Date: 2026-12-25, working tree after commit f7b2537 (the trim search with a settle cycle and a return cycle
  before each window, windows of one transfer after the first, the rig's PMU as its output law).
- Commands: `signoff sim signoff/pavleak.toml trim --corner slow --samples 2 -j 2` (window 0 at code 256) and
  the same with `--at code=60` (window 0 at code 60, 196 codes and about 12 mV below mid code).
- Each window's offset, per code, in uV; "start" is the state the window started from.

| Sample | Window 0 at | Windows (code: offset, start) | Best code, residual |
|---|---|---|---|
| 1 | 256 | 256: 386.50; 245: -227.45; 249: 0.1106 (start 4.3); 248: -70.05 (-14.9); 250: 59.517 (18.2) | 249, 0.1106 |
| 1 | 60 | 60: -11695.2; 394: 8867.8; 250: 59.484 (start 76.2); 249: 0.0943 (2.1); 251: 129.71 (9.2) | 249, 0.0943 |
| 2 | 256 | 256: -1156.7; 289: 904.46; 275: 29.719 (start 1.2); 274: -38.289 (-4.6); 276: 91.39 (8.4) | 275, 29.719 |
| 2 | 60 | 60: -13080.5; 434: 9850.4; 273: -95.28 (start -53.0); 272: -163.34 (-8.9); 274: -38.329 (1.6) | 274, 38.329 |

- The reading of a code does not move with the search's history: codes read in both runs agree within 0.04 uV
  (sample 1: 249 by 0.016 uV, 250 by 0.033 uV; sample 2: 274 by 0.040 uV), after window 0 sat 12 to 13 mV a
  cycle from zero.
- The search itself does: from code 60 the secant over 60 and 434 (the trim is not linear over that span)
  lands two codes below sample 2's best, and the neighbours then leave code 275 out, so that run reads 38.33 uV
  where the search from mid code reads 29.72 uV. The tester starts at mid code as the bench does; a start far
  from it would need a second secant step, which the bench does not have.
- Slow sample 2 from mid code reads 29.72 uV, within the row by 0.28 uV: its codes either side step by 68.0
  and 61.7 uV, the trim_step row's problem (runs/trim_step.md).

## Run 7, the CI run of commit 639e666

- Date: 2026-12-25, `.ci/run` on a clean clone with an empty HOME (the search of run 6, extracted bias, OTA,
  CMFB and switched-capacitor network, schematic trim).

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| tt | 0.70, 2.55, 20.46, 2.05, 23.08, 16.95, 1.80, 9.29 | 23.08 (sample 5) |
| slow | 0.11, 29.72, 30.45, 16.50, 4.61, 18.69, 5.46, 11.19 | 30.45 (sample 3) |
| slow_cold | 9.81, 25.30, 8.55, 2.69, 1.38, 9.85, 10.02, 10.71 | 25.30 (sample 2) |
| fast | 13.37, 19.13, 4.84, 3.85, 11.31, 2.60, 9.57, 8.92 | 19.13 (sample 2) |

- Every run gave a figure; none stopped.
- slow sample 3: code 264 reads -42.14 uV and 265 +30.45 uV, a step of 72.6 uV, so no code lies within 30 uV:
  the trim's step at slow (runs/trim_step.md). slow sample 2 reads 29.72 uV at code 275 (steps of 68.0 and
  61.7 uV either side).
- tt sample 5, 35.15 uV on the search before run 6, now reads 23.08 uV at code 258; its code 259 was read twice,
  in window 1 after a change from 256 and in window 4 after one from 257, at 25.97 and 25.86 uV.

## Run 8, the CI run of commit 9560221

- Date: 2026-12-26, `.ci/run` on a clean clone with an empty HOME (the search of run 6; the clock generator's
  local nets carry their wire loads since this commit, and the trim's decode has its power-down header).

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| tt | 13.59, 0.67, 5.99, 0.52, 14.81, 2.33, 25.14, 12.67 | 25.14 (sample 7) |
| slow | 26.54, 22.83, 29.66, 20.77, 6.90, 19.81, 17.71, 8.35 | 29.66 (sample 3) |
| slow_cold | 15.49, 15.12, 13.46, 6.18, 4.42, 20.88, 1.93, 8.61 | 20.88 (sample 6) |
| fast | 13.68, 13.38, 6.51, 5.10, 0.56, 9.06, 14.02, 18.95 | 18.95 (sample 8) |

- Every run gave a figure; none stopped. The row is met, by 0.34 uV.
- slow sample 3 reads -100.23, -31.86 and +29.66 uV at codes 264, 265 and 266, so its best code sits 29.66 uV
  off: steps of 68.4 and 61.5 uV, the trim's step at slow (runs/trim_step.md). The same sample read -42.14 and
  +30.45 uV at codes 264 and 265 in run 7, about 60 uV higher, before the decode's header and the clock
  generator's wire loads; which of the two moved it was not run apart. The margin is small beside such a shift.
