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
