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

## The CI run of commit a951865

From the run folders of the CI run of commit a951865 on 2026-12-26 (`.ci/run` on a clean clone with an empty HOME, 8
cores of a 2.0 GHz Xeon), tabulated by `python3 runs/ci_time.py build/signoff/pavleak`. On this machine a run takes
about 1.9 times as long as in the runs above: the trim runs took 420 to 569 s, against 3.5 to 4.7 minutes. The
longest conversion run took 3480 s, within 2 minutes of its bench's 60-minute limit. The trim bench ran 40 runs
with the project row offset_trimmed_hot. The spec check ended SIGNOFF FAIL (README, results).

| Bench | Runs | Cycles a run | Run seconds, summed | Longest run, s | First start, min | Last end, min |
|---|---|---|---|---|---|---|
| mean128 | 12 | 129.5, after 2.5 in PD | 37789 | 3480 | 37.4 | 147.3 |
| trim | 40 | 19, after 2.5 in PD | 17828 | 569 | 6.8 | 154.6 |
| kcount | 4 | trim search 19 after 2.5 in PD; leak and threshold 8.5 after 1.5; count 6 + K after 1.5 | 8418 | 3486 | 114.3 | 174.8 |
| trim_range | 12 | ? | 8164 | 821 | 4.9 | 173.9 |
| wake_slow | 8 | 9 of 8 us, after 2.5 to 3 in PD | 2958 | 384 | 99.0 | 114.7 |
| wake | 8 | 9, after 2.5 to 3 in PD | 1787 | 251 | 90.6 | 102.4 |
| drive_decode | 4 | ? | 1513 | 400 | 170.8 | 178.0 |
| ota_step | 4 | 8 of 3.5 us, 3 us of the first in PD | 1224 | 314 | 1.7 | 7.3 |
| ota_dc | 8 | ? | 1009 | 152 | 0.0 | 2.5 |
| comp_offset | 16 | ? | 979 | 69 | 165.6 | 170.3 |
| sc_ron | 4 | ? | 835 | 284 | 162.5 | 169.9 |
| cm_loop | 8 | ? | 366 | 57 | 3.6 | 5.4 |
| idd | 1 | 14, after 2.5 in PD | 315 | 315 | 111.5 | 116.7 |
| ota_loop | 8 | ? | 307 | 54 | 2.1 | 3.7 |
| clk_gap | 5 | ? | 275 | 58 | 170.0 | 171.6 |
| comp_delay | 4 | ? | 215 | 57 | 169.5 | 170.8 |
| ipd | 3 | 12, all in PD | 118 | 42 | 113.7 | 172.3 |
| trim_wake | 4 | ? | 40 | 11 | 161.9 | 162.5 |
| sc_leak | 12 | ? | 16 | 2 | 165.3 | 165.6 |
| logic_bench | 1 | ? | 1 | 1 | 127.5 | 127.5 |
| logic_reset | 1 | ? | 0 | 0 | 127.5 | 127.5 |

Summed run time 84158 s (1403 min) over 167 runs; wall time of the spec check 178.0 min, from 19:34:22 to 22:32:24 UTC; last to finish: drive_decode.
Block benches with no cycle count: clk_gap, cm_loop, comp_delay, comp_offset, drive_decode, logic_bench, logic_reset, ota_dc, ota_loop, sc_leak, sc_ron, trim_range, trim_wake.

## A/Bs of 2026-12-27

Copies of the CI run deck of a951865 for mean128 at tt, 0 FS, cut to 10 cycles after release (12.5 us), with only
the `.option` line changed and ngspice's `acct` statistics on; eight ran at a time on the 8 cores, so the CPU
seconds carry the load of a full machine (one of them alone took 172 s against 242 s with seven beside it).
y_end is v(xdut.outp) 20 ns before the tenth cycle's end; the base reads 0.4249961 V there.

