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

## Run 9, the trim's power-down pulls, at ff 1.32 V 105 C and at the CI corners

- Date: 2026-12-26. "Before" is commit 7fe8aeb. "After" is that commit with the cell, layout and bench of the
  commit that adds this run: the 14 pulls between the units and their cascodes are removed (the failure note
  on the trim's power-down pulls).
- ff 105 C is the project row offset_trimmed_hot (signoff/analog.toml), run as `signoff sim
  signoff/pavleak.toml trim --corner fast --at temp=105 --samples 8 -j 8` before. After, the row ran in a
  set with the corners fast, slow and slow_cold and `--samples 8 -j 7`.
- The "after" runs at fast, slow_cold and ff 105 C used gear's default trtol of 7. tt and slow were then run
  again with the bench's trtol 5 (`signoff sim signoff/pavleak.toml trim --samples 8 -j 8`, stopped once slow
  had run).
- Trim schematic, the other leaves extracted.

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| ff 1.32 V 105 C, before | 30.50, 55.29, 8.11, 72.40, 34.41, 1.44, 14.95, 57.27 | 72.40 (sample 4), 5 of 8 over |
| ff 1.32 V 105 C, after | 20.18, 24.17, 10.39, 11.87, 35.51, 21.67, 32.08, 24.43 | 35.51 (sample 5), 2 of 8 over |
| fast (ff -40 C), after | 15.70, 0.90, 27.70, 6.09, 2.33, 13.57, 19.77, 3.76 | 27.70 (sample 3) |
| slow_cold, after | 18.94, 10.71, 0.13, 13.92, 5.70, 6.43, 9.77, 14.88 | 18.94 (sample 1) |
| slow, after, trtol 5 | 20.32, 30.94, 26.03, 21.25, 16.44, 2.22, 23.41, 22.49 | 30.94 (sample 2) |
| tt, after, trtol 5 | 10.08, 3.30, 3.20, 6.77, 22.33, 9.15, 6.41, 18.23 | 22.33 (sample 5) |

- Before, sample 4 at ff 105 C read -82.2, +72.4 and +160.3 uV at codes 232 to 234. After, the worst samples
  sit between codes a mean step apart: sample 5 reads -54.85, +35.51 and +111.28 uV at codes 258 to 260,
  and sample 7 reads -119.35, -32.08 and +43.34 uV at codes 256 to 258. On nominal devices the trim bench gives a
  range of 20.06 mV each way in fast mode, a mean step of 78 uV. Its largest step is 127.93 uV, against 870.39
  uV before (`signoff sim signoff/pavleak.toml trim_range --corner fast --at temp=105 --samples 0`), and the
  slow mode's mean step is 132 uV.
- With 14 fewer devices ngspice gives every device after them a new mismatch draw, so no sample repeats run 8.
  slow_cold, where the pulls leaked nothing, shows it: sample 3 read 13.46 uV in run 8 and 0.13 uV here.
- Slow sample 1 stopped 3.05 us in at trtol 7, with a timestep too small at the IBIAS net, and ran through at
  trtol 5. Slow sample 2 reads 30.94 uV at code 273 and -31.40 uV at code 272. Its steps of 62.3 and 66.8 uV
  leave no nearer code: the trim's step at slow (runs/trim_step.md).
- At trtol 5 the slow samples 2 to 8 moved by at most 0.06 uV from trtol 7.
- The operating point in power-down converged in all 16 runs at slow_cold and fast.

## Run 10, the CI run of commit a951865

- Date: 2026-12-26, `.ci/run` on a clean clone with an empty HOME, 8 cores. The trim bench ran at trtol 5, with
  the pulls removed.

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| tt | 10.08, 3.30, 3.20, 6.77, 22.33, 9.15, 6.41, 18.23 | 22.33 (sample 5) |
| slow | 20.32, 30.94, 26.03, 21.25, 16.44, 2.22, 23.41, 22.49 | 30.94 (sample 2) |
| slow_cold | 18.91, 10.83, 0.17, 13.96, 5.73, 6.46, 9.78, 14.89 | 18.91 (sample 1) |
| fast | 15.54, 0.82, 27.86, 6.17, 2.38, 13.63, stopped, 3.61 | 27.86 of 7 (sample 3) |
| ff 1.32 V 105 C (offset_trimmed_hot) | 20.16, 24.18, 10.39, 11.90, 35.55, 21.60, 32.09, 24.38 | 35.55 (sample 5), 2 of 8 over |

