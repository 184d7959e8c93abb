# Where CI's time goes

CI's spec check is `signoff run signoff/pavleak.toml`, which runs every row's benches at their corners, samples
and points, one ngspice run (one thread) a core. A clock cycle of the whole modulator costs about 10 s of one
core, most of it in the 50 ns after each CLK edge, so the whole-modulator benches set the time. Each of their
decks, and the count bench's script, states its cycles in a comment; runs/ci_time.py holds the same counts.

## The table of a CI run

From the run folders of the CI run of commit 639e666 on 2026-12-25 (`.ci/run` on a clean clone with an empty HOME,
8 cores), tabulated by `python3 runs/ci_time.py build/signoff/pavleak`. A run's seconds are from signoff writing
its command file to the last file in its folder, with every core busy, so they stand for CPU seconds of one core.
That run's spec check took 87.9 minutes and ended SIGNOFF FAIL only on two pending rows that nothing failed under
any more (kcount and conversion_residue, then removed); CI's whole time with pytest, the drawn core's check and
signoff/core.toml is in README's results. The CI run of commit 8fb8355, on the same benches, cells and
configurations, took 80.2 minutes of spec check (603 run-minutes, kcount last again). The CI run of commit ae6c7d1
took 101.1 minutes of spec check (773 run-minutes) and ended SIGNOFF FAIL: trim at slow sample 1 and the count deck
at slow_cold stopped with a timestep too small (the failure note on the gear stall at the mirror gate). The clock
generator's local nets have carried wire loads since. The CI run of commit 9560221 took 86.0 minutes of spec check
and ended SIGNOFF FAIL: the count bench's trim deck at slow_cold stopped 15.4841 us in, in a quiet stretch 4 ns
after a stop of the deck's own, so that corner's count and leak decks did not run and the time is short by them;
for its last 25 minutes up to four runs of the working session shared the 8 cores. Its other runs, the trim bench's
32 among them, gave figures. The count bench has since run a stopped deck once more at reltol 5e-5
(benches/kcount.py, RUNS); the benches that signoff runs itself have no such rerun.

| Bench | Runs | Cycles a run | Run seconds, summed | Longest run, s | First start, min | Last end, min |
|---|---|---|---|---|---|---|
| mean128 | 12 | 129.5, after 2.5 in PD | 17968 | 1686 | 21.3 | 74.4 |
| kcount | 4 | trim search 19 after 2.5 in PD; leak and threshold 8.5 after 1.5; count 6 + K after 1.5 | 8198 | 2098 | 58.0 | 93.0 |
| trim | 32 | 19, after 2.5 in PD | 7843 | 284 | 4.1 | 24.9 |
| trim_range | 12 | ? | 4224 | 426 | 3.0 | 83.5 |
| wake_slow | 8 | 9 of 8 us, after 2.5 to 3 in PD | 1471 | 204 | 50.9 | 59.0 |
| wake | 8 | 9, after 2.5 to 3 in PD | 858 | 124 | 47.0 | 52.6 |
| ota_step | 4 | 8 of 3.5 us, 3 us of the first in PD | 824 | 215 | 0.8 | 4.6 |
| drive_decode | 4 | ? | 628 | 166 | 82.5 | 85.5 |
| ota_dc | 8 | ? | 549 | 90 | 0.0 | 1.5 |
| comp_offset | 16 | ? | 489 | 37 | 79.7 | 82.2 |
| sc_ron | 4 | ? | 375 | 121 | 77.8 | 81.1 |
| cm_loop | 8 | ? | 254 | 55 | 2.0 | 3.5 |
| ota_loop | 8 | ? | 207 | 37 | 1.1 | 2.3 |
| idd | 1 | 14, after 2.5 in PD | 166 | 166 | 56.9 | 59.7 |
| clk_gap | 5 | ? | 102 | 21 | 82.2 | 82.8 |
| comp_delay | 4 | ? | 88 | 23 | 81.8 | 82.5 |
| trim_wake | 4 | ? | 28 | 7 | 77.3 | 77.8 |
| ipd | 1 | 12, all in PD | 20 | 20 | 57.7 | 58.0 |
| sc_leak | 12 | ? | 8 | 1 | 79.5 | 79.7 |
| logic_bench | 1 | ? | 0 | 0 | 66.7 | 66.7 |
| logic_reset | 1 | ? | 0 | 0 | 66.7 | 66.7 |