| Setting | CPU s | Accepted / rejected time points | y_end, V | Verdict |
|---|---|---|---|---|
| gear, reltol 1e-4 (base) | 242 | 6028 / 2185 | 0.4249961 | |
| + KLU in place of Sparse 1.3 | 222, against 229 for the base in the same four | | 0.4249930 | 3 % less |
| tstep 50 ns in place of 10 ns | 224, against 229 for the base in the same four | | 0.4249857 | 2 % less: the truncation error sets the step |
| reltol 3e-4 | 187 | 4428 / 1443 | 0.4249970 | 23 % less |
| trtol 5 | 304, against 283 for the base run beside it, later | 6613 / 2471 | 0.4249927 | 9 % more iterations than trtol 7 |
| trtol 14 | 195 | 4929 / 1651 | 0.4249913 | 20 % less |
| reltol 2e-4, trtol 10 | 192 | 4490 / 1497 | 0.4249947 | 21 % less |
| reltol 1e-3 | 154 | 2987 / 810 | 0.4249930 | 36 % less; the whole runs stop (below) |
| reltol 1e-3, trtol 14 | 101 | 2276 / 517 | 0.6722124 | the state's sign turned (the first decision, on a reset integrator at 0 FS, went the other way) |
| reltol 3e-4, trtol 14 | 52 | 1005 / 209 | none | stopped, timestep too small |
| maxord 3; itl4 3, 5 or 20 | 217 to 241 | as the base | as the base | no change |
| vntol 1e-5 | 220 | 6025 / 2200 | 0.4249975 | no change worth having |
| abstol 1e-11 | 208 | 6015 / 2171 | 0.4250121 | 16 uV off |
| chgtol 1e-13 | 159 | 3379 / 919 | 0.4250102 | 14 uV off |
| chgtol 1e-12 at reltol 1e-4 or 1e-3, or chgtol 1e-13 with reltol 1e-3 | 62 to 72 | 1574 to 1856 / 39 to 222 | 0.5493715 to 0.5497924 | wrong: about 1 mV of differential state where the base holds 0.25 V |
| trapezoidal rule, reltol 1e-4 | 186 | 4665 / 1582 | 0.4249942 | 23 % less; the trapezoidal rule rang at the PMU pin before (the failure note on the PMU gate line) |

A profile of the base run (perf, 40 s of it) put 60 % of the time in the PSP model's evaluation and loading and
about 15 % in libm's pow, log and exp: each time point costs about 3.7 evaluations of each of the deck's 600 MOS, and
the matrix's 2159 equations cost 8 % (ngspice's own figures: load 152.9 s, factor 11.1 s, solve 2.3 s of 172.6 s
alone).

Whole runs of mean128 at +0.5 FS with reltol 1e-3 (copies of the CI decks, four at a time): tt and slow stopped,
"trouble with node ibias", 26.5 and 18.0 us in; with KLU as well, tt and fast stopped 14.0 and 15.0 us in. A run
that stops costs its time up to the stop and then a whole rerun, so at these rates the looser tolerance costs
more than it saves, and the conversion benches stay at the base.

## trim_range in two decks

Each of trim_range's 128 operating points (64 codes at each speed) needed dynamic gmin stepping, about 2 s
of one core alone in the whole circuit of the OTA copy and the trim under test. A DC sweep that carried one
code's solution to the next, in whole steps or in 20 ramps a code, fell back to gmin stepping at most points,
and the options noopiter, itl1 300 and rshunt 1e12 changed nothing. The bench now runs two decks
(benches/trim_range.py): the OTA copy for its levels (benches/trim_range.sp), then the trim under test alone at
those levels (benches/trim_codes.sp), where an operating point takes 0.7 s. At tt on the working tree,
`signoff sim signoff/pavleak.toml trim_range --corner tt` with eight more runs beside it: 51 s and 114 s of CPU
for the two decks, with range_mv 9.7383935912 and step_max_uv 45.894344876 against 9.7383936267 and 45.894354327
for the single deck in the CI run of a951865. In the CI run of 40466e3 the four corners' runs took 186 to 226 s,
against 540 to 731 s in the CI run of a951865. The mismatch samples are new draws: ngspice draws
in device order, and the trim under test and its bias now take the first draws of their deck.

## The CI run of commit 40466e3, not ended

