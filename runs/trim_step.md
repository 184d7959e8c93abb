# trim_step

The row asks for no input-referred step above 50 uV between adjacent trim codes, at every corner, both speeds
and 8 mismatch samples. Every attempt below ran benches/trim_range.sp, which takes codes 0, 256 and 511 and
each carry of TRIM4 and up.

## Attempt 1, cascoded array, 384-unit reference

- Date: 2026-12-24, on 8df22ab with the cascoded array in the working tree.
- Command: `signoff sim signoff/pavleak.toml trim_range --corner slow_cold,slow,tt,fast --out build/proto/r1 -j 2`
- Tried: every source a unit under a cascode finger, the reference diode 384 units, no samples.

| Corner | range_mv | step_max_uv |
|---|---|---|
| tt | 11.90 | 50.39 |
| slow | 15.16 | 55.86 |
| slow_cold | 8.97 | 38.87 |
| fast | 10.14 | 43.74 |

The range at slow_cold had 50 % to spare, so the reference grew to 528 units.

## Attempt 2, 528-unit reference, nominal and then 8 samples at slow

- Date: 2026-12-24, on 8df22ab with the working tree of a714070.
- Commands: `signoff sim signoff/pavleak.toml trim_range --corner slow_cold --out build/proto/r2 -j 1`, then
  `signoff sim signoff/pavleak.toml trim_range --corner slow --samples 8 --out build/proto/r3 -j 1`, stopped
  after 3 samples to free the cores.
- Nominal at slow_cold: range 6.53 mV, largest step 28.32 uV.
- Samples 1 to 3 at slow: largest step 39.48, 64.30 and 60.99 uV.

## Attempt 3, final cell, nominal at every corner

- Date: 2026-12-24, commit 02890c4.
- Command: `signoff sim signoff/pavleak.toml trim_range trim_wake --corner tt,slow,slow_cold,fast --samples 0 --out build/sim/trim_range -j 2`

| Corner | range_mv | step_max_uv |
|---|---|---|
| tt | 8.74 | 35.00 |
| slow | 11.66 | 58.59 |
| slow_cold | 6.53 | 28.32 |
| fast | 7.38 | 31.93 |

At slow the mean step is 45.6 uV (11.66 mV over 256 codes), so the largest step carries about 13 uV of
systematic error before any mismatch. A likely source is leakage at 105 C on each source's unit-to-cascode
node, which every source loses once whatever its weight, so a carry that swaps one segment for six binary
sources gains five of it. This is not yet checked.

## Attempt 4, trim reference at 1.5 uA after the replica change

- Date: 2026-12-24, commit c4852c6.
- Command: `signoff sim signoff/pavleak.toml trim_range --corner slow_cold,slow,fast,tt --samples 0 --out build/sim/reg4_c -j 4`
- Why: with the CMC replica at the OTA's own drain voltages, VBCM rose and the trim reference, a PMOS on
  VBCM, fell by about a quarter; trim_range read 4.58 mV at slow_cold and 4.98 mV at fast. Three PMOS
  fingers in place of two (1.5 uA) restore it.

| Corner | range_mv | step_max_uv |
|---|---|---|
| tt | 9.31 | 40.90 |
| slow | 13.01 | 56.64 |
| slow_cold | 6.87 | 32.75 |
| fast | 7.46 | 35.08 |

## Attempt 5, reference of 1056 units at 3 uA

- Date: 2026-12-24, commit c3a19f0 (made for the wake, see runs/wake_fast.md attempt 6).
- Command: `signoff sim signoff/pavleak.toml trim_range --corner slow_cold,slow,fast,tt --samples 0 --out build/sim/reg5_c -j 4`

| Corner | range_mv | step_max_uv |
|---|---|---|
| tt | 9.86 | 43.36 |
| slow | 13.68 | 55.42 |
| slow_cold | 7.36 | 34.88 |
| fast | 7.89 | 36.97 |

## Analysis

The range follows the pair's gm/ID, which rises as it cools: slow gives 1.86 times the range of slow_cold.
With at least 6 mV at slow_cold, the mean step at slow is at least 2 x 6 mV x 1.86 / 512 = 43.6 uV, which
leaves 6 uV for the carries' error before any mismatch, while a 64-unit segment against the 63 binary
units below it has a mismatch sigma of about half a step. trim_step cannot be met at slow with this array
and a range set at slow_cold; a trim current that tracks the pair's gm over temperature, or a finer step
with more bits, is needed. The row stays in signoff/pending with its best figure.
