# kcount runs

The corner row kcount (at most 3 counts) is met at tt, slow and slow_cold and missed at fast by one count in the corner run of commit e414847 (table below). This file records the runs of the count bench that CI does not make, and the attempt that preceded the gain fit.

## Corner runs

| Date | Command | Commit | Corner | Figures |
|---|---|---|---|---|
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner tt --out build/sim/kc_tt -j 1` | working tree on 8df22ab, without the gain fit | tt | threshold -0.194 mV, charged 52.47 mV, K 47 on transistors, model 43, k_error 4 |
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner tt --out build/sim/kc_tt2 -j 1` | f6645dd | tt | gain 0.910, K 47 against 48, k_error 1, 1258 s |
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner slow_cold --out build/sim/kc_sc -j 1` | f6645dd | slow_cold | gain 0.975, K 67 against 68, k_error 1, 1449 s |
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner slow --out build/sim/kc_slow -j 1` | f6645dd | slow | gain 0.916, K 21 against 21, k_error 0, 940 s |
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner fast --out build/sim/kc_fast -j 1` | f6645dd | fast | gain 0.919, K 52 against 53, k_error 1, 1422 s |
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner fast --out build/sim/s1_kc -j 1` | working tree on 86b70dc with the PMU gate filter of e414847 | fast | first count at fast since the trim search moved onto the modulator: code 256, gain 0.886, charged 122.7 mV, K 118 against 114, k_error 4, 2144 s |
| 2026-12-24 | `signoff run signoff/pavleak.toml -j 6 --out build/fullrun` | e414847 | tt | gain 0.881, charged 64.0 mV, K 60 against 60, k_error 0, 1501 s |
| 2026-12-24 | same run | e414847 | slow | gain 0.907, charged 24.3 mV, K 22 against 22, k_error 0, 1041 s |
| 2026-12-24 | same run | e414847 | slow_cold | gain 0.985, charged 103.2 mV, K 87 against 86, k_error 1, 1716 s |
| 2026-12-24 | same run | e414847 | fast | gain 0.886, charged 123.7 mV, K 119 against 115, k_error 4, 2227 s |
| 2026-12-25 | `signoff sim` of a copy of the configuration whose count deck also wrote its waveform (outside signoff's bench list) | 61509a4, extracted OTA, CMFB and SC | fast | gain 0.914, charged 111.37 mV, K 109 against 101, k_error 8, 3334 s |
| 2026-12-25 | `signoff sim signoff/pavleak.toml kcount --corner CORNER --out build/kc2/CORNER -j 1` | c9d8182 (states read at the end of phi2), extracted bias as well | tt | gain 0.9933, charged 81.55 mV, K 67 against 68, k_error 1, 2975 s |
| 2026-12-25 | same command | c9d8182 | slow_cold | gain 0.9937, charged 93.89 mV, K 78 against 78, k_error 0, 3188 s |
| 2026-12-25 | same command | c9d8182 | slow | no figure: the first leak run stopped at the rig's pmuref 0.55 us after release (the PMU gate-line failure note) |
| 2026-12-25 | `signoff sim signoff/pavleak.toml kcount --corner slow --out build/kc3/slow -j 1` | working tree of a249d5a (the PMU gate line's 1 kohm), before xtrtol | slow | gain 0.9929, charged 19.33 mV, K 16 against 16, k_error 0, 1868 s |
| 2026-12-25 | CI run (`.ci/run`, clean clone) | 008b0c7 (xtrtol, PMU gate line buffered) | tt | gain 0.9932, K 67 against 68, k_error 1, 2146 s |
| 2026-12-25 | same run | 008b0c7 | slow_cold | gain 0.9937, K 78 against 78, k_error 0, 2265 s |
| 2026-12-25 | same run | 008b0c7 | fast | K 112 against 113, k_error 1, 2737 s |
| 2026-12-25 | same run | 008b0c7 | slow | no figure: the first leak run stopped 0.55 us after release, timestep too small at pmuout |
| 2026-12-25 | same bench with `set xtrtol=7` in the count deck (a copy of kcount.py, private configuration) | c9d8182 | tt | gain 0.9932, charged 81.54 mV, K 67 against 68, k_error 1, 2448 s |
| 2026-12-25 | same | c9d8182 | fast | gain 0.9922, charged 135.45 mV, K 112 against 113, k_error 1, 2976 s |

At fast the model's steps come out 3.4 % larger than those on transistors over a discharge of 119 cycles. The
gain is fitted on tracking steps of 1 mV and less near the comparator threshold, while the discharge runs from
124 mV; whether the transfer gain moves with the state, or a fixed charge a cycle is taken as gain, was not
analysed.

The first tt run missed by 4 counts because the model stepped the full 1.2 mV while the integrator applies 0.910 of it. The model now takes the gain from the same run.

## The miss at fast: the state was read on the dip at the strobe

The 3.4 % at fast came from where the bench read the state. It read each state at the comparator's strobe,
where the outputs dip with the start of phi1 and the OTA is still restoring them: the waveform of the
count run of 61509a4 gives the strobe reading at 0.8776 of the settled state throughout the count, on a slope
of several mV a nanosecond, so each reading carried a scale error and a timing error. The gain of 0.89 to 0.91
was that scale, fitted on small tracking steps, while the charged state was read at another point of the
same slope. Read at the end of phi2, 20 ns before the CLK edge, as the trim bench reads it, the same waveform
gives a transfer gain of 0.9925, the leak runs' p over the count, and 110 against 109 counts. The bench was
changed so (commit c9d8182); the runs above from build/kc2 and the xtrtol runs are on that bench, and the
failure note on the count bench's state read gives the figures.

## Mismatch samples at tt

A CI row on mismatch samples was not added. Each command takes 940 to 1449 s of CPU on nominal devices, and more when the count is long, so four samples would cost well over an hour of CPU.

Run on 2026-12-24 with `signoff sim signoff/pavleak.toml kcount --corner tt --samples 4 --out build/sim/kc_mm -j 2`. Samples 1 to 3 ran at commit f6645dd, sample 4 at bafda4c, which adds the refusal of a phase I level outside the linear range. The command also repeated the nominal run (k_error 1, as in the corner table).

| Sample | Trim code, residual of the trim deck | p | Offset per cycle | Threshold | Gain | K on transistors | K of the model | k_error |
|---|---|---|---|---|---|---|---|---|
| 1 | 294, 17.9 uV | 0.9996135 | 719.8 uV | not reached | not reached | stopped | | none |
| 2 | 257, 6.0 uV | 0.9995167 | -27.9 uV | 1.041 mV | 1.009 | 16 | 14 | 2 |
| 3 | 245, 13.5 uV | 0.9996047 | 932.0 uV | not reached | not reached | stopped | | none |
| 4 | 245, 19.8 uV | 0.9995748 | 305.8 uV | not reached | not reached | refused | | none |

In samples 1 and 3 the count deck was started with a charging step of 488 and 611 mV a cycle, far outside the integrator's range, and its ngspice process was stopped by hand after the leak fits showed the offset. Phase II could not have ended within the 320-cycle cap, and each run would have held a core for about an hour. Sample 4 ran the newer bench, which refused it at once with "phase I would charge to 806.1 mV, outside the 0.4 V linear range".

The offsets left by the trim codes do not come from the count bench. The trim deck draws its devices in another order than the modulator of the count decks (failure note "Count bench under mismatch: the trim code belongs to another draw"), so under mismatch its code belongs to another part. Sample 2, whose code stayed near 256, met the row with 2 counts. Its threshold of 1.04 mV moved the model's count from 15 to 14, one further from the 16 on transistors, and its gain of 1.009 against 0.910 nominal is not understood yet.

The mismatch row stays open until the trim search runs on the rig's modulator. It then needs a rerun of this command.