`.ci/run` on a clean clone with an empty HOME, 8 cores, on the machine of the run of a951865, from 02:37 UTC on
2026-12-27; `make wake` ran beside it from 02:38 to 02:49. At 05:25 UTC (168 minutes in) the spec check had not
ended: the locked rows' runs had all started, and the count bench and the project rows were running. Seen there:
- the trim bench's 32 locked runs took 490 to 641 s each (446 s on average in the run of a951865, at trtol 5). A
  10-cycle copy beside that run took 283 s at the base where it had taken 242 s at 01:00 UTC, so the machine ran
  about 17 % slower than in the A/Bs;
- mean128's runs took 3145 to 3580 s of analysis each at tt, slow and slow_cold and 3479 to 3495 s at fast, and
  the run at fast, 0 FS, had run 64 minutes without ending, against the bench's 60-minute limit;
- trim_range's runs took 186 to 226 s, against 540 to 731 s.
The whole CI on this machine takes over three hours and did not fit in the working session.

## The drawn leaves reduced

Magic's netlists of the bias, OTA, CMFB and SC network held 258 MOS, most of them fingers of one device and 16
of them shorted dummies, so the whole modulator ran about 600 PSP instances where its schematics have about
470. Since commit 4811f97 `make extract` merges each leaf's parallel fingers (layout/reduce.py, as for the trim
before; doc/layout.md, Extraction) and signoff/pavleak.toml simulates the reduced netlists. The 10-cycle copy
of the conversion deck above (tt, 0 FS), with only its cells changed, run on the working machine on
2026-12-27 from 07:40 UTC with four to nine other runs beside it:

| Cells | Transient iterations | Accepted / rejected time points | CPU s | CPU ms an iteration | Differential state at 3.48 and 12.48 us, V |
|---|---|---|---|---|---|
| Magic's netlists (base) | 30078 | 6028 / 2185 | 203 | 6.7 | 0.000070, -0.247570 |
| reduced | 30564 | 6113 / 2248 | 166 | 5.4 | 0.000071, -0.247576 |

Iteration counts are the solver's own and do not depend on the load; the CPU seconds do, and the two runs had
unequal neighbours, so the 19 % an iteration is an estimate, which the CI run below measures on whole runs.
The reduced netlists leave the states within 8 uV of 0.248 V over the 10 cycles, as close as trtol 14 or the
trapezoidal rule left them to the base.

Further settings on the same deck, at the base cells unless marked (iterations only):
- itl4 30 or 100: every count as the base, so the 2185 rejected points are rejected for truncation error and
  not for Newton's failure to converge;
- bypass 1: every count as the base (the PSP model is an OSDI device, which ngspice does not bypass);
- chgtol 1e-15: 47576 iterations, 58 % more, so the charge tolerance sets much of the step;
- trtol 25: 23678 iterations (21 % less); the trapezoidal rule 24881 (17 % less), each with the states within
  5 uV of the base;
- reltol 2e-4: stopped 8.005 us in, "trouble with node ibias", on Magic's netlists; on the reduced netlists it
  ran the whole copy in 25748 iterations. The stops at looser settings come at one place in one deck and at
  none in the next, as in the A/Bs above, so ten cycles cannot show a setting safe for a 130-cycle run.

Where the accepted points fall in a cycle (the base, cycles 3 to 10): 44 % in the 30 ns after CLK rises and
37 % in the 30 ns after it falls, in clusters at about 1, 7, 11, 17 and 21 ns after each edge, where the clock
generator's gates, its RC delay receivers, the drivers and then the switches and the OTA move; the steps
between stand near the 10 ns maximum.

## The CI run of commit 4811f97

`.ci/run` on a clean clone with an empty HOME, 8 cores, on the working machine of 2026-12-27 (a 2.0 GHz Xeon, the
kind of the runs of a951865 and 40466e3), from 08:28 UTC, with nothing else running on it until the spec check
had ended; its first runs on the reduced netlists. Tabulated by `python3 runs/ci_time.py build/signoff/pavleak`
in that clone:

| Bench | Runs | Cycles a run | Run seconds, summed | Longest run, s | First start, min | Last end, min |
|---|---|---|---|---|---|---|
| mean128 | 12 | 129.5, after 2.5 in PD | 28959 | 2818 | 29.9 | 114.9 |
| trim | 40 | 19, after 2.5 in PD | 14787 | 425 | 5.1 | 125.1 |
| kcount | 4 | trim search 19 after 2.5 in PD; leak and threshold 8.5 after 1.5; count 6 + K after 1.5 | 8142 | 2743 | 87.0 | 136.4 |
| wake_slow | 8 | 9 of 8 us, after 2.5 to 3 in PD | 2519 | 332 | 75.1 | 88.7 |
| wake | 8 | 9, after 2.5 to 3 in PD | 1540 | 225 | 69.0 | 78.5 |
| ota_step | 4 | 8 of 3.5 us, 3 us of the first in PD | 1270 | 330 | 1.0 | 6.6 |
| trim_range | 12 | ? | 1256 | 118 | 3.4 | 124.6 |
| drive_decode | 4 | ? | 962 | 250 | 126.4 | 130.9 |
| comp_offset | 16 | ? | 837 | 61 | 123.5 | 126.3 |
| ota_dc | 8 | ? | 640 | 110 | 0.0 | 1.8 |
| cm_loop | 8 | ? | 544 | 333 | 2.3 | 8.6 |
| idd | 1 | 14, after 2.5 in PD | 279 | 279 | 86.1 | 90.7 |
| ota_loop | 8 | ? | 211 | 33 | 1.3 | 2.6 |
| clk_gap | 5 | ? | 188 | 47 | 126.1 | 126.9 |
| comp_delay | 4 | ? | 135 | 41 | 125.4 | 126.6 |
| ipd | 3 | 12, all in PD | 79 | 32 | 86.5 | 127.2 |
| trim_wake | 4 | ? | 29 | 9 | 123.2 | 123.5 |
| sc_leak | 12 | ? | 12 | 1 | 123.5 | 123.6 |
| sc_ron | 4 | ? | 4 | 1 | 123.4 | 123.5 |
| logic_bench | 1 | ? | 1 | 1 | 108.9 | 109.0 |
| logic_reset | 1 | ? | 0 | 0 | 109.0 | 109.0 |

Summed run time 62393 s (1040 min) over 167 runs; wall time of the spec check 136.4 min, from 08:29:59 to 10:46:25 UTC; last to finish: kcount.
Block benches with no cycle count: clk_gap, cm_loop, comp_delay, comp_offset, drive_decode, logic_bench, logic_reset, ota_dc, ota_loop, sc_leak, sc_ron, trim_range, trim_wake.

Against the run of a951865 on the same kind of machine, the summed run time fell from 1403 to 1040 minutes and
the spec check from 178.0 to 136.4 minutes:
- mean128: 2158 to 2401 s a run at tt, slow and slow_cold and 2716 to 2819 s at fast, against 3145 to 3580 s and
  3479 to 3495 s (CI run of 40466e3), about 30 % and 20 % less;
- trim: 289 to 426 s a run, all 40 through at once, against 420 to 569 s at trtol 5;
- trim_range: 1256 s in all, against 8164 s, since its code sweep runs in a deck of its own;
- the block benches on the OTA (ota_dc, ota_loop, ota_step, cm_loop) 2665 s in all, against 2906 s, though
  cm_loop's slow_cold point in fast mode ran 333 s into its failed operating points.
The spec check's end is set by the count bench: its four runs start when the 75 runs of the rows before it have
started, 87 minutes in, and its run at fast took 2743 s. At 1040 run-minutes on 8 cores the check cannot end
before 130 minutes on this machine, so the CI on it stays over CI's 120 minutes.