- tt and slow repeat run 9's trtol 5 runs to the printed digit.
- fast sample 7 stopped 9.481 us in with a timestep too small at the IBIAS net. At trtol 7 it read 19.77 uV
  (run 9). Copies of its deck ran through at reltol 5e-5 (19.78 uV), and at reltol 5e-5 with trtol 5 (19.73 uV).

## Run 11, the CI run of commit 40466e3

- Date: 2026-12-27, `.ci/run` on a clean clone with an empty HOME, 8 cores. The trim bench ran as a command bench
  (benches/deck_bench.py) at the project's trtol 7, and ran a stopped run once more at reltol 5e-5.

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| tt | 10.17, 3.33, 3.30, 6.72, 22.35, 9.19, 6.40, 18.27 | 22.35 (sample 5) |
| slow | 20.33, 30.91, 26.06, 21.27, 16.39, 2.25, 23.41, 22.48 | 30.91 (sample 2) |
| slow_cold | 18.94, 10.71, 0.13, 13.92, 5.70, 6.43, 9.77, 14.88 | 18.94 (sample 1) |
| fast | 15.70, 0.90, 27.70, 6.09, 2.33, 13.57, 19.77, 3.76 | 27.70 (sample 3) |

- Every run gave a figure. slow sample 1 stopped 3.0466 us in and ran through on its rerun; fast sample 7, which
  stopped at trtol 5 in run 10, ran through at once and read 19.77 uV, as its copy at trtol 7 did.
- Against run 10 (trtol 5) the residuals moved by at most 0.17 uV, and slow sample 2 still misses: 30.91 uV.

## Run 12, the CI run of commit 4811f97

- Date: 2026-12-27, `.ci/run` on a clean clone with an empty HOME, 8 cores. The bias, OTA, CMFB and SC network are
  simulated from their reduced extractions (parallel fingers merged, doc/layout.md), which holds fewer devices
  than Magic's netlists, and ngspice draws mismatch in device order, so every sample is a new draw again.

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| tt | 21.85, 3.24, 8.61, 17.01, 3.55, 10.16, 16.32, 6.84 | 21.85 (sample 1) |
| slow | 15.42, 16.42, 2.90, 30.25, 4.82, 27.34, 5.59, 10.56 | 30.25 (sample 4) |
| slow_cold | 11.24, 2.57, 0.24, 2.03, 6.20, 11.63, 5.09, 11.11 | 11.63 (sample 6) |
| fast | 3.40, 12.10, 7.39, 10.79, 12.43, 11.06, 11.60, 9.18 | 12.43 (sample 5) |

- Every run ran through at once, with no stop and no rerun, in 289 to 426 s a run.
- slow sample 4 misses: codes 267 and 268 read -36.49 and +30.25 uV, a step of 66.7 uV, so no code lies nearer.

## Run 13, the CI run of commit 31edfc9

- Date: 2026-12-27, `.ci/run` on a clean clone with an empty HOME, 8 cores. The draws are those of run 12, since
  the device order is unchanged. The rig's PMU reference became a voltage source (1 uA exactly, where 1 uA into
  1 Mohm beside the 1 Tohm shunt gave 1 ppm less), which moved the residuals by up to 0.1 uV.

| Corner | Residual of each sample (uV) | Largest |
|---|---|---|
| tt | 21.85, 3.26, 8.61, 17.03, 3.63, 10.21, 16.35, 6.83 | 21.85 (sample 1) |
| slow | 15.41, 16.45, 2.95, 30.26, 4.80, 27.33, 5.60, 10.57 | 30.26 (sample 4) |
| slow_cold | 11.28, 2.62, 0.21, 2.00, 6.17, 11.66, 5.11, 11.12 | 11.66 (sample 6) |
| fast | 3.40, 12.07, 7.32, 10.83, 12.53, 11.05, 11.59, 9.21 | 12.53 (sample 5) |
| ff 1.32 V 105 C (offset_trimmed_hot) | 19.26, 21.54, 21.80, 0.10, 11.38, 8.97, 14.88, 40.52 | 40.52 (sample 8) |

- Every run ran through at once, with no stop and no rerun.
- slow sample 4 misses: codes 267 and 268 read -36.48 and +30.26 uV, so no code lies nearer.
- ff 105 C sample 8 misses: codes 250 and 251 read -44.71 and +40.52 uV.