Summed run time 44301 s (738 min) over 157 runs; wall time of the spec check 93.0 min, from 12:12:03 to 13:45:04 UTC; last to finish: kcount.
Block benches with no cycle count: clk_gap, cm_loop, comp_delay, comp_offset, drive_decode, logic_bench, logic_reset, ota_dc, ota_loop, sc_leak, sc_ron, trim_range, trim_wake.

- No run stopped. The whole-modulator benches took 542 of the 678 run-minutes: mean128 300 (12 runs of 23 to
  28 minutes), the trim search 131 (32 runs of 3.5 to 4.7 minutes), kcount 76, wake and wake_slow 39; of the
  block benches trim_range took 70.
- The order is the rows': the block benches, 32 trim runs, then 12 conversion runs from 21 minutes in, which
  took every core until 45 minutes in; kcount's four runs started at 58 minutes, the fast one ran 28 minutes
  (K = 105) and ended the check at 87.9 minutes.
- At 10 s a cycle, CI simulates about 2,900 whole-modulator cycles: mean128 1,584, the trim search 688, kcount
  about 550 (its count K is 9 to 105 cycles at the four corners), wake and wake_slow 144.

## The CI run of commit dc2cc23

`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-26, with one run of the working session (kcount at
slow_cold) on a ninth process for its first 20 minutes: 88.3 minutes in all (pytest, drawing and extraction, the
spec check, then signoff/core.toml), exit 0. The spec check took 79.3 minutes, 09:49:08 to 11:08:28 UTC, 619
run-minutes over 159 runs, kcount last, tabulated by `python3 runs/ci_time.py build/signoff/pavleak` in that clone.
The count bench's slow_cold run includes its trim deck's stop at 15.4841 us and the rerun at reltol 5e-5. The
benches that set the time:

| Bench | Runs | Run seconds, summed | Longest run, s | First start, min | Last end, min |
|---|---|---|---|---|---|
| mean128 | 12 | 16651 | 1500 | 19.9 | 67.5 |
| trim | 32 | 6960 | 249 | 4.5 | 23.3 |
| trim_range | 12 | 4217 | 443 | 3.3 | 76.4 |
| kcount | 4 | 4021 | 1449 | 54.0 | 79.3 |
| wake_slow | 8 | 1078 | 165 | 48.7 | 54.4 |

The whole of CI is 28 minutes over the 60 it should take on 8 cores (signoff/pending, ci-time).

The CI run of commit f24ae6a, which changes no bench's behaviour, on a clean clone with an empty HOME and 8 cores
and no other run on the machine: 92.7 minutes in all, exit 0; spec check 80.2 minutes (11:22:04 to 12:42:18 UTC,
613 run-minutes over 159 runs, kcount last), SIGNOFF OPEN; signoff/core.toml SIGNOFF PASS. The figures repeated
those of dc2cc23, the count bench's slow_cold trim deck again stopping at 15.4841 us and running through on its rerun.

## Numerics by A/B

Each whole-modulator bench runs with the project's gear at reltol 1e-4 and ngspice's trtol of 7. Looser
settings were tried on the same corner, seed and deck, against that base. Every figure below is from the
schematic trim with the extracted bias, OTA, CMFB and switched-capacitor network, on the working tree of
2026-12-25 after the rig's PMU became its output law (the PMU gate-line failure note); CPU seconds are
ngspice's user time with every core busy, so they carry about 10 % of noise.

### wake, tt, release on a rising edge (edge 1)

Copies of the run deck of `signoff sim signoff/pavleak.toml wake --corner tt`, with only the `.option` line
changed, run with `/usr/bin/time` beside each other.

| Setting | CPU s | t_wake_us | cm_static_mv | Verdict |
|---|---|---|---|---|
| gear, reltol 1e-4 (base) | 162.1 | 2.015467 | 0.449 | |
| gear, reltol 1e-4, trtol 14 | 137.5 | 2.015428 | 0.342 | same figures, 15 % less |
| gear, reltol 1e-4, trtol 25 | 130.0 | 2.015366 | 0.024 | same wake time, 20 % less |
| gear, reltol 2e-4, trtol 14 | 129.2 | 2.015400 | 0.200 | same wake time |
| gear, reltol 3e-4 | 125.5 | 2.015398 | 0.249 | same wake time |
| gear, reltol 3e-4, trtol 14 | 131.0 | 2.015342 | -0.272 | same wake time |
| gear, reltol 3e-4, trtol 25 | 94.7 | 2.014618 | -2.494 | common mode 2.9 mV off the base |
| gear, reltol 1e-3 | 93.8 | none | | fails the bench's own check: a bias line moves by more than a tenth of its window between the last two decisions |
| gear, reltol 1e-3, trtol 14 | 60.6 | none | -12.92 | no valid decision: the common mode is 13 mV off |

The same release on a falling edge (edge 0) through signoff: 1.5155 us at the base and 1.5154 us with trtol
14.

### mean128, +0.5 FS

`signoff sim CONFIG mean128 --corner CORNER --at vin=0.5`, with the configuration's [spice] options changed
for the A/B.

| Corner | Setting | ones | y0, uV | y128, mV | Verdict |
|---|---|---|---|---|---|
| tt | base | 96 | 66.14 | -9.829 | |
| tt | trtol 14 | 96 | 66.14 | -9.801 | same count, residue within 0.0001 %FS |
| tt | trtol 25 | none | | | stopped 31.00047 us in, timestep too small at ibias |
| fast | base | 96 | 77.12 | -6.681 | |
| fast | trtol 14 | none | | | stopped 55.00047 us in, timestep too small at ibias |

### trim, two samples

`signoff sim CONFIG trim --corner CORNER --samples 2`, on the deck of two-transfer windows (26.5 us).

| Corner | Setting | Sample 1: code, uV | Sample 2: code, uV | Verdict |
|---|---|---|---|---|
| tt | base | 246, -0.633 | 280, 2.613 | |
| tt | trtol 14 | 246, -0.778 | 280, 2.471 | within 0.15 uV |
| tt | trtol 25 | 246, -1.142 | 280, 2.087 | within 0.53 uV |
| slow | base | ran through | ran through | |
| slow | trtol 14 | none | not kept | sample 1 stopped 3.04434 us in (0.54 us after release, 44 ns after a falling CLK edge, as the CMFB preset ended), timestep too small at ibias; sample 2's folder was reused before it was read |

A copy of the stopped slow deck cut at 3.3 us stops in 23 s with trtol 14; with trtol 7, with trtol 25, under
the trapezoidal rule, or with trtol 14 and itl4 = 100 it runs through.

### What was taken

Every stop above is at the IBIAS net within a few tens of nanoseconds of a falling CLK edge, where the
conversion runs stalled before at reltol 1e-3 (the failure note on the gear stall at the mirror gate). Loosening the time-step control moves where the solver meets that net, and no
looser setting ran through every A/B run, so every whole-modulator bench keeps gear at reltol 1e-4 with
trtol 7, and says so in the [spice] options of signoff/spice.toml. The saving on offer, 15 to 20 % of CPU at
trtol 14 to 25, did not carry that risk in a check where a stopped run gives no figure.

## Packing

signoff starts the runs of a configuration in the order of its rows, and the locked specification sets that
order: the count bench (kcount) is the last whole-modulator row, behind 32 trim runs and 12 conversion runs,
and its runs, the longest of CI, start when those have made room. signoff has no key to start a bench first,
and the runs of the project's own rows, in files included after the locked one, came in a different order
between two identical runs of a small test configuration (run in the working session before this record;
its files were not kept, so the claim rests on that session's notes alone). In both CI runs above the rows'
order held: kcount's runs started 58.0 and 51.7 minutes in. So the run cannot be packed longest-first from the
project's side; signoff/pending says so under ci-packing.