The whole CI run took 143.8 minutes (08:28:09 to 10:51:59 UTC): pytest, drawing, extraction and our rule check
about 2 minutes, the spec check 136.4, and signoff/core.toml 5.6 (SIGNOFF PASS, its spec 323 s). A
`signoff sim` of cm_loop ran beside the spec check's last two minutes, when only the count bench's run at fast
was left on one of the eight cores. The spec check ended SIGNOFF FAIL on one item outside the pending list: cm_loop at slow_cold in fast mode solved
no phi2 operating point on the reduced netlists (the failure note on cm_loop's operating point). The bench now
gives every node a 1 Tohm shunt; `signoff sim signoff/pavleak.toml cm_loop` on the working tree then gave every
corner and speed a figure, 76.46 deg at that point, and the seven others as in this run.

## The trapezoidal rule on whole conversion runs

`signoff sim CONFIG mean128 --corner fast` on the working tree of 2026-12-27 after the CI run above, three runs
under the project's gear and three, from a copy of the tree whose [spice] options said method=trap, side by side
on the 8 cores with `make wake` beside them for their first 7 minutes:

| vin | gear, s | ones, residue %FS | trapezoidal, s | ones, residue %FS |
|---|---|---|---|---|
| -0.5 | 2613 | 32, 0.0210 | 2061 | 32, 0.0207 |
| 0 | 2684 | 64, 0.0134 | 2155 | 64, 0.0133 |
| +0.5 | 2595 | 96, 0.0214 | stopped 1960 s in, 123.006 us into the run, "timestep too small, trouble with node ibias" | none |

The trapezoidal rule took about 20 % less where it ran through, with the same counts, but stopped one run of
three 9 us short of its end, at the net where the looser gear settings stopped. With no rerun a stopped
conversion run fails its row, and a rerun from the start would cost more than the rule saves, so the benches
stay at gear.

## The voltage reference and trtol 25

On 2026-12-27, on the working machine of that day (8 cores of an AMD EPYC; the 10-cycle copy below ran in 103 s
alone and in 112 to 118 s with seven copies beside it, where the 2.0 GHz Xeon of the runs above took 172 s
alone), four IBIAS stops at reltol 1e-4 were reproduced and mended by the rig's PMU reference (the failure note
on the gear stall at the mirror gate): pmuref, a 1 uA source into 1 Mohm, is now a 1 V voltage source. With it,
the 10-cycle copy of the conversion deck (tt, 0 FS, the reduced netlists of 4811f97) ran under each setting
below at each corner. Iterations are ngspice's own and do not depend on the load; the differential state is
v(outp) - v(outn) 20 ns before the tenth cycle's end.

| Setting | tt | slow | slow_cold | fast | State against the base, uV (tt, slow, slow_cold, fast) |
|---|---|---|---|---|---|
| gear, reltol 1e-4, trtol 7 (base) | 30588 | 28478 | 30797 | 32267 | |
| trtol 14 | 25793 | 24554 | 26077 | 27780 | +0.3, -1.1, -2.4, -2.9 |
| trtol 25 | 23991 | 21262 | 23094 | 26075 | -3.6, -1.5, -3.7, -5.0 |
| trapezoidal rule, trtol 14 | 23502 | 21227 | 21610 | 24652 | -12.8, -1.5, -2.7, +1.3 |
| trtol 50 | 21749 | 19963 | 20681 | 23470 | -10.6, -7.2, -10.9, -4.9 |
| reltol 2e-4, trtol 25 | stopped 3.505 us in | 19983 | stopped 11.53 us in | 23015 | |

trtol 25 takes 19 to 25 % fewer iterations than the base. The trim bench's residual at the best code, on the
voltage reference, from copies of the trim deck at the project's header with only the option changed, against
reltol 1e-5 (samples 1 and 2, seeds 1 and 2):

| Sample | reltol 1e-5 | base | trtol 25 | trtol 50 |
|---|---|---|---|---|
| tt 1 | 4.704 | 4.731 | 4.391 | 5.179 |
| tt 2 | 15.891 | 15.955 | 16.103 | 15.974 |
| slow 1 | 15.467 | 15.418 (on the old reference) | 15.596 | stopped 10.007 us in |
| slow 2 | 16.407 | 16.454 | 16.573 | 16.703 |

Each sample's runs that ran through found the same best code. trtol 25 stays within 0.31 uV of reltol 1e-5,
against 0.06 uV for the base. In the same runs of slow sample 2, with eight beside each other, the trim deck took
156 s at the base, 126 s at trtol 25 and 115 s at trtol 50 of one core.

Two whole conversion runs at trtol 25 on the voltage reference, `signoff sim signoff/pavleak.toml mean128` at tt
0 FS and at fast +0.5 FS through benches/deck_bench.py, both stopped with a timestep too small, "trouble with
node ibias": tt 57.006 us in after 397 s and fast 7.004 us in after 52 s. Ten cycles, like the trim runs, are
too short to show a setting safe for a run of 132, as before. So every bench stays at gear, reltol 1e-4 and
trtol 7, and trtol 25 is not used. What stays from this work: the voltage reference, which mended the four
stops reproduced at reltol 1e-4, and mean128 runs through benches/deck_bench.py, which runs a stopped deck once
more at reltol 5e-5 and trtol 7, as the trim and count benches do. The wake, idd and ipd decks have no such rerun.

## The CI run of commit 514249b

`.ci/run` on a clean clone with an empty HOME, 8 cores of the AMD EPYC of the section above, from 14:59:30 to
15:56:57 UTC on 2026-12-27: 57.5 minutes in all, the spec check 54.6 minutes. Beside it ran, for its first
three minutes, a `signoff run --only faults` of a copy, whose clean spec run took the 8 cores, and from 15:08 to
15:30 two niced ngspice runs of a small fault configuration. Tabulated by `python3 runs/ci_time.py
build/signoff/pavleak` in the clone:

| Bench | Runs | Cycles a run | Run seconds, summed | Longest run, s | First start, min | Last end, min |
|---|---|---|---|---|---|---|
| mean128 | 12 | 129.5, after 2.5 in PD | 11812 | 1076 | 12.5 | 46.4 |
| trim | 40 | 19, after 2.5 in PD | 5693 | 158 | 2.8 | 50.3 |
| kcount | 4 | trim search 19 after 2.5 in PD; leak and threshold 8.5 after 1.5; count 6 + K after 1.5 | 3085 | 1050 | 35.7 | 54.6 |
| wake_slow | 8 | 9 of 8 us, after 2.5 to 3 in PD | 1012 | 148 | 31.1 | 36.6 |
| ota_step | 4 | 8 of 3.5 us, 3 us of the first in PD | 628 | 162 | 0.8 | 3.5 |
| wake | 8 | 9, after 2.5 to 3 in PD | 572 | 78 | 28.7 | 32.2 |
| drive_decode | 4 | ? | 491 | 131 | 51.0 | 53.3 |
| ota_dc | 8 | ? | 463 | 75 | 0.0 | 1.3 |
| trim_range | 12 | ? | 419 | 40 | 2.3 | 50.0 |
| comp_offset | 16 | ? | 362 | 23 | 49.7 | 50.9 |
| ota_loop | 8 | ? | 167 | 27 | 1.0 | 1.9 |
| cm_loop | 8 | ? | 130 | 24 | 1.7 | 2.4 |
| idd | 1 | 14, after 2.5 in PD | 111 | 111 | 35.2 | 37.1 |
| flow | 1 | ? | 103 | 103 | 44.6 | 46.4 |
| clk_gap | 5 | ? | 82 | 17 | 50.9 | 51.3 |
| comp_delay | 4 | ? | 67 | 17 | 50.6 | 51.0 |
| ipd | 3 | 12, all in PD | 31 | 12 | 35.5 | 51.4 |
| trim_wake | 4 | ? | 12 | 3 | 49.5 | 49.7 |
| sc_leak | 12 | ? | 6 | 1 | 49.7 | 49.7 |
| sc_ron | 4 | ? | 3 | 1 | 49.7 | 49.7 |
| logic_bench | 1 | ? | 0 | 0 | 44.6 | 44.6 |
| logic_reset | 1 | ? | 0 | 0 | 44.6 | 44.6 |

Summed run time 25249 s (421 min) over 168 runs; wall time of the spec check 54.6 min, from 15:00:17 to 15:54:52 UTC; last to finish: kcount.

The benches and settings are those of the CI run of 4811f97 but for the voltage reference, the conversion
bench's run through deck_bench, and the logic and flow benches,
so the 421 run-minutes against 1040 there measure the machines: a run takes about 2.5 times as long on the
2.0 GHz Xeon as on this EPYC (mean128 1076 s at the longest against 2818 s, trim 158 s against 425 s). No run
stopped, so no deck ran twice. The spec check ended SIGNOFF FAIL: every conversion run ran through, but
deck_bench read the deck's own measure error_pct_fs as an ngspice error line and voided all twelve (mended in
31edfc9, benches/kcount.py, errors). The count bench's runs started 35.7 minutes in and its run at fast ended the
check, as before (ci-packing).

## The CI run of commit 31edfc9

`.ci/run` on a clean clone with an empty HOME, on the same machine, from 15:59:48 to 16:54:05 UTC on 2026-12-27,
with nothing else running beside it but edits of documents: 54.3 minutes in all and 51.1 minutes of spec check,
exit 0. pavleak.toml ended SIGNOFF OPEN (33 of 39 spec items passed, every failing one pending; both planted
faults caught, in 18 s), core.toml SIGNOFF PASS. Tabulated as above:

| Bench | Runs | Cycles a run | Run seconds, summed | Longest run, s | First start, min | Last end, min |
|---|---|---|---|---|---|---|
| mean128 | 12 | 129.5, after 2.5 in PD | 11021 | 1011 | 10.6 | 42.4 |
| trim | 40 | 19, after 2.5 in PD | 5285 | 141 | 1.8 | 46.1 |
| kcount | 4 | trim search 19 after 2.5 in PD; leak and threshold 8.5 after 1.5; count 6 + K after 1.5 | 2967 | 1052 | 32.1 | 51.1 |
| wake_slow | 8 | 9 of 8 us, after 2.5 to 3 in PD | 842 | 110 | 28.3 | 32.5 |
| wake | 8 | 9, after 2.5 to 3 in PD | 566 | 83 | 25.9 | 29.2 |
| drive_decode | 4 | ? | 510 | 138 | 46.7 | 49.2 |
| ota_step | 4 | 8 of 3.5 us, 3 us of the first in PD | 464 | 122 | 0.4 | 2.5 |
| trim_range | 12 | ? | 430 | 39 | 1.2 | 45.6 |
| comp_offset | 16 | ? | 376 | 25 | 45.4 | 46.6 |
| ota_dc | 8 | ? | 237 | 38 | 0.0 | 0.6 |
| idd | 1 | 14, after 2.5 in PD | 98 | 98 | 31.9 | 33.6 |
| cm_loop | 8 | ? | 96 | 17 | 0.9 | 1.4 |
| flow | 1 | ? | 92 | 92 | 40.1 | 41.6 |
| clk_gap | 5 | ? | 83 | 17 | 46.6 | 47.0 |
| ota_loop | 8 | ? | 81 | 12 | 0.5 | 0.9 |
| comp_delay | 4 | ? | 69 | 18 | 46.4 | 46.8 |
| ipd | 3 | 12, all in PD | 31 | 11 | 31.9 | 47.1 |
| trim_wake | 4 | ? | 13 | 3 | 45.2 | 45.3 |
| sc_leak | 12 | ? | 6 | 1 | 45.3 | 45.4 |
| sc_ron | 4 | ? | 3 | 1 | 45.3 | 45.3 |
| logic_bench | 1 | ? | 0 | 0 | 40.1 | 40.1 |
| logic_reset | 1 | ? | 0 | 0 | 40.1 | 40.1 |

Summed run time 23272 s (388 min) over 168 runs; wall time of the spec check 51.1 min, from 16:00:32 to 16:51:37 UTC; last to finish: kcount.

- No run stopped, so no deck ran twice. Every figure but the conversion rows, which the run of 514249b voided,
  is the same as in that run.
- The whole-modulator benches took 347 of the 388 run-minutes (89 %). The count bench's runs started 32.1
  minutes in, once the rows before them had started, and its run at fast (1052 s) ended the check (ci-packing).
- At 388 run-minutes the check could end near 49 minutes on 8 cores if packed longest first, so the 60 minutes
  hold here with about 6 minutes to spare. On the 2.0 GHz Xeon of the earlier runs the same benches take about
  2.5 times as long, and the CI would again take over two hours there.

The CI run of commit f1a6e9c (documents only since 31edfc9), on the same machine from 16:56:10 to 17:47:23 UTC
with nothing beside it, took 51.2 minutes in all and 48.2 minutes of spec check (368 run-minutes), exit 0, with
the same verdicts and every figure as in the run of 31edfc9.
